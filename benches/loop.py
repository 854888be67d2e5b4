"""Loop bench: the whole PLL on transistors, started near lock with a phase error, run for 40 reference cycles.

As in the architecture's section 6, "The transistor run":
1. band preset for the corner (the code that the band search picks there); the tank and every divider latch
   started by .ic.  .ic without uic is a DC condition and the coil a DC short, so the tank starts at a zero
   crossing of tp - tn: common mode at its oscillating value and tp - tn = I_L * R_s (about 64 mV), I_L the
   coil's steady peak current (DR-12).  Every other node starts at the operating point.  Every pre-run and the
   closed run of a corner start from this one state and differ in vi alone, so no state is carried from run to
   run and no run is retried from an earlier state (the first landing's snapshots and retry made up for a start
   that put 0.24 A into the coil; with the consistent start no run has needed them: the loop runs at tt,
   ss_hot and ff_cold in docs/attempts/lock_hold.md).  The tank's start common mode is the corner's oscillating
   one (a first pre-run that ends more than 2 mV off moves the start of the later runs).  Each run prints the
   coil's current at t = 0 against its steady peak, and a ratio outside 0.5-2 stops the bench;
2. open-loop pre-runs on the same transistor deck (benches/loop_prerun.sp: pfd_rst high, pre low, vi started by
   .ic at the trial value and held on C_i) trim vi by Newton steps (the secant slope where it is plausible, else
   the oscillator's typical K_i) until the output is within +-0.5 MHz of 4.0 GHz over 56-72 ns (one pre-run
   from the preset, the last trimmed vi; two or three from a vi off it), and give the first fb edge after
   T_FIRST (56 ns, after the oscillator's start transient) and the reference's arrival delay at the PFD input;
3. the reference is delayed so that it reaches the PFD 230 ps before that fb edge (fb lags: UP pulses, the
   error is positive), pfd_rst is released 2 ns before it, and 40 reference cycles run closed
   (benches/loop_closed.sp; trap, 5 ps maximum step, one thread).

Figures: start_err_ps (|error| at the first compared edge), hold_err_ps (largest |error| over the last 8
reference cycles), f_out_ghz (mean tank frequency over the last 8 reference cycles), power_mw (the IP's vdd
source over the last 8 cycles, 200 fF clock load driven), trim_err_mhz (the pre-run's final frequency error),
wall_s (wall time of the closed run), cpu_s (user + system time of the bench's ngspice runs), vi_trim_v, band,
prerun_count, coil_i0_ratio (the closed run's coil current at t = 0 over its steady peak).  The per-cycle error
with vp and vi goes to lock.csv in the run folder.  The script prints which netlist each drawn block came from
(cell_origins: outside signoff a drawn block is its extracted netlist where PLL_PEX names make pex's folder, as
`make loop` sets it, else its schematic).  --plot (outside signoff) draws build/plots/lock_CORNER.png;
--plot-csv LOCK_CSV [--run-name TEXT] draws docs/plots/lock_CORNER.png from a finished run's table without
simulating (make plots); --out PNG writes either elsewhere.  run_transistor_loop(corner) gives
the same figures and the per-cycle table to another script (benches/pll_model.py).

--drift (outside signoff; `make loop-drift CORNER=C`): the pre-run deck from the same start at the preset band
and vi, open loop for 1 us (benches/loop_drift.sp), the tank's frequency in 50 ns windows and every slow node
(the vco cell's inner nodes, vp, vi, the bias outputs) ranked by its move, with the correlation of its course
with the frequency's.

Development aids, refused under signoff: --standins CELLS (or 'all') takes those cells from the behavioural
stand-ins in benches/behavioural/ instead of circuits/ (`--standins all` is the fast behavioural loop: the
plan's loop numbers, about 15 s); --cycles shortens the closed run; --band and --vi0 override the preset;
--trim-tol tightens the trim; --t-first moves the first compared edge (and the pre-runs' window) later.
"""
import argparse
import csv
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllbench import measure as m  # noqa: E402
from pllbench import spice  # noqa: E402

T_REF = 8e-9  # 125 MHz reference
F_TARGET = 4.0e9
N_CYCLES = 40
HOLD = 8  # "hold" is the last 8 reference cycles
START_ERR = 230e-12  # fb lags the reference by this much at the first compared edge
TRIM_TOL = 0.5e6  # pre-run trim: |f - 4.0 GHz| below this
TRIM_TOL_RUN = TRIM_TOL  # the tolerance a run uses (--trim-tol, a development aid, may tighten it)
TRIM_RUNS = 5  # every pre-run starts from one state, so the secant converges in two or three
MAX_BAND_MOVES = 2  # bands the trim may step when vi runs out of range
# The oscillator's start transient (tank amplitude, tail node, the AC-coupled varactor gates' own offsets) is
# mostly over by 50 ns: +3.6 MHz from 0-50 ns to 50-100 ns and +0.5 MHz more to 100-150 ns, then within 0.35 MHz
# to 1 us (make loop-drift at ss_hot, vco f918697, schematic).  Closed at 16 ns, the loop took that rise as an
# error: hold 92.3 ps at ss_hot (docs/attempts/lock_hold.md).
T_FIRST = 56e-9  # first compared fb edge no earlier
PRE_STOP = 72e-9  # pre-run length
F_WIN = (56e-9, 72e-9)  # pre-run frequency window: where the closed run starts
DRIFT_STOP = 1e-6  # open-loop drift run (--drift): length and window
DRIFT_WIN = 50e-9
T_REL = 2e-9  # pfd_rst falls this long before the first compared reference edge
REF_SRC_DELAY = 2e-9  # reference source delay in the pre-run (it only measures the path to the PFD)
VI_RANGE = (0.30, 0.90)  # vi the trim may use (pumps' usable range 0.35-0.85 V, a little room for the search)

# Band preset and starting vi by corner: the code that the band search picks there and the vi at which it gives
# 4.0 GHz, from the oscillator bench (benches/vco.py figures search_code and vi_4g0_v, schematic) or the loop
# bench's own trim; the pre-runs trim vi from here.  Code 0 is the slowest band.  Each vi is the last trimmed vi
# of the loop bench at its corner (vco f918697, clean-clone sign-off run of 66339a0: 2, 2 and 3 pre-runs from
# the earlier presets 0.578, 0.627 and 0.543 V), so the first pre-run is the last one of that run and, while it
# lands within TRIM_TOL, the only one: one pre-run a corner in place of two or three, the same closed run.
PRESET = {
    "tt": (4, 0.581325),  # loop bench at tt: code 4 trimmed to +0.32 MHz at vi 0.581325 V
    "ss_hot": (4, 0.622835),  # benches/vco.py at ss_hot: search_code 4 (vi_4g0_v 0.667 V at vp 0.6 V); the loop
    #                           bench (vp at its own 0.570 V) trimmed code 4 to +0.21 MHz at vi 0.622835 V
    "ff_cold": (4, 0.569705),  # loop bench at ff_cold: code 4 trimmed to -0.02 MHz at vi 0.569705 V
}
PRESET_STANDIN = (4, 0.60)  # the stand-in oscillator's 4.0 GHz point


# Tank start by corner: the oscillating tank's common mode and single-ended peak (V) at the trimmed point, from
# the loop bench's own pre-runs (schematic): tt 0.483 / 0.297 V, ss_hot 0.515 / 0.339 V, ff_cold 0.460 / 0.279 V.
# The tank starts at the instant its differential voltage crosses zero, where the coil's current is at its peak:
# .ic without uic is a DC condition and the coil a DC short, so the .ic difference tp - tn is the drop I_L * R_s
# across the coil's series resistance (about 64 mV), not the peak (a peak start put (tp - tn) / R_s, about
# 0.24 A, into the coil: DR-12).
# The common mode must be the oscillating one to about a millivolt: the varactor gates are AC-coupled, so a start
# off it leaves every coupling cap charged wrong, and the gates and their bias levels recover over the bias
# levels' time constant (0.2 us at ss_hot): a 34 mV error at ss_hot drifted the open-loop frequency by +14.5 MHz
# over 1 us (make loop-drift, schematic).  So the first pre-run measures the tank's own common mode and peak over
# its last 4 ns; if the common mode is more than CM_TOL off the start, every later run starts from the measured
# pair instead (the only quantity taken from one run to the next; the first run then gives a step, no slope).
# Every pre-run from then on, and the closed run, start from one state and differ in vi alone.
TANK = {"tt": (0.483, 0.297), "ss_hot": (0.515, 0.339), "ff_cold": (0.460, 0.279)}
CM_TOL = 2e-3
TANK_DEFAULT = (0.52, 0.33)
COIL_FILE = ROOT / "circuits" / "coil.sp"
COIL_RATIO = (0.5, 2.0)  # coil current at t = 0 over its steady peak: a consistent start lies within 2x


def coil_values(text):
    """Series inductance (H) and resistance (ohm) of the coil's pi model: its one l and its one r in series
    with it (the r that shares the l's inner node)."""
    ls, rs = [], []
    inside = False
    for raw in text.splitlines():
        tok = raw.split(";")[0].split()
        if not tok or tok[0].startswith("*"):
            continue
        low = [x.lower() for x in tok]
        if low[0] == ".subckt" and len(low) > 1 and low[1] == "coil":
            inside = True
            continue
        if inside and low[0].startswith(".ends"):
            break
        if inside and low[0][0] == "l" and len(tok) >= 4:
            ls.append((low[1], low[2], spice_number(tok[3])))
        if inside and low[0][0] == "r" and len(tok) >= 4:
            rs.append((low[1], low[2], spice_number(tok[3])))
    if len(ls) != 1:
        raise LoopError(f"coil: {len(ls)} inductors in the coil model, one expected")
    a, b, lval = ls[0]
    series = [r for r in rs if {a, b} & {r[0], r[1]} and "0" not in (r[0], r[1])]
    if len(series) != 1:
        raise LoopError("coil: no single resistor in series with the inductor")
    return lval, series[0][2]


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (1.2n, 2.925, 4.7meg)."""
    t = text.strip().lower()
    mt = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", t)
    if not mt:
        raise LoopError(f"not a number: {text!r}")
    return float(mt.group(1)) * _SUFFIX.get(mt.group(2) or "", 1.0)


def tank_start(cm, amp, l_coil, r_coil, f=4.0e9):
    """(tp, tn) of a tank started at a zero crossing of its differential voltage: the coil's current there is
    its peak, 2 * amp / (2 pi f L), and the difference tp - tn is that current times R_s."""
    if not (cm > 0 and amp > 0 and l_coil > 0 and r_coil > 0):
        raise LoopError("tank start: common mode, peak, L and R_s must be positive")
    i_pk = 2 * amp / (2 * np.pi * f * l_coil)
    dv = i_pk * r_coil
    return cm + dv / 2, cm - dv / 2


def tank_ic(vdd, tank):
    """Tank at its oscillating common mode, started at a zero crossing of tp - tn (DR-12)."""
    lval, rval = coil_values(COIL_FILE.read_text())
    tp, tn = tank_start(*tank, lval, rval)
    return [("xpll.tp", tp), ("xpll.tn", tn)]


def coil_ratio(t, i_coil, t0, t1):
    """Coil current at the run's first point over its steady peak (mean of the positive and negative peaks of
    the coil's current over [t0, t1]); returns (i0, peak, |i0| / peak)."""
    t, i = np.asarray(t, dtype=float), np.asarray(i_coil, dtype=float)
    if t.size < 2 or t.size != i.size or not np.all(np.isfinite(i)):
        raise LoopError("coil current: no usable waveform")
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 20:
        raise LoopError(f"coil current: too few points between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    seg = i[sel]
    if seg.max() <= 0 or seg.min() >= 0:
        raise LoopError("coil current: not oscillating in the window")
    peak = (seg.max() - seg.min()) / 2
    return float(i[0]), float(peak), float(abs(i[0]) / peak)


# .ic of the tank and every divider latch, by transistor cell: (net under xpll, value).  Stand-ins start from
# their own code-model states.
def div_cml_ic(vdd, tank):
    """Both latches holding op high: master mp/mn and slave op/on at vdd and vdd - 0.33 V (1.1 kOhm x 0.3 mA)."""
    lo = vdd - 0.33
    return [("xpll.xdcml.mp", vdd), ("xpll.xdcml.mn", lo), ("xpll.d2p", vdd), ("xpll.d2n", lo)]


def tspc_ic(vdd, tank):
    """Both TSPC stages in the state "q low, clk low, next rising clock edge takes q high" (the cell's notes)."""
    out = []
    for inst, q in (("xt1", "xpll.c1"), ("xt2", "xpll.c500")):
        x = f"xpll.{inst}"
        out += [(f"{x}.qb", vdd), (q, 0.0), (f"{x}.n1", 0.0), (f"{x}.n2", vdd), (f"{x}.x", 0.0), (f"{x}.y", 0.0),
                (f"{x}.z", 0.0)]
    return out


DIV4_FILE = ROOT / "circuits" / "div4.sp"
DIV4_HEADERS = ("latch nodes for .ic", "storage nodes for .ic")
_IC_ITEM = re.compile(r"v\(\s*([A-Za-z0-9_.]+)\s*\)\s*=\s*([A-Za-z0-9_.+-]+)")


def div4_ic_nodes(text, inst="xpll.xdiv4", out_net="xpll.fb", vdd=1.2):
    """The .ic list that div4's own notes give (a comment block headed "Latch nodes for .ic"; the first landing's
    "Storage nodes for .ic"): the '.ic v(X.node)=vdd|0|number' lines after the header, X the instance path and O
    the net on the o port.  Returns [(node, value)]."""
    lines = text.splitlines()
    k = next((n for n, ln in enumerate(lines) if any(h in ln.lower() for h in DIV4_HEADERS)), None)
    if k is None:
        raise LoopError("div4: no comment block headed 'Latch nodes for .ic' in the cell")
    out = []
    for ln in lines[k + 1:]:
        body = ln.lstrip()
        if not body.startswith("*"):
            break
        body = body.lstrip("*").strip()
        if not body.lower().startswith(".ic"):
            if out:
                break
            continue
        items = _IC_ITEM.findall(body)
        if not items:
            raise LoopError(f"div4: .ic line not understood: {body}")
        for node, val in items:
            if node.upper() == "O":
                name = out_net
            elif node.upper().startswith("X."):
                name = f"{inst}.{node[2:].lower()}"
            else:
                raise LoopError(f"div4: .ic node {node} is neither X.<node> nor O")
            v = val.lower()
            if v == "vdd":
                x = vdd
            else:
                try:
                    x = float(v)
                except ValueError:
                    raise LoopError(f"div4: .ic value {val} is neither vdd nor a number") from None
            out.append((name, x))
    if not out:
        raise LoopError("div4: the .ic block lists no node")
    return out


def div4_ic(vdd, tank):
    """div4 in the state its notes give for .ic (the state just after reset)."""
    return div4_ic_nodes(DIV4_FILE.read_text(), vdd=vdd)


IC = {
    "vco": tank_ic,
    "div_cml": div_cml_ic,
    "tspc": tspc_ic,
    "div4": div4_ic,
}

STANDIN_DIR = ROOT / "benches" / "behavioural"


class LoopError(spice.BenchError):
    pass


# ---------------------------------------------------------------------------------------------------------
# Measurement and trim arithmetic (tested in tests/test_loop_bench.py)

# The trim's slope where the last two points give none it can trust: the oscillator bench's K_i at code 4 lies
# within 258-535 MHz/V over vi 0.35-0.85 V and the three corners.  A secant slope outside K_RANGE comes from a
# pre-run still settling (its frequency moves by a few MHz within the run), not from the tuning curve.
K_EST = 400e6
K_RANGE = (150e6, 900e6)
MAX_STEP = 0.06  # V: one trim step moves vi by no more than this


def trim_step(pts, target, lo, hi):
    """Next vi of the trim: a Newton step from the last point (vi, f), with the secant slope of the last two
    points where it lies in K_RANGE, else K_EST; the step is limited to MAX_STEP and vi kept inside [lo, hi]."""
    if not pts or not all(np.isfinite(x) for p in pts for x in p):
        raise LoopError("trim: no finite point to step from")
    v1, f1 = pts[-1]
    slope = K_EST
    if len(pts) >= 2:
        v0, f0 = pts[-2]
        if v1 != v0:
            s = (f1 - f0) / (v1 - v0)
            if K_RANGE[0] <= s <= K_RANGE[1]:
                slope = s
    dv = min(max((target - f1) / slope, -MAX_STEP), MAX_STEP)
    return float(min(max(v1 + dv, lo), hi))


def first_edge_after(edges, t):
    """The first edge at or after t."""
    e = np.asarray(edges, dtype=float)
    e = e[e >= t]
    if e.size == 0:
        raise LoopError(f"no edge after {t * 1e9:.2f} ns")
    return float(e[0])


def tank_state(t, tp, tn, t0, t1):
    """Common mode (mean of (tp + tn)/2) and single-ended peak (half the mean peak-to-peak of tp - tn over
    whole periods) of the tank over [t0, t1]."""
    t, tp, tn = (np.asarray(x, dtype=float) for x in (t, tp, tn))
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 20:
        raise LoopError(f"tank: too few points between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    ts, d, c = t[sel], (tp - tn)[sel], ((tp + tn) / 2)[sel]
    r = m.crossings(ts, d, 0.0, "rise")
    if r.size < 3:
        raise LoopError("tank: not oscillating in the window")
    a, b = r[0], r[-1]
    w = (ts >= a) & (ts <= b)
    cm = float(np.sum((c[w][1:] + c[w][:-1]) * np.diff(ts[w])) / 2 / (b - a))
    peaks = []
    for x, y in zip(r[:-1], r[1:]):
        seg = d[(ts >= x) & (ts <= y)]
        peaks.append((seg.max() - seg.min()) / 4)
    return cm, float(np.mean(peaks))


def ref_source_time(t_pfd, path_delay, edge=100e-12):
    """Source delay (pulse td) that puts the reference's mid-swing crossing at the PFD input at t_pfd."""
    return t_pfd - path_delay - edge / 2


def cycle_errors(t, vref, vfb, vdd, t_first, cycles, period=T_REF):
    """Phase error (fb minus ref, s, positive when fb lags) at each of `cycles` reference edges from t_first,
    read at mid-supply at the PFD's inputs.  Returns (ref edge times, errors)."""
    r = m.crossings(t, vref, vdd / 2, "rise")
    r = r[r >= t_first - period / 4]
    if r.size < cycles:
        raise LoopError(f"{r.size} reference edges after {t_first * 1e9:.2f} ns, {cycles} needed")
    r = r[:cycles]
    gaps = np.diff(r)
    if gaps.size and np.max(np.abs(gaps - period)) > period / 100:
        raise LoopError("reference edges are not one period apart")
    fb = m.crossings(t, vfb, vdd / 2, "rise")
    return r, m.phase_errors(r, fb, period)


def loop_figures(w, vdd, t_first, cycles, hold=HOLD, period=T_REF):
    """Figures of a closed run from its waveforms (read_wrdata columns)."""
    for k in ("time", "v(ref)", "v(xpll.fb)", "v(xpll.tp)", "v(xpll.tn)", "v(xpll.vp)", "v(xpll.vi)", "i(vdd)"):
        if k not in w:
            raise LoopError(f"closed run: no column {k}")
    if hold > cycles:
        raise LoopError("hold window longer than the run")
    t = w["time"]
    r, err = cycle_errors(t, w["v(ref)"], w["v(xpll.fb)"], vdd, t_first, cycles, period)
    t0, t1 = r[cycles - hold], r[cycles - 1] + period
    if t[-1] < t1:
        raise LoopError(f"run ends at {t[-1] * 1e9:.2f} ns, before the hold window's end {t1 * 1e9:.2f} ns")
    f = m.differential_frequency(t, w["v(xpll.tp)"], w["v(xpll.tn)"], t0, t1)
    p = m.mean_power(t, w["i(vdd)"], vdd, t0, t1)
    vp = np.interp(r, t, w["v(xpll.vp)"])
    vi = np.interp(r, t, w["v(xpll.vi)"])
    return {
        "start_err_ps": abs(err[0]) * 1e12,
        "hold_err_ps": float(np.max(np.abs(err[cycles - hold:]))) * 1e12,
        "f_out_ghz": f / 1e9,
        "power_mw": p * 1e3,
    }, {"t_ref": r, "err": err, "vp": vp, "vi": vi}


# ---------------------------------------------------------------------------------------------------------
# Runs

_EXTRACTED_MARK = r"^\*\s*{cell}\s*,\s*extracted by\b"


def extracted_cells(text):
    """The drawn blocks that a netlist holds extracted: those headed '* CELL, extracted by ...' (Magic's
    extraction as make pex leaves it, and signoff's netlist of a bench)."""
    return [c for c in spice.DRAWN if re.search(_EXTRACTED_MARK.format(cell=c), text, re.M | re.I)]


def cell_origins(standins=()):
    """Where each cell comes from: {cell: (kind, path)}, kind 'extracted', 'schematic' or 'stand-in'.  Under
    signoff, its netlist ($SIGNOFF_NETLIST) and the cells it holds extracted; outside it, circuits/CELL.sp, a
    drawn block's $PLL_PEX/CELL.spice where PLL_PEX is set (spice.cell_sources; make loop sets it to make pex's
    build/pex, the netlists that signoff/pll.toml gives its benches), or benches/behavioural/CELL.sp."""
    net = os.environ.get("SIGNOFF_NETLIST")
    if net:
        p = Path(net)
        if not p.is_file():
            raise LoopError(f"SIGNOFF_NETLIST {net} does not exist")
        ext = extracted_cells(p.read_text())
        return {c: ("extracted" if c in ext else "schematic", p) for c in spice.CELLS}
    src = spice.cell_sources()
    out = {}
    for c in spice.CELLS:
        if c in standins:
            out[c] = ("stand-in", STANDIN_DIR / f"{c}.sp")
        else:
            out[c] = ("extracted" if src[c].suffix == ".spice" else "schematic", src[c])
    return out


def cell_netlist(standins):
    """Cells text outside signoff, each cell from where cell_origins() gives it; an extracted netlist must say
    that it is one."""
    out = []
    for cell, (kind, p) in cell_origins(standins).items():
        if not p.is_file():
            raise LoopError(f"cell {cell}: missing {p}" + (" (run make pex)" if kind == "extracted" else ""))
        text = p.read_text()
        if kind == "extracted" and cell not in extracted_cells(text):
            raise LoopError(f"{p} is not an extracted netlist of {cell}")
        out.append(text)
    return "\n".join(out)


def _shown(p):
    p = Path(p)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def netlist_kind_of(origins):
    """Words for what a run simulated: 'transistors, drawn blocks extracted' (all three), 'transistors,
    schematic' (none), 'transistors, pfd extracted' and so on, or the stand-ins."""
    stand = [c for c, (k, _) in origins.items() if k == "stand-in"]
    if stand:
        return "behavioural stand-ins: " + ",".join(stand)
    ext = [c for c in spice.DRAWN if origins[c][0] == "extracted"]
    if len(ext) == len(spice.DRAWN):
        return "transistors, drawn blocks extracted"
    return f"transistors, {' '.join(ext)} extracted" if ext else "transistors, schematic"


def netlist_lines(origins):
    """Which netlist each drawn block was read from, and the other cells' source, one line each."""
    lines = []
    for c in spice.DRAWN:
        kind, p = origins[c]
        what = {"extracted": "extracted layout", "schematic": "schematic", "stand-in": "behavioural stand-in"}[kind]
        lines.append(f"netlist: {c} from {_shown(p)} ({what})")
    rest = [c for c in spice.CELLS if c not in spice.DRAWN]
    for kind in ("schematic", "stand-in"):
        cells = [c for c in rest if origins[c][0] == kind]
        if cells:
            where = (f"from {_shown(origins[cells[0]][1])}" if os.environ.get("SIGNOFF_NETLIST")
                     else "circuits/CELL.sp" if kind == "schematic" else "benches/behavioural/CELL.sp")
            what = "schematic" if kind == "schematic" else "behavioural stand-ins"
            lines.append(f"netlist: {', '.join(cells)}: {what} ({where})")
    return lines


def tree_label(root=ROOT):
    """The source tree a run was made from: 'commit abc1234' when git sees no change to tracked files, 'working
    tree on abc1234' when it does, 'working tree (no git)' where git cannot tell."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "working tree (no git)"
    if not head:
        return "working tree (no git)"
    return f"working tree on {head}" if dirty else f"commit {head}"


def ic_text(vi, vdd, standins, tank=TANK_DEFAULT):
    """.ic lines: vi at its trial value, the tank at a zero crossing of tp - tn (DR-12), the divider latches in
    their fixed known state.  Nothing else: every other node starts at the operating point."""
    lines = ["* .ic of the integral node, the tank and the divider latches (written by benches/loop.py)",
             f".ic v(xpll.vi)={vi:.6f}"]
    for cell, fn in IC.items():
        if cell in standins:
            continue
        for node, val in fn(vdd, tank):
            lines.append(f".ic v({node})={val:.6f}")
    return "\n".join(lines) + "\n"


def band_params(code, vdd):
    return {f"vb{k}": (vdd if (code >> k) & 1 else 0) for k in range(3)}


def subckt_nodes(netlist, name):
    """Inner nodes of one subcircuit of a netlist (ports excluded), from its device lines."""
    lines, inside, ports = [], False, []
    for raw in netlist.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower().split()
        if low[0] == ".subckt" and len(low) > 1 and low[1] == name:
            inside, ports = True, low[2:]
            continue
        if inside and low[0].startswith(".ends"):
            break
        if inside:
            lines.append(low)
    if not inside:
        raise LoopError(f"no subcircuit {name} in the netlist")
    nodes = []
    for tok in lines:
        if tok[0].startswith("x"):
            k = next((i for i, x in enumerate(tok) if "=" in x), len(tok))
            devnodes = tok[1:k - 1]
        elif tok[0][0] in "rcl":
            devnodes = tok[1:3]
        elif tok[0][0] in "ve":
            devnodes = tok[1:3]
        elif tok[0].startswith("+") or tok[0].startswith("."):
            continue
        else:
            raise LoopError(f"{name}: device line not understood: {' '.join(tok)}")
        for n in devnodes:
            if n not in ports and n not in nodes and n != "0":
                nodes.append(n)
    if not nodes:
        raise LoopError(f"{name}: no inner nodes found")
    return nodes


def window_means(t, v, edges):
    """Time-mean of v over each window [edges[k], edges[k+1]] (trapezoid rule)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    out = []
    for a, b in zip(edges[:-1], edges[1:]):
        sel = (t >= a) & (t <= b)
        if sel.sum() < 2:
            raise LoopError(f"window {a * 1e9:.1f}-{b * 1e9:.1f} ns: fewer than two points")
        ts, vs = t[sel], v[sel]
        out.append(float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2 / (ts[-1] - ts[0])))
    return np.array(out)


def settling_match(f, v):
    """How well a node's window means v follow the frequency's f over the same windows: the correlation of
    the two sequences (1: same shape, -1: mirrored), and the node's move from the first window to the last.
    A node that stays put (move under 0.1 mV) gives correlation 0."""
    f, v = np.asarray(f, dtype=float), np.asarray(v, dtype=float)
    if f.size != v.size or f.size < 3:
        raise LoopError("settling match: at least three windows of equal count")
    move = float(v[-1] - v[0])
    if np.ptp(v) < 1e-4 or np.ptp(f) == 0:
        return 0.0, move
    return float(np.corrcoef(f, v)[0, 1]), move


class Bench:
    def __init__(self, standins, corner):
        self.standins = set(standins)
        self.corner = corner
        self.vdd = spice.corner_vdd(corner)
        # stand-in runs keep their own folders, named by the cells that are transistors
        real = [c for c in spice.CELLS if c not in self.standins]
        self.tag = None if not self.standins else "standins_" + ("_".join(real) if real else "all")
        self.files = {"pll.spice": (ROOT / "circuits" / "pll.sp").read_text()}
        if not os.environ.get("SIGNOFF_NETLIST"):
            self.files["cells.spice"] = cell_netlist(self.standins)
        if self.standins == set(spice.CELLS):
            self.code, self.vi0 = PRESET_STANDIN
        else:
            if corner not in PRESET:
                raise LoopError(f"no band preset for corner {corner}")
            self.code, self.vi0 = PRESET[corner]
        self.tank = TANK.get(corner, TANK_DEFAULT)
        self.coil = "vco" not in self.standins  # the coil check needs the transistor oscillator
        self.runs = []  # (name, wall s) of every ngspice run of the bench
        self.cpu_s = 0.0  # user + system s of those runs (each run's ngspice.cpu: runs of other threads not mixed in)

    def folder(self, name):
        tag = f"{self.tag}/{name}" if self.tag else name
        return spice.run_folder("loop", tag)

    def deck(self, deck, name, params, vi, extra=None):
        files = dict(self.files, **{"ic.spice": ic_text(vi, self.vdd, self.standins, self.tank)}, **(extra or {}))
        folder = self.folder(name)
        p = dict(band_params(self.code, self.vdd), **params)
        done = deck.split(".")[0].replace("loop_", "") + "_done"
        t0 = time.monotonic()
        spice.run_deck(ROOT / "benches" / deck, folder, params=p, cells=[], corner=self.corner,
                       extra_files=files, needs=[done])
        self.runs.append((name, time.monotonic() - t0))
        cpu = spice.parse_figures((folder / spice.CPU_FILE).read_text())
        self.cpu_s += cpu["user_s"] + cpu["system_s"]
        return folder

    def check_coil(self, w, t1, what):
        """The coil's current at t = 0 against its steady peak over the 4 ns before t1 (DR-12): within 2x."""
        if not self.coil:
            return None
        key = "i(l.xpll.xcoil.ls)"
        if key not in w:
            raise LoopError(f"{what}: no column {key}")
        i0, pk, ratio = coil_ratio(w["time"], w[key], t1 - 4e-9, t1)
        print(f"{what}: coil current at t = 0 {i0 * 1e3:+.2f} mA against its steady peak {pk * 1e3:.2f} mA "
              f"(ratio {ratio:.2f})", flush=True)
        if not COIL_RATIO[0] <= ratio <= COIL_RATIO[1]:
            raise LoopError(f"{what}: coil current at t = 0 is {ratio:.2f} of its steady peak, outside "
                            f"{COIL_RATIO[0]}-{COIL_RATIO[1]}: the tank's start is not consistent")
        return ratio

    def prerun(self, vi, k):
        folder = self.deck("loop_prerun.sp", f"prerun{k}", {"tstop": PRE_STOP, "tref": REF_SRC_DELAY}, vi)
        w = m.read_wrdata(folder / "prerun.txt")
        t = w["time"]
        f = m.differential_frequency(t, w["v(xpll.tp)"], w["v(xpll.tn)"], *F_WIN)
        fb = m.crossings(t, w["v(xpll.fb)"], self.vdd / 2, "rise")
        t_fb = first_edge_after(fb, T_FIRST)
        if t_fb + 1e-9 > PRE_STOP:
            raise LoopError(f"pre-run: first fb edge after {T_FIRST * 1e9:.0f} ns falls too late ({t_fb * 1e9:.2f} ns)")
        ref = m.crossings(t, w["v(ref)"], self.vdd / 2, "rise")
        delay = first_edge_after(ref, REF_SRC_DELAY) - (REF_SRC_DELAY + 50e-12)
        half = (F_WIN[0] + F_WIN[1]) / 2
        drift = (m.differential_frequency(t, w["v(xpll.tp)"], w["v(xpll.tn)"], half, F_WIN[1])
                 - m.differential_frequency(t, w["v(xpll.tp)"], w["v(xpll.tn)"], F_WIN[0], half))
        tank = tank_state(t, w["v(xpll.tp)"], w["v(xpll.tn)"], PRE_STOP - 4e-9, PRE_STOP)
        print(f"pre-run {k}: band {self.code}, vi {vi:.5f} V, tank started {self.tank[0]:.4f} +- {self.tank[1]:.3f} V "
              f"-> {f / 1e9:.6f} GHz (second half minus first "
              f"{drift / 1e6:+.2f} MHz), first fb edge {t_fb * 1e9:.4f} ns, reference path {delay * 1e12:.1f} ps, "
              f"tank ends {tank[0]:.4f} +- {tank[1]:.3f} V, {self.runs[-1][1]:.0f} s", flush=True)
        ratio = self.check_coil(w, PRE_STOP, f"pre-run {k}")
        return f, t_fb, delay, ratio, tank

    def trim(self):
        """Newton steps on vi (trim_step: the secant of the last two pre-runs, which start from one state and
        differ in vi alone); when vi runs into the end of its range, the next band towards the target (as the
        logic's search would pick) and vi from mid-range.  Returns vi, f, the first fb edge, the reference's
        path delay, the coil ratio and the number of pre-runs.  A first pre-run whose tank oscillates about
        another common mode than its start (CM_TOL) gives a step but no slope, and later runs start from its
        measured common mode and peak."""
        lo, hi = VI_RANGE
        pts = []
        v = self.vi0
        moves = 0
        for k in range(TRIM_RUNS):
            f, t_fb, delay, ratio, tank = self.prerun(v, k)
            pts.append((v, f))
            restart = k == 0 and abs(tank[0] - self.tank[0]) > CM_TOL and self.coil
            if abs(f - F_TARGET) < TRIM_TOL_RUN and not restart:
                return v, f, t_fb, delay, ratio, k + 1
            v = trim_step(pts, F_TARGET, lo, hi)
            pinned = v == pts[-1][0] and abs(f - F_TARGET) >= TRIM_TOL_RUN
            if restart:
                print(f"pre-run {k}: the tank oscillates about {tank[0]:.4f} V, not the start's {self.tank[0]:.4f} V: "
                      "later runs start from the measured common mode and peak", flush=True)
                self.tank = tank
                pts = []
            if pinned:
                step = 1 if f < F_TARGET else -1
                if moves >= MAX_BAND_MOVES or not 0 <= self.code + step <= 7:
                    raise LoopError(f"trim: vi pinned at {v:.3f} V with {f / 1e9:.4f} GHz in band {self.code}: "
                                    "no band reaches 4.0 GHz in the vi range")
                self.code += step
                moves += 1
                print(f"trim: band {self.code - step} does not reach 4.0 GHz; band {self.code}", flush=True)
                pts, v = [], (lo + hi) / 2
        last = f"(last {pts[-1][1] / 1e9:.6f} GHz at {pts[-1][0]:.5f} V)" if pts else ""
        raise LoopError(f"trim: {TRIM_RUNS} pre-runs without reaching +-{TRIM_TOL / 1e6:.1f} MHz {last}")

    def closed(self, vi, t_fb, delay, cycles):
        t_first = t_fb - START_ERR
        params = {
            "tref": ref_source_time(t_first, delay),
            "trel": t_first - T_REL,
            "tstop": t_first + cycles * T_REF + 0.3e-9,
        }
        folder = self.deck("loop_closed.sp", "closed", params, vi)
        wall = self.runs[-1][1]
        w = m.read_wrdata(folder / "closed.txt")
        figs, per = loop_figures(w, self.vdd, t_first, cycles)
        ratio = self.check_coil(w, t_first, "closed run")
        if ratio is not None:
            figs["coil_i0_ratio"] = ratio
        with open(folder / "lock.csv", "w", newline="") as fh:
            out = csv.writer(fh)
            out.writerow(["cycle", "t_ref_ns", "err_ps", "vp_v", "vi_v"])
            for k in range(cycles):
                out.writerow([k + 1, f"{per['t_ref'][k] * 1e9:.4f}", f"{per['err'][k] * 1e12:.3f}",
                              f"{per['vp'][k]:.5f}", f"{per['vi'][k]:.5f}"])
        return figs, per, wall, folder

    def drift(self, vi, tstop, window):
        """Open loop (pfd_rst high) from the loop's start for tstop: the tank's frequency and the mean of every
        slow node in windows of `window`; prints each node's move and how its course matches the frequency's."""
        netlist = self.files.get("cells.spice") or spice.cells_text()
        inner = [f"xpll.xvco.{n}" for n in subckt_nodes(netlist, "vco")]
        pins = ["xpll.tp", "xpll.tn", "xpll.vp", "xpll.vi", "xpll.ib_vco", "xpll.ib_div", "xpll.ib_buf",
                "xpll.ib_cpp", "xpll.ib_cpi"]
        nodes = pins + [n for n in inner if n not in pins]
        save = "* nodes written by the drift run (benches/loop.py)\n" + "".join(f".save v({n})\n" for n in nodes)
        folder = self.deck("loop_drift.sp", "drift", {"tstop": tstop, "tref": REF_SRC_DELAY}, vi,
                           {"save.spice": save})
        w = m.read_wrdata(folder / "drift.txt")
        col = lambda n: w.get(f"v({n})", w.get(n))  # noqa: E731  (wrdata 'all' names node voltages bare)
        missing = [n for n in nodes if col(n) is None]
        if missing:
            raise LoopError(f"drift run: no column for {', '.join(missing[:5])}")
        t = w["time"]
        edges = np.arange(0.0, tstop + 1e-15, window)
        if edges.size < 4:
            raise LoopError("drift run: fewer than three windows")
        f = np.array([m.differential_frequency(t, col("xpll.tp"), col("xpll.tn"), a, b)
                      for a, b in zip(edges[:-1], edges[1:])])
        print("drift: window (ns) and tank frequency (GHz), open loop, band "
              f"{self.code}, vi {vi:.4f} V:", flush=True)
        for a, b, x in zip(edges[:-1], edges[1:], f):
            print(f"  {a * 1e9:6.0f}-{b * 1e9:6.0f}  {x / 1e9:.6f}")
        rows = []
        # the first window holds the start's own fast transient: shapes are compared from the second on
        for n in nodes:
            if n in ("xpll.tp", "xpll.tn"):
                continue
            v = window_means(t, col(n), edges)
            r, move = settling_match(f[1:], v[1:])
            rows.append((n, v[1], v[-1], move, r))
        rows.sort(key=lambda x: -abs(x[3]))
        print("drift: node, mean in the second window and the last (V), move (mV), correlation with f:")
        for n, a, b, mv, r in rows:
            print(f"  {n:28s} {a:8.4f} {b:8.4f} {mv * 1e3:+8.2f} {r:+.3f}")
        return f, edges, rows, folder


def read_lock_csv(path):
    """Per-cycle table written by a closed run (cycle, t_ref_ns, err_ps, vp_v, vi_v)."""
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if len(rows) < HOLD + 1:
        raise LoopError(f"{path}: {len(rows)} cycles, at least {HOLD + 1} needed")
    try:
        return {"t_ref": np.array([float(r["t_ref_ns"]) for r in rows]) * 1e-9,
                "err": np.array([float(r["err_ps"]) for r in rows]) * 1e-12,
                "vp": np.array([float(r["vp_v"]) for r in rows]),
                "vi": np.array([float(r["vi_v"]) for r in rows])}
    except (KeyError, TypeError, ValueError) as e:
        raise LoopError(f"{path}: unreadable row ({e})") from None


def plot(per, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    n = np.arange(1, per["err"].size + 1)
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=90)
    a.plot(n, per["err"] * 1e12, "o-", ms=3)
    a.axhline(0, color="k", lw=0.5)
    a.axhspan(-50, 50, color="g", alpha=0.1)
    a.set_ylabel("phase error (ps)")
    a.set_title(title, fontsize=9)
    b.plot(n, per["vi"], "s-", ms=3, label="vi")
    b.plot(n, per["vp"], ".-", ms=3, label="vp")
    b.set_ylabel("V")
    b.set_xlabel("reference cycle")
    b.legend(fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def run_transistor_loop(corner=None, standins=(), cycles=N_CYCLES, band=None, vi0=None):
    """The transistor loop at one corner: pre-runs trim vi, then the closed run.  Returns (figs, per):
    figs start_err_ps, hold_err_ps, f_out_ghz, power_mw, trim_err_mhz, wall_s (closed run), cpu_s (user +
    system of this call's ngspice runs), vi_trim_v, band, prerun_count, coil_i0_ratio (transistor oscillator
    only); per {"t_ref", "err", "vp", "vi"} at each reference cycle (s, s, V, V).  cpu_s is read from the runs'
    own ngspice.cpu, so runs that another thread makes meanwhile (benches/pll_model.py measures the gains beside
    the loop) are not counted.  Under signoff it reads $SIGNOFF_NETLIST, $SIGNOFF_HEADER and $SIGNOFF_DIR through
    pllbench.spice; corner must then be the run's."""
    under = os.environ.get("SIGNOFF_CORNER")
    if corner and under and corner != under:
        raise LoopError(f"corner {corner} asked under signoff's {under}")
    corner = corner or spice.corner_name()
    bad = [c for c in standins if c not in spice.CELLS]
    if bad:
        raise LoopError(f"unknown cells {bad}")
    if cycles < HOLD + 1:
        raise LoopError(f"at least {HOLD + 1} cycles")
    bench = Bench(standins, corner)
    if band is not None:
        bench.code = band
    if vi0 is not None:
        bench.vi0 = vi0
    origins = cell_origins(standins)
    kind = netlist_kind_of(origins)
    print(f"loop at {corner} ({kind}); band {bench.code}, vi from {bench.vi0:.3f} V", flush=True)
    for line in netlist_lines(origins):
        print(line, flush=True)
    vi, f, t_fb, delay, ratio, runs = bench.trim()
    print(f"trimmed: band {bench.code}, vi {vi:.5f} V, {f / 1e9:.6f} GHz after {runs} pre-runs", flush=True)
    figs, per, wall, folder = bench.closed(vi, t_fb, delay, cycles)
    figs.update({
        "trim_err_mhz": (f - F_TARGET) / 1e6,
        "wall_s": wall,
        "cpu_s": bench.cpu_s,
        "vi_trim_v": vi,
        "band": bench.code,
        "prerun_count": runs,
    })
    LAST_RUN.update(folder=folder, kind=kind, corner=corner, origins=origins)
    return figs, per


LAST_RUN = {}  # run folder, kind, corner and cell origins of the last run_transistor_loop call (for main's output)


FIG_ORDER = ("start_err_ps", "hold_err_ps", "f_out_ghz", "power_mw", "trim_err_mhz", "wall_s", "cpu_s",
             "vi_trim_v", "band", "prerun_count", "coil_i0_ratio")


def netlist_kind(lock_csv):
    """What a finished run simulated, from the nearest cells.spice at or above its lock.csv (every run folder
    holds the one its deck read): 'transistors, drawn blocks extracted' where it holds the three drawn blocks
    extracted, 'transistors, schematic' where it holds none.  A lock.csv with no cells.spice near it fails."""
    for d in list(Path(lock_csv).resolve().parents)[:5]:
        f = d / "cells.spice"
        if f.is_file():
            ext = extracted_cells(f.read_text())
            return netlist_kind_of({c: ("extracted" if c in ext else "schematic", f) for c in spice.CELLS})
    raise LoopError(f"{lock_csv}: no cells.spice in its run folder or above: what it simulated is unknown")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=None)
    ap.add_argument("--standins", default="", help="development aid: cells taken from benches/behavioural ('all')")
    ap.add_argument("--cycles", type=int, default=N_CYCLES, help="development aid: a shorter closed run")
    ap.add_argument("--band", type=int, default=None, help="development aid: band code in place of the preset")
    ap.add_argument("--vi0", type=float, default=None, help="development aid: starting vi in place of the preset")
    ap.add_argument("--t-first", type=float, default=None, metavar="NS",
                    help="development aid: first compared edge no earlier than this (pre-runs 16 ns longer)")
    ap.add_argument("--trim-tol", type=float, default=None, metavar="MHZ",
                    help="development aid: trim tolerance in place of +-0.5 MHz")
    ap.add_argument("--plot", action="store_true", help="draw build/plots/lock_CORNER.png (outside signoff)")
    ap.add_argument("--plot-csv", default=None, metavar="LOCK_CSV",
                    help="draw docs/plots/lock_CORNER.png from a finished run's lock.csv, without simulating "
                         "(make plots)")
    ap.add_argument("--run-name", default=None, metavar="TEXT",
                    help="with --plot-csv: the run that made the table, for the plot's title")
    ap.add_argument("--out", default=None, metavar="PNG", help="the plot's file in place of the default")
    ap.add_argument("--drift", action="store_true",
                    help="open-loop drift run from the loop's start (1 us, pfd_rst high; outside signoff)")
    a = ap.parse_args(argv)
    under_signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    if a.corner:
        os.environ["CORNER"] = a.corner
    if a.run_name is not None and not a.plot_csv:
        print("error: --run-name goes with --plot-csv (a run by this script names its own tree)", file=sys.stderr)
        return 1
    if a.plot_csv:
        try:
            per = read_lock_csv(a.plot_csv)
            kind = netlist_kind(a.plot_csv)
        except (LoopError, OSError, ValueError) as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
        corner = spice.corner_name()
        hold = float(np.max(np.abs(per["err"][-HOLD:]))) * 1e12
        path = Path(a.out) if a.out else ROOT / "docs" / "plots" / f"lock_{corner}.png"
        run = a.run_name or f"the run of {_shown(Path(a.plot_csv).resolve())}"
        plot(per, path, f"{corner}, {kind}: start {abs(per['err'][0]) * 1e12:.0f} ps, "
                        f"hold (last {HOLD} cycles) {hold:.1f} ps\n{run}")
        print(f"plot: {path}")
        return 0
    standins = spice.CELLS if a.standins == "all" else [c for c in a.standins.split(",") if c]
    try:
        if under_signoff and (standins or a.cycles != N_CYCLES or a.plot or a.band is not None
                              or a.vi0 is not None or a.drift or a.trim_tol is not None
                              or a.t_first is not None):
            raise LoopError("stand-ins, shortened runs, band or vi overrides, drift runs and plots are "
                            "development aids: not under signoff")
        if a.drift:
            ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
            bench = Bench(standins, spice.corner_name())
            if a.band is not None:
                bench.code = a.band
            vi = a.vi0 if a.vi0 is not None else bench.vi0
            print(f"drift run at {bench.corner}: band {bench.code}, vi {vi:.4f} V, {DRIFT_STOP * 1e9:.0f} ns open "
                  "loop", flush=True)
            for line in netlist_lines(cell_origins(standins)):
                print(line, flush=True)
            f, edges, rows, folder = bench.drift(vi, DRIFT_STOP, DRIFT_WIN)
            ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"drift_mhz = {(f[-1] - f[1]) / 1e6:.6g}")
            print(f"drift_first_mhz = {(f[1] - f[0]) / 1e6:.6g}")
            print(f"wall_s = {bench.runs[-1][1]:.6g}")
            print(f"cpu_s = {(ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime):.6g}")
            print(f"drift waveforms: {folder / 'drift.txt'}")
            return 0
        if a.t_first is not None:
            global T_FIRST, PRE_STOP, F_WIN
            if not 16 <= a.t_first <= 200:
                raise LoopError("--t-first must lie in 16-200 ns")
            T_FIRST = a.t_first * 1e-9
            PRE_STOP = T_FIRST + 16e-9
            F_WIN = (T_FIRST, PRE_STOP)
        if a.trim_tol is not None:
            if not 0 < a.trim_tol <= TRIM_TOL / 1e6:
                raise LoopError(f"--trim-tol must lie in (0, {TRIM_TOL / 1e6:g}] MHz")
            global TRIM_TOL_RUN
            TRIM_TOL_RUN = a.trim_tol * 1e6
        figs, per = run_transistor_loop(None, standins, a.cycles, a.band, a.vi0)
    except (spice.BenchError, m.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k in range(per["err"].size):
        print(f"cycle {k + 1:2d}: error {per['err'][k] * 1e12:8.2f} ps  vp {per['vp'][k]:.4f} V  vi {per['vi'][k]:.4f} V")
    folder, kind, corner = LAST_RUN["folder"], LAST_RUN["kind"], LAST_RUN["corner"]
    for line in netlist_lines(LAST_RUN["origins"]):
        print(line)
    print(f"figures at {corner} ({kind}):")
    for k in FIG_ORDER:
        if k in figs:
            print(f"{k} = {figs[k]:.6g}")
    print(f"per-cycle errors: {folder / 'lock.csv'}")
    if a.plot:
        # a run by hand: its plot stays under build/; the committed plots come from a sign-off run (make plots)
        name = f"lock_{corner}.png" if not standins else f"lock_{corner}_standins.png"
        path = Path(a.out) if a.out else (ROOT / "build" / "plots" / name) if not standins else (folder / name)
        plot(per, path, f"{corner}: {kind}; start {figs['start_err_ps']:.0f} ps, hold {figs['hold_err_ps']:.1f} ps, "
                        f"{figs['f_out_ghz']:.5f} GHz\nbenches/loop.py --corner {corner}, {tree_label()}")
        print(f"plot: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
