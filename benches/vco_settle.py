"""Oscillator settling: long runs from a consistent start and through a band switch, and two short measurements
for the model bench.

Decks: benches/vco_settle.sp (bias cell, vco, coil, div_cml with cml2cmos, clkbuf with its 200 fF; band bits
from logic drivers that switch from code to code2 at tsw) and benches/vco_start.sp (the vco's pd falls with the
bias cell running).  Every run is one ngspice process in its own folder (spice.run_folder), one thread; under
signoff the header and netlist are $SIGNOFF_HEADER and $SIGNOFF_NETLIST.  All figures are schematic.

Start of a run: `.ic` holds tp and tn at the corner's oscillating common mode cm0 apart by dv0 = I_pk * R_s, the
coil's series drop at its steady peak current, so the coil starts with that current at a zero crossing of
tp - tn (tool-notes on `.ic` without `uic`; DR-12).  START holds cm0 and the single-ended amplitude per corner,
read from benches/vco.py's first run at code 4, vi = vp = 0.6 V (schematic); a start a few mV off only adds a
small transient that the measurements below see and count.

Measurements (functions; each one ngspice run at the corner):
  band_switch_settle_s(corner)  the band switch at the slowest case of the search, code 3 -> 4 at vi = vp =
      0.6 V (bit 2's off-going branch is the largest capacitor that must charge through its 40 kOhm pull-ups to
      the bank bias, while bits 0 and 1 switch in), at tsw = 30 ns, run to 160 ns: time from tsw until the
      frequency, in 5 ns windows, stays within 2 MHz of its final value (final_value: the last 30 ns, extrapolated
      where they still follow an exponential tail).  About 2 CPU-minutes at a corner.
  osc_start_s(corner)  pd falls at 2 ns with the bias running (benches/vco_start.sp; the tank's seed is a
      0.1 fC differential kick every ns, its thermal charge sqrt(kTC), standing in for its noise): time from pd's
      edge until the differential amplitude, per half period, stays within 10 % of its final value (the mean
      over the last 10 ns of a 100 ns run; 7 ps step ceiling).  About 1 CPU-minute.  After pd the gate-level
      references recharge from the replicas' 4 uA into 0.73 pF, so the amplitude keeps rising slowly after the
      tail is on: the final value read at 90-100 ns is 4.6 % (tt) and 4.8 % (ss_hot) below the one at
      150-160 ns, and the start time 0.26 ns (tt: 59.66 against 59.92 ns) and 0.77 ns (ss_hot: 71.73 against
      72.50 ns) shorter (the model bench's 160 ns runs read to 100 ns, and its 100 ns runs alike; working tree),
      for 53.5 against 86.3 CPU-s side by side at tt.  The cold start's lock time takes it once; how lock_us
      steps with it is in benches/pll_model.py.
Each raises spice.BenchError when the run fails or the signal never settles inside its run (never a default).

Long runs (make targets, not in CI):
  --case start   code 4, vi = vp = 0.6 V, 1 us from the consistent start (DR-13): frequency in 50 ns windows,
                 settle_ns (time until the 5 ns-window frequency stays within 2 MHz of the final value)
  --case switch  band 4 -> 6 at 20 ns, 2 us (DR-14): the same figures, from the switch
  --case short   the two functions above
Figures print as 'name = number'; a failed run exits 1.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import measure, spice  # noqa: E402

SETTLE_DECK = spice.ROOT / "benches" / "vco_settle.sp"
START_DECK = spice.ROOT / "benches" / "vco_start.sp"
CELLS = ["bias", "vco", "div_cml", "cml2cmos", "clkbuf"]
# tank's oscillating common mode (V) and single-ended amplitude (V) at code 4, vi = vp = 0.6 V: benches/vco.py
# first run at each corner (schematic)
START = {"tt": (0.485, 0.315), "ss_hot": (0.520, 0.343), "ff_cold": (0.459, 0.295)}
# the crossings (pllbench.spice.CROSSINGS, run outside CI by make crossings): the same at code 4, vi = vp = 0.6 V,
# over the last 30 ns of a 200 ns run of benches/vco.sp at the crossing started from the nearest locked corner's
# start (ss_hot's for ss_cold, ff_cold's for ff_hot_low, tt's for the rest; schematic)
START.update({"ss_cold": (0.565, 0.136), "ff_hot_low": (0.486, 0.376), "sf": (0.507, 0.293),
              "fs": (0.459, 0.289), "tt_wcs": (0.485, 0.254), "tt_bcs": (0.486, 0.332)})
TOL_HZ = 2e6
WIN = 5e-9
# the crossings: time (s) from the tank's start (START above) after which code 4's frequency at vi = vp = 0.6 V
# stays within TOL_HZ of its final value and its amplitude within 2 %, in a 200 ns run of benches/vco.sp at the
# crossing from its own START (5 ns windows; final values over the last 50 and 30 ns; schematic), rounded up to
# 10 ns, plus 10 ns: 130, 10, 35, 55, 40 and 45 ns before rounding.  The benches that read the oscillator in short
# windows (benches/vco.py, the model bench's band table and K steps, the noise bench's kicks, the band switch
# below) start them there at a crossing; the locked corners are not listed and keep their windows.  At ss_cold,
# code 7 at vi 0.85 V still drifts at 200 ns (+1 MHz in 10 ns, its amplitude falling): code 4's time is not
# every code's.  ss_cold's START is the tank's final state: from pd falling (benches/vco_start.sp, 2 us) the tank
# starts about 135 ns after pd, swings 0.27 V a side at 250-600 ns, and falls to 0.137 V a side at cm 0.564 V by
# about 1.7 us, as the gate levels settle.
SETTLED = {"ss_cold": 140e-9, "ff_hot_low": 20e-9, "sf": 50e-9, "fs": 70e-9, "tt_wcs": 50e-9, "tt_bcs": 60e-9}


def coil_values():
    """L (H) and series R (ohm) of the coil model, read from circuits/coil.sp (lines ls and rs)."""
    text = (spice.ROOT / "circuits" / "coil.sp").read_text()
    vals = {}
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0] in ("ls", "rs"):
            vals[tok[0]] = tok[3]
    if set(vals) != {"ls", "rs"}:
        raise spice.BenchError("circuits/coil.sp: no ls or rs line")
    return parse_si(vals["ls"]), parse_si(vals["rs"])


def parse_si(s):
    """A SPICE number with an optional scale suffix (f p n u m k meg g)."""
    low = s.lower()
    for suf, mul in (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
                     ("k", 1e3), ("g", 1e9)):
        if low.endswith(suf):
            try:
                return float(low[: -len(suf)]) * mul
            except ValueError:
                break
    try:
        return float(low)
    except ValueError:
        raise spice.BenchError(f"not a SPICE number: {s!r}") from None


def start_values(cm, amp_se, f_hz):
    """cm0 and dv0 for the consistent start: dv0 = I_pk * R_s with I_pk = 2 * amp_se / (2 pi f L)."""
    if not (amp_se > 0 and f_hz > 0):
        raise spice.BenchError(f"start needs a positive amplitude and frequency, got {amp_se}, {f_hz}")
    ls, rs = coil_values()
    ipk = 2 * amp_se / (2 * np.pi * f_hz * ls)
    return cm, ipk * rs


def settled_start(corner, default):
    """Start (s) of a window that reads the oscillator at the corner: default, or at a crossing the later of
    default and the crossing's SETTLED time."""
    return max(default, SETTLED.get(corner, default))


def corner_start(corner):
    if corner not in START:
        raise spice.BenchError(f"no start state for corner {corner!r} (START has {sorted(START)})")
    cm, amp = START[corner]
    return start_values(cm, amp, 4.0e9)


def window_frequencies(t, vp, vn, t0, t1, win):
    """Frequency of tp - tn in consecutive windows of length win from t0 to t1: (window starts, Hz)."""
    e = measure.crossings(t, np.asarray(vp) - np.asarray(vn), 0.0, "rise")
    starts, fs = [], []
    a = t0
    while a + win <= t1 + 1e-15:
        ee = e[(e >= a) & (e <= a + win)]
        if ee.size < 3:
            raise measure.MeasureError(f"fewer than three rising zero crossings in {a:g}-{a + win:g} s")
        starts.append(a)
        fs.append((ee.size - 1) / (ee[-1] - ee[0]))
        a += win
    if not fs:
        raise measure.MeasureError(f"no whole window of {win:g} s between {t0:g} and {t1:g} s")
    return np.array(starts), np.array(fs)


def final_value(starts, fs, win, final_span):
    """The value a settling frequency tends to, from the windows inside the last final_span split in three equal
    parts: where the three part means step the same way by shrinking steps (an exponential tail), Aitken's
    extrapolation m3 + d2 * r / (1 - r) with d1 = m2 - m1, d2 = m3 - m2, r = d2 / d1; else the mean of the span.
    Error if the span holds fewer than three windows."""
    starts, fs = np.asarray(starts, float), np.asarray(fs, float)
    t_end = starts[-1] + win
    last = np.nonzero(starts >= t_end - final_span - 1e-15)[0]
    if last.size < 3:
        raise measure.MeasureError("the final span holds fewer than three windows")
    parts = np.array_split(fs[last], 3)
    m1, m2, m3 = (float(np.mean(p)) for p in parts)
    d1, d2 = m2 - m1, m3 - m2
    if d1 != 0 and d2 * d1 > 0 and abs(d2) < abs(d1):
        r = d2 / d1
        return m3 + d2 * r / (1 - r)
    return float(np.mean(fs[last]))


def settle_time(starts, fs, win, t_from, final_span, tol):
    """Time from t_from until every window frequency stays within tol of the final value (final_value over the
    last final_span): the end of the last window outside tol, minus t_from (0 if none).  Error if the final
    span holds fewer than three windows or its last window is itself outside tol (not settled in the run)."""
    starts, fs = np.asarray(starts, float), np.asarray(fs, float)
    if starts.size != fs.size or starts.size < 3:
        raise measure.MeasureError("settling needs at least three windows")
    t_end = starts[-1] + win
    last = starts >= t_end - final_span - 1e-15
    final = final_value(starts, fs, win, final_span)
    after = starts >= t_from - 1e-15
    out = np.nonzero(after & (np.abs(fs - final) > tol))[0]
    if out.size and out[-1] == fs.size - 1:
        raise measure.MeasureError(f"still outside {tol / 1e6:g} MHz in the final span: not settled in the run")
    if not out.size:
        return 0.0, final
    return float(starts[out[-1]] + win - t_from), final


def amplitude_envelope(t, vp, vn):
    """Peak |tp - tn| of each half period (between zero crossings): (times of the peaks, peaks)."""
    t = np.asarray(t, float)
    vd = np.asarray(vp, float) - np.asarray(vn, float)
    e = measure.crossings(t, vd, 0.0, "both")
    if e.size < 4:
        raise measure.MeasureError("fewer than four zero crossings: the tank does not oscillate")
    tk, pk = [], []
    for a, b in zip(e[:-1], e[1:]):
        sel = (t >= a) & (t <= b)
        if sel.sum() < 2:
            continue
        i = np.argmax(np.abs(vd[sel]))
        tk.append(t[sel][i])
        pk.append(abs(vd[sel][i]))
    return np.array(tk), np.array(pk)


def start_time(tk, pk, t_edge, final_span, frac, min_final=0.1):
    """Time from t_edge until the envelope stays within frac of its final value (mean over the last
    final_span).  Error if the final amplitude is under min_final (V, differential: no oscillation) or the
    final span is not itself within frac (still growing or ringing)."""
    tk, pk = np.asarray(tk, float), np.asarray(pk, float)
    if tk.size < 4:
        raise measure.MeasureError("too few envelope points")
    last = tk >= tk[-1] - final_span
    if last.sum() < 4:
        raise measure.MeasureError("the final span holds too few envelope points")
    final = float(np.mean(pk[last]))
    if final < min_final:
        raise measure.MeasureError(f"final differential amplitude {final:.3g} V: the tank does not oscillate")
    bad = np.nonzero(np.abs(pk - final) > frac * final)[0]
    if bad.size and last[bad[-1]]:
        raise measure.MeasureError("amplitude still outside its band at the end of the run")
    if not bad.size:
        return 0.0, final
    return float(tk[bad[-1] + 1] - t_edge) if bad[-1] + 1 < tk.size else float("nan"), final


def _set_corner(corner):
    """Outside signoff, the corner comes from CORNER; under signoff the bench runs at $SIGNOFF_CORNER only."""
    if os.environ.get("SIGNOFF_CORNER"):
        if corner != os.environ["SIGNOFF_CORNER"]:
            raise spice.BenchError(f"under signoff this bench runs at {os.environ['SIGNOFF_CORNER']}, not {corner}")
    else:
        os.environ["CORNER"] = corner


def settle_run(tag, corner, code, code2, tsw, tstop, vi=0.6, vp=0.6):
    """One run of benches/vco_settle.sp; returns its waveforms."""
    _set_corner(corner)
    cm0, dv0 = corner_start(corner)
    folder = spice.run_folder("vco_settle", tag)
    (folder / "settle.dat").unlink(missing_ok=True)
    params = {"vi": vi, "vp": vp, "code": code, "code2": code2, "tsw": tsw, "tstop": tstop,
              "cm0": f"{cm0:.4f}", "dv0": f"{dv0:.5f}"}
    spice.run_deck(SETTLE_DECK, folder, params=params, cells=CELLS, needs=["settle_done"])
    w = measure.read_wrdata(folder / "settle.dat")
    for name in ("time", "v(tp)", "v(tn)"):
        if name not in w:
            raise spice.BenchError(f"{folder}/settle.dat: no column {name}")
    return w


def band_switch_settle_s(corner):
    """Settling time (s) after the search's slowest band switch, code 3 -> 4 at vi = vp = 0.6 V, to within
    2 MHz of the final frequency (5 ns windows; final_value over the last 30 ns of a 160 ns run, switch at 30 ns).
    One ngspice run of about 2 CPU-minutes at the corner (schematic)."""
    tsw = settled_start(corner, 30e-9)   # 30 ns at the locked corners
    tstop = 160e-9 if tsw == 30e-9 else tsw + 130e-9
    w = settle_run("switch_short", corner, 3, 4, tsw, tstop)
    try:
        st, fs = window_frequencies(w["time"], w["v(tp)"], w["v(tn)"], 10e-9, tstop, WIN)
        ts, _ = settle_time(st, fs, WIN, tsw, 30e-9, TOL_HZ)
    except measure.MeasureError as e:
        raise spice.BenchError(f"band switch at {corner}: {e}") from None
    return ts


def osc_start_s(corner):
    """Start time (s) of the oscillator after pd falls with the bias running: until the differential
    amplitude stays within 10 % of its final value (mean of the last 10 ns of a 100 ns run).  One ngspice run of
    about 1 CPU-minute at the corner (schematic)."""
    _set_corner(corner)
    tpd, tstop = 2e-9, 100e-9
    folder = spice.run_folder("vco_start", "start_short")
    (folder / "start.dat").unlink(missing_ok=True)
    params = {"vi": 0.6, "vp": 0.6, "code": 4, "tpd": tpd, "tstop": tstop}
    spice.run_deck(START_DECK, folder, params=params, cells=CELLS, needs=["start_done"])
    w = measure.read_wrdata(folder / "start.dat")
    try:
        tk, pk = amplitude_envelope(w["time"], w["v(tp)"], w["v(tn)"])
        ts, _ = start_time(tk, pk, tpd + 25e-12, 10e-9, 0.10)
    except measure.MeasureError as e:
        raise spice.BenchError(f"oscillator start at {corner}: {e}") from None
    if ts != ts:
        raise spice.BenchError(f"oscillator start at {corner}: the amplitude settles only at the run's end")
    return ts


def long_case(case, corner):
    if case == "start":
        tsw, tstop, code, code2, t_from = 0.0, 1e-6, 4, 4, 0.0
    else:
        tsw, tstop, code, code2, t_from = 20e-9, 2e-6, 4, 6, 20e-9
    w = settle_run(f"{case}_long", corner, code, code2, max(tsw, 1e-12), tstop)
    t = w["time"]
    figs = {}
    st50, f50 = window_frequencies(t, w["v(tp)"], w["v(tn)"], 0.0, tstop, 50e-9)
    for a, f in zip(st50, f50):
        figs[f"f_{a * 1e9:.0f}ns_ghz"] = f / 1e9
    st, fs = window_frequencies(t, w["v(tp)"], w["v(tn)"], 0.0, tstop, WIN)
    ts, final = settle_time(st, fs, WIN, t_from, 100e-9, TOL_HZ)
    figs["f_final_ghz"] = final / 1e9
    # frequency 100 ns after the start or the switch, against the final value (DR-13's and DR-14's test)
    k = int(np.argmin(np.abs(st - (t_from + 100e-9))))
    figs["f_err_100ns_mhz"] = (fs[k] - final) / 1e6
    figs["settle_ns"] = ts * 1e9
    for name in ("v(xvco.vb1)", "v(xvco.vb2)", "v(xvco.vb3)"):
        if name in w:
            sel0 = (t >= t_from + 10e-9) & (t < t_from + 20e-9)
            sel1 = t >= tstop - 50e-9
            figs[f"d{name[7:10]}_mv"] = (np.mean(w[name][sel1]) - np.mean(w[name][sel0])) * 1e3
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--case", choices=["start", "switch", "short"], required=True)
    ap.add_argument("--corner", default=None)
    a = ap.parse_args(argv)
    corner = a.corner or spice.corner_name()
    try:
        if a.case == "short":
            figs = {"band_settle_ns": band_switch_settle_s(corner) * 1e9,
                    "osc_start_ns": osc_start_s(corner) * 1e9}
        else:
            figs = long_case(a.case, corner)
    except (spice.BenchError, measure.MeasureError) as e:
        print(f"error: vco settle ({a.case}, {corner}): {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
