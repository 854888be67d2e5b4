"""Pump bench: static phase error of the integral pump, the pumps' currents and mismatch, and I_p*R_p.

Cells: bias, refrx, pfd, cp_prop, cp_int, lf, div4 (each pump fed from its own bias output).  Decks: benches/pump_dc.sp,
benches/pump_fb.sp and benches/pump_tran.sp (the sources of each transient run written into its folder as
pump_pwl.spice, vi, the stop time and the step ceiling into params.spice).  Three kinds of run:

1. DC (one run): each pump's UP and DN currents with its output held by a bench source, over out = 0.4-0.8 V
   (cp_prop) and 0.35-0.85 V (cp_int), less the held source's current with both pumps dumping (the filter's
   R_p to vpref and leakage); the switches are held by static levels through 2 kOhm.  A second lf
   instance, fed a +-10 uA test current into vp, gives the proportional path's resistance R_p (the drawn R_p
   in series with the vpref divider), so iprp_v = I_p*R_p at this corner.
2. fb's edge (one run, beside the DC run): div4 clocked at 500 MHz and released, its output over 150 um into the
   matched stage (whose output drives 20 fF and the PFD's fb input), its second output into the wire to the logic
   and the logic's input; fb at the matched stage's input is written, and its 2nd rising edge after the release
   and the fall after it are kept as points within 1 mV of the run's waveform (fb_edge_shape()).  The run has
   this bench run's models, so a mismatch sample's own div4 and matched stage shape its edge.
3. Transient, two runs per vi level: the PFD driven as the loop drives it (RC-6): ref from a PWL source through
   2 kOhm with 100 ps edges into the reference receiver, fb the recorded edge replayed by a PWL source at the
   matched stage's input at each asked offset (the matched stage's input current is in the recorded wave); the
   PFD drives both pumps and the filter.  div4 is not clocked in these runs (fb's shape comes from run 2).  Every
   offset is measured, fb's rising mid-supply crossing less the reference's at the receivers' inputs (where the
   loop bench reads its phase error), and the fits below are over those measured offsets.  vi is a stiff held
   node (a bench source at 0.35, 0.6 or 0.85 V on the filter's C_i); the source's current over one reference
   period in steady state is the integral pump's net charge per cycle.  Round 1 runs one offset (fb - ref =
   0 ps: two cycles, the second measured) and steps to the zero of the charge along the integral pump's DC
   current (the mean of I_up and I_dn at that vi, from the DC run); round 2 runs two cycles at that offset (at
   least R2_MIN_STEP from round 1's), the second measured, and the zero of the line through the two measured
   points is the static phase error at that vi.  Neither round has a warm-up cycle (at tt a third cycle's charge
   differed from the second's by at most 0.0006 fC, 0.02 ps).  Trap, at most 7 ps a step (each PWL corner a
   breakpoint; 10 ps moved spe035 by 0.51 ps at ff_cold); only the vectors read are saved.  rst holds the PFD
   cleared through each run's operating point and falls at 1 ns, before the first edge (the deck's pfd
   section, so spur.py's runs take it too).

A 0 V source in series with the proportional pump's output reads its net charge in the same cycles: spp_ps
is the offset at which that charge is zero (the worst of the three vi levels), the error the loop holds while
its slow integral path has not yet taken the proportional path's offset over, and qprop0_fc its charge per
cycle at the integral pump's zero (vi = 0.6 V).

Prints spe_ps (the worst of the three, with its sign: positive when fb lags ref at lock), spe035_ps,
spe060_ps, spe085_ps, ip_ua, ii_ua, rp_kohm, iprp_v, prop_mismatch_pct, int_mismatch_pct (worst
(I_up - I_dn)/mean over each pump's range, signed), qsw_fc (net charge per cycle at vi = 0.6 V less the
current mismatch times the measured overlap: the switch charge), and tovl_ps (UP/DN overlap in round 1 at vi = 0.6 V).
All figures are schematic (transistor) figures of this corner.
"""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import measure, spice  # noqa: E402
from pllbench.spice import BenchError  # noqa: E402

T_REF = 8e-9          # 125 MHz reference
T_EDGE = 125e-12      # full-swing ramp: 100 ps 10-90 %
T_DIV = 2e-9          # div4's clock: 500 MHz
T0 = 4.5e-9           # the first reference edge
# fb's recorded edge (benches/pump_fb.sp): the deck's clock rises at FB_TCK + k*T_DIV and its release falls in the
# low phase before FB_TCK + T_DIV, so fb rises on the clock edges at FB_TCK + 2*T_DIV + k*T_REF; the 2nd is kept,
# from FB_BEFORE before its mid-supply crossing to FB_AFTER after it, and the same about the fall that follows
FB_TCK = 1e-9
FB_BEFORE, FB_AFTER = 0.25e-9, 0.6e-9
FB_TOL = 1e-3         # V: the replayed points' largest departure from the recorded wave: each point is a breakpoint;
                      # 1 mV moves the 20-80 % crossings by at most 10 fs (0.3 mV: 111 points a cycle, 7 % more steps)
# the reference's mid-supply crossing at its receiver's input after its source's ramp starts, about: half the 125 ps
# ramp and the 2 kOhm into about 15 fF (at tt round 1's offsets, measured, fell at -15.8 and +24.2 ps; the fits use
# the measured offsets)
REF_MID = 95e-12
VI_LEVELS = (0.35, 0.6, 0.85)
OFFSET_R1 = 0.0       # round 1's one offset
R2_MIN_STEP = 5e-12   # round 2 at least this far from round 1's measured offset, so that the line is set by both
CELLS = ["bias", "refrx", "pfd", "cp_prop", "cp_int", "lf", "div4"]

HERE = Path(__file__).resolve().parent
DC_DECK = HERE / "pump_dc.sp"
FB_DECK = HERE / "pump_fb.sp"
TRAN_DECK = HERE / "pump_tran.sp"
TMAX_SPUR = "5p"      # the step ceiling of run_charges' default (spur.py's static offset)
TMAX = "7p"           # the pump bench's own transient runs (see the docstring)
WARM_R1 = 0           # warm-up cycles of a round-1 run before its first offset's two cycles
WARM_R2 = 0           # warm-up cycles of a round-2 run before its two cycles at the interpolated offset


def deck_section(path, name):
    """The lines of a deck between '* ---- NAME...' and '* ---- end NAME ----', markers excluded."""
    lines = Path(path).read_text().splitlines()
    try:
        a = next(i for i, ln in enumerate(lines) if ln.startswith(f"* ---- {name}"))
        b = next(i for i, ln in enumerate(lines) if ln.strip() == f"* ---- end {name} ----")
    except StopIteration:
        raise BenchError(f"{path}: no section {name}") from None
    if b <= a:
        raise BenchError(f"{path}: section {name} ends before it starts")
    return "\n" + "\n".join(lines[a + 1:b]) + "\n"


# The pump bench's blocks as deck text (read from benches/pump_tran.sp), for decks that add their own
# measurement around them (benches/spur.py): CORE is the bias, pumps and filter with their wires; PFD is the
# reference receiver, fb's matched stage, and the PFD with its wires (the sources are pump_pwl.spice's).
CORE = deck_section(TRAN_DECK, "core")
PFD = deck_section(TRAN_DECK, "pfd")


def pwl_text(edges, vdd, high=T_REF / 2):
    """PWL points (time, volt) of a clock whose rising edges are at `edges`, each high for `high`."""
    pts = [(0.0, 0.0)]
    for t in edges:
        pts.append((t, 0.0))
        pts.append((t + T_EDGE, vdd))
        f = t + high
        pts.append((f, vdd))
        pts.append((f + T_EDGE, 0.0))
    pts.sort()
    return pwl_lines(pts, "PWL edges", 6, 4)


def pwl_lines(pts, what, t_digits, v_digits):
    """A PWL source's points as continuation lines; times must rise, else `what` overlap and the run stops."""
    out, last = [], -1.0
    for t, v in pts:
        if t <= last:
            raise BenchError(f"{what} overlap: an offset is too large for the period")
        out.append(f"+ {t:.{t_digits}e} {v:.{v_digits}f}")
        last = t
    return "\n" + "\n".join(out) + "\n+ "


def schedule(offsets, cycles_each=2, warm=1, t0=None):
    """Reference edges and fb edges for a run: `warm` cycles at the first offset, then `cycles_each` at each.

    Returns (ref_edges, fb_edges, windows): windows[k] is the (t0, t1) of the measured cycle of offsets[k],
    the last cycle of its segment, taken from half a period before its reference edge to half a period after.
    """
    t0 = T0 if t0 is None else t0
    ref, fb, windows = [], [], []
    k = 0
    for i, off in enumerate(offsets):
        n = cycles_each + (warm if i == 0 else 0)
        for j in range(n):
            t = t0 + k * T_REF
            ref.append(t)
            fb.append(t + off)
            if j == n - 1:
                windows.append((t - T_REF / 2 + T_EDGE, t + T_REF / 2 + T_EDGE))
            k += 1
    return ref, fb, windows


def cycle_charge(t, i, window):
    """Charge of i over one window (trapezoid over the simulator's own points), in C."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    a, b = window
    if t.size < 2 or t[0] > a or t[-1] < b:
        raise measure.MeasureError(f"waveform does not cover the window {a:.3e}-{b:.3e} s")
    sel = (t > a) & (t < b)
    ts = np.concatenate(([a], t[sel], [b]))
    js = np.concatenate(([np.interp(a, t, i)], i[sel], [np.interp(b, t, i)]))
    if ts.size < 10:
        raise measure.MeasureError("too few points in a reference cycle to integrate its charge")
    return float(np.sum((js[1:] + js[:-1]) * np.diff(ts)) / 2)


def zero_offset(o1, q1, o2, q2):
    """Offset at which a charge linear in offset through (o1, q1) and (o2, q2) is zero (secant step)."""
    vals = [o1, q1, o2, q2]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vals):
        raise measure.MeasureError("secant step on a non-finite point")
    if o1 == o2 or q1 == q2:
        raise measure.MeasureError("secant step on two equal points: the charge does not move with offset")
    if (q2 - q1) / (o2 - o1) <= 0:
        raise measure.MeasureError("the net charge falls as fb lags more: UP and DN are swapped")
    return o1 - q1 * (o2 - o1) / (q2 - q1)


def dc_step(point, currents, min_step=R2_MIN_STEP):
    """Round 2's offset: from a measured point {'e': offset, 'q': charge} along the slope of the integral pump's
    DC currents (I_up, I_dn), the mean of the two, to the zero of the charge; at least min_step from the point,
    on the zero's side."""
    e, q = point["e"], point["q"]
    i_up, i_dn = currents
    if not all(math.isfinite(x) for x in (e, q, i_up, i_dn)):
        raise measure.MeasureError("round 2's offset from a non-finite point or current")
    if not (i_up > 0 and i_dn > 0):
        raise measure.MeasureError(f"the integral pump's DC currents are not both positive ({i_up:.3g}, {i_dn:.3g} A)")
    step = -q / ((i_up + i_dn) / 2)
    if abs(step) < min_step:
        step = math.copysign(min_step, step)
    return e + step


def fit_zero(offsets, charges):
    """Zero of the least-squares line through (offset, charge) points: the offset of zero net charge."""
    o = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if o.size < 2 or o.size != q.size or not (np.all(np.isfinite(o)) and np.all(np.isfinite(q))):
        raise measure.MeasureError("line fit needs two or more finite (offset, charge) points")
    if np.ptp(o) <= 0:
        raise measure.MeasureError("line fit on a single offset")
    slope, icpt = np.polyfit(o, q, 1)
    if slope <= 0:
        raise measure.MeasureError("the net charge falls as fb lags more: UP and DN are swapped")
    return float(-icpt / slope)


def _high_intervals(t, v, level, window, low=False):
    """Intervals (start, end) within a window over which v is above level (below it, if low), with the
    crossings interpolated between the simulator's points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    a, b = window
    if t.size < 2 or t.size != v.size or t[0] > a or t[-1] < b:
        raise measure.MeasureError(f"waveform does not cover the window {a:.3e}-{b:.3e} s")
    if np.sum((t >= a) & (t <= b)) < 10:
        raise measure.MeasureError("too few points in the window for a pulse width")
    x = (level - v) if low else (v - level)
    on_edges = measure.crossings(t, x, 0.0, "rise")
    off_edges = measure.crossings(t, x, 0.0, "fall")
    marks = sorted([(e, 1) for e in on_edges if a < e < b] + [(e, 0) for e in off_edges if a < e < b])
    state = float(np.interp(a, t, x)) > 0
    out, start = [], (a if state else None)
    for e, kind in marks:
        if kind == 1 and start is None:
            start = e
        elif kind == 0 and start is not None:
            out.append((start, e))
            start = None
    if start is not None:
        out.append((start, b))
    return out


def high_time(t, v, level, window, low=False):
    """Time that v is above level (below it, if low) within a window, in s: one pulse's width."""
    return float(sum(e - s for s, e in _high_intervals(t, v, level, window, low)))


def overlap(t, up, dn, vdd, window):
    """Time that UP and DN are both above vdd/2 within a window, in s."""
    iu = _high_intervals(t, up, vdd / 2, window)
    idn = _high_intervals(t, dn, vdd / 2, window)
    return float(sum(max(0.0, min(b1, b2) - max(a1, a2)) for a1, b1 in iu for a2, b2 in idn))


def switch_charge(q, i_up, w_up, i_dn, w_dn):
    """Net charge of a cycle beyond the ideal pump's: q - (I_up w_up - I_dn w_dn), in C.

    w_up and w_dn are the UP and DN pulse widths as the pump's inputs see them, so the PFD's own path skew and
    the current mismatch times the overlap are both taken out, and what is left is the switches' charge."""
    for name, x in (("q", q), ("i_up", i_up), ("w_up", w_up), ("i_dn", i_dn), ("w_dn", w_dn)):
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise measure.MeasureError(f"switch charge: {name} is not a finite number")
    if i_up <= 0 or i_dn <= 0 or w_up <= 0 or w_dn <= 0:
        raise measure.MeasureError("switch charge: pump currents and pulse widths must be positive")
    return q - (i_up * w_up - i_dn * w_dn)


def sweep_mismatch(up, dn, sweep, at):
    """Pump currents from two DC sweeps of the held output: the current at `at` (mean of UP and DN, in A),
    and the worst (I_up - I_dn)/mean over the sweep, in %, with its sign."""
    for name, d in (("UP", up), ("DN", dn)):
        if sweep not in d or len(d) != 2:
            raise measure.MeasureError(f"{name} sweep: expected the sweep {sweep} and one current")
    x_u, x_d = up[sweep], dn[sweep]
    if x_u.size < 3 or x_u.size != x_d.size or not np.allclose(x_u, x_d):
        raise measure.MeasureError("UP and DN sweeps are not over the same points")
    order = np.argsort(x_u)
    x_u = x_u[order]
    iu = next(v for k, v in up.items() if k != sweep)[order]
    idn = next(v for k, v in dn.items() if k != sweep)[order]
    if np.any(iu <= 0) or np.any(idn <= 0):
        raise measure.MeasureError("a pump current is not positive: the pump is off or its switches are swapped")
    if not (x_u[0] - 1e-9 <= at <= x_u[-1] + 1e-9):
        raise measure.MeasureError(f"{at} V is outside the sweep")
    mean = (iu + idn) / 2
    mm = 100 * (iu - idn) / mean
    i_at = float(np.interp(at, x_u, mean))
    return i_at, measure.worst_abs(mm), float(np.interp(at, x_u, mm))


def run_dc(folder):
    """Pump currents, mismatch and R_p.  Returns (ip, ii, rp, pmm, imm, cur): ip and ii the mean currents at
    0.6 V in uA, rp in Ohm, the worst signed mismatches in %, and cur(v) -> (I_up, I_dn) of the integral pump
    at a held vi, in A."""
    for n in ("pu", "pd", "iu", "id", "p0", "i0"):
        (Path(folder) / f"{n}.txt").unlink(missing_ok=True)
    figs = spice.run_deck(DC_DECK, folder, cells=CELLS, needs=("vpa_v", "vpb_v"))
    rd = {n: measure.read_wrdata(Path(folder) / f"{n}.txt") for n in ("pu", "pd", "iu", "id", "p0", "i0")}
    for k, base, sign in (("pu", "p0", 1), ("pd", "p0", -1), ("iu", "i0", 1), ("id", "i0", -1)):
        name = next(n for n in rd[k] if n != "v-sweep")
        bname = next(n for n in rd[base] if n != "v-sweep")
        if rd[k]["v-sweep"].size != rd[base]["v-sweep"].size:
            raise measure.MeasureError(f"{k} and {base} sweeps differ in length")
        rd[k][name] = rd[k][name] - sign * rd[base][bname]
    ip, pmm, _ = sweep_mismatch(rd["pu"], rd["pd"], "v-sweep", 0.6)
    ii, imm, _ = sweep_mismatch(rd["iu"], rd["id"], "v-sweep", 0.6)
    rp = (figs["vpa_v"] - figs["vpb_v"]) / 20e-6
    x = rd["iu"]["v-sweep"]
    order = np.argsort(x)
    iu = next(v for k, v in rd["iu"].items() if k != "v-sweep")[order]
    idn = next(v for k, v in rd["id"].items() if k != "v-sweep")[order]
    x = x[order]

    def cur(v):
        if not (x[0] - 1e-9 <= v <= x[-1] + 1e-9):
            raise measure.MeasureError(f"{v} V is outside the integral pump's sweep")
        return float(np.interp(v, x, iu)), float(np.interp(v, x, idn))
    return ip * 1e6, ii * 1e6, rp, pmm, imm, cur


def simplify(t, v, tol):
    """The fewest of the points (t, v), ends kept, whose straight lines stay within tol of every point dropped
    (Ramer-Douglas-Peucker).  Returns (t, v) arrays."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise measure.MeasureError("simplify: two or more finite points in rising time needed")
    keep = np.zeros(t.size, dtype=bool)
    keep[[0, -1]] = True
    stack = [(0, t.size - 1)]
    while stack:
        i, j = stack.pop()
        if j - i < 2:
            continue
        line = v[i] + (v[j] - v[i]) * (t[i + 1:j] - t[i]) / (t[j] - t[i])
        k = int(np.argmax(np.abs(v[i + 1:j] - line)))
        if abs(v[i + 1 + k] - line[k]) > tol:
            keep[i + 1 + k] = True
            stack += [(i, i + 1 + k), (i + 1 + k, j)]
    return t[keep], v[keep]


def _segment(t, v, centre):
    """The wave from FB_BEFORE before centre to FB_AFTER after it, ends interpolated, times from centre."""
    a, b = centre - FB_BEFORE, centre + FB_AFTER
    if t[0] > a or t[-1] < b:
        raise measure.MeasureError("fb's recorded wave does not cover an edge's window")
    sel = (t > a) & (t < b)
    ts = np.concatenate(([a], t[sel], [b]))
    vs = np.concatenate(([np.interp(a, t, v)], v[sel], [np.interp(b, t, v)]))
    return simplify(ts - centre, vs, FB_TOL)


def fb_edge_shape(t, v, vdd):
    """fb's recorded edge (benches/pump_fb.sp's wave): the 2nd rising mid-supply crossing, the fall after it and
    the rise after that, which must come one reference period later (div4 divides by 4 from a 500 MHz clock).
    Returns {"rise": (dt, v), "fall": (dt, v), "high": s}, each edge's points timed from its own crossing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 100 or t.size != v.size:
        raise measure.MeasureError("fb's recorded wave: too few points")
    r = measure.crossings(t, v, vdd / 2, "rise")
    f = measure.crossings(t, v, vdd / 2, "fall")
    if len(r) != 2:
        raise measure.MeasureError(f"fb's recorded wave holds {len(r)} rising edges, not 2")
    if abs(r[1] - r[0] - T_REF) > 5e-12:
        raise measure.MeasureError(f"fb's rising edges are {(r[1] - r[0]) * 1e9:.3f} ns apart, not one reference period")
    fall = [x for x in f if x > r[1]]
    if not fall or not (0.4 * T_REF < fall[0] - r[1] < 0.6 * T_REF):
        raise measure.MeasureError("fb's recorded wave has no fall within 40-60 % of a period after its 2nd rise")
    return {"rise": _segment(t, v, r[1]), "fall": _segment(t, v, fall[0]), "high": float(fall[0] - r[1])}


def run_fb_edge(folder, vdd):
    """fb's edge from one div4 run (benches/pump_fb.sp) at this bench run's corner and models."""
    (Path(folder) / "fbedge.txt").unlink(missing_ok=True)
    tstop = FB_TCK + 2 * T_DIV + T_REF + T_REF / 2 + FB_AFTER + 1.5e-9
    spice.run_deck(FB_DECK, folder, params={"tck": FB_TCK, "trel": f"{FB_TCK + 1.3e-9:.4e}", "tstop": f"{tstop:.4e}"},
                   cells=CELLS, needs=("points_written",))
    data = measure.read_wrdata(Path(folder) / "fbedge.txt")
    if "time" not in data or "v(fb)" not in data:
        raise BenchError(f"{folder}/fbedge.txt has no column time or v(fb)")
    return fb_edge_shape(data["time"], data["v(fb)"], vdd)


def fb_pwl_text(edges, shape):
    """PWL points of fb for rising mid-supply crossings at `edges`: the recorded rise at each, the recorded fall
    shape["high"] after it."""
    (tr, vr), (tf, vf) = shape["rise"], shape["fall"]
    pts = [(0.0, float(vr[0]))]
    for e in edges:
        pts += [(e + a, b) for a, b in zip(tr, vr)]
        pts += [(e + shape["high"] + a, b) for a, b in zip(tf, vf)]
    return pwl_lines(pts, "fb's PWL edges", 7, 5)


def pwl_sources(ref, fb, vdd, shape):
    """pump_pwl.spice: the sources of benches/pump_tran.sp for a run's edges: vref0 (the reference, before its
    2 kOhm, its ramps starting at `ref`) and vfb0 (fb at the matched stage's input, the recorded edge crossing
    mid-supply REF_MID after each of `fb`, so that fb - ref at the receivers' inputs is about fb - ref asked)."""
    if not ref or len(ref) != len(fb):
        raise BenchError("pwl sources: one fb edge for each reference edge needed")
    if min(ref + fb) - FB_BEFORE < 0.5e-9:
        raise BenchError("pwl sources: an edge before the PFD's reset ends (1 ns)")
    return (f"* the reference and fb of one run: {len(ref)} cycles, fb's recorded edge\n"
            f"vref0 ref0 0 pwl({pwl_text(ref, vdd)})\nvfb0 fb 0 pwl({fb_pwl_text([f + REF_MID for f in fb], shape)})\n")


def edge_offsets(t, vref, vfb, vdd, windows):
    """fb's rising mid-supply crossing less the reference's in each window (the phase error as the loop reads it
    at the receivers' inputs), in s; a window without exactly one rising edge of each fails."""
    r = measure.crossings(t, vref, vdd / 2, "rise")
    f = measure.crossings(t, vfb, vdd / 2, "rise")
    out = []
    for a, b in windows:
        rr = [x for x in r if a < x < b]
        ff = [x for x in f if a < x < b]
        if len(rr) != 1 or len(ff) != 1:
            raise measure.MeasureError(f"window {a:.3e}-{b:.3e} s holds {len(rr)} reference and {len(ff)} fb "
                                       "rising edges, not one each")
        out.append(ff[0] - rr[0])
    return out


def run_charges(folder, vi, offsets, vdd, shape, tmax=TMAX_SPUR, warm=1):
    """Net charge of the integral pump in the measured cycle of each offset, vi held, the UP and DN pulse
    widths at the pumps' inputs (each the mean of the true and the complement input) and their overlap, and the
    offset measured at the receivers' inputs (e); fb is the recorded edge `shape` (run_fb_edge)."""
    ref, fb, windows = schedule(offsets, warm=warm)
    tstop = windows[-1][1] + 0.2e-9
    (Path(folder) / "q.txt").unlink(missing_ok=True)
    spice.run_deck(TRAN_DECK, folder, params={"vih": vi, "tstop": f"{tstop:.4e}", "tmax": tmax}, cells=CELLS,
                   extra_files={"pump_pwl.spice": pwl_sources(ref, fb, vdd, shape)}, needs=("points_written",))
    data = measure.read_wrdata(Path(folder) / "q.txt")
    for col in ("time", "iq", "iqp", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "v(ref)", "v(fb)"):
        if col not in data:
            raise BenchError(f"{folder}/q.txt has no column {col}")
    t = data["time"]
    es = edge_offsets(t, data["v(ref)"], data["v(fb)"], vdd, windows)
    out = []
    for w, e in zip(windows, es):
        q = cycle_charge(t, data["iq"], w)
        qp = cycle_charge(t, data["iqp"], w)
        wu = (high_time(t, data["v(up)"], vdd / 2, w) + high_time(t, data["v(upb)"], vdd / 2, w, low=True)) / 2
        wd = (high_time(t, data["v(dn)"], vdd / 2, w) + high_time(t, data["v(dnb)"], vdd / 2, w, low=True)) / 2
        ov = overlap(t, data["v(up)"], data["v(dn)"], vdd, w)
        out.append({"q": q, "qp": qp, "wu": wu, "wd": wd, "ovl": ov, "e": e})
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="pump bench at one corner")
    ap.add_argument("--corner", default=None, help="corner of the limits file (default $SIGNOFF_CORNER, else tt)")
    a = ap.parse_args(argv)
    if a.corner:
        if os.environ.get("SIGNOFF_CORNER") and os.environ["SIGNOFF_CORNER"] != a.corner:
            raise BenchError("--corner differs from $SIGNOFF_CORNER")
        os.environ["CORNER"] = a.corner
    vdd = spice.corner_vdd()
    with ThreadPoolExecutor(max_workers=2) as pool:
        fdc = pool.submit(run_dc, spice.run_folder("pump", "dc"))
        fedge = pool.submit(run_fb_edge, spice.run_folder("pump", "fb"), vdd)
        ip, ii, rp, pmm, imm, cur = fdc.result()
        shape = fedge.result()
    if not (ip > 0 and ii > 0 and rp > 0):
        raise BenchError(f"pump currents or R_p not positive: ip {ip} uA, ii {ii} uA, rp {rp} Ohm")
    tags = {vi: f"vi{int(round(vi * 100)):03d}" for vi in VI_LEVELS}
    # two ngspice runs at a time; each level's second round starts as soon as its first is done
    r1, r2, est = {}, {}, {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        f1 = {pool.submit(run_charges, spice.run_folder("pump", tags[vi] + "_r1"), vi, (OFFSET_R1,), vdd, shape, TMAX,
                          WARM_R1): vi for vi in VI_LEVELS}
        f2 = {}
        for fu in as_completed(f1):
            vi = f1[fu]
            r1[vi] = fu.result()
            est[vi] = dc_step(r1[vi][0], cur(vi))
            # round 2 at the zero
            f2[vi] = pool.submit(run_charges, spice.run_folder("pump", tags[vi] + "_r2"), vi, (est[vi],), vdd,
                                 shape, TMAX, WARM_R2)
        for vi, fu in f2.items():
            r2[vi] = fu.result()
    spe, spp, qsw, skew = {}, {}, {}, {}
    for vi in VI_LEVELS:
        pts = r1[vi] + r2[vi]
        offs = [p["e"] for p in pts]      # as measured at the receivers' inputs
        spe[vi] = fit_zero(offs, [p["q"] for p in pts])
        spp[vi] = fit_zero(offs, [p["qp"] for p in pts])
        i_up, i_dn = cur(vi)
        qs = [switch_charge(p["q"], i_up, p["wu"], i_dn, p["wd"]) for p in pts]
        qsw[vi] = float(np.mean(qs))
        # UP width less DN width less the offset: the PFD's path skew as the pumps see it (positive: UP longer)
        skew[vi] = float(np.mean([p["wu"] - p["wd"] - o for p, o in zip(pts, offs)]))
        print(f"vi {vi}: " + ", ".join(f"q({o * 1e12:.2f} ps) {p['q'] * 1e15:.3f} fC" for o, p in zip(offs, pts))
              + f"; switch charge {', '.join(f'{x * 1e15:.3f}' for x in qs)} fC; I_up {i_up * 1e6:.3f} uA,"
              f" I_dn {i_dn * 1e6:.3f} uA; UP - DN width less offset {skew[vi] * 1e12:.2f} ps; proportional pump "
              + ", ".join(f"{p['qp'] * 1e15:.3f}" for p in pts) + " fC", file=sys.stderr)
    tovl = float(np.mean([p["ovl"] for p in r1[0.6]]))
    worst = measure.worst_abs(list(spe.values()))
    print(f"spe_ps = {worst * 1e12:.4f}")
    print(f"spe035_ps = {spe[0.35] * 1e12:.4f}")
    print(f"spe060_ps = {spe[0.6] * 1e12:.4f}")
    print(f"spe085_ps = {spe[0.85] * 1e12:.4f}")
    # the proportional pump's zero: the error the loop holds until the integral path takes the offset over
    print(f"spp_ps = {measure.worst_abs(list(spp.values())) * 1e12:.4f}")
    pts = r1[0.6] + r2[0.6]
    sl, ic = np.polyfit([p["e"] for p in pts], [p["qp"] for p in pts], 1)
    print(f"qprop0_fc = {(sl * spe[0.6] + ic) * 1e15:.4f}")
    print(f"ip_ua = {ip:.4f}")
    print(f"ii_ua = {ii:.4f}")
    print(f"rp_kohm = {rp / 1e3:.4f}")
    print(f"iprp_v = {ip * 1e-6 * rp:.5f}")
    print(f"prop_mismatch_pct = {pmm:.4f}")
    print(f"int_mismatch_pct = {imm:.4f}")
    print(f"tovl_ps = {tovl * 1e12:.3f}")
    print(f"skew_ps = {skew[0.6] * 1e12:.3f}")
    print(f"qsw_fc = {measure.worst_abs(list(qsw.values())) * 1e15:.4f}")
    print(f"qsw035_fc = {qsw[0.35] * 1e15:.4f}")
    print(f"qsw060_fc = {qsw[0.6] * 1e15:.4f}")
    print(f"qsw085_fc = {qsw[0.85] * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as e:
        print(f"pump bench: {e}", file=sys.stderr)
        sys.exit(1)
