"""The model bench, the gain bench and the loop bench: block benches at the corner, then the loop model (model/).

    python3 benches/pll_model.py model     measure the loop's gains at the corner, write the corner's parameters
                                           (model/params_CORNER.json in the run folder) and its noise sources
                                           before the loop's shaping (model/noise_sources_CORNER.json), print
                                           bandwidth, peaking, jitter by source and the cold-start lock time
    python3 benches/pll_model.py gain      the loop's gains alone, measured as the model mode measures them
                                           (the filter, the pumps and the K steps at the lock point, of the band
                                           table only the codes that find it), and bandwidth and peaking from
                                           the model: the same two figures as the model mode's, for a fault
                                           aimed at a short bench (a third of the model mode's CPU)
    python3 benches/pll_model.py loop      measure the gains the phase-step response uses again (nothing shared
                                           with the model bench; no start or band-switch times, no monitor, and
                                           of the band table only the codes that find the lock point) while the
                                           whole transistor loop (benches/loop.py) runs beside them, one ngspice
                                           run at a time each, and print its figures with agree_pct, the
                                           largest gap between the model's phase-step response and the
                                           transistors' over the 40 cycles, in % of the step (both responses
                                           and the gains in model/step_CORNER.json)

Gains, each from its own short deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (pllbench.spice), at most two
ngspice runs at a time:
  benches/model_pump.sp    the pumps' net charge per cycle through the real PFD at offsets -100, -20, +20,
                           +100 and +230 ps, nodes held (vi at the lock point): i_p, i_i = the slope between
                           -20 and +20 ps, the small-signal gain of the loop in lock (the model's charge per
                           cycle is i times the phase error); the slope of the least-squares line over all five
                           (the transistor run's range) is printed beside it; the five charges themselves
                           are the model's charge curve q(e) (q_offset_s, q_p_c, q_i_c: the stepper follows it
                           at large errors, loop.py's transfer functions use i_p, i_i); the PFD's reset pulse
  benches/model_pfd_fb.sp  the PFD's ref -> up and fb -> dn delays with fb from div4 as in the loop, against
                           model_pump.sp's alike-driven inputs: t_pfd_skew_s, the shift between the error read
                           at the PFD's inputs and the one its pumps act on (the loop bench reads the former)
  benches/model_rails.sp   the integral node's rails: where the pump's current falls to half (DC sweep)
  benches/model_lf.sp      AC on the filter with the pumps idle: R_p, C_p, C_i (the varactors' share added below)
  benches/model_vco.sp     the band table: 8 codes at vi = 0.35 and 0.85 V, vp at vpref (8 runs, both vi points of
                           a code in one; the gain and loop modes measure only the codes around the lock point
                           that lock_point_search() needs: 2 or 3)
  benches/model_kstep.sp   at the lock point (the code whose 4.0 GHz lies nearest vpref on the table, vi there):
                           a vp step, a vi step and a run with no step, from one start (the oscillator's drift
                           from its start is common to the three and subtracted): K_p and K_i as the
                           frequency 40-50 ns after the step; the short-time gain (1-4 ns after) against it is
                           the varactor coupling's doublet; the charge each step draws is the oscillator's
                           capacitance on vp and vi
  benches/model_pemon.sp   the monitor's window: +-50 .. 190 ps in 20 ps steps through the real PFD
  benches/startup.py       bias start-up from 0 V; benches/vco.py: band_switch_settle_s, osc_start_s
CPU of the model mode with the whole noise estimate (the oscillator's gain runs, 24 phase-placed kicks, the clock
path of benches/noise_clock.py): 671 CPU-s at tt (working tree, by hand, schematic).  Earlier, before it
(signoff sim at tt, drawn blocks extracted, working tree; CPU-s of each ngspice run on a
loaded machine, where runs that did not change moved by up to 20 % between two runs): band switch 128, oscillator
start 100, the three K steps 120, the band table 120, the noise sources 182 (the oscillator's kicks 89 and its bias
points 18, the pumps' three pulsing runs 50, the edges 22), pemon 38, model_pump 33, model_pfd_fb 23, bias start 6,
the cold start in Icarus and cocotb 3; 750 in all.  Taken, each against its old form: the oscillator start's run 100
ns in place of 160 (benches/vco_settle.py: 53.5 against 86.3 CPU-s side by side at tt), pemon's step ceiling 20 ps
in place of 10 (the same windows at tt, ss_hot and ff_cold; 18 against 32 CPU-s side by side at ff_cold), the
pulsing runs 3 reference cycles at a 10 ps ceiling with the PFD held reset through the operating point
(benches/noise_pump.sp: 14 against 50 CPU-s at tt), the edge deck's PFD held reset through its operating points
(benches/noise_edge.sp: 13.5 against 19.9 side by side).  Before and after (the model run of each, working tree):
bw_mhz 3.80812 and 3.55516, peaking_db 0.671938 and 0.533404 at tt and ss_hot either way; jitter_ps 0.941911 ->
0.942151 and 1.02561 -> 1.02584 (the pumps' state shares); lock_us 14.734 -> 14.782 and 14.214 -> 13.526,
osc_start_ns 59.92 -> 59.66 and 72.50 -> 71.73 the only parameter that moved.  lock_us moves in steps with the
oscillator's start time, whatever its cause: the cold start alone at ss_hot's parameters gives 13.518-13.534 us for
osc_start 71.0-72.25 ns, 14.214 at 72.50, 14.054 at 72.75, 13.838 at 73.0 and 13.526 at 74.0 (at tt 14.73-15.01 us
over 59.0-62.0 ns): the 0.8 ns shorter start at ss_hot moved it by one of those steps.  Ngspice's CPU of the model
run 750 -> 643 at tt and 722 -> 539 at ss_hot, the load moving the unchanged runs by -22 to +21 %; from the pairs
above about 95-115 CPU-s a corner.  Not taken: the kicks at 3 ps (bias_vco's jitter -7 %: the sensitivity's DC term
moves), model_pump at 7 ps (i_i +12 %), the K steps at 10 ps (K_p -1.6 % for 12 % less CPU), a shorter band-switch
run (at ss_hot it settles 100 ns after the switch at 30 ns: 160 ns are needed).
Figures (model unless named): bw_mhz, peaking_db, fc_mhz, pm_deg, jitter_ps and jitter_<source>_ps (model,
estimate; benches/noise.py's sources, 10 kHz - 62.5 MHz), jitter_wide_ps (10 kHz - 1 GHz), ckout_floor_dbc_hz
(L(100 MHz) at the output) and ckout_floor_<case>_dbc_hz (the clock buffer at the corner's smallest and largest
tank swing), vco_l1m_<source>_dbc_hz and vco_l1m_all_dbc_hz (the free-running oscillator at 1 MHz), lock_us (the logic's RTL around model.stepper, benches/logic.py), and the
gains (schematic, transistors): ip_ua, ii_ua (slope at zero offset, +-20 ps), ip_step_ua, ii_step_ua (over
-100 .. +230 ps),
rp_kohm, cp_pf, ci_pf, kp_mhz_v, ki_mhz_v, kp_short_mhz_v, ki_short_mhz_v, doublet_fz_mhz, doublet_fp_mhz,
pe_threshold_ps, t_pfd_reset_ps, pfd_skew_loop_ps (t_pfd_skew_s), vi_min_v, vi_max_v, vpref_v, lock_code,
vi_lock_v, band<k>_lo_ghz, band<k>_hi_ghz; bw_step_mhz and peaking_step_db with the slopes over -100 .. +230 ps
(not judged).
A missing or non-numeric parameter or figure stops the bench with a message and exit status 1, never a default.

Options outside signoff: --corner NAME; --plot PNG (phase noise at the output by source, model, estimate);
--lock-csv LOCK_CSV --band CODE (loop mode: agree_pct against a finished transistor run's lock.csv, its vi from
the file's first row, in place of a new transistor run); --netlist FILE (the cells of a netlist that signoff
wrote into a run folder, cells.spice, so that a plot shows the drawn blocks extracted as the sign-off run had
them).
"""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import loop as mloop  # noqa: E402
from model import params as mparams  # noqa: E402
from model import stepper as mstep  # noqa: E402
from pllbench import measure, spice  # noqa: E402
from pllbench.spice import BenchError  # noqa: E402

F_REF = 125e6
N_DIV = 32
F_TARGET = N_DIV * F_REF
WORKERS = 2 if os.environ.get("PLL_MODEL_WORKERS") != "1" else 1   # ngspice runs at a time (1 on request)
PUMP_OFFSETS = (-100e-12, -20e-12, 20e-12, 100e-12, 230e-12)   # the deck's o1..o5
BAND_VI = (0.35, 0.85)           # the pumps' usable range of vi: the oscillator bench's band rows
BAND_TMEAS = 5e-9                # band point: 12 periods from 5 ns after the kick
# step 6 ns after the start (14 ns before: the shared start cancels the drift either way; K_p 214.5 against
# 215, K_i 501 against 502 MHz/V at tt, model_kstep runs, schematic), windows at the same times after it
KSTEP = {"dvp": 0.04, "dvi": 0.05, "tstep": 6e-9, "w": (2.5e-9, 7e-9, 16e-9, 50e-9)}
KSTEP_NP = 12
DOUBLET_TOL = 0.03               # short- and long-time gains within 3 %: no doublet
PEMON_E = (50, 70, 90, 110, 130, 150, 170, 190)   # ps, the deck's e1..e8
RAIL_SHARE = 0.5                 # a rail: where the pump's current falls to half its mid-supply value
CELLS_PUMP = ["bias", "pfd", "cp_prop", "cp_int", "lf", "pemon"]
CELLS_LF = ["bias", "cp_prop", "cp_int", "lf"]
CELLS_VCO = ["bias", "vco", "div_cml", "cml2cmos", "clkbuf"]
CELLS_PFD_FB = CELLS_PUMP + ["div4", "refrx"]
PFD_FB_APART_PS = 100            # model_pfd_fb.sp: each path delay read with the other input this far away
CW_VP = CW_VI = 16e-15           # circuits/pll.sp: cw_vp and cw_vi (80 um); model_lf.sp carries them too
AGREE_CYCLES = 40
# what each mode runs beside the filter (model_lf.sp), the pumps at the lock point (model_pump.sp) and the K steps
# (model_kstep.sp): the whole band table, the rails, the PFD's path skew with the loop's drives, the oscillator's
# start and band-switch times, the monitor's window, the bias start
MEASURED = {
    "model": {"table", "rails", "pfd_fb", "times", "pemon", "startup"},
    "loop": {"rails", "pfd_fb"},     # the phase-step response clamps vi at the rails and shifts the pumps' edges
    "gain": set(),                   # bandwidth and peaking: i_p, i_i, R_p, C_p, C_i, K_p, K_i and the doublet
}


class ModelBenchError(RuntimeError):
    """The bench cannot give a figure: it stops with this message."""


def number(figs, name, where):
    """A figure that a run must have printed, finite."""
    if name not in figs:
        raise ModelBenchError(f"{where}: no figure {name}")
    v = figs[name]
    if not isinstance(v, float) or not math.isfinite(v):
        raise ModelBenchError(f"{where}: {name} is not a finite number ({v!r})")
    return v


# ---- arithmetic on the decks' figures (tested in tests/test_model_bench.py) -----------------------------------
def charge_slope(offsets, charges):
    """Least-squares slope of charge per cycle (C) against phase offset (s): the pump's effective current (A)."""
    o = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if o.size < 2 or o.size != q.size or not (np.all(np.isfinite(o)) and np.all(np.isfinite(q))):
        raise ModelBenchError("charge slope: two or more finite (offset, charge) pairs needed")
    if np.ptp(o) <= 0:
        raise ModelBenchError("charge slope: all offsets equal")
    slope = float(np.polyfit(o, q, 1)[0])
    if slope <= 0:
        raise ModelBenchError("charge slope: the net charge falls as fb lags more (UP and DN swapped)")
    return slope


def rail(v, i, share=RAIL_SHARE, top=True):
    """The held voltage where a pump's current, from a DC sweep over the supply, falls to `share` of its value at
    mid-supply: the highest such point below the top (top=True) or the lowest above the bottom."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.size < 3 or v.size != i.size or np.any(np.diff(v) <= 0):
        raise ModelBenchError("rail: a rising sweep of three or more points needed")
    mid = float(np.interp((v[0] + v[-1]) / 2, v, i))
    if not mid > 0:
        raise ModelBenchError("rail: the pump gives no current at mid-supply")
    x = i - share * mid
    if top:
        k = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
        if k.size == 0:
            raise ModelBenchError("rail: the current never falls to half towards the top")
        k = k[-1]
    else:
        k = np.nonzero((x[:-1] <= 0) & (x[1:] > 0))[0]
        if k.size == 0:
            raise ModelBenchError("rail: the current never falls to half towards the bottom")
        k = k[0]
    return float(v[k] + (0 - x[k]) * (v[k + 1] - v[k]) / (x[k + 1] - x[k]))


def step_gain(d_short, d_mid, d_long, dv, t_mid, tol=DOUBLET_TOL):
    """Gain and doublet from a step: frequency changes (Hz, drift removed) just after, t_mid after and long after
    a step of dv (V).  The frequency follows K dv (1 - (1 - a) exp(-t/tau)), a = short/long gain.  Returns
    (K_long Hz/V, K_short Hz/V, fz, fp): the doublet (1 + s/w_z)/(1 + s/w_p) with f_p = 1/(2 pi tau) and
    f_z = f_p/a, or fz = fp = 0 when short and long agree within tol."""
    for name, x in (("d_short", d_short), ("d_mid", d_mid), ("d_long", d_long), ("dv", dv), ("t_mid", t_mid)):
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ModelBenchError(f"step gain: {name} is not a finite number")
    if dv == 0 or t_mid <= 0:
        raise ModelBenchError("step gain: a zero step or a read at or before the step")
    k_long, k_short = d_long / dv, d_short / dv
    if k_long <= 0 or k_short <= 0:
        raise ModelBenchError(f"step gain: frequency falls as the control rises ({k_short / 1e6:.1f} MHz/V just "
                              f"after, {k_long / 1e6:.1f} MHz/V later)")
    a = k_short / k_long
    if abs(a - 1) < tol:
        return k_long, k_short, 0.0, 0.0
    r = (d_mid / d_long - 1) / (a - 1)
    if not 0 < r < 1:
        raise ModelBenchError(f"step gain: the read {t_mid * 1e9:.0f} ns after the step ({d_mid / dv / 1e6:.1f} "
                              f"MHz/V) does not lie between the short- ({k_short / 1e6:.1f}) and the long-time "
                              f"gain ({k_long / 1e6:.1f}): no single time constant")
    tau = -t_mid / math.log(r)
    fp = 1 / (2 * math.pi * tau)
    return k_long, k_short, fp / a, fp


def window_threshold(errors, flags_pos, flags_neg):
    """The monitor's window (s) from flag decisions at +e and -e for each e (ascending): on each side the midpoint
    between the largest clear error and the smallest flagged one, which must split the errors in two (all clear
    below, all flagged above); the smaller side is the window (flags first there)."""
    e = np.asarray(errors, dtype=float)
    if e.size < 2 or np.any(np.diff(e) <= 0) or len(flags_pos) != e.size or len(flags_neg) != e.size:
        raise ModelBenchError("monitor window: ascending errors with a decision at each, both signs")
    out = []
    for side, flags in (("positive", flags_pos), ("negative", flags_neg)):
        f = [bool(x) for x in flags]
        if not any(f):
            raise ModelBenchError(f"monitor window: no flag on the {side} side up to {e[-1] * 1e12:.0f} ps")
        if all(f):
            raise ModelBenchError(f"monitor window: flagged on the {side} side already at {e[0] * 1e12:.0f} ps")
        k = f.index(True)
        if not all(f[k:]):
            raise ModelBenchError(f"monitor window: the {side} side's flags are not monotonic: {f}")
        out.append((e[k - 1] + e[k]) / 2)
    return min(out)


def flag_level(v, vdd):
    """A flag read as a logic level: True above 80 % of the supply, False below 20 %, else an error."""
    if not math.isfinite(v):
        raise ModelBenchError(f"flag level {v!r} is not a number")
    if v > 0.8 * vdd:
        return True
    if v < 0.2 * vdd:
        return False
    raise ModelBenchError(f"flag at {v:.3f} V is not a logic level")


def lock_point(band_vi, band_f, vpref, f_target=F_TARGET):
    """(code, vi) of the band whose f_target lies nearest vpref on the table (within its vi range), as the
    search would pick it; ModelBenchError when no band reaches f_target.  A row that is None (a code not
    measured) is passed over."""
    best = None
    for code, row in enumerate(band_f):
        if row is None:
            continue
        lo, hi = row[0], row[-1]
        if not lo <= f_target <= hi:
            continue
        vi = float(np.interp(f_target, row, band_vi))
        if best is None or abs(vi - vpref) < abs(best[1] - vpref):
            best = (code, vi)
    if best is None:
        raise ModelBenchError(f"no band reaches {f_target / 1e9:.3f} GHz over vi {band_vi[0]}-{band_vi[-1]} V")
    return best


def lock_point_search(measure_code, code0, band_vi, vpref, n_codes=8, f_target=F_TARGET):
    """The lock point (code, vi) of lock_point() from part of the band table, for the loop bench, which needs
    the lock point alone: measure_code(c) gives code c's row (frequency at each of band_vi).  From code0 the
    search walks to the codes that reach f_target, then on towards vpref while the next code reaches it nearer
    vpref.  Where every code's row lies above the code below it at both vi ends (the oscillator bench's row
    vco_band_code_direction), each code's crossing of f_target lies below the code before it, so the codes
    that reach f_target are adjacent and their distance from vpref falls to one least and rises after it: the
    codes left unmeasured cannot be nearer, and lock_point() over the measured rows is lock_point() over the
    whole table.  Where two adjacent measured rows do not rise with the code, every code is measured.
    Returns (code, vi, rows) with rows[c] None for a code not measured."""
    rows = [None] * n_codes

    def row(c):
        if rows[c] is None:
            rows[c] = [float(x) for x in measure_code(c)]
        return rows[c]

    def rising():
        done = [c for c in range(n_codes) if rows[c] is not None]
        return all(rows[b][k] > rows[a][k] for a, b in zip(done[:-1], done[1:]) if b == a + 1
                   for k in (0, len(band_vi) - 1))

    def reaches(c):
        return row(c)[0] <= f_target <= row(c)[-1]

    c = int(code0)
    if not 0 <= c < n_codes:
        raise ModelBenchError(f"lock-point search: start code {c} outside 0..{n_codes - 1}")
    step = 0
    while not reaches(c):
        s = 1 if row(c)[-1] < f_target else -1
        if step and s != step or not 0 <= c + s < n_codes:
            break
        step, c = s, c + s
    if reaches(c):
        vi = float(np.interp(f_target, row(c), band_vi))
        s = 1 if vi > vpref else -1
        best = abs(vi - vpref)
        while 0 <= c + s < n_codes and reaches(c + s):
            c += s
            d = abs(float(np.interp(f_target, row(c), band_vi)) - vpref)
            if d >= best:
                break
            best = d
    if not rising():
        print("pll_model: the measured bands do not rise with the code: the whole band table is measured",
              file=sys.stderr)
        for k in range(n_codes):
            row(k)
    code, vi = lock_point(band_vi, rows, vpref, f_target)
    return code, vi, rows


def agree_pct(err_transistor, err_model, cycles=AGREE_CYCLES):
    """100 * max |err_t - err_m| / |err_t[0]| over the cycles: the model's gap on the phase-step response as a
    share of the step.  Every cycle must be there and finite in both."""
    t = np.asarray(err_transistor, dtype=float)
    m = np.asarray(err_model, dtype=float)
    if t.ndim != 1 or m.ndim != 1:
        raise ModelBenchError("agree_pct: one error a cycle")
    if t.size != cycles or m.size != cycles:
        raise ModelBenchError(f"agree_pct: {t.size} transistor and {m.size} model cycles, {cycles} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(m))):
        raise ModelBenchError("agree_pct: a cycle without a compared edge")
    if t[0] == 0:
        raise ModelBenchError("agree_pct: no step (zero error at the first compared edge)")
    return float(100 * np.max(np.abs(t - m)) / abs(t[0]))


# ---- runs -----------------------------------------------------------------------------------------------------
def _run(deck, tag, params, cells, needs=()):
    folder = spice.run_folder("model", tag)
    return spice.run_deck(ROOT / "benches" / deck, folder, params=params, cells=cells, needs=needs), folder


def run_pump(vi):
    names = [f"q{p}{k}_fc" for p in "pi" for k in range(1, 6)] + ["dnw_ps", "upw_ps", "dref_ps", "dfb_ps"]
    figs, _ = _run("model_pump.sp", "pump", {"vih": f"{vi:.4f}"}, CELLS_PUMP, names)
    qp = [number(figs, f"qp{k}_fc", "model_pump") * 1e-15 for k in range(1, 6)]
    qi = [number(figs, f"qi{k}_fc", "model_pump") * 1e-15 for k in range(1, 6)]
    o = np.array(PUMP_OFFSETS)
    near = [1, 2]   # -20 and +20 ps
    return {
        "i_p": charge_slope(o[near], np.array(qp)[near]), "i_i": charge_slope(o[near], np.array(qi)[near]),
        "i_p_step": charge_slope(o, qp), "i_i_step": charge_slope(o, qi),
        "t_pfd_reset_s": number(figs, "dnw_ps", "model_pump") * 1e-12,
        "q_p": qp, "q_i": qi,
        "delays_s": (number(figs, "dref_ps", "model_pump") * 1e-12, number(figs, "dfb_ps", "model_pump") * 1e-12),
    }


def run_pfd_fb(vi):
    """The PFD's ref -> up and fb -> dn delays (s) with fb from div4 as in the loop (benches/model_pfd_fb.sp),
    each read with the other input PFD_FB_APART_PS or more away."""
    names = ("dref_ps", "dfb_ps", "e2_ps", "e3_ps")
    figs, _ = _run("model_pfd_fb.sp", "pfd_fb", {"vih": f"{vi:.4f}"}, CELLS_PFD_FB, names)
    e2, e3 = number(figs, "e2_ps", "model_pfd_fb"), number(figs, "e3_ps", "model_pfd_fb")
    if not (e2 > PFD_FB_APART_PS and e3 < -PFD_FB_APART_PS):
        raise ModelBenchError(f"model_pfd_fb: fb - ref {e2:.0f} and {e3:.0f} ps, not {PFD_FB_APART_PS} ps or more "
                              "apart with each sign: a path delay was read with the other edge near")
    return number(figs, "dref_ps", "model_pfd_fb") * 1e-12, number(figs, "dfb_ps", "model_pfd_fb") * 1e-12


def pfd_skew(loop_delays, bench_delays):
    """t_pfd_skew_s: (ref -> up minus fb -> dn) with the loop's drive less the same with the pump bench's, from
    (d_ref, d_fb) pairs (s).  Each delay must be a positive finite time."""
    for where, pair in (("loop", loop_delays), ("pump bench", bench_delays)):
        if len(pair) != 2 or not all(isinstance(x, float) and math.isfinite(x) and x > 0 for x in pair):
            raise ModelBenchError(f"PFD path delays ({where}): two positive times needed, got {pair!r}")
    return (loop_delays[0] - loop_delays[1]) - (bench_delays[0] - bench_delays[1])


def run_rails():
    _, folder = _run("model_rails.sp", "rails", {}, ["bias", "cp_int"], ("sweep_points",))
    d = measure.read_wrdata(folder / "rails.txt")
    for k in ("v-sweep", "iu", "idn"):
        if k not in d:
            raise ModelBenchError(f"{folder}/rails.txt has no column {k}")
    return {"vi_max": rail(d["v-sweep"], d["iu"], top=True), "vi_min": rail(d["v-sweep"], d["idn"], top=False)}


def run_lf():
    figs, _ = _run("model_lf.sp", "lf", {}, CELLS_LF, ("rp_kohm", "cp_pf", "ci_pf", "vpref_v"))
    return {"r_p": number(figs, "rp_kohm", "model_lf") * 1e3, "c_p_lf": number(figs, "cp_pf", "model_lf") * 1e-12,
            "c_i_lf": number(figs, "ci_pf", "model_lf") * 1e-12, "vpref": number(figs, "vpref_v", "model_lf")}


def tank_start(corner):
    """cm0 and dv0 of the oscillator's consistent start at the corner (benches/vco_settle.py, as benches/vco.py)."""
    import vco_settle
    cm0, dv0 = vco_settle.corner_start(corner)
    return {"cm0": f"{cm0:.4f}", "dv0": f"{dv0:.5f}"}


def settled_start(default):
    """Start (s) of an oscillator window at the corner: default, later at a crossing where the oscillator settles
    later (benches/vco_settle.py SETTLED; the locked corners keep default)."""
    import vco_settle
    return vco_settle.settled_start(spice.corner_name(), default)


def run_band_code(code, vp, start):
    """Code's row of the band table: the frequency (Hz) at each of BAND_VI, one ngspice run."""
    if len(BAND_VI) != 2:
        raise ModelBenchError("benches/model_vco.sp reads two vi points a run")
    vi1, vi2 = BAND_VI
    figs, _ = _run("model_vco.sp", f"band{code}",
                   {"code": code, "vi1": f"{vi1:.4f}", "vi2": f"{vi2:.4f}", "vp": f"{vp:.4f}",
                    "tmeas": settled_start(BAND_TMEAS),
                    **start}, CELLS_VCO, ("f1_ghz", "f2_ghz"))
    return [number(figs, f"f{k}_ghz", f"model_vco code {code} vi {vi}") * 1e9 for k, vi in ((1, vi1), (2, vi2))]


def run_kstep(tag, code, vpa, vpb, via, vib, start):
    # the step and its windows moved together, so that w1 starts where the oscillator has settled at a crossing
    d = settled_start(KSTEP["w"][0]) - KSTEP["w"][0]
    w = [x + d for x in KSTEP["w"]]
    p = {"code": code, "vpa": f"{vpa:.5f}", "vpb": f"{vpb:.5f}", "via": f"{via:.5f}", "vib": f"{vib:.5f}",
         "tstep": KSTEP["tstep"] + d, "np": KSTEP_NP, "w1": w[0], "w2": w[1], "w3": w[2], "w4": w[3], **start}
    names = ("f1_ghz", "f2_ghz", "f3_ghz", "f4_ghz", "qvp_fc", "qvi_fc")
    figs, _ = _run("model_kstep.sp", tag, p, CELLS_VCO, names)
    return {n: number(figs, n, f"model_kstep {tag}") for n in names}


def run_pemon(vdd):
    names = [f"f{s}{j}_v" for s in "pn" for j in range(1, 9)]
    figs, _ = _run("model_pemon.sp", "pemon", {}, CELLS_PUMP, names)
    e = [number(figs, f"e{j}_ps", "model_pemon") * 1e-12 for j in range(1, 9)]
    if not np.allclose(e, np.array(PEMON_E) * 1e-12):
        raise ModelBenchError(f"model_pemon: errors {e} differ from the bench's {PEMON_E} ps")
    fp = [flag_level(number(figs, f"fp{j}_v", "model_pemon"), vdd) for j in range(1, 9)]
    fn = [flag_level(number(figs, f"fn{j}_v", "model_pemon"), vdd) for j in range(1, 9)]
    return window_threshold(e, fp, fn)


def run_startup():
    import startup
    figs = startup.main()
    return number({k: float(v) for k, v in figs.items()}, "bias_start_us", "startup") * 1e-6


def vco_time(corner, key):
    """band_settle_s or osc_start_s from the oscillator bench's function (benches/vco.py); None (with a message)
    where it does not have it."""
    import vco
    fn = {"band_settle_s": "band_switch_settle_s", "osc_start_s": "osc_start_s"}[key]
    f = getattr(vco, fn, None)
    if f is None:
        print(f"pll_model: benches/vco.py has no {fn}(corner): {key} is not measured", file=sys.stderr)
        return None
    v = f(corner)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
        raise ModelBenchError(f"vco.{fn}({corner}) gave {v!r}, not a time")
    return float(v)


def measure_gains(corner, vdd, mode="model", code0=4, workers=WORKERS):
    """Every block figure the model needs at the corner (dict of Params fields and a few more); fields that
    could not be measured are None.  mode (MEASURED) says what is run beside the filter, the pumps at the lock
    point and the K steps: "model" everything; "loop" what the phase-step response uses (the rails and the PFD's
    path skew too, no start or band-switch times, no bias start, no monitor window); "gain" what bandwidth and
    peaking use alone.  Outside "model", of the band table only the codes that lock_point_search() needs from
    code0 are run (the other rows nan).  At most `workers` ngspice runs at a time."""
    if mode not in MEASURED:
        raise ModelBenchError(f"measure_gains: no mode {mode!r}")
    what = MEASURED[mode]
    step_only = "table" not in what
    g = {"corner": corner, "vdd": vdd, "f_ref": F_REF, "n_div": N_DIV}
    start = tank_start(corner)
    with ThreadPoolExecutor(max_workers=workers) as ex:
        f_lf = ex.submit(run_lf)
        f_rails = ex.submit(run_rails) if "rails" in what else None
        f_times = {k: ex.submit(vco_time, corner, k) for k in ("band_settle_s", "osc_start_s")} \
            if "times" in what else {}
        f_pemon = ex.submit(run_pemon, vdd) if "pemon" in what else None
        lf = f_lf.result()
        f_start = ex.submit(run_startup) if "startup" in what else None
        if step_only:
            def code_row(c):
                return ex.submit(run_band_code, c, lf["vpref"], start).result()
            code, vi_lock, rows = lock_point_search(code_row, code0, BAND_VI, lf["vpref"])
            band_f = [r if r is not None else [math.nan] * len(BAND_VI) for r in rows]
        else:
            bands = [ex.submit(run_band_code, c, lf["vpref"], start) for c in range(8)]
            band_f = [b.result() for b in bands]
            code, vi_lock = lock_point(BAND_VI, band_f, lf["vpref"])
        f_pump = ex.submit(run_pump, vi_lock)
        f_pfd_fb = ex.submit(run_pfd_fb, vi_lock) if "pfd_fb" in what else None
        # one start for the three runs, half a step below the lock point on each control
        vpa, via = lf["vpref"] - KSTEP["dvp"] / 2, vi_lock - KSTEP["dvi"] / 2
        kp_run = ex.submit(run_kstep, "kstep_vp", code, vpa, vpa + KSTEP["dvp"], via, via, start)
        ki_run = ex.submit(run_kstep, "kstep_vi", code, vpa, vpa, via, via + KSTEP["dvi"], start)
        k0_run = ex.submit(run_kstep, "kstep_none", code, vpa, vpa, via, via, start)
        rails = f_rails.result() if f_rails else {"vi_min": None, "vi_max": None}
        pump = f_pump.result()
        loop_delays = f_pfd_fb.result() if f_pfd_fb else None
        kp, ki, k0 = kp_run.result(), ki_run.result(), k0_run.result()
        pe = f_pemon.result() if f_pemon else None
        g["bias_start_s"] = f_start.result() if f_start else None
        for k, fu in f_times.items():
            try:
                g[k] = fu.result()
            except (BenchError, measure.MeasureError) as e:
                # the rest of the figures are still made and printed; the bench fails at its end
                print(f"pll_model: {k} not measured: {e}", file=sys.stderr)
                g[k] = None
    w = KSTEP["w"]
    t_mid = w[2] + KSTEP_NP / F_TARGET / 2 - KSTEP["tstep"]

    def deltas(run):
        d = [((run[f"f{k}_ghz"] - run["f1_ghz"]) - (k0[f"f{k}_ghz"] - k0["f1_ghz"])) * 1e9 for k in (2, 3, 4)]
        return d

    for name, run in (("vp", kp), ("vi", ki)):
        if abs(run["f1_ghz"] - k0["f1_ghz"]) > 1e-5:
            raise ModelBenchError(f"model_kstep: the {name} step run differs from the run without a step before "
                                  f"the step ({run['f1_ghz']:.6f} against {k0['f1_ghz']:.6f} GHz)")
    dp, di = deltas(kp), deltas(ki)
    kp_long, kp_short, fz, fpole = step_gain(dp[0], dp[1], dp[2], KSTEP["dvp"], t_mid)
    ki_long, ki_short, fz_i, fp_i = step_gain(di[0], di[1], di[2], KSTEP["dvi"], t_mid)
    c_vp = -(kp["qvp_fc"] - k0["qvp_fc"]) * 1e-15 / KSTEP["dvp"]
    c_vi = -(ki["qvi_fc"] - k0["qvi_fc"]) * 1e-15 / KSTEP["dvi"]
    if not (c_vp > 0 and c_vi > 0):
        raise ModelBenchError(f"the oscillator's capacitance on vp ({c_vp:.3g} F) or vi ({c_vi:.3g} F) is not "
                              "positive: the step's charge has the wrong sign")
    g.update({
        "i_p": pump["i_p"], "i_i": pump["i_i"], "r_p": lf["r_p"], "c_p": lf["c_p_lf"] + c_vp,
        "c_i": lf["c_i_lf"] + c_vi, "vpref": lf["vpref"], "kp_hz_v": kp_long, "ki_hz_v": ki_long,
        "doublet_fz_hz": fz, "doublet_fp_hz": fpole, "vi_min": rails["vi_min"], "vi_max": rails["vi_max"],
        "vi_preset": lf["vpref"], "band_vi": list(BAND_VI), "band_f": band_f, "pe_threshold_s": pe,
        "t_pfd_reset_s": pump["t_pfd_reset_s"],
        "q_offset_s": list(PUMP_OFFSETS), "q_p_c": pump["q_p"], "q_i_c": pump["q_i"],
        "t_pfd_skew_s": None if loop_delays is None else pfd_skew(loop_delays, pump["delays_s"]),
    })
    extra = {"i_p_step": pump["i_p_step"], "i_i_step": pump["i_i_step"], "kp_short": kp_short,
             "ki_short": ki_short, "ki_doublet": (fz_i, fp_i), "lock_code": code, "vi_lock": vi_lock,
             "c_vp": c_vp, "c_vi": c_vi}
    return g, extra


def as_params(g):
    """Params from the measured fields; ParamError names the first one missing."""
    return mparams.from_dict({k: v for k, v in g.items() if v is not None})


def gains_view(g):
    """The measured fields as a Params for the figures that do not need every field (bandwidth, peaking, the
    noise sources, the step response): a field not measured (the oscillator's start and band-switch times
    while benches/vco.py does not give them) is nan here.  Never written to a parameter file."""
    d = {f.name: g.get(f.name) for f in fields(mparams.Params)}
    d["band_vi"] = tuple(d["band_vi"])
    d["band_f"] = tuple(tuple(r) for r in d["band_f"])
    for k in mparams.TABLES:
        d[k] = tuple(d[k])
    return mparams.Params(**{k: (math.nan if v is None else v) for k, v in d.items()})


# ---- noise ----------------------------------------------------------------------------------------------------
def shaped_sources(p, sources, f_hi=None):
    """Each source at the output on one grid from the band's low edge to f_hi (the jitter row's band edge by
    default; model.loop.shape_wide carries the shaping past f_ref/2): {name: (f, S_out)}."""
    from model import noise as mnoise
    f_hi = mnoise.BAND_HI_HZ if f_hi is None else f_hi
    f = np.logspace(math.log10(mnoise.BAND_LO_HZ), math.log10(f_hi), 1500 if f_hi <= p.f_ref / 2 else 2500)
    out = {}
    for s in sources:
        if s.f_hz[0] > f[0] * (1 + 1e-9) or s.f_hz[-1] < f[-1] * (1 - 1e-9):
            raise ModelBenchError(f"noise source {s.name} covers {s.f_hz[0]:.3g}-{s.f_hz[-1]:.3g} Hz, not the "
                                  f"band up to {f_hi:.3g} Hz")
        sf = np.exp(np.interp(np.log(f), np.log(s.f_hz), np.log(np.maximum(s.s_rad2_hz, 1e-300))))
        name = re.sub(r"[^A-Za-z0-9_]", "_", s.name)
        if name in out:
            raise ModelBenchError(f"two noise sources named {name}")
        out[name] = (f, mloop.shape_wide(p, s.where, f, sf))
    if not out:
        raise ModelBenchError("the noise bench gave no source")
    return out


def jitter(p, sources):
    """(jitter_ps, {name: jitter_ps}) of S_out = |N H|^2 S_input + |1 - H|^2 S_vco + S_output."""
    from model import noise as mnoise
    shaped = shaped_sources(p, sources)
    f = next(iter(shaped.values()))[0]
    total = np.sum([s for _, s in shaped.values()], axis=0)
    by = {n: mnoise.integrate_jitter_s(f, s) * 1e12 for n, (_, s) in shaped.items()}
    return mnoise.integrate_jitter_s(f, total) * 1e12, by, shaped


def dbc_hz(s_rad2_hz):
    """L(f) in dBc/Hz of a single-sided phase PSD: 10 log10(S_phi / 2)."""
    return 10 * math.log10(float(s_rad2_hz) / 2)


def wide_figures(p, sources, swing_cases=None):
    """The output's wideband figures (model, estimate): {'jitter_wide_ps': rms jitter 10 kHz - 1 GHz,
    'ckout_floor_dbc_hz': L(100 MHz) of the whole output, and for each case of swing_cases ({label: sources that
    stand in for the sources of the same names, e.g. the clock buffer's at another tank swing})
    'ckout_floor_<label>_dbc_hz'}."""
    from model import noise as mnoise
    out = {}
    shaped = shaped_sources(p, sources, mnoise.WIDE_HI_HZ)
    f = next(iter(shaped.values()))[0]
    total = np.sum([s for _, s in shaped.values()], axis=0)
    out["jitter_wide_ps"] = mnoise.integrate_jitter_s(f, total, mnoise.BAND_LO_HZ, mnoise.WIDE_HI_HZ) * 1e12
    floor = lambda tot: dbc_hz(np.exp(np.interp(math.log(mnoise.FLOOR_HZ), np.log(f), np.log(tot))))  # noqa: E731
    out["ckout_floor_dbc_hz"] = floor(total)
    for label, repl in (swing_cases or {}).items():
        names = {s.name for s in repl}
        missing = names - {s.name for s in sources}
        if missing:
            raise ModelBenchError(f"swing case {label}: {', '.join(sorted(missing))} not among the sources")
        case = [s for s in sources if s.name not in names] + list(repl)
        sh = shaped_sources(p, case, mnoise.WIDE_HI_HZ)
        out[f"ckout_floor_{label}_dbc_hz"] = floor(np.sum([s for _, s in sh.values()], axis=0))
    return out


def oscillator_by_source(sources, f_at=1e6):
    """The free-running oscillator at f_at by source (dBc/Hz, estimate): the 'vco'-kind sources but R_p (the
    loop filter's, reaching the oscillator through K_p), and their sum: {name: L}, with 'all'."""
    osc = [s for s in sources if s.where == "vco" and s.name != "rp"]
    if not osc:
        raise ModelBenchError("no oscillator source among the noise sources")
    by = {s.name: float(np.exp(np.interp(math.log(f_at), np.log(s.f_hz), np.log(np.maximum(s.s_rad2_hz, 1e-300)))))
          for s in osc}
    out = {re.sub(r"[^A-Za-z0-9_]", "_", n): dbc_hz(v) for n, v in by.items()}
    out["all"] = dbc_hz(sum(by.values()))
    return out


def save_sources(sources, path):
    """The noise sources as measured (each one's place and PSD before the loop's shaping), one JSON list, so that
    the jitter can be made again through another loop: load_sources()."""
    Path(path).write_text(json.dumps([{"name": s.name, "where": s.where, "f_hz": [float(x) for x in s.f_hz],
                                       "s_rad2_hz": [float(x) for x in s.s_rad2_hz]} for s in sources]) + "\n")


def load_sources(path):
    """The sources of save_sources(), as model.noise.Source (which checks each one)."""
    from model import noise as mnoise
    p = Path(path)
    if not p.is_file():
        raise ModelBenchError(f"no noise sources {p}")
    try:
        rows = json.loads(p.read_text())
        return [mnoise.Source(r["name"], r["where"], np.array(r["f_hz"]), np.array(r["s_rad2_hz"])) for r in rows]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise ModelBenchError(f"{p}: not a list of noise sources ({e})") from None


def noise_sources(corner, gains):
    """benches/noise.py's sources and its figures (measure_sources.info), or (None, {}) with a message while it
    is not there."""
    try:
        import noise as bnoise
    except ImportError as e:
        print(f"pll_model: no noise bench ({e}): no jitter figure", file=sys.stderr)
        return None, {}
    fn = getattr(bnoise, "measure_sources", None)
    if fn is None:
        print("pll_model: benches/noise.py has no measure_sources: no jitter figure", file=sys.stderr)
        return None, {}
    sources = fn(corner, spice.run_folder("model", "noise"), gains)
    return sources, dict(getattr(fn, "info", {}) or {})


def lock_time_us(params_json):
    """The cold start by the logic's RTL around model.stepper; None (with a message) while the runner is not
    there.  A runner that fails or prints no lock_us stops the bench."""
    runner = ROOT / "benches" / "logic.py"
    if not runner.is_file():
        print("pll_model: no benches/logic.py (the logic's cold-start runner): no lock_us figure", file=sys.stderr)
        return None
    work = spice.run_folder("model", "logic")
    proc = subprocess.run([sys.executable, str(runner), "--cold-start", str(params_json), "--workdir", str(work)],
                          cwd=ROOT, capture_output=True, text=True)
    (work / "logic.log").write_text(proc.stdout + "\n" + proc.stderr)
    if proc.returncode != 0:
        raise ModelBenchError(f"the cold start did not lock (benches/logic.py exited {proc.returncode}; "
                              f"{work / 'logic.log'})")
    figs = spice.parse_figures(proc.stdout)
    return number(figs, "lock_us", "benches/logic.py --cold-start")


# ---- output ---------------------------------------------------------------------------------------------------
def print_gains(g, extra):
    """The measured gains; a field that the mode did not measure (None) is not printed."""
    rows = [("ip_ua", g["i_p"] * 1e6), ("ii_ua", g["i_i"] * 1e6), ("ip_step_ua", extra["i_p_step"] * 1e6),
            ("ii_step_ua", extra["i_i_step"] * 1e6), ("rp_kohm", g["r_p"] / 1e3), ("cp_pf", g["c_p"] * 1e12),
            ("ci_pf", g["c_i"] * 1e12), ("cvp_vco_pf", extra["c_vp"] * 1e12), ("cvi_vco_pf", extra["c_vi"] * 1e12),
            ("kp_mhz_v", g["kp_hz_v"] / 1e6), ("ki_mhz_v", g["ki_hz_v"] / 1e6),
            ("kp_short_mhz_v", extra["kp_short"] / 1e6), ("ki_short_mhz_v", extra["ki_short"] / 1e6),
            ("doublet_fz_mhz", g["doublet_fz_hz"] / 1e6), ("doublet_fp_mhz", g["doublet_fp_hz"] / 1e6),
            ("t_pfd_reset_ps", g["t_pfd_reset_s"] * 1e12)]
    for name, key, scale in (("pfd_skew_loop_ps", "t_pfd_skew_s", 1e12), ("vi_min_v", "vi_min", 1),
                             ("vi_max_v", "vi_max", 1)):
        if g.get(key) is not None:
            rows.append((name, g[key] * scale))
    rows += [("vpref_v", g["vpref"]), ("lock_code", extra["lock_code"]), ("vi_lock_v", extra["vi_lock"])]
    if g.get("pe_threshold_s") is not None:
        rows.append(("pe_threshold_ps", g["pe_threshold_s"] * 1e12))
    if g.get("bias_start_s") is not None:
        rows.append(("bias_start_us", g["bias_start_s"] * 1e6))
    for k in ("band_settle_s", "osc_start_s"):
        if g.get(k) is not None:
            rows.append((k[:-2] + "_ns", g[k] * 1e9))
    for code, row in enumerate(g["band_f"]):
        if not all(math.isfinite(x) for x in row):
            continue   # a code the loop bench's lock-point search did not measure
        rows.append((f"band{code}_lo_ghz", row[0] / 1e9))
        rows.append((f"band{code}_hi_ghz", row[-1] / 1e9))
    for k, v in rows:
        print(f"{k} = {v:.6g}")


def print_loop(p, extra):
    print(f"bw_mhz = {mloop.bw_hz(p) / 1e6:.6g}")
    print(f"peaking_db = {mloop.peaking_db(p):.6g}")
    print(f"fc_mhz = {mloop.unity_gain_hz(p) / 1e6:.6g}")
    print(f"pm_deg = {mloop.phase_margin_deg(p):.6g}")
    big = replace(p, i_p=extra["i_p_step"], i_i=extra["i_i_step"])
    print(f"bw_step_mhz = {mloop.bw_hz(big) / 1e6:.6g}")
    print(f"peaking_step_db = {mloop.peaking_db(big):.6g}")


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime + s.ru_utime + s.ru_stime


def model_bench(corner, plot=None):
    t0 = time.time()
    vdd = spice.corner_vdd(corner)
    g, extra = measure_gains(corner, vdd)
    print(f"# corner {corner}: gains from schematic (transistor) benches; loop figures from the model",
          file=sys.stderr)
    print_gains(g, extra)
    view = gains_view(g)
    print_loop(view, extra)
    missing = None
    try:
        p = as_params(g)
    except mparams.ParamError as e:
        p, missing = None, str(e)
    sources, ninfo = noise_sources(corner, p if p is not None else view)
    if sources is not None:
        sj = spice.run_folder("model") / f"noise_sources_{corner}.json"
        save_sources(sources, sj)
        print(f"# noise sources: {sj}", file=sys.stderr)
        total, by, shaped = jitter(view, sources)
        print(f"jitter_ps = {total:.6g}")
        for n, v in by.items():
            print(f"jitter_{n}_ps = {v:.6g}")
        for k, v in wide_figures(view, sources, ninfo.get("swing_cases")).items():
            print(f"{k} = {v:.6g}")
        for n, v in oscillator_by_source(sources).items():
            print(f"vco_l1m_{n}_dbc_hz = {v:.6g}")
        if plot:
            plot_noise(view, sources, total, corner, Path(plot))
    elif plot:
        raise ModelBenchError("no noise sources: no phase-noise plot")
    if p is None:
        raise ModelBenchError(f"the corner's parameters are incomplete ({missing}): no params.json, no lock_us")
    pj = spice.run_folder("model") / f"params_{corner}.json"
    p.to_json(pj)
    print(f"# parameters: {pj}", file=sys.stderr)
    lt = lock_time_us(pj)
    if lt is not None:
        print(f"lock_us = {lt:.6g}")
    print(f"model_wall_s = {time.time() - t0:.6g}")
    print(f"model_cpu_s = {cpu_s():.6g}")
    return 0


def gain_bench(corner):
    """The gain mode: bandwidth and peaking of the model from the filter, the pumps and the K steps alone."""
    import loop as bloop
    t0 = time.time()
    vdd = spice.corner_vdd(corner)
    g, extra = measure_gains(corner, vdd, "gain", code0=bloop.PRESET.get(corner, bloop.PRESET_STANDIN)[0])
    print(f"# corner {corner}: gains from schematic (transistor) benches; bandwidth and peaking from the model",
          file=sys.stderr)
    print_gains(g, extra)
    print_loop(gains_view(g), extra)
    print(f"model_wall_s = {time.time() - t0:.6g}")
    print(f"model_cpu_s = {cpu_s():.6g}")
    return 0


def loop_bench(corner, lock_csv=None, band=None):
    """The gains (one ngspice run at a time) beside the transistor loop (one run at a time), then agree_pct."""
    import loop as bloop
    t0 = time.time()
    vdd = spice.corner_vdd(corner)
    code0 = bloop.PRESET.get(corner, bloop.PRESET_STANDIN)[0]
    if lock_csv is not None:
        per = bloop.read_lock_csv(lock_csv)
        figs = {"band": band, "vi_trim_v": float(per["vi"][0])}
        print(f"# transistor response from {lock_csv} (a finished run), band {band}", file=sys.stderr)
        g, extra = measure_gains(corner, vdd, "loop", code0=code0)
    else:
        with ThreadPoolExecutor(max_workers=1) as ex:
            gains = ex.submit(measure_gains, corner, vdd, "loop", code0=code0, workers=1)
            figs, per = bloop.run_transistor_loop(corner)
            g, extra = gains.result()
    print_gains(g, extra)
    view = gains_view(g)
    print_loop(view, extra)
    if lock_csv is None:
        for k in bloop.FIG_ORDER:
            if k in figs:
                print(f"{k} = {figs[k]:.6g}")
    err_t = np.asarray(per["err"], dtype=float)
    if err_t.size != AGREE_CYCLES:
        raise ModelBenchError(f"the transistor run gave {err_t.size} cycles, {AGREE_CYCLES} needed")
    if not np.isfinite(err_t[0]):
        raise ModelBenchError("the transistor run has no first compared edge")
    err_m = mstep.step_response(view, float(err_t[0]), AGREE_CYCLES, band=int(figs["band"]),
                                vi0=float(figs["vi_trim_v"]))
    for k in range(AGREE_CYCLES):
        print(f"# cycle {k + 1:2d}: transistors {err_t[k] * 1e12:8.2f} ps  model {err_m[k] * 1e12:8.2f} ps",
              file=sys.stderr)
    print(f"agree_pct = {agree_pct(err_t, err_m):.6g}")
    save_step(view, int(figs["band"]), float(figs["vi_trim_v"]), err_t, err_m,
              spice.run_folder("model") / f"step_{corner}.json")
    print(f"model_wall_s = {time.time() - t0:.6g}")
    print(f"model_cpu_s = {cpu_s():.6g}")
    return 0


def save_step(view, band, vi0, err_t, err_m, path):
    """The phase-step comparison of the loop mode (the gains as the model saw them, a field not measured null; the
    band and vi it started from; both responses), so that agree_pct can be made again with another model."""
    d = {f.name: getattr(view, f.name) for f in fields(mparams.Params)}
    d["band_f"] = [[None if math.isnan(x) else x for x in r] for r in d["band_f"]]
    d = {k: (None if isinstance(v, float) and math.isnan(v) else list(v) if isinstance(v, tuple) else v)
         for k, v in d.items()}
    Path(path).write_text(json.dumps({"params": d, "band": band, "vi0": vi0, "err_t_s": [float(x) for x in err_t],
                                      "err_m_s": [float(x) for x in err_m]}, indent=1) + "\n")
    print(f"# phase-step comparison: {path}", file=sys.stderr)


def plot_noise(p, sources, total_ps, corner, path):
    """Two panels (model, estimate): the output by source through the loop, 10 kHz - 1 GHz, with the jitter
    row's band marked; the free-running oscillator by source (the 'vco'-kind sources but R_p, unshaped)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model import noise as mnoise

    shaped = shaped_sources(p, sources, mnoise.WIDE_HI_HZ)
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(10, 4), dpi=90, sharey=True)
    f = next(iter(shaped.values()))[0]
    tot = np.zeros_like(f)
    for n, (ff, s) in shaped.items():
        ax.semilogx(ff, 10 * np.log10(np.maximum(s, 1e-30) / 2), lw=1, label=n)
        tot = tot + s
    ax.semilogx(f, 10 * np.log10(tot / 2), "k", lw=2, label=f"total ({total_ps:.2f} ps rms in the band)")
    for x in (mnoise.BAND_LO_HZ, mnoise.BAND_HI_HZ):
        ax.axvline(x, color="gray", ls="--", lw=0.8)
    ax.set_xlabel("offset from 4.0 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"output by source, {corner} (band 10 kHz - 62.5 MHz marked)", fontsize=9)
    osc = [s for s in sources if s.where == "vco" and s.name != "rp"]
    fo = osc[0].f_hz
    otot = np.zeros_like(fo)
    for s in osc:
        bx.semilogx(s.f_hz, 10 * np.log10(np.maximum(s.s_rad2_hz, 1e-30) / 2), lw=1, label=s.name)
        otot = otot + np.interp(fo, s.f_hz, s.s_rad2_hz)
    bx.semilogx(fo, 10 * np.log10(otot / 2), "k", lw=2,
                label=f"oscillator ({10 * math.log10(np.interp(1e6, fo, otot) / 2):.1f} dBc/Hz at 1 MHz)")
    bx.set_xlabel("offset (Hz)")
    bx.set_title(f"free-running oscillator by source, {corner}", fontsize=9)
    for a in (ax, bx):
        a.grid(True, which="both", alpha=0.3)
        a.legend(fontsize=6)
        a.set_ylim(-190, -40)
    fig.suptitle("phase noise: model, estimate (schematic sensitivities and device noise)", fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    print(f"# plot: {path} (generated by benches/pll_model.py model --plot)", file=sys.stderr)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=("model", "gain", "loop"))
    ap.add_argument("--corner", default=None, help="outside signoff: the corner (default tt)")
    ap.add_argument("--plot", default=None, metavar="PNG", help="outside signoff: phase noise by source")
    ap.add_argument("--lock-csv", default=None, help="outside signoff, loop mode: a finished run's lock.csv")
    ap.add_argument("--band", type=int, default=None, help="with --lock-csv: the run's band code")
    ap.add_argument("--netlist", default=None, help="outside signoff: simulate the cells of this netlist (one that "
                    "signoff wrote into a run folder as cells.spice, with the drawn blocks extracted) instead "
                    "of circuits/")
    a = ap.parse_args(argv)
    under = bool(os.environ.get("SIGNOFF_NETLIST") or os.environ.get("SIGNOFF_DIR"))
    try:
        if under and (a.corner or a.plot or a.lock_csv or a.netlist):
            raise ModelBenchError("--corner, --plot, --lock-csv and --netlist are for runs outside signoff")
        if a.netlist:
            if not Path(a.netlist).is_file():
                raise ModelBenchError(f"--netlist {a.netlist}: no such file")
            os.environ["SIGNOFF_NETLIST"] = str(Path(a.netlist).resolve())
        if a.lock_csv and (a.mode != "loop" or a.band is None):
            raise ModelBenchError("--lock-csv goes with the loop mode and --band CODE")
        if a.corner:
            os.environ["CORNER"] = a.corner
        corner = spice.corner_name()
        if a.mode == "model":
            return model_bench(corner, a.plot)
        if a.mode == "gain":
            if a.plot:
                raise ModelBenchError("--plot goes with the model mode")
            return gain_bench(corner)
        return loop_bench(corner, a.lock_csv, a.band)
    except (ModelBenchError, BenchError, measure.MeasureError, mparams.ParamError, ValueError) as e:
        print(f"pll_model: error: {e}", file=sys.stderr)
        print(f"pll_model: {cpu_s():.0f} CPU-s until the error", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
