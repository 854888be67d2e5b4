"""Divider range bench: div_cml -> cml2cmos -> tspc at one corner.

The corner is $SIGNOFF_CORNER or --corner (default tt).  The divider is driven from a tank-like differential
sine (0.25 V peak a side at the tank's 0.6 V common mode, through about 200 Ohm a side) at 3.3, 3.65, 4.0, 4.35
and 4.8 GHz, with the bias cell's ib_div output feeding div_cml and cml2cmos, and the first TSPC stage as the
converter's load.  A run with no input (tank held at its common mode) gives the self-oscillation frequency.
Each input frequency is one run of benches/divider.sp in its own folder (fin, ampl, nset, nmeas and the step
ceiling in params.spice).

A frequency divides when the CML output is f_in/2, the converter's output f_in/2 and the TSPC output f_in/4,
each within 0.1% over the measured window.

Figures:
  div_fmin_ghz, div_fmax_ghz   lowest and highest tested input of the run of dividing frequencies that holds
                               4.0 GHz (every tested frequency between them divides)
  div_selfosc_ghz              output frequency of div_cml with no input (0 when its output stays static)
  c2c_duty_min_pct, c2c_duty_max_pct   duty cycle of cml2cmos's output over the tested inputs
  div_power_mw, c2c_power_mw   mean supply power of div_cml (its ib pin's current included) and cml2cmos at 4.0 GHz
  div_cin_ff                   capacitance div_cml presents to one tank node at 4.0 GHz
  div_swing_mv                 smallest single-ended peak-to-peak swing of op over the tested inputs
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import measure  # noqa: E402
from pllbench.spice import BenchError, corner_name, corner_vdd, run_deck, run_folder  # noqa: E402

FREQS_GHZ = [3.3, 3.65, 4.0, 4.35, 4.8]
CELLS = ["bias", "div_cml", "cml2cmos", "tspc"]
TOL = 1e-3
NSET, NMEAS = 60, 96  # input cycles to settle, input cycles measured (24 TSPC output cycles)

# Step ceiling: 4 ps is 52 steps a cycle at 4.8 GHz (the project's 50 a cycle for frequency).  Against 2 ps at tt,
# ss_hot and ff_cold (divider bench runs, schematic), every frequency divided alike, the duty moved by at most 0.006
# points, the power by less than 0.01 %, cin by at most 0.06 fF and the self-oscillation by 0.03 %, for about 0.55
# to 0.65 times the CPU.
TMAX = "4p"
DECK = Path(__file__).resolve().parent / "divider.sp"


def input_capacitance(t, i_in, v, t0, t1):
    """Capacitance of a node: the part of the current into it in phase with dv/dt, over [t0, t1].

    C = integral(i * dv/dt) / integral((dv/dt)^2); a resistive part (in phase with v) drops out over whole
    cycles.  i_in is the current flowing into the node.
    """
    t = np.asarray(t, dtype=float)
    i_in = np.asarray(i_in, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 3 or t.size != i_in.size or t.size != v.size:
        raise measure.MeasureError("input_capacitance needs three equal arrays of at least three points")
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 3:
        raise measure.MeasureError(f"fewer than three points between {t0:g} and {t1:g} s")
    if np.ptp(v[sel]) < 1e-6:
        raise measure.MeasureError("the node's voltage does not move: no capacitance to measure")
    dv = np.gradient(v, t)[sel]
    ts, js = t[sel], i_in[sel]
    w = np.gradient(ts)
    den = float(np.sum(dv * dv * w))
    if den <= 0:
        raise measure.MeasureError("the node's voltage does not move: no capacitance to measure")
    return float(np.sum(js * dv * w)) / den


def divides(f_meas, f_expect, tol=TOL):
    """True when a measured frequency is the expected one within tol (relative)."""
    if not (f_expect > 0) or not np.isfinite(f_meas):
        raise measure.MeasureError("divides needs a finite measured and a positive expected frequency")
    return abs(f_meas / f_expect - 1.0) < tol


def dividing_run(freqs, ok, centre=4.0):
    """The contiguous run of dividing frequencies (sorted) that holds centre, else the longest: (fmin, fmax)."""
    pairs = sorted(zip(freqs, ok))
    runs, cur = [], []
    for f, good in pairs:
        if good:
            cur.append(f)
        elif cur:
            runs.append(cur)
            cur = []
    if cur:
        runs.append(cur)
    if not runs:
        raise measure.MeasureError("no tested frequency divides")
    held = [r for r in runs if r[0] <= centre <= r[-1]]
    best = held[0] if held else max(runs, key=len)
    return best[0], best[-1]


def one_run(fin_ghz, ampl, tag):
    folder = run_folder("divider", tag)
    params = {"fin": f"{fin_ghz}e9", "ampl": ampl, "nset": NSET, "nmeas": NMEAS, "tmax": TMAX}
    (folder / "div.txt").unlink(missing_ok=True)
    run_deck(DECK, folder, params=params, cells=CELLS, needs=["points_written"])
    return measure.read_wrdata(folder / "div.txt")


def analyse(fin_ghz, w, vdd):
    fin = fin_ghz * 1e9
    t = w["time"]
    t0, t1 = NSET / fin, t[-1]
    res = {"fin_ghz": fin_ghz}
    try:
        f_cml = measure.differential_frequency(t, w["v(op)"], w["v(on)"], t0, t1)
        f_c2 = measure.frequency(t, w["v(c2)"], vdd / 2, t0, t1)
        f_c1 = measure.frequency(t, w["v(c1)"], vdd / 2, t0, t1)
        res.update(f_cml=f_cml, f_c2=f_c2, f_c1=f_c1)
        res["ok"] = divides(f_cml, fin / 2) and divides(f_c2, fin / 2) and divides(f_c1, fin / 4)
    except measure.MeasureError as e:
        res["ok"], res["why"] = False, str(e)
    try:
        res["duty"] = 100 * measure.duty_cycle(t, w["v(c2)"], vdd / 2, t0, t1)
    except measure.MeasureError as e:
        res["duty_err"] = str(e)
    sel = t >= t0
    res["swing"] = 1000 * float(np.max(w["v(op)"][sel]) - np.min(w["v(op)"][sel]))
    res["p_div"] = 1000 * measure.mean_power(t, w["i(vddd)"], vdd, t0, t1)
    res["p_c2c"] = 1000 * measure.mean_power(t, w["i(vddc)"], vdd, t0, t1)
    # current into tp through the source resistor, less the 10 fF wire estimate
    i_pin = -w["i(vsp)"] - 10e-15 * np.gradient(w["v(tp)"], t)
    res["cin"] = 1e15 * input_capacitance(t, i_pin, w["v(tp)"], t0, t1)
    return res


def selfosc(w):
    """Free-running frequency of div_cml's output over the second half of the run, 0 when it stays static."""
    t = w["time"]
    vd = w["v(op)"] - w["v(on)"]
    sel = t >= t[-1] / 2
    if np.max(vd[sel]) > 0.05 and np.min(vd[sel]) < -0.05:
        return measure.differential_frequency(t, w["v(op)"], w["v(on)"], t[-1] / 2, t[-1])
    return 0.0


def main(argv=None):
    ap = argparse.ArgumentParser(description="divider range at one corner")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    a = ap.parse_args(argv)
    if a.corner:
        if os.environ.get("SIGNOFF_CORNER") and os.environ["SIGNOFF_CORNER"] != a.corner:
            raise BenchError("--corner differs from $SIGNOFF_CORNER")
        os.environ["CORNER"] = a.corner
    corner = corner_name()
    vdd = corner_vdd(corner)
    jobs = [(f, 0.25, f"f{f:g}") for f in FREQS_GHZ] + [(4.0, 0.0, "free")]
    with ThreadPoolExecutor(max_workers=max(1, min(2, a.jobs))) as ex:
        waves = list(ex.map(lambda j: one_run(*j), jobs))
    results = [analyse(f, w, vdd) for (f, _, _), w in zip(jobs[:-1], waves[:-1])]
    for r in results:
        extra = r.get("why", "")
        print(f"# {r['fin_ghz']:.2f} GHz: divides={int(r['ok'])} f_cml={r.get('f_cml', float('nan'))/1e9:.4f} GHz "
              f"f_c1={r.get('f_c1', float('nan'))/1e9:.4f} GHz duty={r.get('duty', float('nan')):.2f}% "
              f"swing={r['swing']:.0f} mV p_div={r['p_div']:.3f} mW cin={r['cin']:.1f} fF {extra}")
    fmin, fmax = dividing_run([r["fin_ghz"] for r in results], [r["ok"] for r in results])
    print(f"div_fmin_ghz = {fmin:g}")
    print(f"div_fmax_ghz = {fmax:g}")
    fso = selfosc(waves[-1]) / 1e9
    print(f"div_selfosc_ghz = {fso:.4g}")
    at4 = next(r for r in results if r["fin_ghz"] == 4.0)
    print(f"div_power_mw = {at4['p_div']:.4g}")
    print(f"c2c_power_mw = {at4['p_c2c']:.4g}")
    print(f"div_cin_ff = {at4['cin']:.4g}")
    print(f"div_swing_mv = {min(r['swing'] for r in results):.4g}")
    missing = [r["fin_ghz"] for r in results if "duty" not in r]
    duties = [r["duty"] for r in results if "duty" in r]
    if duties:
        print(f"c2c_duty_min_pct = {min(duties):.4g}")
        print(f"c2c_duty_max_pct = {max(duties):.4g}")
    if missing:
        raise BenchError(f"no duty cycle at {missing} GHz: the converter's output does not toggle cleanly")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
