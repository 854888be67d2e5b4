"""Bias start-up bench: time from pd falling to every ib_* output within 5 % of its final value.

Runs benches/startup.sp (supply ramped from 0 V, pd falling at 2 us, 10 us, no .ic and no uic) at the corner
of $SIGNOFF_CORNER / $CORNER (tt by default) and prints
  bias_start_us   time from pd's fall to the last output settling inside +-5 % of its final value
  i_OUT_ua        each output's final current (mean of the last 0.5 us)
  pd_leak_ua      the largest output current while pd is high (supply up, 1.2-1.9 us)
Exit 1 (with the reason) if the run fails, a waveform is missing, or any output never starts (final current
below half its nominal, or still outside the band at the end).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import measure, spice  # noqa: E402

T_PD = 2.0e-6          # pd falls here (50 % point of a 50 ps edge)
T_END = 10.0e-6
FINAL_WINDOW = 0.5e-6  # final value: mean over the last 0.5 us
TOL = 0.05
NOMINAL_UA = {"vco": 100.0, "div": 60.0, "buf": 50.0, "cpp": 40.0, "cpi": 20.0}


def settle_time(t, i, final, tol, t0):
    """Time after t0 of the last sample outside +-tol*final, or None if the output ends outside the band."""
    sel = t >= t0
    ts, js = t[sel], i[sel]
    out = np.abs(js - final) > tol * abs(final)
    if not out.any():
        return 0.0
    k = int(np.nonzero(out)[0][-1])
    if k + 1 >= ts.size:
        return None
    return float(ts[k + 1] - t0)


def main():
    folder = spice.run_folder("startup")
    spice.run_deck("benches/startup.sp", folder, cells=["bias"])
    w = measure.read_wrdata(folder / "startup.dat")
    t = w.get("time")
    if t is None or t[-1] < T_END * 0.999:
        raise measure.MeasureError(f"startup.dat: the run does not reach {T_END * 1e6:g} us")
    figs = {}
    worst = 0.0
    leak = 0.0
    for name, nom in NOMINAL_UA.items():
        key = f"i(vm_{name})"
        if key not in w:
            raise measure.MeasureError(f"startup.dat has no {key}")
        i = w[key] * 1e6
        fin = float(np.mean(i[t >= T_END - FINAL_WINDOW]))
        if not np.isfinite(fin) or fin < 0.5 * nom:
            raise measure.MeasureError(f"ib_{name} never starts: final {fin:.3g} uA against {nom:g} uA nominal")
        ts = settle_time(t, i, fin, TOL, T_PD)
        if ts is None:
            raise measure.MeasureError(f"ib_{name} is still outside +-5 % of its final value at the end")
        figs[f"i_{name}_ua"] = fin
        worst = max(worst, ts)
        held = (t > 1.2e-6) & (t < 1.9e-6)
        leak = max(leak, float(np.max(np.abs(i[held]))))
    figs["pd_leak_ua"] = leak
    figs["bias_start_us"] = worst * 1e6
    return figs


if __name__ == "__main__":
    try:
        out = main()
    except (spice.BenchError, measure.MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
