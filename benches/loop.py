"""Loop bench: the whole PLL on transistors, started near lock with a phase error, run for 40 reference cycles.

As in the architecture's section 6, "The transistor run":
1. band preset for the corner; tank and every divider latch started by .ic;
2. short open-loop pre-runs on the same transistor deck (benches/loop_prerun.sp: pfd_rst high, pre low, vi
   started by .ic at the trial value and held on C_i: the preset is the .ic, not a source) trim vi by Newton
   steps (the secant slope where it is plausible, else the oscillator's typical K_i) until the output is
   within +-0.5 MHz of 4.0 GHz over 16-40 ns, and give the first fb edge after T_FIRST
   and the reference's arrival delay at the PFD input.  The divider latches start in one fixed state every
   run; the oscillator (tank, vp and the vco's inner nodes) starts the second pre-run from the first's state
   at its last tank peak and the third from the second's; from then on every pre-run and the closed run
   start from that same state, so that they differ in vi alone (frequencies carried forward run by run
   scattered by 1-2 MHz, more than the trim's tolerance).  Carrying the state lets the AC-coupled varactor
   gates and the vco's bias nodes start settled (started from the operating point they drifted the output by
   -30 MHz from 4 to 40 ns at tt).  The closed run starts from exactly the state of the pre-run that met the
   trim.  A pre-run that ngspice cannot start from the carried state runs again, once, from the state the
   previous pre-run started from;
3. the reference is delayed so that it reaches the PFD 230 ps before that fb edge (fb lags: UP pulses, the
   error is positive), pfd_rst is released 2 ns before it, and 40 reference cycles run closed
   (benches/loop_closed.sp; trap, 5 ps maximum step, one thread).

Figures: start_err_ps (|error| at the first compared edge), hold_err_ps (largest |error| over the last 8
reference cycles), f_out_ghz (mean tank frequency over the last 8 reference cycles), power_mw (the IP's vdd
source over the last 8 cycles, 200 fF clock load driven), trim_err_mhz (the pre-run's final frequency error),
wall_s (wall time of the closed run).  The per-cycle error with vp and vi goes to lock.csv in the run folder;
--plot (outside signoff) draws docs/plots/lock_CORNER.png, and --plot-csv LOCK_CSV draws it from a finished
run's table without simulating.

Development aids, refused under signoff: --standins CELLS (or 'all') takes those cells from the behavioural
stand-ins in benches/behavioural/ instead of circuits/ (`--standins all` is the fast behavioural loop: the
plan's loop numbers, about 15 s); --cycles shortens the closed run; --band and --vi0 override the preset.
"""
import argparse
import csv
import os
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
TRIM_RUNS = 8
SETTLE_RUNS = 2  # the first pre-runs carry the oscillator's state forward; later ones start from the same state
MAX_BAND_MOVES = 2  # bands the trim may step when vi runs out of range
T_FIRST = 16e-9  # first compared fb edge no earlier: tank amplitude, bias and vp settled
PRE_STOP = 40e-9  # pre-run length
F_WIN = (16e-9, 40e-9)  # pre-run frequency window
T_REL = 2e-9  # pfd_rst falls this long before the first compared reference edge
REF_SRC_DELAY = 2e-9  # reference source delay in the pre-run (it only measures the path to the PFD)
VI_RANGE = (0.30, 0.90)  # vi the trim may use (pumps' usable range 0.35-0.85 V, a little room for the search)

# Band preset and starting vi by corner: the code and vi at which the oscillator reaches 4.0 GHz there, from
# the oscillator bench; the pre-run trims vi from here.  Code 0 is the slowest band.
PRESET = {
    "tt": (4, 0.60),  # loop pre-run trim at tt: 3.9996 GHz at vi 0.604 V (vco bench: 4.014 GHz at 0.6 V)
    "ss_hot": (4, 0.70),  # not yet from the oscillator bench: the trim steps the band if vi runs out
    "ff_cold": (4, 0.47),  # oscillator bench at ff_cold: code 4 reaches 4.0 GHz at vi 0.462 V
}
PRESET_STANDIN = (4, 0.60)  # the stand-in oscillator's 4.0 GHz point


# Tank start (common mode, single-ended peak) before the first pre-run; each pre-run then measures the
# oscillating tank's own and the next run starts there.  A tank started off its oscillating common mode steps
# the AC-coupled varactor gates, whose 26 kOhm bias resistors take about 130 ns to recover: the frequency
# drifts through the whole run (seen: -16 MHz over 30 ns with the tank started about 0.6 V at tt).  Started at
# its own common mode it still drifted (-30 MHz from 4 to 40 ns): hence the snapshot of the whole oscillator.
TANK_START = (0.52, 0.33)


def tank_ic(vdd, tank):
    """Tank started at its oscillating common mode and amplitude (from the previous pre-run)."""
    cm, amp = tank
    return [("xpll.tp", cm + amp), ("xpll.tn", cm - amp)]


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


def snapshot(w, names, t0, t1):
    """Node values at the instant in [t0, t1] where the tank's differential voltage peaks."""
    t = w["time"]
    sel = np.nonzero((t >= t0) & (t <= t1))[0]
    if sel.size < 3:
        raise LoopError("snapshot: window outside the run")
    d = w["v(xpll.tp)"] - w["v(xpll.tn)"]
    i = sel[int(np.argmax(d[sel]))]
    out = {}
    for n in names:
        key = f"v({n})"
        if key not in w:
            raise LoopError(f"snapshot: no column {key}")
        out[n] = float(w[key][i])
    return out


# .ic of the tank and every divider latch, by transistor cell: (net under xpll, value as a share of vdd or
# a function of vdd).  Stand-ins start from their own code-model states.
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


def div4_ic(vdd, tank):
    """div4 in state 00 with clk low and rstb high, the state just after reset (the cell's notes)."""
    x = "xpll.xdiv4"
    hi = {"a1", "m1", "s1", "n1", "b2", "s2", "n2", "d1", "clkb"}
    lo = {"b1", "q1", "a2", "m2", "q2", "clkd", "rst"}
    return ([(f"{x}.{n}", vdd) for n in sorted(hi)] + [(f"{x}.{n}", 0.0) for n in sorted(lo)]
            + [("xpll.fb", 0.0)])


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

def cell_netlist(standins):
    """Cells text outside signoff: each cell from circuits/, or from benches/behavioural/ if a stand-in."""
    out = []
    for cell in spice.CELLS:
        p = (STANDIN_DIR if cell in standins else ROOT / "circuits") / f"{cell}.sp"
        if not p.is_file():
            raise LoopError(f"cell {cell}: missing {p}")
        out.append(p.read_text())
    return "\n".join(out)


def ic_text(vi, vdd, standins, tank=TANK_START, snap=None):
    """.ic lines: vi at its trial value; the oscillator (tank, vp and the vco's inner nodes) from a snapshot of
    the previous pre-run at a tank peak when there is one, else the tank alone; the divider latches in their
    fixed known state."""
    lines = ["* .ic of the integral node, the oscillator and the divider latches (written by benches/loop.py)",
             f".ic v(xpll.vi)={vi:.6f}"]
    for cell, fn in IC.items():
        if cell in standins:
            continue
        if cell == "vco" and snap:
            lines += [f".ic v({n})={v:.6f}" for n, v in snap.items()]
            continue
        for node, val in fn(vdd, tank):
            lines.append(f".ic v({node})={val:.6f}")
    return "\n".join(lines) + "\n"


def band_params(code, vdd):
    return {f"vb{k}": (vdd if (code >> k) & 1 else 0) for k in range(3)}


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
        self.tank = TANK_START
        self.snap = None
        self.prev_state = None  # the oscillator state the last carried-state pre-run started from
        # the oscillator's state is carried from one pre-run to the next by a snapshot of these nodes
        if "vco" in self.standins:
            self.snap_nodes = ["xpll.vp"]
        else:
            netlist = self.files.get("cells.spice") or spice.cells_text()
            self.snap_nodes = (["xpll.tp", "xpll.tn", "xpll.vp"]
                               + [f"xpll.xvco.{n}" for n in subckt_nodes(netlist, "vco")])

    def folder(self, name):
        tag = f"{self.tag}/{name}" if self.tag else name
        return spice.run_folder("loop", tag)

    def deck(self, deck, name, params, vi):
        files = dict(self.files, **{"ic.spice": ic_text(vi, self.vdd, self.standins, self.tank, self.snap)})
        folder = self.folder(name)
        p = dict(band_params(self.code, self.vdd), **params)
        done = "prerun_done" if "prerun" in deck else "closed_done"
        text = (ROOT / "benches" / deck).read_text()
        vecs = " ".join(f"v({n})" for n in self.snap_nodes if f"v({n}) " not in text)
        if "SNAPSHOT_VECTORS" in text:
            text = text.replace("SNAPSHOT_VECTORS", vecs)
        (folder / deck).write_text(text)
        spice.run_deck(folder / deck, folder, params=p, cells=[], corner=self.corner,
                       extra_files=files, needs=[done])
        return folder

    def prerun_retry(self, vi, k):
        """A pre-run; where ngspice cannot start the transient from the carried oscillator state (seen at
        ss_hot: 'Timestep too small' at 50 fs on an inner node of a coupling cap_cmim, at any vi), the same run
        from the state that the previous pre-run started from, once, said in the log.  Returns the pre-run's
        figures and the vi it ran at."""
        try:
            return (*self.prerun(vi, k), vi)
        except spice.BenchError as e:
            if "ngspice exited" not in str(e) or self.prev_state is None:
                raise
            print(f"pre-run {k}: ngspice could not start from the carried state ({e}); again from the state "
                  "the previous pre-run started from", flush=True)
            self.tank, self.snap = self.prev_state
            self.prev_state = None
            return (*self.prerun(vi, f"{k}r"), vi)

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
        tank = tank_state(t, w["v(xpll.tp)"], w["v(xpll.tn)"], F_WIN[1] - 4e-9, F_WIN[1])
        print(f"pre-run {k}: vi {vi:.5f} V -> {f / 1e9:.6f} GHz (second half minus first {drift / 1e6:+.2f} MHz), "
              f"first fb edge {t_fb * 1e9:.4f} ns, reference path {delay * 1e12:.1f} ps, tank started "
              f"{self.tank[0]:.3f} +- {self.tank[1]:.3f} V, ends {tank[0]:.3f} +- {tank[1]:.3f} V", flush=True)
        snap = snapshot(w, self.snap_nodes, PRE_STOP - 2e-9, PRE_STOP)
        return f, t_fb, delay, tank, snap

    def trim(self):
        """Newton steps on vi (trim_step); when vi runs into the end of its range, the next band towards the target (as the
        logic's search would pick) and vi from mid-range.  Returns vi, f, the first fb edge, the reference's
        path delay and the number of pre-runs."""
        lo, hi = VI_RANGE
        pts = []
        v = self.vi0
        moves = 0
        for k in range(TRIM_RUNS):
            f, t_fb, delay, tank, snap, v = self.prerun_retry(v, k)
            pts.append((v, f))
            if abs(f - F_TARGET) < TRIM_TOL:
                return v, f, t_fb, delay, k + 1
            settling = k < SETTLE_RUNS and "vco" not in self.standins
            if settling:
                # the next run starts from this one's oscillator state; after SETTLE_RUNS the state is frozen,
                # so that every later pre-run (and the closed run) starts from the same oscillator state and
                # differs from the others in vi alone
                self.prev_state = (self.tank, self.snap)
                self.tank, self.snap = tank, snap
            v = trim_step(pts, F_TARGET, lo, hi)
            pinned = v == pts[-1][0]
            if settling:
                # a run from a state that the next run does not share gives a step but no slope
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
        raise LoopError(f"trim: {TRIM_RUNS} pre-runs without reaching +-{TRIM_TOL / 1e6:.1f} MHz "
                        f"(last {pts[-1][1] / 1e9:.6f} GHz at {pts[-1][0]:.5f} V)" if pts else
                        f"trim: {TRIM_RUNS} pre-runs without reaching +-{TRIM_TOL / 1e6:.1f} MHz")

    def closed(self, vi, t_fb, delay, cycles):
        t_first = t_fb - START_ERR
        params = {
            "tref": ref_source_time(t_first, delay),
            "trel": t_first - T_REL,
            "tstop": t_first + cycles * T_REF + 0.3e-9,
        }
        t0 = time.monotonic()
        folder = self.deck("loop_closed.sp", "closed", params, vi)
        wall = time.monotonic() - t0
        w = m.read_wrdata(folder / "closed.txt")
        figs, per = loop_figures(w, self.vdd, t_first, cycles)
        with open(folder / "lock.csv", "w", newline="") as fh:
            out = csv.writer(fh)
            out.writerow(["cycle", "t_ref_ns", "err_ps", "vp_v", "vi_v"])
            for k in range(cycles):
                out.writerow([k + 1, f"{per['t_ref'][k] * 1e9:.4f}", f"{per['err'][k] * 1e12:.3f}",
                              f"{per['vp'][k]:.5f}", f"{per['vi'][k]:.5f}"])
        return figs, per, wall, folder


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


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=None)
    ap.add_argument("--standins", default="", help="development aid: cells taken from benches/behavioural ('all')")
    ap.add_argument("--cycles", type=int, default=N_CYCLES, help="development aid: a shorter closed run")
    ap.add_argument("--band", type=int, default=None, help="development aid: band code in place of the preset")
    ap.add_argument("--vi0", type=float, default=None, help="development aid: starting vi in place of the preset")
    ap.add_argument("--plot", action="store_true", help="draw docs/plots/lock_CORNER.png (outside signoff)")
    ap.add_argument("--plot-csv", default=None, metavar="LOCK_CSV",
                    help="draw docs/plots/lock_CORNER.png from a finished run's lock.csv, without simulating")
    a = ap.parse_args(argv)
    under_signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    if a.corner:
        os.environ["CORNER"] = a.corner
    if a.plot_csv:
        try:
            per = read_lock_csv(a.plot_csv)
        except (LoopError, OSError, ValueError) as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
        corner = spice.corner_name()
        hold = float(np.max(np.abs(per["err"][-HOLD:]))) * 1e12
        path = ROOT / "docs" / "plots" / f"lock_{corner}.png"
        plot(per, path, f"{corner}, schematic (transistors): start {abs(per['err'][0]) * 1e12:.0f} ps, "
                        f"hold (last {HOLD} cycles) {hold:.1f} ps")
        print(f"plot: {path}")
        return 0
    standins = spice.CELLS if a.standins == "all" else [c for c in a.standins.split(",") if c]
    try:
        bad = [c for c in standins if c not in spice.CELLS]
        if bad:
            raise LoopError(f"unknown cells {bad}")
        if under_signoff and (standins or a.cycles != N_CYCLES or a.plot or a.band is not None
                              or a.vi0 is not None):
            raise LoopError("stand-ins, shortened runs, band or vi overrides and plots are development aids: not under signoff")
        if a.cycles < HOLD + 1:
            raise LoopError(f"at least {HOLD + 1} cycles")
        corner = spice.corner_name()
        bench = Bench(standins, corner)
        if a.band is not None:
            bench.code = a.band
        if a.vi0 is not None:
            bench.vi0 = a.vi0
        kind = "behavioural stand-ins: " + ",".join(standins) if standins else "transistors"
        print(f"loop at {corner} ({kind}); band {bench.code}, vi from {bench.vi0:.3f} V", flush=True)
        vi, f, t_fb, delay, runs = bench.trim()
        print(f"trimmed: band {bench.code}, vi {vi:.5f} V, {f / 1e9:.6f} GHz after {runs} pre-runs", flush=True)
        figs, per, wall, folder = bench.closed(vi, t_fb, delay, a.cycles)
    except (spice.BenchError, m.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k in range(per["err"].size):
        print(f"cycle {k + 1:2d}: error {per['err'][k] * 1e12:8.2f} ps  vp {per['vp'][k]:.4f} V  vi {per['vi'][k]:.4f} V")
    figs["trim_err_mhz"] = (f - F_TARGET) / 1e6
    figs["wall_s"] = wall
    for k in ("start_err_ps", "hold_err_ps", "f_out_ghz", "power_mw", "trim_err_mhz", "wall_s"):
        print(f"{k} = {figs[k]:.6g}")
    print(f"per-cycle errors: {folder / 'lock.csv'}")
    if a.plot:
        name = f"lock_{corner}.png" if not standins else f"lock_{corner}_standins.png"
        path = (ROOT / "docs" / "plots" / name) if not standins else (folder / name)
        plot(per, path, f"{corner}: {kind}; start {figs['start_err_ps']:.0f} ps, hold {figs['hold_err_ps']:.1f} ps, "
                        f"{figs['f_out_ghz']:.5f} GHz")
        print(f"plot: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
