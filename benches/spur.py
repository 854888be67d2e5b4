"""Reference spur bench: ripple of the PFD, both pumps and the filter at lock, times the oscillator's gains.

1. Static offset: as in the pump bench (benches/pump.py), fb's edge recorded from one div4 run and replayed, vi held at
   0.6 V, two offsets, one run at the interpolated zero, and a line through the three: the fb - ref offset at which
   the integral pump's net charge per cycle is zero.
2. Ripple (benches/spur_ripple.sp): the same blocks at that offset with vi free on the filter's C_i (a 1 GOhm bench resistor to a 0.6 V
   source sets its DC point and moves it by 0.01 % over the run); warm-up cycles, then the last two reference
   periods.  The 125 MHz phasor of v(vp) and v(vi) over each period, each detrended by the line through the
   period's ends (what is left of a net charge), is tone() (read_ripple()); the worse period's spur is kept
   (worst_spur()).
3. Gains: K_p and K_i of the vco cell at this corner from four short runs of this bench's own deck (benches/spur_gain.sp):
   the bias cell's ib_vco feeding the vco, the coil (`xcoil tp tn coil`) across the tank, the tank loaded by
   its receivers (div_cml with cml2cmos, clkbuf with its 200 fF), band code 4 (b2 b1 b0 = 100), vp and vi
   through the filter's impedances.  The tank starts from a small differential kick (.ic); the frequency is
   taken from the tank's differential zero crossings over the last 3 ns of 8 ns.  K_p = d f/d vp over vp
   0.55/0.65 V at vi 0.6 V, K_i = d f/d vi over vi 0.55/0.65 V at vp 0.6 V.  A run whose tank does not
   oscillate stops the bench with that message.
4. spur_dbc = 20 log10(|K_p V_p + K_i V_i| / (2 f_ref)), narrowband FM, phasors in peak volts (spur_dbc()).

Prints spur_dbc, kp_mhz_v, ki_mhz_v, vp_ripple_uv and vi_ripple_uv (peak amplitudes of the 125 MHz
components), spe060_ps (the offset used).  Schematic (transistor) figures of this corner.
"""
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from pllbench import measure, spice  # noqa: E402
from pllbench.spice import BenchError  # noqa: E402

import pump  # noqa: E402

HERE = Path(__file__).resolve().parent
F_REF = 1 / pump.T_REF
WARM_CYCLES = 6
VCO_CODE = 4
OFFSETS_R1 = (-20e-12, 20e-12)   # the static offset's round 1 (fb - ref, s)


def tone(t, v, f, t0):
    """Complex peak amplitude of the f component of v over one period [t0, t0 + 1/f].

    v is first detrended by the straight line through its values at the period's ends; the integral is by the
    trapezoid rule on the given (non-uniform) points.  A cosine A cos(2 pi f (t - t0) + phi) gives A e^{j phi}.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 2:
        raise measure.MeasureError("tone: time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasureError("tone: non-finite input")
    if not (f > 0 and math.isfinite(f)):
        raise measure.MeasureError("tone: frequency must be positive")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("tone: time does not increase")
    t1 = t0 + 1 / f
    if t[0] > t0 or t[-1] < t1:
        raise measure.MeasureError(f"tone: the waveform does not cover {t0:.4e}-{t1:.4e} s")
    inside = (t > t0) & (t < t1)
    if inside.sum() < 16:
        raise measure.MeasureError("tone: fewer than 16 points in the period")
    ts = np.concatenate(([t0], t[inside], [t1]))
    vs = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    vs = vs - (vs[0] + (vs[-1] - vs[0]) * (ts - t0) * f)
    g = vs * np.exp(-2j * np.pi * f * (ts - t0))
    return complex(2 * f * np.sum((g[1:] + g[:-1]) * np.diff(ts)) / 2)


def spur_dbc(kp, vp, ki, vi, fref):
    """Reference spur of narrowband FM: 20 log10(|K_p V_p + K_i V_i| / (2 f_ref)), K in Hz/V, V peak phasors."""
    for name, x in (("kp", kp), ("ki", ki), ("fref", fref)):
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise measure.MeasureError(f"spur: {name} is not a finite number")
    for name, x in (("vp", vp), ("vi", vi)):
        if not isinstance(x, complex) and not isinstance(x, (int, float)):
            raise measure.MeasureError(f"spur: {name} is not a phasor")
        if not cmath.isfinite(x):
            raise measure.MeasureError(f"spur: {name} is not finite")
    if kp <= 0 or ki <= 0:
        raise measure.MeasureError("spur: the oscillator's gains must be positive (interface: K_p, K_i > 0)")
    if fref <= 0:
        raise measure.MeasureError("spur: f_ref must be positive")
    dev = abs(kp * vp + ki * vi)
    if dev == 0:
        raise measure.MeasureError("spur: no ripple at all; the run did not pulse")
    return 20 * math.log10(dev / (2 * fref))


RIPPLE_DECK = HERE / "spur_ripple.sp"
GAIN_DECK = HERE / "spur_gain.sp"


def static_offset(vdd):
    """Offset of zero net integral-pump charge at vi = 0.6 V (round 1 at OFFSETS_R1, then the secant's zero; the
    line through the three points; offsets as measured at the receivers' inputs), and fb's recorded edge
    (pump.run_fb_edge), which the ripple run replays too."""
    shape = pump.run_fb_edge(spice.run_folder("spur", "fb"), vdd)
    a, b = pump.run_charges(spice.run_folder("spur", "spe_r1"), 0.6, OFFSETS_R1, vdd, shape)
    est = pump.zero_offset(a["e"], a["q"], b["e"], b["q"])
    c = pump.run_charges(spice.run_folder("spur", "spe_r2"), 0.6, (est,), vdd, shape)[0]
    return pump.fit_zero((a["e"], b["e"], c["e"]), (a["q"], b["q"], c["q"])), shape


def read_ripple(path, starts, f=F_REF):
    """Phasors (vp, vi) of the f component over each period [t0, t0 + 1/f], t0 in starts, read from the ripple
    run's waveform file (columns time, v(vp), v(vi)).  A missing file or column, no period, or a period that the
    waveform does not cover fails."""
    w = measure.read_wrdata(path)
    for col in ("time", "v(vp)", "v(vi)"):
        if col not in w:
            raise measure.MeasureError(f"{path} has no column {col}")
    starts = list(starts)
    if not starts:
        raise measure.MeasureError("no period to read the ripple over")
    return [(tone(w["time"], w["v(vp)"], f, t0), tone(w["time"], w["v(vi)"], f, t0)) for t0 in starts]


def worst_spur(kp, ki, pairs, fref):
    """The largest spur_dbc over several periods' phasor pairs (vp, vi): returns (spur_dbc, vp, vi)."""
    pairs = list(pairs)
    if not pairs:
        raise measure.MeasureError("spur: no ripple phasors")
    best = None
    for vp, vi in pairs:
        s = spur_dbc(kp, vp, ki, vi, fref)
        if best is None or s > best[0]:
            best = (s, vp, vi)
    return best


def ripple(offset, vdd, shape):
    """125 MHz phasors (vp, vi) over each of the last two reference periods, at the given offset: a run not yet
    periodic is read at its worse period (worst_spur)."""
    ref, fb, windows = pump.schedule([offset], cycles_each=WARM_CYCLES, warm=0)
    t0 = windows[-1][0]
    tstop = t0 + pump.T_REF + 0.2e-9
    folder = spice.run_folder("spur", "ripple")
    (folder / "rip.txt").unlink(missing_ok=True)
    spice.run_deck(RIPPLE_DECK, folder, params={"tstop": f"{tstop:.4e}"}, cells=pump.CELLS,
                   extra_files={"pump_core.spice": pump.CORE, "pump_pfd.spice": pump.deck_section(pump.TRAN_DECK, "pfd"),
                                "pump_pwl.spice": pump.pwl_sources(ref + [ref[-1] + pump.T_REF],
                                                                   fb + [fb[-1] + pump.T_REF], vdd, shape)},
                   needs=("points_written",))
    return read_ripple(folder / "rip.txt", (t0 - pump.T_REF, t0))


GAIN_CELLS = ["bias", "vco", "div_cml", "cml2cmos", "clkbuf"]
GAIN_TSTOP, GAIN_TMEAS = 8e-9, 5e-9


def vco_frequency(tag, vp, vi):
    """Frequency (Hz) of the vco cell at band code 4 with vp and vi held, from one short run."""
    folder = spice.run_folder("spur", tag)
    (folder / "osc.txt").unlink(missing_ok=True)
    spice.run_deck(GAIN_DECK, folder, params={"vp": vp, "vi": vi, "tstop": f"{GAIN_TSTOP:.4e}",
                                              "tmeas": f"{GAIN_TMEAS:.4e}"},
                   cells=GAIN_CELLS, needs=("points_written",))
    w = measure.read_wrdata(folder / "osc.txt")
    for col in ("time", "v(tp)", "v(tn)"):
        if col not in w:
            raise BenchError(f"{folder}/osc.txt has no column {col}")
    try:
        return measure.differential_frequency(w["time"], w["v(tp)"], w["v(tn)"], GAIN_TMEAS, GAIN_TSTOP)
    except measure.MeasureError as e:
        raise BenchError(f"{tag}: the oscillator does not oscillate ({e})") from None


def gains():
    """K_p and K_i (Hz/V) of the vco cell at this corner, code 4, over +-0.05 V about 0.6 V (one run at a time:
    main() runs them beside the pump runs, two ngspice runs in all)."""
    pts = {"vco_vp055": (0.55, 0.6), "vco_vp065": (0.65, 0.6), "vco_vi055": (0.6, 0.55), "vco_vi065": (0.6, 0.65)}
    f = {tag: vco_frequency(tag, *pt) for tag, pt in pts.items()}
    kp = (f["vco_vp065"] - f["vco_vp055"]) / 0.1
    ki = (f["vco_vi065"] - f["vco_vi055"]) / 0.1
    print(f"vco code 4: f(vp 0.55) {f['vco_vp055'] / 1e9:.4f} GHz, f(vp 0.65) {f['vco_vp065'] / 1e9:.4f} GHz, "
          f"f(vi 0.55) {f['vco_vi055'] / 1e9:.4f} GHz, f(vi 0.65) {f['vco_vi065'] / 1e9:.4f} GHz", file=sys.stderr)
    return kp, ki


def main():
    vdd = spice.corner_vdd()
    # two ngspice runs at a time: the pump chain (offset, then ripple) beside the four oscillator runs
    with ThreadPoolExecutor(max_workers=2) as pool:
        fo = pool.submit(lambda: (lambda od: (od[0], ripple(od[0], vdd, od[1])))(static_offset(vdd)))
        fg = pool.submit(gains)
        off, pairs = fo.result()
        kp, ki = fg.result()
    s, vp, vi = worst_spur(kp, ki, pairs, F_REF)
    print(f"spur_dbc = {s:.3f}")
    print(f"kp_mhz_v = {kp / 1e6:.3f}")
    print(f"ki_mhz_v = {ki / 1e6:.3f}")
    print(f"vp_ripple_uv = {abs(vp) * 1e6:.3f}")
    print(f"vi_ripple_uv = {abs(vi) * 1e6:.3f}")
    print(f"spe060_ps = {off * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as e:
        print(f"spur bench: {e}", file=sys.stderr)
        sys.exit(1)
