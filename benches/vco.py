"""Oscillator bench: band table, gains and power of the vco on transistors at one corner.

Bias cell, vco, coil, and the tank's receivers (div_cml with cml2cmos, and clkbuf with its 200 fF) as in the
dev deck benches/vco.sp, which this script runs once for each operating point, each run in its own folder, at
most two at a time.  Every run: 6 ns from a small differential kick, then a 4 ns window written by wrdata; frequency from the
differential zero crossings in the window (pllbench.measure), power of the vco's own supply over it.

Figures (schematic, transistors):
  band<k>_lo_ghz, band<k>_hi_ghz  code k = b2 b1 b0 (code 0 slowest) at vi = 0.35 and 0.85 V, vp = 0.6 V
  f_min_ghz, f_max_ghz            lowest and highest frequency of the table
  overlap_min_mhz                 least overlap of bands adjacent in frequency order, f_hi(k) - f_lo(k+1)
  codes_monotonic                 1 if frequency rises with code at both vi ends, else 0
  kp_mhz_v                        d f / d vp at vp 0.55 / 0.65, vi 0.6, code 4
  ki035_mhz_v, ki060_mhz_v, ki085_mhz_v   d f / d vi at code 4, vp 0.6, over +-0.05 V about 0.35, 0.6, 0.85
  ki_avg_cK_mhz_v                 band K's mean K_i over vi 0.35-0.85 V, vp 0.6, for K = 0..7
  f_c4_mid_ghz, vi_4g0_code4_v    code 4 at vi = vp = 0.6 V, and the vi at which code 4 gives 4.0 GHz
  power_mw, cm_v, amp_se_v        the vco's own supply (ib included), tank common mode and single-ended peak,
                                  at code 4, vi = vp = 0.6 V
  drift_mhz (with --drift)        code 4 and vi frozen at vi_4g0_code4_v: largest |f - f(corner)| at -40/125 C
                                  and 1.14/1.26 V, each alone
Options: --corner NAME (outside signoff), --plot PNG (8 codes x 5 vi points, frequency against vi), --drift.
A run that fails or a window without edges stops the bench with a message and exit status 1.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import measure, spice  # noqa: E402

DECK = spice.ROOT / "benches" / "vco.sp"
CELLS = ["bias", "vco", "div_cml", "cml2cmos", "clkbuf"]
TSTOP, TMEAS = 10e-9, 6e-9
VI_LO, VI_HI, VP_REF = 0.35, 0.85, 0.6
def with_conditions(deck, temp, vdd):
    """The deck at another temperature and supply: later lines win over the corner header's."""
    key = ".include params.spice\n"
    if key not in deck:
        raise spice.BenchError(f"{DECK}: no '.include params.spice' line")
    return deck.replace(key, key + f".temp {temp:g}\n.param vdd={vdd:g}\n", 1)


def one_run(tag, deck, cells, vi, vp, code, cond=None):
    """One transient: returns frequency (Hz), power (W), common mode and single-ended peak (V).
    cond: (temperature, vdd) in place of the corner's, for the drift runs."""
    folder = spice.run_folder("vco", tag)
    params = {"vi": vi, "vp": vp, "code": code, "tstop": TSTOP, "tmeas": TMEAS}
    if cond is not None:
        deck = with_conditions(deck, *cond)
    (folder / "vco.dat").unlink(missing_ok=True)
    spice.run_deck(deck, folder, params=params, cells=cells, needs=["f_ghz", "power_mw"])
    w = measure.read_wrdata(folder / "vco.dat")
    for name in ("time", "v(tp)", "v(tn)", "i(vddo)", "v(vddo)"):
        if name not in w:
            raise spice.BenchError(f"{folder}/vco.dat: no column {name}")
    t = w["time"]
    try:
        f = measure.differential_frequency(t, w["v(tp)"], w["v(tn)"], TMEAS, TSTOP)
        p = measure.mean_power(t, w["i(vddo)"], float(np.mean(w["v(vddo)"])), TMEAS, TSTOP)
    except measure.MeasureError as e:
        raise spice.BenchError(f"{tag}: {e} (the oscillator does not run)") from None
    cm = float(np.mean((w["v(tp)"] + w["v(tn)"]) / 2))
    amp = float((np.max(w["v(tp)"]) - np.min(w["v(tp)"])) / 2)
    return {"f": f, "p": p, "cm": cm, "amp": amp}


def run_all(points, deck, cells):
    """points: {tag: (vi, vp, code, cond)}; at most two ngspice runs at a time."""
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {tag: ex.submit(one_run, tag, deck, cells, *pt) for tag, pt in points.items()}
        return {tag: fu.result() for tag, fu in futs.items()}


def band_figures(lo, hi):
    """Band table figures from f(code, vi_lo) and f(code, vi_hi), both lists by code, in Hz."""
    figs = {}
    for k in range(8):
        figs[f"band{k}_lo_ghz"] = lo[k] / 1e9
        figs[f"band{k}_hi_ghz"] = hi[k] / 1e9
    figs["f_min_ghz"] = min(lo + hi) / 1e9
    figs["f_max_ghz"] = max(lo + hi) / 1e9
    order = sorted(range(8), key=lambda k: lo[k])
    figs["overlap_min_mhz"] = min(hi[a] - lo[b] for a, b in zip(order[:-1], order[1:])) / 1e6
    mono = all(lo[k + 1] > lo[k] and hi[k + 1] > hi[k] for k in range(7))
    figs["codes_monotonic"] = 1 if mono else 0
    return figs


def crossing_vi(vis, fs, target):
    """vi at which f reaches target, by linear interpolation on a rising curve; error if not bracketed."""
    v, f = np.asarray(vis, float), np.asarray(fs, float)
    i = np.argsort(v)
    v, f = v[i], f[i]
    for a in range(len(v) - 1):
        if (f[a] - target) * (f[a + 1] - target) <= 0 and f[a] != f[a + 1]:
            return float(v[a] + (target - f[a]) * (v[a + 1] - v[a]) / (f[a + 1] - f[a]))
    raise spice.BenchError(f"code 4 does not reach {target / 1e9:.3f} GHz over vi {v[0]:.2f}-{v[-1]:.2f} V")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=None)
    ap.add_argument("--plot", default=None, help="write frequency against vi for the 8 codes to this PNG")
    ap.add_argument("--drift", action="store_true", help="also measure drift_mhz (4 more runs)")
    a = ap.parse_args(argv)
    if a.corner:
        os.environ["CORNER"] = a.corner
    try:
        cells = CELLS
        deck = DECK.read_text()
        pts = {}
        for k in range(8):
            pts[f"c{k}_lo"] = (VI_LO, VP_REF, k, None)
            pts[f"c{k}_hi"] = (VI_HI, VP_REF, k, None)
        ki_vi = [0.30, 0.40, 0.55, 0.65, 0.80, 0.90]
        for v in ki_vi:
            pts[f"c4_vi{v:.2f}"] = (v, VP_REF, 4, None)
        pts["c4_mid"] = (0.6, VP_REF, 4, None)
        pts["c4_vp0.55"] = (0.6, 0.55, 4, None)
        pts["c4_vp0.65"] = (0.6, 0.65, 4, None)
        if a.plot:
            for k in range(8):
                for v in (0.475, 0.6, 0.725):
                    pts.setdefault(f"c{k}_vi{v:.3f}", (v, VP_REF, k, None))
        r = run_all(pts, deck, cells)
        lo = [r[f"c{k}_lo"]["f"] for k in range(8)]
        hi = [r[f"c{k}_hi"]["f"] for k in range(8)]
        figs = band_figures(lo, hi)
        for k in range(8):  # each band's mean K_i over the pumps' range (DR-2: no band loses its tuning)
            figs[f"ki_avg_c{k}_mhz_v"] = (hi[k] - lo[k]) / (VI_HI - VI_LO) / 1e6
        f4 = {v: r[f"c4_vi{v:.2f}"]["f"] for v in ki_vi}
        f4[0.6] = r["c4_mid"]["f"]
        f4[VI_LO], f4[VI_HI] = r["c4_lo"]["f"], r["c4_hi"]["f"]
        figs["kp_mhz_v"] = (r["c4_vp0.65"]["f"] - r["c4_vp0.55"]["f"]) / 0.1 / 1e6
        figs["ki035_mhz_v"] = (f4[0.40] - f4[0.30]) / 0.1 / 1e6
        figs["ki060_mhz_v"] = (f4[0.65] - f4[0.55]) / 0.1 / 1e6
        figs["ki085_mhz_v"] = (f4[0.90] - f4[0.80]) / 0.1 / 1e6
        mid = r["c4_mid"]
        figs["f_c4_mid_ghz"] = mid["f"] / 1e9
        figs["power_mw"] = mid["p"] * 1e3
        figs["cm_v"] = mid["cm"]
        figs["amp_se_v"] = mid["amp"]
        vis = sorted(f4)
        vi4 = crossing_vi(vis, [f4[v] for v in vis], 4.0e9)
        figs["vi_4g0_code4_v"] = vi4
        if a.drift:
            corner = spice.corner_name()
            t0, v0 = spice.corner_temp(corner), spice.corner_vdd(corner)
            dp = {"d_base": (vi4, VP_REF, 4, None),
                  "d_cold": (vi4, VP_REF, 4, (-40.0, v0)),
                  "d_hot": (vi4, VP_REF, 4, (125.0, v0)),
                  "d_vlo": (vi4, VP_REF, 4, (t0, 1.14)),
                  "d_vhi": (vi4, VP_REF, 4, (t0, 1.26))}
            rd = run_all(dp, deck, cells)
            base = rd["d_base"]["f"]
            figs["drift_mhz"] = max(abs(rd[t]["f"] - base) for t in dp if t != "d_base") / 1e6
        if a.plot:
            plot(a.plot, r, spice.corner_name())
    except (spice.BenchError, measure.MeasureError) as e:
        print(f"error: vco bench: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


def plot(path, r, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for k in range(8):
        pts = sorted((v, d["f"]) for tag, d in r.items() for v in [_vi_of(tag)]
                     if tag.startswith(f"c{k}_") and v is not None and "vp" not in tag)
        ax.plot([p[0] for p in pts], [p[1] / 1e9 for p in pts], marker="o", ms=3, label=f"code {k}")
    ax.axhline(4.0, color="0.5", lw=0.8, ls="--")
    ax.set_xlabel("vi (V), vp = 0.6 V")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"vco tuning by band code, {corner} (schematic)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    print(f"note: wrote {path}", file=sys.stderr)


def _vi_of(tag):
    if tag.endswith("_lo"):
        return VI_LO
    if tag.endswith("_hi"):
        return VI_HI
    if tag.endswith("_mid"):
        return 0.6
    if "_vi" in tag:
        return float(tag.split("_vi")[1])
    return None


if __name__ == "__main__":
    sys.exit(main())
