"""Noise sources of the loop at one corner, for the model's jitter estimate.  Every source is an estimate: ngspice
has no periodic noise analysis and its devices are silent in transient, so each one comes from a simulated
sensitivity and the device noise of .noise at bias points (schematic, transistors), and is returned as a
model.noise.Source (single-sided phase PSD, rad^2/Hz, at the PFD input, the free-running oscillator or the
output).

Oscillator (benches/noise_vco.sp, benches/noise_vco_op.sp; bias, vco, coil, the tank's receivers):
  1. Impulse sensitivity: the tank started at its oscillating state (benches/vco_settle.py's table, as the
     oscillator bench), then NKICK kicks of QK into tp in one transient, each at a known phase (the kick spacing is
     MCYC + 1/NKICK periods).  The phase step of a kick is the jump between straight lines fitted to the tank's
     zero crossings (both edges) before it and after SETTLE periods, h_p(x) = dphi / q (rad/C), x the phase from
     the rising zero crossing of tp - tn; a Fourier series of FOURIER harmonics is fitted to the points.  The
     tank is symmetric, so the sensitivity of tn is h_n(x) = h_p(x + pi).
  2. Device noise at eight bias points of one cycle before the first kick (tp, tn held; .noise): the
     short-circuit noise currents into tp and tn and their sum, by device.
  3. Hajimiri-Lee with single-sided densities: dphi/dt = h_p i_p + h_n i_n.  White part, with the noise of each
     bias point weighting the sensitivity there:  S_phi(f) = < h_p^2 S_pp + h_n^2 S_nn + 2 h_p h_n Re S_pn >
     / (2 pi f)^2, the densities taken at the oscillation frequency.  Flicker up-conversion through the DC
     term: for each device's flicker generators, the signed mean over the cycle of h_p g_p + h_n g_n (g the
     generator's transfer to each node at that bias point, its sign taken as fixed over the cycle, the relative
     sign of g_p and g_n from the correlation), squared, over (2 pi f)^2.
  4. The varactors' gate levels (their references, buffers and gate resistors): the noise of the twelve gates,
     each weighted by -K/6 of its path (the three sub-pairs of a path taken to share its gain; a gate moving
     by dv moves the frequency as its control moving by -dv would), at the first bias point: S_phi = S_f / f^2.
  Sources: "vco" (devices of the vco cell, the coil, the tank's receivers) and "bias_vco" (the bias cell's
  devices, reaching the tail through ib_vco) by the ISF, and "vco_gates" by the gates' frequency modulation,
  all vco-kind.  The bench's own resistors (the stand-ins for the
  filter at vp and vi, the logic drivers) are left out; R_p has its own source.

Pumps (benches/noise_pump.sp, benches/noise_pump_on.sp; bias, pfd, cp_prop, cp_int), the charge-pump noise
method: each pump pulsing as in lock, driven by the real PFD at fb - ref = +OFFSET, 0 and -OFFSET, loaded by a
grounded VDD/2 source; the shares of the reference period with UP alone, DN alone and both on (the PFD's reset
overlap) come from v(up) and v(dn) over the last period; the on-state noise density of each state, from .noise
with the switches held, is weighted by its share: S_i = sum(share * S_state).  Referred to the PFD input
through the pump's own K_det = I/2pi (model.noise.refer_pump, I from the gains), the worst of the three offsets
kept (model.noise.worst), and placed on the pump's own path ('prop' or 'int': the output sees it through
N L_path/(1 + L)).  The bias cell's part of each pump's noise (ib_cpp, ib_cpi) is split off by device and
referred and placed the same way.
R_p (benches/noise_lf.sp; lf): the noise voltage of vp (R_p, the vpref divider) with vp carrying the gains'
C_p (a bench capacitor adds C_p less the filter's drawn C_p, read from the netlist: drawn_cp()), times K_p:
S_phi = K_p^2 S_v / f^2, free-running equivalent (vco-kind).
Edges (benches/noise_edge.sp; bias, refrx, pfd, cp_prop, cp_int, clkbuf): the first two stages of the reference's
receiver and of fb's matched stage, each stage of the PFD's input buffers behind them (ref and fb), and the clock
buffer's self-biased stage A, at the DC point where its output crosses: its own devices'
noise current integrated on its node over the edge's transition (node_jitter()), over the edge's slew from a
transient.  The PFD's timing error, once a reference period on ref and on fb, is white phase noise at the PFD
input (input-kind); the clock buffer's, once an output period, is additive at the output (output-kind).

Not modelled here: the receivers' stages 3 and 4, the PFD's flops and output drivers and the divider's edges, the clock buffer's CML stages and later inverters, the uneven share of each path's gain among its three
varactor sub-pairs, the slow response of the varactor gate levels to the tank's common mode (the kicks'
after-lines start two periods after a kick), and the reference.  measure_sources() prints nothing; `python3 benches/noise.py --corner tt` prints each source's
contribution through the plan's loop.

Sources, by name (Source.where): vco, bias_vco, vco_gates, rp (vco); cp_prop, bias_cpp (prop); cp_int, bias_cpi
(int); pfd_edges (input); clkbuf (output).
"""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from pllbench import measure, spice  # noqa: E402
import vco_settle  # noqa: E402  (the tank's oscillating state by corner, as the oscillator bench starts it)
from pllbench.spice import BenchError  # noqa: E402
from model import noise as nz  # noqa: E402

VCO_CELLS = ["bias", "vco", "div_cml", "cml2cmos", "clkbuf"]
PUMP_CELLS = ["bias", "pfd", "cp_prop", "cp_int"]
PUMP_ON_CELLS = ["bias", "cp_prop", "cp_int"]
LF_CELLS = ["lf"]
EDGE_CELLS = ["bias", "refrx", "pfd", "cp_prop", "cp_int", "clkbuf"]

# the designer's run (no band table): band code 4 with vp and vi at mid-range
PLAN_POINT = {"vi": 0.6, "vp": 0.6, "code": 4}
NKICK, MCYC, QK, TWARM = 32, 5, 5e-15, 5e-9
T_RISE_KICK = 4.05e-12        # centroid of the kick (4 ps rise, 0.1 ps top, 4 ps fall)
SETTLE = 2.0                  # periods after a kick before its after-line starts
FOURIER = 6                   # harmonics of the sensitivity's fit
N_BIAS = 8                    # bias points of the cycle (the deck's tp1..tp8)
OFFSET = 25e-12               # the pumps' phase offsets: +-25 ps, the static phase error's 3-sigma budget
T_REF = 8e-9
PUMP_CYCLES = 3               # the pulsing runs' reference cycles (benches/noise_pump.sp: 3 give the shares of 4)
F_SRC = np.logspace(3, 8, 41)  # the sources' frequency grid: 1 kHz - 100 MHz, 8 points a decade
F_WHITE_MIN = 1e8             # the oscillator's white densities are read at f_osc (above this)
GROUPS_VCO = {"xvco": "vco", "xcoil": "vco", "xdiv": "vco", "xc2c": "vco", "xbuf": "vco", "xbias": "bias"}
GROUPS_PUMP = {"xcpp": "cp_prop", "xcpi": "cp_int", "xb": "bias"}
GROUPS_LF = {"xlf": "lf"}


# ---------------------------------------------------------------------------------------------------------------
# reading ngspice's ASCII raw files of a noise spectrum

def read_raw(path):
    """Vectors of an ASCII raw file (one real plot) as {name: [array, ...]} (a name written twice keeps both)."""
    p = Path(path)
    if not p.is_file():
        raise BenchError(f"missing noise output {p}")
    text = p.read_text()
    if "Values:" not in text or "Variables:" not in text:
        raise BenchError(f"{p}: not an ASCII raw file")
    head, values = text.split("Values:", 1)
    m_n = re.search(r"No\. Variables:\s*(\d+)", head)
    m_p = re.search(r"No\. Points:\s*(\d+)", head)
    if not m_n or not m_p:
        raise BenchError(f"{p}: no variable or point count")
    nv, npt = int(m_n.group(1)), int(m_p.group(1))
    names = []
    for line in head.split("Variables:", 1)[1].splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].isdigit():
            names.append(parts[1])
    if len(names) != nv:
        raise BenchError(f"{p}: {len(names)} variable names where the header says {nv}")
    try:
        tok = np.array([float(x) for x in values.split()])
    except ValueError as e:
        raise BenchError(f"{p}: unparsed value ({e})") from None
    if tok.size != npt * (nv + 1):
        raise BenchError(f"{p}: {tok.size} values where {npt} points of {nv} variables need {npt * (nv + 1)}")
    data = tok.reshape(npt, nv + 1)[:, 1:]
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{p}: non-finite values")
    out = {}
    for k, n in enumerate(names):
        out.setdefault(n, []).append(data[:, k])
    return out


class Spectrum:
    """A noise spectrum by device: power densities (unit^2/Hz) of the total, each device, each device's flicker."""

    def __init__(self, path):
        raw = read_raw(path)
        if "frequency" not in raw or "onoise_spectrum" not in raw:
            raise BenchError(f"{path}: no frequency or onoise_spectrum")
        self.f = raw["frequency"][0]
        self.total = raw["onoise_spectrum"][0] ** 2
        names = [n[len("onoise_"):] for n in raw if n.startswith("onoise_") and n != "onoise_spectrum"]
        if not names:
            raise BenchError(f"{path}: no device contributions")
        nameset = set(names)
        # a generator's name is its device's name, '_' and the generator: a name with a device's name before
        # one of its '_' is a generator
        owner = {}
        for n in names:
            cuts = [i for i, ch in enumerate(n) if ch == "_"]
            dev = next((n[:i] for i in cuts if n[:i] in nameset), None)
            if dev is not None:
                owner.setdefault(dev, []).append(n)
        parts = {m for ms in owner.values() for m in ms}
        self.device = {}
        self.flicker = {}
        for n in names:
            if n in parts:
                continue
            self.device[n] = sum(v ** 2 for v in raw["onoise_" + n])
            fl = [m for m in owner.get(n, []) if m.endswith("_flicker") or m.endswith("_1overf")]
            if fl:
                # the PSP model lists two flicker generators under one name (one of them zero here): both count,
                # as they do in the device's total
                self.flicker[n] = sum(v ** 2 for m in fl for v in raw["onoise_" + m])
        ssum = sum(self.device.values())
        if not np.allclose(ssum, self.total, rtol=0.02, atol=1e-40):
            raise BenchError(f"{path}: devices' contributions do not add up to the total "
                             f"(worst ratio {np.max(ssum / np.maximum(self.total, 1e-300)):.3f})")

    def group(self, groups, kind="device"):
        """{group: density} summing devices by their top instance (GROUPS_*); the rest is 'bench'."""
        src = self.device if kind == "device" else self.flicker
        out = {}
        for n, s in src.items():
            out.setdefault(group_of(n, groups), []).append((n, s))
        return out

    def at(self, name, f, kind="device"):
        src = self.device if kind == "device" else self.flicker
        return loglog(self.f, src[name], f)


def group_of(device, groups):
    """The group of a device by its top instance: 'n.xvco.xmt.nsg13_lv_pmos' -> groups['xvco']."""
    parts = device.split(".")
    top = parts[1] if len(parts) >= 2 and len(parts[0]) == 1 else parts[0]
    return groups.get(top, "bench")


def loglog(f, s, fq):
    """s(f) read at fq by log-log interpolation (linear where s touches zero); fq inside the data."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    fq = np.asarray(fq, dtype=float)
    if np.any(fq < f[0] * (1 - 1e-9)) or np.any(fq > f[-1] * (1 + 1e-9)):
        raise BenchError(f"frequency outside the analysis ({f[0]:g}-{f[-1]:g} Hz)")
    if np.all(s > 0):
        return np.exp(np.interp(np.log(fq), np.log(f), np.log(s)))
    return np.interp(fq, f, s)


# ---------------------------------------------------------------------------------------------------------------
# oscillator: impulse sensitivity from kicks

def kick_isf(t, vp, vn, t_kicks, q, settle=SETTLE):
    """Phases x (rad, 0..2pi from the rising zero crossing of vp - vn) and sensitivities h (rad/C) of the kicks.

    Crossings of both edges are indexed n = 0, 1, ... (half periods); before and after each kick a line
    n = a + b t + c [falling] is fitted, from 2.9 periods before the kick to just before it, and from `settle`
    periods after it to 4.9 periods after it (the next kick comes MCYC + 1/NKICK periods later).  The phase step
    is pi times the jump of n at the kick's time, positive when the crossings come earlier.
    """
    d = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    rise = measure.crossings(t, d, 0.0, "rise")
    fall = measure.crossings(t, d, 0.0, "fall")
    if rise.size < 8:
        raise measure.MeasureError("the tank does not oscillate: fewer than 8 rising zero crossings")
    c = np.sort(np.concatenate([rise, fall]))
    isfall = np.isin(c, fall).astype(float)
    n = np.arange(c.size, dtype=float)
    t_period = float(np.median(np.diff(rise)))

    def line(sel):
        if sel.sum() < 4:
            raise measure.MeasureError("fewer than 4 zero crossings in a fit window")
        tm = c[sel].mean()
        a = np.c_[np.ones(sel.sum()), c[sel] - tm, isfall[sel]]
        co = np.linalg.lstsq(a, n[sel], rcond=None)[0]
        return co, tm

    xs, hs = [], []
    for tk in t_kicks:
        before = (c > tk - 2.9 * t_period) & (c < tk - 0.02 * t_period)
        after = (c > tk + settle * t_period) & (c < tk + 4.9 * t_period)
        (cb, mb), (ca, ma) = line(before), line(after)
        dn = (ca[0] + ca[1] * (tk - ma)) - (cb[0] + cb[1] * (tk - mb))
        last = rise[rise < tk]
        if last.size == 0:
            raise measure.MeasureError(f"no rising crossing before the kick at {tk:.4e} s")
        tper = 2.0 / cb[1]
        xs.append(2 * math.pi * (((tk - last[-1]) / tper) % 1.0))
        hs.append(math.pi * dn / q)
    return np.array(xs), np.array(hs), t_period


def fourier_fit(x, h, m=FOURIER):
    """Least-squares Fourier series of h(x): (a0, a[1..m], b[1..m]) and the rms residual of the fit."""
    x = np.asarray(x, dtype=float)
    h = np.asarray(h, dtype=float)
    if x.size < 2 * m + 3:
        raise measure.MeasureError(f"{x.size} kicks are too few for {m} harmonics")
    gaps = np.diff(np.sort(np.concatenate([x, [x.min() + 2 * math.pi]])))
    if gaps.max() > 2 * math.pi / 6:
        raise measure.MeasureError(f"the kicks leave a gap of {gaps.max() / (2 * math.pi):.2f} of a cycle")
    a = np.c_[np.ones(x.size), *[np.cos(k * x) for k in range(1, m + 1)], *[np.sin(k * x) for k in range(1, m + 1)]]
    co = np.linalg.lstsq(a, h, rcond=None)[0]
    return co[0], co[1:m + 1], co[m + 1:], float(np.std(h - a @ co))


def fourier_eval(a0, a, b, x):
    x = np.asarray(x, dtype=float)
    return a0 + sum(a[k - 1] * np.cos(k * x) + b[k - 1] * np.sin(k * x) for k in range(1, len(a) + 1))


def bias_points(t, vp, vn, t_first_kick, npts=N_BIAS):
    """tp and tn at npts equally spaced phases of the last whole cycle before the first kick (phase 0 at the
    rising zero crossing of tp - tn)."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(vp) - np.asarray(vn)
    rise = measure.crossings(t, d, 0.0, "rise")
    ok = np.nonzero(rise < t_first_kick)[0]
    if ok.size < 2:
        raise measure.MeasureError("no whole cycle before the first kick")
    r0, r1 = rise[ok[-2]], rise[ok[-1]]
    ts = r0 + (r1 - r0) * np.arange(npts) / npts
    return np.interp(ts, t, vp), np.interp(ts, t, vn)


def vco_phase_noise(x_pts, h_p, h_n, spp, snn, sss, f_osc, groups=GROUPS_VCO):
    """Phase PSD (rad^2/Hz on F_SRC) of the oscillator by group, from the sensitivities at the bias points and the
    noise spectra there (lists of Spectrum, one a point, for the outputs tp, tn and their sum)."""
    if not (len(spp) == len(snn) == len(sss) == len(x_pts) == len(h_p) == len(h_n)):
        raise BenchError("one noise spectrum of each output a bias point")
    w2 = (2 * math.pi * F_SRC) ** 2
    out = {}
    devices = spp[0].device.keys()
    for dev in devices:
        g = group_of(dev, groups)
        if g == "bench":
            continue
        # white: densities at the oscillation frequency
        white = 0.0
        for k in range(len(x_pts)):
            p = spp[k].at(dev, f_osc)
            n = snn[k].at(dev, f_osc)
            s = sss[k].at(dev, f_osc)
            white += h_p[k] ** 2 * p + h_n[k] ** 2 * n + h_p[k] * h_n[k] * (s - p - n)
        white = max(float(white) / len(x_pts), 0.0)
        psd = np.full_like(F_SRC, white) / w2
        # flicker through the DC term
        if dev in spp[0].flicker:
            pk = np.array([spp[k].at(dev, F_SRC, "flicker") for k in range(len(x_pts))])
            nk = np.array([snn[k].at(dev, F_SRC, "flicker") for k in range(len(x_pts))])
            sk = np.array([sss[k].at(dev, F_SRC, "flicker") for k in range(len(x_pts))])
            sign = np.sign(sk - pk - nk)
            if pk.mean() >= nk.mean():
                gp, gn = np.sqrt(pk), sign * np.sqrt(nk)
            else:
                gp, gn = sign * np.sqrt(pk), np.sqrt(nk)
            dc = np.mean(np.asarray(h_p)[:, None] * gp + np.asarray(h_n)[:, None] * gn, axis=0)
            psd = psd + dc ** 2 / w2
        out[g] = out.get(g, 0.0) + psd
    return out


def lock_point(gains):
    """The oscillator's lock point from the gains' band table: the band that reaches f_ref * N nearest the middle
    of vi_min..vi_max, its vi there, and vp at vpref."""
    missing = [n for n in ("f_ref", "n_div", "vi_min", "vi_max", "vpref", "band_f", "vi_for") if not hasattr(gains, n)]
    if missing:
        raise BenchError(f"gains without {', '.join(missing)}: no band table to find the lock point (pass Params, "
                         "or the point)")
    f_out = gains.f_ref * gains.n_div
    mid = (gains.vi_min + gains.vi_max) / 2
    best = None
    for k in range(len(gains.band_f)):
        try:
            vi = gains.vi_for(k, f_out)
        except ValueError:
            continue
        if gains.vi_min <= vi <= gains.vi_max and (best is None or abs(vi - mid) < abs(best[1] - mid)):
            best = (k, vi)
    if best is None:
        raise BenchError(f"no band of the table reaches {f_out / 1e9:.3f} GHz within vi {gains.vi_min}-{gains.vi_max} V")
    return {"vi": round(best[1], 4), "vp": gains.vpref, "code": best[0]}


def oscillator(corner, folder, point, gains):
    """The oscillator's sources at an operating point {vi, vp, code}: {'vco': psd, 'bias': psd, 'gates': psd} on
    F_SRC, and a dict of figures for the designer."""
    folder = Path(folder)
    d1 = folder / "vco_kicks"
    cm0, dv0 = vco_settle.corner_start(corner)
    twarm = vco_settle.settled_start(corner, TWARM)   # later at a crossing, where the oscillator settles later
    params = dict(point, qk=QK, nkick=NKICK, mcyc=MCYC, twarm=twarm, cm0=f"{cm0:.4f}", dv0=f"{dv0:.5f}")
    d1.mkdir(parents=True, exist_ok=True)
    (d1 / "isf.dat").unlink(missing_ok=True)
    figs = spice.run_deck(spice.ROOT / "benches" / "noise_vco.sp", d1, params=params, cells=VCO_CELLS,
                          corner=corner, needs=["t0_ps", "tk0_ps", "per_ps"])
    w = measure.read_wrdata(d1 / "isf.dat")
    for col in ("time", "v(tp)", "v(tn)"):
        if col not in w:
            raise BenchError(f"{d1}/isf.dat has no column {col}")
    t_kicks = figs["tk0_ps"] * 1e-12 + np.arange(NKICK) * figs["per_ps"] * 1e-12 + T_RISE_KICK
    x, h, t_period = kick_isf(w["time"], w["v(tp)"], w["v(tn)"], t_kicks, QK)
    a0, a, b, resid = fourier_fit(x, h)
    rms = math.sqrt(a0 ** 2 + float(np.sum(a ** 2 + b ** 2)) / 2)
    if resid > 0.2 * rms:
        raise BenchError(f"the kicks' phase steps scatter by {resid / rms:.0%} of their rms about the fit")
    tp, tn = bias_points(w["time"], w["v(tp)"], w["v(tn)"], t_kicks[0])
    x_pts = 2 * math.pi * np.arange(N_BIAS) / N_BIAS
    h_p = fourier_eval(a0, a, b, x_pts)
    h_n = fourier_eval(a0, a, b, x_pts + math.pi)
    # device noise at the bias points
    d2 = folder / "vco_op"
    op = dict(point, kp=f"{gains.kp_hz_v:.6e}", ki=f"{gains.ki_hz_v:.6e}")
    for k in range(N_BIAS):
        op[f"tp{k + 1}"] = f"{tp[k]:.6f}"
        op[f"tn{k + 1}"] = f"{tn[k]:.6f}"
    d2.mkdir(parents=True, exist_ok=True)
    for k in range(N_BIAS):
        for s in "pns":
            (d2 / f"nz{s}{k}").unlink(missing_ok=True)
    (d2 / "nzfm").unlink(missing_ok=True)
    spice.run_deck(spice.ROOT / "benches" / "noise_vco_op.sp", d2, params=op, cells=VCO_CELLS, corner=corner,
                   needs=["points_done"])
    spp = [Spectrum(d2 / f"nzp{k}") for k in range(N_BIAS)]
    snn = [Spectrum(d2 / f"nzn{k}") for k in range(N_BIAS)]
    sss = [Spectrum(d2 / f"nzs{k}") for k in range(N_BIAS)]
    f_osc = 1.0 / t_period
    if f_osc < F_WHITE_MIN or f_osc > spp[0].f[-1]:
        raise BenchError(f"oscillation frequency {f_osc:g} Hz outside the noise analysis")
    psd = vco_phase_noise(x_pts, h_p, h_n, spp, snn, sss, f_osc)
    for g in ("vco", "bias"):
        if g not in psd:
            raise BenchError(f"no device of group {g} in the oscillator's noise")
    fm = Spectrum(d2 / "nzfm")
    s_f = sum(loglog(fm.f, v, F_SRC) for n, v in fm.device.items() if group_of(n, GROUPS_VCO) != "bench")
    psd["gates"] = s_f / F_SRC ** 2
    info = {"f_osc_ghz": f_osc / 1e9, "isf_rms": rms, "isf_dc": a0, "isf_fit_resid": resid,
            "l1m_dbc_hz": 10 * math.log10(loglog(F_SRC, psd["vco"] + psd["bias"], 1e6) / 2), "point": point}
    return psd, info


# ---------------------------------------------------------------------------------------------------------------
# pumps: the charge-pump noise method

def state_shares(t, up, dn, vdd, t0, t_ref=T_REF):
    """Shares of the reference period [t0, t0 + t_ref] with UP alone, DN alone and both high (above vdd/2)."""
    t = np.asarray(t, dtype=float)
    eps = 1e-6 * t_ref
    if t.size < 2 or t[0] > t0 + eps or t[-1] < t0 + t_ref - eps:
        raise measure.MeasureError(f"the waveform does not cover {t0:.4e}-{t0 + t_ref:.4e} s")
    grid = np.linspace(max(t0, t[0]), min(t0 + t_ref, t[-1]), 200001)
    u = np.interp(grid, t, up) > vdd / 2
    d = np.interp(grid, t, dn) > vdd / 2
    both = float(np.mean(u & d))
    shares = {"up": float(np.mean(u & ~d)), "dn": float(np.mean(d & ~u)), "both": both}
    if shares["up"] + shares["dn"] + both <= 0:
        raise measure.MeasureError("neither UP nor DN rose in the period: the PFD did not pulse")
    return shares


def pulsing(corner, folder, off):
    """State shares of one pulsing run at phase offset off (s, fb - ref)."""
    d = Path(folder) / f"pump_{'p' if off > 0 else 'm' if off < 0 else '0'}{abs(off) * 1e12:.0f}ps"
    d.mkdir(parents=True, exist_ok=True)
    (d / "pump.dat").unlink(missing_ok=True)
    figs = spice.run_deck(spice.ROOT / "benches" / "noise_pump.sp", d, params={"off": off, "ncyc": PUMP_CYCLES},
                          cells=PUMP_CELLS, corner=corner, needs=["tlast_ns"])
    w = measure.read_wrdata(d / "pump.dat")
    for col in ("time", "v(up)", "v(dn)"):
        if col not in w:
            raise BenchError(f"{d}/pump.dat has no column {col}")
    return state_shares(w["time"], w["v(up)"], w["v(dn)"], spice.corner_vdd(corner), figs["tlast_ns"] * 1e-9)


def pump_on(corner, folder):
    """On-state spectra {(pump, state): Spectrum}, pump 'cpp' or 'cpi', state 'up', 'dn' or 'both'."""
    d = Path(folder) / "pump_on"
    d.mkdir(parents=True, exist_ok=True)
    names = [f"nz{p}_{s}" for p in ("cpp", "cpi") for s in ("up", "dn", "both")]
    for n in names:
        (d / n).unlink(missing_ok=True)
    spice.run_deck(spice.ROOT / "benches" / "noise_pump_on.sp", d, cells=PUMP_ON_CELLS, corner=corner,
                   needs=["states_done"])
    return {(p, s): Spectrum(d / f"nz{p}_{s}") for p in ("cpp", "cpi") for s in ("up", "dn", "both")}


def pumps_and_filter(corner, folder, gains):
    """The pumps', R_p's and the edges' sources, one run after another."""
    shares = {off: pulsing(corner, folder, off) for off in (OFFSET, 0.0, -OFFSET)}
    spectra = pump_on(corner, folder)
    srcs = pump_sources(shares, spectra, gains)
    edges, einfo = edge_sources(corner, folder)
    return srcs + [rp_source(corner, folder, gains)] + edges, dict(einfo, shares=shares)


def pump_sources(shares, spectra, gains):
    """Sources of each pump and of its bias output, the worst of the offsets kept: S_i = sum(share * S_state)
    of the pump's devices (or its bias output's) over the shares of each offset, referred to the PFD input by the
    pump's own K_det = I/2pi (cp_prop and bias_cpp by i_p, at 'prop'; cp_int and bias_cpi by i_i, at 'int':
    each reaches the output through its own path, model.loop.shape)."""
    out = []
    for pump, label, i_pump, path in (("cpp", "cp_prop", gains.i_p, "prop"), ("cpi", "cp_int", gains.i_i, "int")):
        for part, title in ((label, label), ("bias", f"bias_{pump}")):
            cases = []
            for off, sh in shares.items():
                s_i = np.zeros_like(F_SRC)
                for state in ("up", "dn", "both"):
                    sp = spectra[(pump, state)]
                    dens = sum(loglog(sp.f, v, F_SRC) for n, v in sp.device.items()
                               if group_of(n, GROUPS_PUMP) == part)
                    s_i = s_i + sh[state] * dens
                active = sh["up"] + sh["dn"] + sh["both"]
                cases.append(nz.Source(title, path, F_SRC, nz.refer_pump(s_i / active, i_pump, active)))
            out.append(nz.worst(cases))
    return out


# ---------------------------------------------------------------------------------------------------------------
# R_p through K_p

_NUM = re.compile(r"^([-+0-9.eE]+)(meg|[tgkmunpf])?$", re.I)
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix ('25.8u' -> 2.58e-05)."""
    m = _NUM.match(text.strip())
    if not m:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * _SCALE[m.group(2).lower() if m.group(2) else None]


def cmim_per_um(header):
    """(area F/um^2, edge F/um) of the kit's cap_cmim at the corner of a header: cap_carea of the cornerCAP.lib
    section that the header names, CJSW of cmim_core in the model file that section includes."""
    m = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header, re.I | re.M)
    if not m:
        raise BenchError("the corner's header names no cornerCAP.lib section")
    lib, sect = Path(m.group(1)), m.group(2)
    if not lib.is_file():
        raise BenchError(f"no kit file {lib}")
    body = re.search(rf"^\.lib\s+{re.escape(sect)}\s*$(.*?)^\.endl", lib.read_text(), re.I | re.M | re.S)
    if not body:
        raise BenchError(f"{lib}: no section {sect}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*([0-9.eE+*-]+)\s*$", body.group(1), re.I | re.M)
    inc = re.search(r"^\.include\s+(\S+)", body.group(1), re.I | re.M)
    if not area or not inc:
        raise BenchError(f"{lib} section {sect}: no cap_carea or no model file")
    carea = 1.0
    for factor in area.group(1).split("*"):
        carea *= float(factor)
    mod = lib.parent / inc.group(1)
    edge = re.search(r"cmim_core\s+C\s*\(.*?CJSW\s*=\s*([0-9.eE+-]+)", mod.read_text() if mod.is_file() else "",
                     re.I | re.S)
    if not edge:
        raise BenchError(f"no CJSW of cmim_core in {mod}")
    return carea, float(edge.group(1))


def drawn_cp(text, header):
    """C_p drawn in the loop filter (F), from the netlist that is simulated: the cap_cmim devices of subckt lf
    between vp and vpref, each m (C_A w l + C_E 2 (w + l)) with w, l in um and the kit's C_A, C_E at the
    header's corner (cmim_per_um())."""
    carea, cedge = cmim_per_um(header)
    total, inside, found = 0.0, False, 0
    for ln in spice.joined_lines(text):
        tok = ln.split()
        if not tok:
            continue
        low = tok[0].lower()
        if low == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == "lf"
        elif low == ".ends":
            inside = False
        elif inside and low.startswith("x") and len(tok) >= 4 and tok[3].lower() == "cap_cmim" \
                and {tok[1].lower(), tok[2].lower()} == {"vp", "vpref"}:
            kw = dict(t.lower().split("=", 1) for t in tok[4:] if "=" in t)
            if "w" not in kw or "l" not in kw:
                raise BenchError(f"lf: {tok[0]} has no w or l")
            w, l = spice_number(kw["w"]) * 1e6, spice_number(kw["l"]) * 1e6
            total += spice_number(kw.get("m", "1")) * (carea * w * l + cedge * 2 * (w + l))
            found += 1
    if not found:
        raise BenchError("the netlist's lf has no cap_cmim between vp and vpref (C_p)")
    return total


def rp_source(corner, folder, gains):
    cp_drawn = drawn_cp(spice.cells_text(LF_CELLS), spice.header_text(corner))
    cvar = gains.c_p - cp_drawn
    if cvar < 0:
        raise BenchError(f"C_p {gains.c_p:g} F is below the drawn {cp_drawn:g} F")
    d = Path(folder) / "lf"
    d.mkdir(parents=True, exist_ok=True)
    (d / "nzlf").unlink(missing_ok=True)
    spice.run_deck(spice.ROOT / "benches" / "noise_lf.sp", d, params={"cvar": f"{cvar:.4e}"}, cells=LF_CELLS,
                   corner=corner, needs=["lf_done"])
    sp = Spectrum(d / "nzlf")
    s_v = sum(loglog(sp.f, v, F_SRC) for n, v in sp.device.items() if group_of(n, GROUPS_LF) == "lf")
    if gains.kp_hz_v <= 0:
        raise BenchError("K_p must be positive")
    return nz.Source("rp", "vco", F_SRC, gains.kp_hz_v ** 2 * s_v / F_SRC ** 2)


# ---------------------------------------------------------------------------------------------------------------
# edges: PFD input buffers (input-kind) and the clock buffer (output-kind)

def white_edge_psd(sigma_t, f_edge):
    """Single-sided phase PSD (rad^2/Hz, flat to f_edge/2) of an independent timing error of rms sigma_t on each
    edge of a clock at f_edge: the phase 2 pi f_edge sigma_t, sampled once a period."""
    if not (sigma_t >= 0 and math.isfinite(sigma_t)) or not (f_edge > 0):
        raise BenchError("edge jitter: sigma and frequency must be finite, sigma >= 0, f > 0")
    return 2 * (2 * math.pi * f_edge * sigma_t) ** 2 / f_edge


def edge_slew(t, v, level, t_after=0.0, edge="rise", span=0.1):
    """|slope| (V/s) of v at its first crossing of level after t_after ('rise' or 'fall'): 2 span over the time
    between its crossings of level -+ span on that edge (linear between the simulator's points)."""
    tc = measure.crossings(t, v, level, edge)
    tc = tc[tc > t_after]
    if tc.size == 0:
        raise measure.MeasureError(f"no {edge} crossing of {level:.3f} V after {t_after:.3e} s")
    first, last = (level - span, level + span) if edge == "rise" else (level + span, level - span)
    a = measure.crossings(t, v, first, edge)
    b = measure.crossings(t, v, last, edge)
    a = a[a <= tc[0]]
    b = b[b >= tc[0]]
    if a.size == 0 or b.size == 0 or b[0] - a[-1] <= 0 or b[0] - a[-1] > 200e-12:
        raise measure.MeasureError(f"the {edge} edge at {tc[0]:.4e} s does not pass {level:.3f} +- {span} V")
    return 2 * span / (b[0] - a[-1])


def node_jitter(spectrum, devices, slew, vdd):
    """rms timing error (s) that a node's own devices give its edge: the noise current S_i that the node's
    capacitance C integrates over the edge's transition t_r = vdd/slew, sigma_v^2 = (S_i/C^2) t_r/2, with S_i/C^2
    = S_v(f) (2 pi f)^2 read at f = 1/(2 pi t_r) from the devices' part of the node's noise."""
    own = [n for n in spectrum.device if any(f".{d}." in f".{n}." or n.endswith("." + d) or f".{d}." in n
                                            for d in devices)]
    if not own:
        raise BenchError(f"no device of {devices} in the node's noise")
    t_r = vdd / slew
    fe = 1 / (2 * math.pi * t_r)
    s_v = sum(spectrum.at(n, fe) for n in own)
    k = float(s_v) * (2 * math.pi * fe) ** 2
    return math.sqrt(k * t_r / 2) / slew


def stage_devices(text, subckt, gate, node):
    """Names (instance.device, lower case) of the MOS devices of subckt in a netlist text whose gate is on net gate
    and whose drain or source is on net node: the devices that drive a node from an input, found by their
    connections, so that an extracted cell (devices X0, X1, ... with the schematic's net names) serves as well as
    its schematic.  Raises if there is none."""
    lines, cur = [], None
    for raw in text.splitlines():
        ln = raw.strip()
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        elif ln and not ln.startswith("*"):
            lines.append(ln)
    names = []
    for ln in lines:
        tok = ln.split()
        low = tok[0].lower()
        if low == ".subckt":
            cur = tok[1].lower() if len(tok) > 1 else None
        elif low == ".ends":
            cur = None
        elif cur == subckt and low[0] in "xm" and len(tok) >= 6 and "mos" in tok[5].lower():
            d, g, s_ = (t.lower() for t in tok[1:4])
            if g == gate and node in (d, s_):
                names.append(low)
    if not names:
        raise BenchError(f"no MOS device in subckt {subckt} drives {node} from {gate}")
    return names


def edge_sources(corner, folder, f_ref=125e6, f_out=nz.F_OUT_HZ):
    """The reference path's and fb's edge jitter at the PFD (input-kind: each receiver's first two stages and the
    PFD's two buffer stages behind it, benches/noise_edge.sp) and the clock buffer's additive noise
    (output-kind)."""
    d = Path(folder) / "edge"
    d.mkdir(parents=True, exist_ok=True)
    keys = ("xr1", "xr2", "r1", "cku", "xf1", "xf2", "f1", "ckd", "oa")
    for n in ["edge.dat"] + [f"nz{k}" for k in keys]:
        (d / n).unlink(missing_ok=True)
    names = ["rx_vin_v", "rx_fin_v", "rx_r1_v", "rx_f1_v", "pfd_vin_v", "pfd_fin_v", "pfd_r1_v", "pfd_f1_v",
             "buf_oa_v"]
    figs = spice.run_deck(spice.ROOT / "benches" / "noise_edge.sp", d, cells=EDGE_CELLS, corner=corner, needs=names)
    vdd = spice.corner_vdd(corner)
    for n in ("rx_r1_v", "rx_f1_v", "pfd_r1_v", "pfd_f1_v"):
        if abs(figs[n] - vdd / 2) > 0.01:
            raise BenchError(f"edge noise: {n} = {figs[n]:.3f} V is not at its crossing")
    if not 0.25 * vdd < figs["buf_oa_v"] < 0.75 * vdd:
        raise BenchError(f"edge noise: the clock buffer's stage A sits at {figs['buf_oa_v']:.3f} V, not a crossing")
    w = measure.read_wrdata(d / "edge.dat")
    cols = {"xr1": "v(xrxr.m1)", "xr2": "v(xrxr.m2)", "r1": "v(xpfd.r1)", "cku": "v(xpfd.cku)",
            "xf1": "v(xrxf.m1)", "xf2": "v(xrxf.m2)", "f1": "v(xpfd.f1)", "ckd": "v(xpfd.ckd)", "oa": "v(xbuf.oa)"}
    for col in ["time"] + list(cols.values()):
        if col not in w:
            raise BenchError(f"{d}/edge.dat has no column {col}")
    t = w["time"]
    sp = {k: Spectrum(d / f"nz{k}") for k in cols}
    # the clocks rise at 1 ns: each receiver's m1 falls and m2 rises, the PFD's r1 and f1 fall, cku and ckd rise;
    # stage A's edges are taken after 4 ns.  Each stage's own devices, by their connections in the netlist
    # simulated (the PFD may be its extracted cell)
    text = (d / "cells.spice").read_text()
    rx = {k: tuple(f"{inst}." + n for n in stage_devices(text, "refrx", g, node))
          for k, inst, g, node in (("xr1", "xrxr", "in", "m1"), ("xr2", "xrxr", "m1", "m2"),
                                   ("xf1", "xrxf", "in", "m1"), ("xf2", "xrxf", "m1", "m2"))}
    pfd = {k: tuple("xpfd." + n for n in stage_devices(text, "pfd", g, k))
           for k, g in (("r1", "ref"), ("cku", "r1"), ("f1", "fb"), ("ckd", "f1"))}
    stages = {"xr1": (rx["xr1"], "fall", vdd / 2, 0.5e-9), "xr2": (rx["xr2"], "rise", vdd / 2, 0.5e-9),
              "r1": (pfd["r1"], "fall", vdd / 2, 0.5e-9), "cku": (pfd["cku"], "rise", vdd / 2, 0.5e-9),
              "xf1": (rx["xf1"], "fall", vdd / 2, 0.5e-9), "xf2": (rx["xf2"], "rise", vdd / 2, 0.5e-9),
              "f1": (pfd["f1"], "fall", vdd / 2, 0.5e-9), "ckd": (pfd["ckd"], "rise", vdd / 2, 0.5e-9),
              "oa": (("xbuf.xsap", "xbuf.xsan"), "rise", figs["buf_oa_v"], 4e-9)}
    sig = {}
    for k, (devs, edge, level, t_after) in stages.items():
        slew = edge_slew(t, w[cols[k]], level, t_after, edge)
        sig[k] = node_jitter(sp[k], devs, slew, vdd)
    s_ref = math.sqrt(sum(sig[k] ** 2 for k in ("xr1", "xr2", "r1", "cku")))
    s_fb = math.sqrt(sum(sig[k] ** 2 for k in ("xf1", "xf2", "f1", "ckd")))
    pfd = nz.Source("pfd_edges", "input", F_SRC,
                    np.full_like(F_SRC, white_edge_psd(math.hypot(s_ref, s_fb), f_ref)))
    buf = nz.Source("clkbuf", "output", F_SRC,
                    np.full_like(F_SRC, white_edge_psd(sig["oa"], f_out)))
    return [pfd, buf], {"pfd_ref_fs": s_ref * 1e15, "pfd_fb_fs": s_fb * 1e15, "buf_fs": sig["oa"] * 1e15,
                        "rx_ref_fs": math.hypot(sig["xr1"], sig["xr2"]) * 1e15}


# ---------------------------------------------------------------------------------------------------------------

def measure_sources(corner, folder, gains, point=None):
    """The loop's noise sources at a corner (estimates): a list of model.noise.Source.  The oscillator runs at
    point {vi, vp, code}, by default the lock point of the gains' band table (lock_point()).  Runs at most two
    ngspice runs at a time; prints nothing."""
    for name in ("i_p", "i_i", "kp_hz_v", "ki_hz_v", "r_p", "c_p"):
        v = getattr(gains, name, None)
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise BenchError(f"gains: {name} is missing or not a positive number")
    if point is None:
        point = lock_point(gains)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # two ngspice runs at a time: the oscillator's two runs beside the pumps' and the filter's five (one at a time
    # with PLL_MODEL_WORKERS=1, as benches/pll_model.py)
    workers = 1 if os.environ.get("PLL_MODEL_WORKERS") == "1" else 2
    with ThreadPoolExecutor(max_workers=workers) as pool:
        fo = pool.submit(oscillator, corner, folder, point, gains)
        fp = pool.submit(pumps_and_filter, corner, folder, gains)
        psd, info = fo.result()
        others, pinfo = fp.result()
    sources = [nz.Source("vco", "vco", F_SRC, psd["vco"]), nz.Source("bias_vco", "vco", F_SRC, psd["bias"]),
               nz.Source("vco_gates", "vco", F_SRC, psd["gates"])]
    measure_sources.info = dict(info, **pinfo)
    return sources + others


# ---------------------------------------------------------------------------------------------------------------
# a designer's run at one corner, with the plan's loop

LABELS = {"vco": "oscillator: core, coil, receivers (ISF x device noise)",
          "bias_vco": "bias ib_vco: tail noise into the ISF",
          "vco_gates": "varactor gate levels: FM through K_p, K_i",
          "cp_prop": f"cp_prop: pump noise, worst of +-{OFFSET * 1e12:.0f} and 0 ps",
          "bias_cpp": "bias ib_cpp, referred like cp_prop",
          "cp_int": f"cp_int: pump noise, worst of +-{OFFSET * 1e12:.0f} and 0 ps",
          "bias_cpi": "bias ib_cpi, referred like cp_int",
          "rp": "R_p thermal through K_p",
          "pfd_edges": "pfd input buffers, ref and fb edges",
          "clkbuf": "clkbuf additive, stage A's edge"}

PLAN = SimpleNamespace(f_ref=125e6, n_div=32, i_p=280e-6, r_p=8e3, c_p=1.3e-12, kp_hz_v=200e6, i_i=20e-6,
                       c_i=15e-12, ki_hz_v=370e6, doublet_fz_hz=0.0, doublet_fp_hz=0.0)


def main(argv=None):
    ap = argparse.ArgumentParser(description="noise sources at one corner, each through the plan's loop")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args(argv)
    os.environ["CORNER"] = a.corner
    from model import loop
    folder = spice.run_folder("noise")
    srcs = measure_sources(a.corner, folder, PLAN, PLAN_POINT)
    info = measure_sources.info
    print(f"noise sources at {a.corner} (estimates: schematic sensitivities and .noise device noise), shaped by "
          f"the plan's loop (I_p 280 uA, R_p 8 kOhm, C_p 1.3 pF, K_p 200 MHz/V, I_i 20 uA, C_i 15 pF, "
          f"K_i 370 MHz/V, N 32); rms jitter 10 kHz - 62.5 MHz at 4 GHz")
    print(f"  oscillator at code {info['point']['code']}, vi {info['point']['vi']} V, vp {info['point']['vp']} V: "
          f"{info['f_osc_ghz']:.4f} GHz, free-running L(1 MHz) {info['l1m_dbc_hz']:.1f} dBc/Hz, "
          f"ISF rms {info['isf_rms']:.3e} rad/C, DC {info['isf_dc']:.3e} rad/C (fit residual "
          f"{info['isf_fit_resid']:.2e})")
    total = np.zeros_like(F_SRC)
    for s in srcs:
        out = loop.shape(PLAN, s.where, s.f_hz, s.s_rad2_hz)
        total = total + out
        j = nz.integrate_jitter_s(s.f_hz, out) * 1e12
        print(f"  {s.name:10s} {LABELS.get(s.name, ''):52s} {s.where:6s} {j:7.3f} ps")
    print(f"  {'all':10s} {'the sum of the above (uncorrelated)':52s} {'':6s} "
          f"{nz.integrate_jitter_s(F_SRC, total) * 1e12:7.3f} ps")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, nz.NoiseError) as e:
        print(f"noise bench: {e}", file=sys.stderr)
        sys.exit(1)
