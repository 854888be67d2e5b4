"""Oscillator bench: band table, gains, tail headroom, supply pushing and power of the vco on transistors at one
corner.

Bias cell, vco, coil, and the tank's receivers (div_cml with cml2cmos, and clkbuf with its 200 fF) as in the
dev deck benches/vco.sp, which this script runs once for each operating point, each run in its own folder, at
most three at a time.  Every run starts the tank at its oscillating common mode with the coil current at its
peak (the deck's cm0 and dv0: `.ic` without `uic` on a tank, DR-12), so the AC-coupled nodes start near their
final state; the first run (code 4, vi = vp = 0.6 V, from the corner's stored start in benches/vco_settle.py)
measures that state, and every other run starts from it.  Each run lasts TSTOP; frequency from the differential
zero crossings in the window TMEAS-TSTOP (pllbench.measure), after the slow nodes have settled (the settling
runs of benches/vco_settle.py show how far: DR-13), power of the vco's own supply over it.  At a crossing
(pllbench.spice.CROSSINGS, outside CI) the window of the same length starts later, where the oscillator has
settled there (vco_settle.settled_start()); the three locked corners keep TMEAS-TSTOP.

Figures (schematic, transistors):
  band<k>_lo_ghz, band<k>_hi_ghz  code k = b2 b1 b0 (code 0 slowest) at vi = 0.35 and 0.85 V, vp = 0.6 V
  f_min_ghz, f_max_ghz            lowest and highest frequency of the table
  overlap_min_mhz                 least overlap of bands adjacent in frequency order, f_hi(k) - f_lo(k+1)
  codes_monotonic                 1 if frequency rises with code at both vi ends, else 0
  ki_avg_cK_mhz_v                 band K's mean K_i over vi 0.35-0.85 V, vp 0.6, for K = 0..7
  span_steps_min                  least band span over vi 0.35-0.85 V in units of the mean band step
  f_c4_mid_ghz                    code 4 at vi = vp = 0.6 V
  search_code                     the code a search picks (its 4.0 GHz point, linear on the table, nearest 0.6 V)
  power_mw, cm_v, amp_se_v        the vco's own supply (ib included), tank common mode and single-ended peak,
                                  at code 4, vi = vp = 0.6 V
  tail_vsd_v, tail_vdsat_v        the tail's VSD and the model's Vdsat (means over the window), code 4 mid
  tail_margin_min_v               least VSD - Vdsat of the tail over the bench's runs at the corner's own supply
                                  and temperature (DR-16)
 with --gains (12 to 15 runs more; no row reads them, so the sign-off runs 18 a corner):
  kp_mhz_v                        d f / d vp at vp 0.55 / 0.65, vi 0.6, code 4
  ki035_mhz_v, ki060_mhz_v, ki085_mhz_v   d f / d vi at code 4, vp 0.6, over +-0.05 V about 0.35, 0.6, 0.85
  vi_4g0_code4_v                  the vi at which code 4 gives 4.0 GHz
  vi_4g0_v                        the vi at which the search's code gives 4.0 GHz, on its own tuning points
  kp_lock_mhz_v, ki_lock_mhz_v    K_p (vp 0.55/0.65) and K_i (from the code's tuning points) at that lock point
  pushing_mhz_v                   (f(1.26 V) - f(1.14 V)) / 0.12 V at the lock point, at the corner's temperature
  il0_ratio                       coil current at t = 0 over its steady peak, code 4 mid (DR-12: near 1)
  bank_vg_max_v, bank_vds_max_v   largest |V_GS|, |V_GD| (gate to either terminal) and |V_DS| of the bank switches
                                  over the windows of the 16 band-table runs (every bit on and off; DR-14).  The
                                  kit's rating for sg13_lv devices: V_GS at most 1.65 V at 125 C (SG13G2 Process
                                  Specification Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS); BVDSS 2.0 V minimum
                                  at 10 x 0.13 um (section 2.1)
  drift_mhz (with --drift)        band and vi frozen at the lock point: largest |f - f(corner)| at -40/125 C
                                  and 1.14/1.26 V, each alone; drift_cold/hot/vlo/vhi_mhz each signed
Functions for the model bench (defined in benches/vco_settle.py, one ngspice run each at the corner):
  band_switch_settle_s(corner)    settling time (s) to within 2 MHz after the search's slowest band switch
  osc_start_s(corner)             time (s) from pd falling, bias running, until the amplitude is within 10 %
Options: --corner NAME (outside signoff), --plot PNG (8 codes x 5 vi points, frequency against vi), --gains,
--drift (with --gains' runs).
A run that fails or a window without edges stops the bench with a message and exit status 1.
"""
import argparse
import importlib.util
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import measure, spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("vco_settle", Path(__file__).resolve().parent / "vco_settle.py")
vco_settle = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vco_settle)
# the model bench's two short measurements (one ngspice run each at the corner; see benches/vco_settle.py)
band_switch_settle_s = vco_settle.band_switch_settle_s
osc_start_s = vco_settle.osc_start_s

DECK = spice.ROOT / "benches" / "vco.sp"
CELLS = ["bias", "vco", "div_cml", "cml2cmos", "clkbuf"]
TSTOP, TMEAS = 18e-9, 12e-9
VI_LO, VI_HI, VP_REF = 0.35, 0.85, 0.6
F_TARGET = 4.0e9
# ngspice runs at a time (one thread each); VCO_WORKERS lowers it when other runs share the machine
WORKERS = int(os.environ.get("VCO_WORKERS", "3"))
# runs at a temperature or supply other than the corner's
COND_TAGS = ("lock_v1.14", "lock_v1.26", "lock_cold", "lock_hot")
KI_VI = (0.30, 0.40, 0.55, 0.65, 0.80, 0.90)   # --gains: code 4's K_i about 0.35, 0.6 and 0.85 V


def window(corner):
    """(start, end) of a run's measuring window at the corner: TMEAS-TSTOP, or at a crossing the same length from
    where the oscillator has settled there (vco_settle.settled_start())."""
    tmeas = vco_settle.settled_start(corner, TMEAS)
    return (TMEAS, TSTOP) if tmeas == TMEAS else (tmeas, tmeas + (TSTOP - TMEAS))


def with_conditions(deck, temp, vdd):
    """The deck at another temperature and supply: later lines win over the corner header's."""
    key = ".include params.spice\n"
    if key not in deck:
        raise spice.BenchError(f"{DECK}: no '.include params.spice' line")
    return deck.replace(key, key + f".temp {temp:g}\n.param vdd={vdd:g}\n", 1)


def one_run(tag, deck, cells, start, vi, vp, code, cond=None):
    """One transient: returns frequency (Hz), power (W), common mode and single-ended peak (V), and the deck's
    tail and start figures.  start: (cm0, dv0); cond: (temperature, vdd) in place of the corner's."""
    folder = spice.run_folder("vco", tag)
    tmeas, tstop = window(spice.corner_name())
    params = {"vi": f"{vi:.5f}", "vp": vp, "code": code, "tstop": tstop, "tmeas": tmeas,
              "cm0": f"{start[0]:.4f}", "dv0": f"{start[1]:.5f}"}
    if cond is not None:
        deck = with_conditions(deck, *cond)
    (folder / "vco.dat").unlink(missing_ok=True)
    figs = spice.run_deck(deck, folder, params=params, cells=cells,
                          needs=["f_ghz", "power_mw", "tail_vsd_v", "tail_vdsat_v", "il0_ma"])
    w = measure.read_wrdata(folder / "vco.dat")
    for name in ("time", "v(tp)", "v(tn)", "i(vddo)", "v(vddo)"):
        if name not in w:
            raise spice.BenchError(f"{folder}/vco.dat: no column {name}")
    t = w["time"]
    try:
        f = measure.differential_frequency(t, w["v(tp)"], w["v(tn)"], tmeas, tstop)
        p = measure.mean_power(t, w["i(vddo)"], float(np.mean(w["v(vddo)"])), tmeas, tstop)
    except measure.MeasureError as e:
        raise spice.BenchError(f"{tag}: {e} (the oscillator does not run)") from None
    sel = t >= tmeas
    vg, vds = bank_stress(w, sel)
    cm = float(np.mean((w["v(tp)"][sel] + w["v(tn)"][sel]) / 2))
    amp = float((np.max(w["v(tp)"][sel]) - np.min(w["v(tp)"][sel])) / 2)
    return {"f": f, "p": p, "cm": cm, "amp": amp, "vsd": figs["tail_vsd_v"], "vdsat": figs["tail_vdsat_v"],
            "il0": figs["il0_ma"] * 1e-3, "vg": vg, "vds": vds}


def bank_stress(w, sel):
    """Largest gate-to-terminal voltage |V_G - V_x|, |V_G - V_y| and largest |V_x - V_y| of the three bank
    switches over the selected samples of a run's waveforms."""
    vg, vds = 0.0, 0.0
    for k in range(3):
        names = [f"v(xvco.{n}{k})" for n in ("g", "x", "y")]
        missing = [n for n in names if n not in w]
        if missing:
            raise spice.BenchError(f"vco.dat: no column {missing[0]}")
        g, x, y = (np.asarray(w[n])[sel] for n in names)
        if g.size == 0:
            raise spice.BenchError("vco.dat: no samples in the window")
        vg = max(vg, float(np.max(np.abs(g - x))), float(np.max(np.abs(g - y))))
        vds = max(vds, float(np.max(np.abs(x - y))))
    return vg, vds


def run_all(points, deck, cells, start):
    """points: {tag: (vi, vp, code, cond)}; at most WORKERS ngspice runs at a time."""
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = {tag: ex.submit(one_run, tag, deck, cells, start, *pt) for tag, pt in points.items()}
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
    # band span in units of the mean step between adjacent codes (the plan asks >= 2.5)
    mids = [(a + b) / 2 for a, b in zip(lo, hi)]
    step = (max(mids) - min(mids)) / 7
    if step <= 0:
        raise spice.BenchError("the band table has no step between codes")
    figs["span_steps_min"] = min(h - l for l, h in zip(lo, hi)) / step
    return figs


def crossing_vi(vis, fs, target):
    """vi at which f reaches target, by linear interpolation on a rising curve; error if not bracketed."""
    v, f = np.asarray(vis, float), np.asarray(fs, float)
    i = np.argsort(v)
    v, f = v[i], f[i]
    for a in range(len(v) - 1):
        if (f[a] - target) * (f[a + 1] - target) <= 0 and f[a] != f[a + 1]:
            return float(v[a] + (target - f[a]) * (v[a + 1] - v[a]) / (f[a + 1] - f[a]))
    raise spice.BenchError(f"the curve does not reach {target / 1e9:.3f} GHz over vi {v[0]:.2f}-{v[-1]:.2f} V")


def search_pick(lo, hi, target=F_TARGET, vi_lo=VI_LO, vi_hi=VI_HI):
    """The code whose target crossing (linear between its vi_lo and vi_hi points) lies nearest mid-range; its
    estimated vi.  Codes that do not bracket the target are out; none bracketing it is an error.  Ties go to the
    lower code."""
    mid = (vi_lo + vi_hi) / 2
    best = None
    for k in range(len(lo)):
        if not (lo[k] <= target <= hi[k]) or hi[k] == lo[k]:
            continue
        v = vi_lo + (target - lo[k]) * (vi_hi - vi_lo) / (hi[k] - lo[k])
        if best is None or abs(v - mid) < abs(best[1] - mid):
            best = (k, v)
    if best is None:
        raise spice.BenchError(f"no band brackets {target / 1e9:.3f} GHz over vi {vi_lo}-{vi_hi} V")
    return best


def local_slope(vis, fs, v0):
    """d f / d vi at v0 from the two tuning points that bracket it (rising curve, sorted inside)."""
    v, f = np.asarray(vis, float), np.asarray(fs, float)
    i = np.argsort(v)
    v, f = v[i], f[i]
    k = int(np.searchsorted(v, v0))
    k = min(max(k, 1), len(v) - 1)
    return float((f[k] - f[k - 1]) / (v[k] - v[k - 1]))


def tail_margin(results):
    """Least VSD - Vdsat of the tail over a set of runs, with its run's tag."""
    if not results:
        raise spice.BenchError("no runs to take the tail margin from")
    tag = min(results, key=lambda k: results[k]["vsd"] - results[k]["vdsat"])
    return results[tag]["vsd"] - results[tag]["vdsat"], tag


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=None)
    ap.add_argument("--plot", default=None, help="write frequency against vi for the 8 codes to this PNG")
    ap.add_argument("--gains", action="store_true", help="also the gains and the pushing at code 4 and at the "
                    "search's lock point (12 to 15 more runs; no row reads them)")
    ap.add_argument("--drift", action="store_true", help="also measure drift_mhz (with --gains' runs, and 3 more)")
    a = ap.parse_args(argv)
    if a.corner:
        os.environ["CORNER"] = a.corner
    try:
        cells = CELLS
        deck = DECK.read_text()
        corner = spice.corner_name()
        # the tank's oscillating state at this corner, from the stored start
        cal = one_run("c4_cal", deck, cells, vco_settle.corner_start(corner), 0.6, VP_REF, 4)
        start = vco_settle.start_values(cal["cm"], cal["amp"], cal["f"])
        pts = {}
        for k in range(8):
            pts[f"c{k}_lo"] = (VI_LO, VP_REF, k, None)
            pts[f"c{k}_hi"] = (VI_HI, VP_REF, k, None)
        pts["c4_mid"] = (0.6, VP_REF, 4, None)
        gains = a.gains or a.drift
        if gains:
            for v in KI_VI:
                pts[f"c4_vi{v:.3f}"] = (v, VP_REF, 4, None)
            pts["c4_vp0.55"] = (0.6, 0.55, 4, None)
            pts["c4_vp0.65"] = (0.6, 0.65, 4, None)
        if a.plot:
            for k in range(8):
                for v in (0.475, 0.6, 0.725):
                    pts.setdefault(f"c{k}_vi{v:.3f}", (v, VP_REF, k, None))
        r = run_all(pts, deck, cells, start)
        lo = [r[f"c{k}_lo"]["f"] for k in range(8)]
        hi = [r[f"c{k}_hi"]["f"] for k in range(8)]
        figs = band_figures(lo, hi)
        for k in range(8):  # each band's mean K_i over the pumps' range (DR-2: no band loses its tuning)
            figs[f"ki_avg_c{k}_mhz_v"] = (hi[k] - lo[k]) / (VI_HI - VI_LO) / 1e6
        mid = r["c4_mid"]
        figs["f_c4_mid_ghz"] = mid["f"] / 1e9
        figs["power_mw"] = mid["p"] * 1e3
        figs["cm_v"] = mid["cm"]
        figs["amp_se_v"] = mid["amp"]
        figs["tail_vsd_v"] = mid["vsd"]
        figs["tail_vdsat_v"] = mid["vdsat"]
        _, dv_pk = vco_settle.start_values(mid["cm"], mid["amp"], mid["f"])   # I_pk * R_s
        figs["il0_ratio"] = mid["il0"] / (dv_pk / vco_settle.coil_values()[1])
        # the code a search picks (from the band table alone)
        code, _ = search_pick(lo, hi)
        figs["search_code"] = code
        if gains:
            lock_gains(a, r, figs, lo, hi, code, deck, cells, start, corner)
        band_runs = [r[f"c{k}_{e}"] for k in range(8) for e in ("lo", "hi")]
        figs["bank_vg_max_v"] = max(d["vg"] for d in band_runs)
        figs["bank_vds_max_v"] = max(d["vds"] for d in band_runs)
        # the tail's headroom at the corner's own supply and temperature (the drift and pushing runs go beyond it)
        margin, _ = tail_margin({t: d for t, d in r.items() if t not in COND_TAGS})
        figs["tail_margin_min_v"] = margin
        if a.plot:
            plot(a.plot, r, corner)
    except (spice.BenchError, measure.MeasureError) as e:
        print(f"error: vco bench: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


def lock_gains(a, r, figs, lo, hi, code, deck, cells, start, corner):
    """--gains: K_p and K_i at code 4 and at the picked code's lock point, and the supply pushing there (runs
    added to r, figures to figs); with --drift, the drift at the lock point too."""
    f4 = {v: r[f"c4_vi{v:.3f}"]["f"] for v in KI_VI}
    f4[0.6] = r["c4_mid"]["f"]
    f4[VI_LO], f4[VI_HI] = r["c4_lo"]["f"], r["c4_hi"]["f"]
    figs["kp_mhz_v"] = (r["c4_vp0.65"]["f"] - r["c4_vp0.55"]["f"]) / 0.1 / 1e6
    figs["ki035_mhz_v"] = (f4[0.40] - f4[0.30]) / 0.1 / 1e6
    figs["ki060_mhz_v"] = (f4[0.65] - f4[0.55]) / 0.1 / 1e6
    figs["ki085_mhz_v"] = (f4[0.90] - f4[0.80]) / 0.1 / 1e6
    vis4 = sorted(f4)
    figs["vi_4g0_code4_v"] = crossing_vi(vis4, [f4[v] for v in vis4], F_TARGET)
    # the picked code refined on its own tuning points, and the gains at that lock point
    fk = {VI_LO: lo[code], VI_HI: hi[code]}
    if code == 4:
        fk = dict(f4)
    else:
        more = {f"c{code}_vi{v:.3f}": (v, VP_REF, code, None) for v in (0.475, 0.6, 0.725)}
        more = {t: p for t, p in more.items() if t not in r}
        r.update(run_all(more, deck, cells, start))
        for v in (0.475, 0.6, 0.725):
            fk[v] = r[f"c{code}_vi{v:.3f}"]["f"]
    visk = sorted(fk)
    vi_lock = crossing_vi(visk, [fk[v] for v in visk], F_TARGET)
    figs["vi_4g0_v"] = vi_lock
    figs["ki_lock_mhz_v"] = local_slope(visk, [fk[v] for v in visk], vi_lock) / 1e6
    t0, v0 = spice.corner_temp(corner), spice.corner_vdd(corner)
    lp = {"lock_vp0.55": (vi_lock, 0.55, code, None), "lock_vp0.65": (vi_lock, 0.65, code, None),
          "lock_v1.14": (vi_lock, VP_REF, code, (t0, 1.14)), "lock_v1.26": (vi_lock, VP_REF, code, (t0, 1.26))}
    if a.drift:
        lp["lock_base"] = (vi_lock, VP_REF, code, None)
        lp["lock_cold"] = (vi_lock, VP_REF, code, (-40.0, v0))
        lp["lock_hot"] = (vi_lock, VP_REF, code, (125.0, v0))
    rl = run_all(lp, deck, cells, start)
    r.update(rl)
    figs["kp_lock_mhz_v"] = (rl["lock_vp0.65"]["f"] - rl["lock_vp0.55"]["f"]) / 0.1 / 1e6
    figs["pushing_mhz_v"] = (rl["lock_v1.26"]["f"] - rl["lock_v1.14"]["f"]) / 0.12 / 1e6
    if a.drift:
        base = rl["lock_base"]["f"]
        figs["drift_mhz"] = max(abs(rl[t]["f"] - base)
                                for t in ("lock_cold", "lock_hot", "lock_v1.14", "lock_v1.26")) / 1e6
        for t, name in (("lock_cold", "cold"), ("lock_hot", "hot"), ("lock_v1.14", "vlo"), ("lock_v1.26", "vhi")):
            figs[f"drift_{name}_mhz"] = (rl[t]["f"] - base) / 1e6


def plot(path, r, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for k in range(8):
        pts = sorted((v, d["f"]) for tag, d in r.items() for v in [_vi_of(tag)]
                     if tag.startswith(f"c{k}_") and v is not None)
        ax.plot([p[0] for p in pts], [p[1] / 1e9 for p in pts], marker="o", ms=3, label=f"code {k}")
    ax.axhline(4.0, color="0.5", lw=0.8, ls="--")
    ax.set_xlabel("vi (V), vp = 0.6 V")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"vco tuning by band code, {corner} (schematic, benches/vco.py)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    print(f"note: wrote {path}", file=sys.stderr)


def _vi_of(tag):
    """vi of a tuning-point run from its tag (c<k>_lo, c<k>_hi, c<k>_mid, c<k>_vi<v>); None for other runs."""
    if "vp" in tag or tag.endswith("_cal"):
        return None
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
