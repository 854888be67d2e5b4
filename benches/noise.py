"""Noise sources of the loop at one corner, for the model's jitter estimate.  Every source is an estimate: ngspice
has no periodic noise analysis and its devices are silent in transient, so each one comes from a simulated
sensitivity and the device noise of .noise at bias points (schematic, transistors), and is returned as a
model.noise.Source (single-sided phase PSD, rad^2/Hz, at the PFD input, the free-running oscillator or the
output).

Oscillator (benches/noise_vco_gain.sp, benches/noise_vco.sp, benches/noise_vco_op.sp; bias, vco, coil, the tank's
receivers), at the lock point {vi, vp, code}:
  1. Gains: ten short runs in one ngspice process, each from the tank's oscillating state (benches/vco_settle.py's
     table, as the oscillator bench) with its perturbation in the operating point: the lock point as it is, a DC
     current I_TAIL into the tail node ts, I_GATE into both gates of each varactor sub-pair (gi1..3, gp1..3; their
     26 kOhm make it a level shift), band codes 0 and 7.  A run's frequency change against the first is a straight
     line fitted to the differences of their differential zero crossings over GAIN_WIN (the drift from the start,
     common to both, cancels), its resolution the fit's standard error; a sub-pair's level shift is the mean of
     its gates over whole periods.  K_tail and the six gains solve the seven runs together (solve_gains): K_tail
     is the gain with the gate levels at rest, as at low offsets (the tail's run as it is drags the AC-coupled
     gates with the tank's common mode: k_tail_fast), and a gate's current on its level's other pair is taken
     out.  The first run gives the tank's common mode and its swing over the window's last ns, codes 0 and 7 the
     smallest and largest swing; the swing is still falling there from the start (tt: 0.343 V a side at 3-4 ns,
     0.304 V at 34-35 ns in the kick run).  f_osc is the kick run's (2 ps ceiling; the gain runs' 5 ps ceiling reads
     0.2 % lower, f_gain_hz).
  2. Impulse sensitivity: NKICK kicks of QK (raised cosines WKICK wide) into tp in one transient, MCYC + 1/NKICK
     periods apart, each placed by the tank's own phase as the run goes (the deck stops before each), so that they
     step once through one period (check_kick_phases).  The phase step of a kick is the jump between straight
     lines fitted to the tank's zero crossings (both edges) before it and after SETTLE periods, h_p(x) = dphi / q
     (rad/C), x the phase from the rising zero crossing of tp - tn; a Fourier series of FOURIER harmonics is
     fitted to the points.  The tank is symmetric: h_n(x) = h_p(x + pi).
  3. Device noise at N_BIAS bias points of the cycle before the first kick (tp, tn held; .noise): the
     short-circuit noise currents into tp and tn and their sum ss, by device; at the first point also the gates'
     frequency deviation fm (each gate weighted by half its sub-pair's gain), w0 ss + fm (w0 a nominal weight),
     and by ac a, ss per ampere into ts.
  4. Hajimiri-Lee with single-sided densities, dphi/dt = h_p i_p + h_n i_n: every device's white term
     < h_p^2 S_pp + h_n^2 S_nn + 2 h_p h_n Re S_pn > / (2 pi f)^2, densities at f_osc.  Low-frequency noise once,
     by family: the core's and the tank's through the sensitivity's DC term (each flicker generator's signed mean
     of h_p g_p + h_n g_n over the cycle, squared, over (2 pi f)^2); the tail's, the bias chain's and the gate
     levels' through the frequency, S_f = K^2 S_t + S_g + 2 rho K sqrt(S_t S_g) with K = K_tail / a, S_t the
     device's density on ss, S_g on fm and rho its correlation between the two (from w0 ss + fm), S_phi =
     S_f / f^2: a source that reaches the frequency by both paths adds in amplitude.
  Sources (vco-kind): vco_core (xmn1/2, xmp1/2), vco_tank (the coil, the bank and its bias, the varactors and
  their coupling, the receivers), vco_tail (xmt), bias_vco (the bias cell, xmib, the tail-gate switch: the tail
  current and, through the mirrors xmr1-3 and xmpn, the gate levels), vco_levels (the ladder, replicas, shifters,
  followers, their filters, the gate resistors, xmr1-3, xmpn, xmnb).  The bench's own stand-ins (the filter at vp
  and vi, the logic drivers, the pumps' diodes) are left out; R_p has its own source.
  At tt, code 4, vi = vp = 0.6 V (`python3 benches/noise.py --corner tt`, schematic, estimate): K_tail -25.2
  MHz/mA at rest (-37.4 with the gates dragged), the sub-pairs -149 to -162 (gi) and -44 to -82 MHz/V (gp), the
  bias chain's two paths correlated +0.98 at 1 MHz; L(1 MHz) -90.1 dBc/Hz, the bias chain -91.0 of it.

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
Clock path (benches/noise_clock.py, clock_sources(): its own decks and method): the converter clock's stages from
the tank to ckout and the buffer's bias lines at the tank's lock-point swing from the gain runs (output-kind), and
the reference's and fb's receivers with the PFD's input buffers (input-kind); the clock buffer again at the
corner's smallest and largest swing (measure_sources.info['swing_cases'], for ckout's floor).

Not modelled here: the PFD's flops and output drivers, the CML divider's, cml2cmos's, the TSPC stages' and div4's
edges (fb's matched receiver is driven by an edge of div4's figures, noiseless), the gates' drag by the tank's common mode above their corner
(K_tail at rest serves every offset; the tail's run as it is, the gates dragged, reads k_tail_fast), the bank's
and the control lines' own low-frequency noise through the bank's and the varactors' capacitance, and the
reference.  measure_sources() prints nothing (its figures are in measure_sources.info); `python3 benches/noise.py
--corner tt` prints the oscillator by source at 1 MHz and each source's contribution through the plan's loop.

Sources, by name (Source.where): vco_core, vco_tank, vco_tail, bias_vco, vco_levels, rp (vco); cp_prop, bias_cpp
(prop); cp_int, bias_cpi (int); ref_path, fb_rx (input); clk_pair_gain, clk_cmos, clk_gates, clk_bias (output).
"""
import argparse
import math
import os
import re
import sys
from concurrent.futures import Future, ThreadPoolExecutor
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

# the designer's run (no band table): band code 4 with vp and vi at mid-range
PLAN_POINT = {"vi": 0.6, "vp": 0.6, "code": 4}
NKICK, MCYC, QK, TWARM = 24, 5, 5e-15, 5e-9
WKICK = 10e-12                # a kick's width: a raised cosine, 4 % of a period (its rms 1.4 ps)
SETTLE = 2.0                  # periods after a kick before its after-line starts
FOURIER = 6                   # harmonics of the sensitivity's fit
N_BIAS = 8                    # bias points of the cycle (the deck's tp1..tp8)
# gain runs (benches/noise_vco_gain.sp): frequency over 1-4 ns after the start, 5 ps ceiling.  At tt (vi = vp =
# 0.6 V, code 4; schematic) the gains over 1-4 ns are within 2 % of those over 5-10 ns of a 10 ns run, and the
# fits' resolution is 1-5 kHz against changes of 0.6-1.6 MHz
GAIN_WIN = (1.0e-9, 4.0e-9)
SWING_SPAN = 1e-9             # the tank's swing: over the window's last nanosecond
I_TAIL = 40e-6                # into the tail node: 2 % of the tail's 2 mA
I_GATE = 0.3e-6               # into each gate of a pair: about 9 mV through its 26 kOhm, 1.4 mV on its level
GAIN_RES = 5.0                # a gain run's change must exceed 5 times its resolution
SUBPAIRS = ("gi1", "gi2", "gi3", "gp1", "gp2", "gp3")
GAIN_RUNS = ("base", "tail") + SUBPAIRS + ("code0", "code7")   # the deck's runs 0..9, in its order
OSC_SOURCES = ("vco_core", "vco_tank", "vco_tail", "bias_vco", "vco_levels")
PATH_FAMILIES = ("vco_tail", "bias_vco", "vco_levels")   # low-frequency noise through K_tail and the sub-pairs' gains
RHO_TOL = 1e-3                # a correlation may pass 1 by this much (the three outputs' rounding), then is clipped
# devices of the vco cell by source (the instance inside xvco); the other cells by their instance at the top
VCO_FAMILY = (("vco_core", r"xm[np][12]"),
              ("vco_tail", r"xmt|xcts"),
              ("bias_vco", r"xmib|xpsw|xnsw|xpup|xctg|xpdp|xpdn"),
              ("vco_levels", r"xrl\d|xmr\d|xrep\d|xisr\d|xca\d|xmpn|xmnb|xmd\d|xsd\d|xcs\d|xmf\d|xsf\d|xms\d|xro\d"
                             r"|xco\d|xr[ip]\d[pn]"),
              ("vco_tank", r"xc[ip]\d[pn]|xv[ip]\d[pn]|xis[ip]|xcpad|xrb[tb]|xcbk|x[ih]\d[pn]|xc\d[pn]|xs\d"
                           r"|xd\d[xy]|xu\d[xy]"))
TOP_FAMILY = {"xbias": "bias_vco", "xcoil": "vco_tank", "xdiv": "vco_tank", "xc2c": "vco_tank",
              "xbuf": "vco_tank"}
OFFSET = 25e-12               # the pumps' phase offsets: +-25 ps, the static phase error's 3-sigma budget
T_REF = 8e-9
PUMP_CYCLES = 3               # the pulsing runs' reference cycles (benches/noise_pump.sp: 3 give the shares of 4)
F_SRC = np.logspace(3, 9, 49)  # the sources' frequency grid: 1 kHz - 1 GHz, 8 points a decade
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
    is pi times the jump of n at the kick's time, positive when the crossings come earlier.  The kicks' phases
    must step once through one period (check_kick_phases).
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
    xs = np.array(xs)
    check_kick_phases(xs)
    return xs, np.array(hs), t_period


def check_kick_phases(x):
    """The kicks' phases x (rad, in kick order) must step once through one period: each step, taken modulo 2 pi,
    within half and one and a half of 2 pi / (number of kicks), so that no kick falls back into a phase already
    covered, lands on another's phase or skips past the period's end."""
    x = np.asarray(x, dtype=float)
    if x.size < 3 or not np.all(np.isfinite(x)):
        raise measure.MeasureError("the kicks' phases: fewer than three, or not finite")
    step = np.mod(np.diff(x), 2 * math.pi)
    nominal = 2 * math.pi / x.size
    bad = np.nonzero((step < 0.5 * nominal) | (step > 1.5 * nominal))[0]
    if bad.size:
        k = int(bad[0])
        raise measure.MeasureError(
            f"the kicks do not step once through one period: kick {k + 1} lands {step[k] / (2 * math.pi):.3f} of a "
            f"cycle after kick {k} (nominal {1 / x.size:.3f}); the period the deck spaced them by is off")
    if step.sum() >= 2 * math.pi - 0.5 * nominal:
        raise measure.MeasureError("the kicks' phases run past one period: the last kick lands on the first's")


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


# ---------------------------------------------------------------------------------------------------------------
# oscillator: gains at the lock point (benches/noise_vco_gain.sp)

def tank_crossings(t, vp, vn):
    """Zero crossings of vp - vn, both edges, in time order: (times, True where falling)."""
    d = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    rise = measure.crossings(t, d, 0.0, "rise")
    fall = measure.crossings(t, d, 0.0, "fall")
    c = np.sort(np.concatenate([rise, fall]))
    return c, np.isin(c, fall)


def frequency_fit(t, vp, vn, t0, t1):
    """Frequency (Hz) of the tank over [t0, t1] and its standard error: the straight line n = a + 2 f t + c [falling]
    fitted to the differential zero crossings' index n (half periods; c takes up an offset between the edges)."""
    c, fall = tank_crossings(t, vp, vn)
    sel = (c >= t0) & (c <= t1)
    if sel.sum() < 8:
        raise measure.MeasureError(f"fewer than 8 zero crossings of the tank between {t0:g} and {t1:g} s")
    n = np.nonzero(sel)[0].astype(float)
    x = c[sel] - c[sel].mean()
    a = np.c_[np.ones(x.size), x, fall[sel].astype(float)]
    co, r = _line(a, n)
    return co[1] / 2, r[1] / 2


def _line(a, y):
    """Least squares y = a co: (co, standard errors of co)."""
    co = np.linalg.lstsq(a, y, rcond=None)[0]
    res = y - a @ co
    dof = a.shape[0] - a.shape[1]
    if dof < 1:
        raise measure.MeasureError("a line fitted to too few points")
    cov = (res @ res / dof) * np.linalg.inv(a.T @ a)
    return co, np.sqrt(np.maximum(np.diag(cov), 0.0))


def frequency_change(base, run, t0, t1):
    """(df, resolution) in Hz of run against base (each {'time', 'v(tp)', 'v(tn)'}), both started from the same
    tank state: each crossing of base in [t0, t1] is paired with the same edge of run nearest it (within a
    quarter period), and the line d = a + b t + c [falling] fitted to their differences d = t_run - t_base:
    f_run = f_base / (1 + b).  The oscillator's drift from its start is common to the two runs and leaves the
    differences; the resolution is the standard error of the fit's slope in Hz."""
    cb, fb = tank_crossings(base["time"], base["v(tp)"], base["v(tn)"])
    cr, fr = tank_crossings(run["time"], run["v(tp)"], run["v(tn)"])
    f0, _ = frequency_fit(base["time"], base["v(tp)"], base["v(tn)"], t0, t1)
    sel = (cb >= t0) & (cb <= t1)
    d = []
    for tc, fl in zip(cb[sel], fb[sel]):
        same = cr[fr == fl]
        if same.size == 0:
            raise measure.MeasureError("the perturbed run has no crossing of one of the edges")
        k = int(np.argmin(np.abs(same - tc)))
        if abs(same[k] - tc) > 0.25 / f0:
            raise measure.MeasureError(f"no crossing of the perturbed run within a quarter period of {tc:.4e} s")
        d.append(same[k] - tc)
    x = cb[sel] - cb[sel].mean()
    a = np.c_[np.ones(x.size), x, fb[sel].astype(float)]
    co, se = _line(a, np.array(d))
    b = co[1]
    return -f0 * b / (1 + b), f0 * se[1] / (1 + b) ** 2


def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1] (trapezoid, v linear between the simulator's points)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise measure.MeasureError(f"the waveform does not cover {t0:g}-{t1:g} s")
    inside = (t > t0) & (t < t1)
    tt = np.r_[t0, t[inside], t1]
    return float(np.trapezoid(np.interp(tt, t, v), tt) / (t1 - t0))


def whole_periods(w, t0, t1):
    """The first and last rising zero crossings of the tank inside [t0, t1]: a span of whole periods."""
    d = np.asarray(w["v(tp)"]) - np.asarray(w["v(tn)"])
    r = measure.crossings(w["time"], d, 0.0, "rise")
    r = r[(r >= t0) & (r <= t1)]
    if r.size < 3:
        raise measure.MeasureError(f"fewer than three rising zero crossings of the tank in {t0:g}-{t1:g} s")
    return float(r[0]), float(r[-1])


def gate_levels(w, t0, t1):
    """Each sub-pair's gate level (V): the mean of its two gates over the whole periods in [t0, t1]."""
    a, b = whole_periods(w, t0, t1)
    out = []
    for p in SUBPAIRS:
        cols = [f"v(xvco.{p}{s})" for s in "pn"]
        for col in cols:
            if col not in w:
                raise BenchError(f"the gain run wrote no column {col}")
        out.append(np.mean([window_mean(w["time"], w[c], a, b) for c in cols]))
    return np.array(out)


def tank_state(w, t0, t1, span=SWING_SPAN):
    """(common mode, single-ended swing) of the tank: the mean of (tp + tn)/2 over the whole periods in [t0, t1],
    and half the peak-to-peak of tp over the last `span` of [t0, t1]."""
    a, b = whole_periods(w, t0, t1)
    cm = window_mean(w["time"], (np.asarray(w["v(tp)"]) + np.asarray(w["v(tn)"])) / 2, a, b)
    sel = (w["time"] >= t1 - span) & (w["time"] <= t1)
    if sel.sum() < 20:
        raise measure.MeasureError("too few points for the tank's swing")
    tp = np.asarray(w["v(tp)"])[sel]
    return cm, float(tp.max() - tp.min()) / 2


def solve_gains(d_i, d_v, df, res, names, min_ratio=GAIN_RES):
    """The tail's gain K_tail (Hz/A) and each sub-pair's gain (Hz/V) from the perturbed runs.

    Run r moved the tail current by d_i[r] (A) and the sub-pairs' gate levels by d_v[r] (V, one column a
    sub-pair, read from the run's gates) and the frequency by df[r] (Hz, resolution res[r]): the gains solve
    df = K_tail d_i + sum_j K_j d_v[:, j], so that a run's side effects (the tail's run drags the AC-coupled gates
    with the tank's common mode; a gate's current shifts its level's other pair) are taken out, and K_tail is the
    gain with the gate levels at rest, as at low offsets.  A run whose change is not above min_ratio times its
    resolution stops the bench.  Returns (K_tail, gains, their standard errors from the resolutions)."""
    d_i = np.asarray(d_i, dtype=float)
    d_v = np.asarray(d_v, dtype=float)
    df = np.asarray(df, dtype=float)
    res = np.asarray(res, dtype=float)
    n = len(names)
    if d_i.shape != (n,) or d_v.shape != (n, n - 1) or df.shape != (n,) or res.shape != (n,):
        raise BenchError("gain runs: one tail step, one level shift a sub-pair and one change a run")
    if not (np.all(np.isfinite(d_i)) and np.all(np.isfinite(d_v)) and np.all(np.isfinite(df))
            and np.all(np.isfinite(res)) and np.all(res >= 0)):
        raise BenchError("gain runs: a change or a resolution is not a finite number")
    for name, x, r in zip(names, df, res):
        if not abs(x) > min_ratio * r:
            raise BenchError(f"gain run {name}: the frequency moved {x / 1e3:+.2f} kHz, not above {min_ratio:g} "
                             f"times its resolution {r / 1e3:.2f} kHz")
    a = np.c_[d_i, d_v]
    scale = np.max(np.abs(a), axis=0)
    if np.any(scale <= 0):
        raise BenchError("gain runs: a perturbation moved nothing (a column of zeros)")
    an = a / scale
    if abs(np.linalg.det(an)) < 1e-6:
        raise BenchError("gain runs: the perturbations do not separate the tail and the six sub-pairs")
    inv = np.linalg.inv(an)
    k = inv @ df / scale
    se = np.sqrt((inv ** 2) @ (res ** 2)) / scale
    return float(k[0]), k[1:], se


def run_cpu(folder):
    """CPU seconds of the ngspice run in folder (its ngspice.cpu)."""
    p = Path(folder) / spice.CPU_FILE
    if not p.is_file():
        raise BenchError(f"no {p}")
    figs = spice.parse_figures(p.read_text())
    if "user_s" not in figs or "system_s" not in figs:
        raise BenchError(f"{p}: no user_s or system_s")
    return figs["user_s"] + figs["system_s"]


def vco_gains(corner, folder, point):
    """The gain runs at point {vi, vp, code}: f_osc, the tank's common mode and swing, the swings at codes 0
    and 7, K_tail and the sub-pairs' gains (a SimpleNamespace)."""
    d = Path(folder) / "vco_gain"
    d.mkdir(parents=True, exist_ok=True)
    for r in range(len(GAIN_RUNS)):
        (d / f"gain{r}").unlink(missing_ok=True)
    cm0, dv0 = vco_settle.corner_start(corner)
    t0 = vco_settle.settled_start(corner, GAIN_WIN[0])   # later at a crossing, where the oscillator settles later
    t1 = t0 + GAIN_WIN[1] - GAIN_WIN[0]
    params = dict(point, cm0=f"{cm0:.4f}", dv0=f"{dv0:.5f}", tstop=f"{t1:.4e}", itail=f"{I_TAIL:.4e}",
                  igate=f"{I_GATE:.4e}")
    spice.run_deck(spice.ROOT / "benches" / "noise_vco_gain.sp", d, params=params, cells=VCO_CELLS, corner=corner,
                   needs=["gain_runs"])
    waves = {}
    for r, name in enumerate(GAIN_RUNS):
        w = measure.read_wrdata(d / f"gain{r}")
        for col in ("time", "v(tp)", "v(tn)"):
            if col not in w:
                raise BenchError(f"{d}/gain{r} has no column {col}")
        waves[name] = w
    base = waves["base"]
    f_osc, _ = frequency_fit(base["time"], base["v(tp)"], base["v(tn)"], t0, t1)
    lv0 = gate_levels(base, t0, t1)
    pert = ("tail",) + SUBPAIRS
    df, res, d_v = [], [], []
    for name in pert:
        x, r = frequency_change(base, waves[name], t0, t1)
        df.append(x)
        res.append(r)
        d_v.append(gate_levels(waves[name], t0, t1) - lv0)
    d_v = np.array(d_v)
    for j, p in enumerate(SUBPAIRS):
        own = abs(d_v[1 + j, j])
        if not own > 2 * np.max(np.abs(np.delete(d_v[1 + j], j))):
            raise BenchError(f"gain run {p}: its own gates moved {own * 1e3:.2f} mV, not the most of the six")
    d_i = np.r_[I_TAIL, np.zeros(len(SUBPAIRS))]
    k_tail, k_sub, se = solve_gains(d_i, d_v, df, res, pert)
    cm, amp = tank_state(base, t0, t1)
    amps = {0: tank_state(waves["code0"], t0, t1)[1], point["code"]: amp, 7: tank_state(waves["code7"], t0, t1)[1]}
    return SimpleNamespace(f_osc=f_osc, cm=cm, amp=amp, amp_min=min(amps.values()), amp_max=max(amps.values()),
                           amp_code0=amps[0], amp_code7=amps[7], k_tail=k_tail, k_tail_fast=df[0] / I_TAIL,
                           k_sub=dict(zip(SUBPAIRS, k_sub)), se=dict(zip(pert, se)), df=dict(zip(pert, df)),
                           res=dict(zip(pert, res)), window=(t0, t1), cpu=run_cpu(d))


# ---------------------------------------------------------------------------------------------------------------
# oscillator: sources by family

def family_of(device):
    """The oscillator's source a device's noise belongs to (OSC_SOURCES), or None for the bench's own devices
    (the stand-ins for the filter at vp and vi, the logic drivers, the pumps' diodes).  A device of the vco cell
    that no family names stops the bench."""
    parts = device.lower().split(".")
    if len(parts) >= 2 and len(parts[0]) == 1:
        parts = parts[1:]
    top = parts[0]
    if top in TOP_FAMILY:
        return TOP_FAMILY[top]
    if top != "xvco":
        return None
    inner = parts[1] if len(parts) >= 2 else ""
    for fam, pat in VCO_FAMILY:
        if re.fullmatch(pat, inner):
            return fam
    raise BenchError(f"device {device} of the vco cell belongs to none of the oscillator's sources")


def path_correlation(s_t, s_g, s_c, w0, floor=0.0):
    """Correlation rho between a device's two low-frequency paths, from three noise outputs of one run: its
    density S_t on the tail path's output, S_g on the gates' (Hz^2/Hz) and S_c on w0 * tail + gates:
    S_c = w0^2 S_t + S_g + 2 w0 Re(S_tg), rho = Re(S_tg) / sqrt(S_t S_g) (0 where either path carries nothing).
    A rho outside [-1, 1] by more than the outputs' rounding (and floor, an absolute slack on Re S_tg: the
    analysis' own floor for devices whose noise hardly reaches either output) stops the bench."""
    s_t, s_g, s_c = (np.asarray(x, dtype=float) for x in (s_t, s_g, s_c))
    if not (w0 != 0 and math.isfinite(w0)):
        raise BenchError("the paths' nominal weight must be finite and not zero")
    for nm, x in (("tail", s_t), ("gates", s_g), ("sum", s_c)):
        if not np.all(np.isfinite(x)) or np.any(x < 0):
            raise BenchError(f"a path density ({nm}) is negative or not finite")
    cross = (s_c - w0 ** 2 * s_t - s_g) / (2 * w0)
    den = np.sqrt(s_t * s_g)
    slack = 1e-9 * (w0 ** 2 * s_t + s_g + s_c) / (2 * abs(w0)) + np.asarray(floor, dtype=float)
    if np.any(np.abs(cross) > den * (1 + RHO_TOL) + slack):
        raise BenchError("a device's two paths correlate by more than 1: the three outputs do not belong together")
    rho = np.where(den > 0, cross / np.where(den > 0, den, 1.0), 0.0)
    return np.clip(rho, -1.0, 1.0)


def two_path_psd(k_t, s_t, s_g, rho):
    """Frequency noise (Hz^2/Hz) of one source reaching the frequency by two paths: through the tail current
    (density s_t, A^2/Hz, gain k_t Hz/A) and through the gates (s_g, Hz^2/Hz), correlated by rho: the paths add
    in amplitude, S = k_t^2 s_t + s_g + 2 rho k_t sqrt(s_t s_g)."""
    s_t, s_g, rho = (np.asarray(x, dtype=float) for x in (s_t, s_g, rho))
    if not (math.isfinite(k_t)) or np.any(~np.isfinite(s_t)) or np.any(~np.isfinite(s_g)) \
            or np.any(s_t < 0) or np.any(s_g < 0) or np.any(np.abs(rho) > 1) or np.any(~np.isfinite(rho)):
        raise BenchError("two paths: a density negative or not finite, or a correlation outside [-1, 1]")
    return k_t ** 2 * s_t + s_g + 2 * rho * k_t * np.sqrt(s_t * s_g)


def isf_white(dev, h_p, h_n, spp, snn, sss, f_osc):
    """A device's white phase-noise coefficient <h_p^2 S_pp + h_n^2 S_nn + 2 h_p h_n Re S_pn> (rad^2/s^2 per
    Hz, single-sided) over the bias points at f_osc: the sum is formed on the analysis' own frequencies (where
    S_ss = S_pp + S_nn + 2 Re S_pn holds to the last digit), then read at f_osc.  A sum below zero by more than
    the rounding of its parts stops the bench."""
    f = spp[0].f
    tot, scale = np.zeros_like(f), np.zeros_like(f)
    for k in range(len(h_p)):
        p, n, s = spp[k].device[dev], snn[k].device[dev], sss[k].device[dev]
        tot = tot + h_p[k] ** 2 * p + h_n[k] ** 2 * n + h_p[k] * h_n[k] * (s - p - n)
        # the device's own rounding, and the analysis' floor (a millionth of a millionth of the outputs' totals)
        scale = scale + 1e-9 * (h_p[k] ** 2 * p + h_n[k] ** 2 * n + abs(h_p[k] * h_n[k]) * (s + p + n)) \
            + 1e-12 * (h_p[k] ** 2 * spp[k].total + h_n[k] ** 2 * snn[k].total)
    if np.any(tot < -scale):
        raise BenchError(f"{dev}: the white term over the cycle is negative ({tot.min():.3e})")
    return float(loglog(f, np.maximum(tot, 0.0), f_osc)) / len(h_p)


def isf_flicker(dev, h_p, h_n, spp, snn, sss):
    """A device's flicker through the sensitivity's DC term on F_SRC (rad^2/s^2 per Hz): the signed mean over
    the cycle of h_p g_p + h_n g_n (g the generator's transfer to each node at a bias point, its sign taken as
    fixed over the cycle, the relative sign of g_p and g_n from the correlation), squared; 0 for a device
    without flicker."""
    if dev not in spp[0].flicker:
        return np.zeros_like(F_SRC)
    npt = len(h_p)
    pk = np.array([spp[k].at(dev, F_SRC, "flicker") for k in range(npt)])
    nk = np.array([snn[k].at(dev, F_SRC, "flicker") for k in range(npt)])
    sk = np.array([sss[k].at(dev, F_SRC, "flicker") for k in range(npt)])
    sign = np.sign(sk - pk - nk)
    if pk.mean() >= nk.mean():
        gp, gn = np.sqrt(pk), sign * np.sqrt(nk)
    else:
        gp, gn = sign * np.sqrt(pk), np.sqrt(nk)
    dc = np.mean(np.asarray(h_p)[:, None] * gp + np.asarray(h_n)[:, None] * gn, axis=0)
    return dc ** 2


def vco_phase_noise(x_pts, h_p, h_n, spp, snn, sss, f_osc, groups=GROUPS_VCO, flicker=None):
    """Phase PSD (rad^2/Hz on F_SRC) of the oscillator by group through the sensitivity alone, from the
    sensitivities at the bias points x_pts and the noise spectra there (one Spectrum a point for each of the
    outputs tp, tn and their sum): every device's white term at f_osc over (2 pi f)^2 (isf_white) and, for the
    groups in flicker (all by default), its flicker through the DC term (isf_flicker).  groups: {top instance:
    group} (group_of) or a function of the device's name; a device of group None or 'bench' is left out."""
    if not (len(spp) == len(snn) == len(sss) == len(x_pts) == len(h_p) == len(h_n)):
        raise BenchError("one noise spectrum of each output a bias point")
    for sp in list(spp) + list(snn) + list(sss):
        if sp.f.shape != spp[0].f.shape or not np.allclose(sp.f, spp[0].f):
            raise BenchError("the oscillator's noise outputs are not on one frequency grid")
    w2 = (2 * math.pi * F_SRC) ** 2
    out = {}
    for dev in spp[0].device:
        g = groups(dev) if callable(groups) else group_of(dev, groups)
        if g is None or g == "bench":
            continue
        psd = np.full_like(F_SRC, isf_white(dev, h_p, h_n, spp, snn, sss, f_osc)) / w2
        if flicker is None or g in flicker:
            psd = psd + isf_flicker(dev, h_p, h_n, spp, snn, sss) / w2
        out[g] = out.get(g, 0.0) + psd
    return out


def oscillator_psd(x_pts, h_p, h_n, spp, snn, sss, f_osc, paths):
    """Free-running phase PSD (rad^2/Hz on F_SRC) of the oscillator by source (family_of), and the low-frequency
    paths' figures by device.

    Every device: the sensitivity's white term at f_osc over (2 pi f)^2.  Core and tank: flicker through the
    sensitivity's DC term.  Tail, bias chain and gate levels: their low-frequency noise through the two paths
    instead (never both, so no noise counts twice), S_f = two_path_psd(paths.w, S_t, S_g, rho) over f^2, with
    S_t the device's density on the tail's current into the tank (paths.ss), S_g on the gates' deviation
    (paths.fm), rho from paths.fc (path_correlation with paths.w0), all from one run at one bias point, and
    paths.w = K_tail / a (a: ss per ampere into the tail node)."""
    out = vco_phase_noise(x_pts, h_p, h_n, spp, snn, sss, f_osc, family_of,
                          flicker=[n for n in OSC_SOURCES if n not in PATH_FAMILIES])
    f_lf = paths.ss.f
    for sp in (paths.fm, paths.fc):
        if sp.f.shape != f_lf.shape or not np.allclose(sp.f, f_lf):
            raise BenchError("the paths' outputs are not on one frequency grid")
    # the analysis' floor: a millionth of a millionth of the outputs' totals
    floor = 1e-12 * (paths.w0 ** 2 * paths.ss.total + paths.fm.total + paths.fc.total) / (2 * abs(paths.w0))
    lf = {}
    for dev in spp[0].device:
        fam = family_of(dev)
        if fam not in PATH_FAMILIES:
            continue
        for sp, nm in ((paths.ss, "ss"), (paths.fm, "fm"), (paths.fc, "fc")):
            if dev not in sp.device:
                raise BenchError(f"{dev} has no density on the paths' output {nm}")
        s_t, s_g, s_c = paths.ss.device[dev], paths.fm.device[dev], paths.fc.device[dev]
        rho = path_correlation(s_t, s_g, s_c, paths.w0, floor)
        s_f = two_path_psd(paths.w, s_t, s_g, rho)
        lf[dev] = SimpleNamespace(family=fam, s_f=s_f, s_t=s_t, s_g=s_g, cross=rho * np.sqrt(s_t * s_g))
        out[fam] = out[fam] + loglog(f_lf, s_f, F_SRC) / F_SRC ** 2
    return out, SimpleNamespace(f=f_lf, by_device=lf)


def oscillator_sources(psd):
    """The oscillator's sources (vco-kind Sources on F_SRC) from {name: PSD}: every source of OSC_SOURCES
    present, each finite and above zero at every frequency, else BenchError."""
    out = []
    for name in OSC_SOURCES:
        if name not in psd or psd[name] is None:
            raise BenchError(f"the oscillator's source {name} is missing (no device of it in the noise run)")
        s = np.asarray(psd[name], dtype=float)
        if s.shape != F_SRC.shape:
            raise BenchError(f"source {name}: {s.size} densities for {F_SRC.size} frequencies")
        if not np.all(np.isfinite(s)):
            raise BenchError(f"source {name}: a density is not finite")
        if np.any(s < 0):
            raise BenchError(f"source {name}: a density is negative")
        if np.any(s == 0):
            raise BenchError(f"source {name}: a density is zero")
        out.append(nz.Source(name, "vco", F_SRC, s))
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


def dbc_at(f, s, at=1e6):
    """L(at) in dBc/Hz of a single-sided phase PSD s(f)."""
    return 10 * math.log10(float(loglog(f, s, at)) / 2)


def oscillator(corner, folder, point, on_tank=None):
    """The oscillator's sources at an operating point {vi, vp, code}: a list of Sources (OSC_SOURCES) and a dict of
    figures (measure_sources.info).  on_tank, if given, is called with the tank's state from the gain runs
    ({f_hz, cm_v, amp_se_v, amp_se_min_v, amp_se_max_v}) as soon as they are read, for the clock path."""
    folder = Path(folder)
    g = vco_gains(corner, folder, point)
    if on_tank is not None:
        on_tank({"f_hz": g.f_osc, "cm_v": g.cm, "amp_se_v": g.amp, "amp_se_min_v": g.amp_min,
                 "amp_se_max_v": g.amp_max})
    # impulse sensitivity
    d1 = folder / "vco_kicks"
    cm0, dv0 = vco_settle.corner_start(corner)
    twarm = vco_settle.settled_start(corner, TWARM)   # later at a crossing, where the oscillator settles later
    params = dict(point, qk=QK, nkick=NKICK, mcyc=MCYC, twarm=twarm, wk=WKICK, cm0=f"{cm0:.4f}",
                  dv0=f"{dv0:.5f}")
    d1.mkdir(parents=True, exist_ok=True)
    (d1 / "isf.dat").unlink(missing_ok=True)
    names = [f"kick{k}" for k in range(NKICK)]
    figs = spice.run_deck(spice.ROOT / "benches" / "noise_vco.sp", d1, params=params, cells=VCO_CELLS,
                          corner=corner, needs=["kicks_done"] + names)
    w = measure.read_wrdata(d1 / "isf.dat")
    for col in ("time", "v(tp)", "v(tn)"):
        if col not in w:
            raise BenchError(f"{d1}/isf.dat has no column {col}")
    t_kicks = np.array([figs[n] for n in names]) * 1e-12   # the kicks' centroids
    x, h, t_period = kick_isf(w["time"], w["v(tp)"], w["v(tn)"], t_kicks, QK)
    a0, a, b, resid = fourier_fit(x, h)
    rms = math.sqrt(a0 ** 2 + float(np.sum(a ** 2 + b ** 2)) / 2)
    if resid > 0.2 * rms:
        raise BenchError(f"the kicks' phase steps scatter by {resid / rms:.0%} of their rms about the fit")
    tp, tn = bias_points(w["time"], w["v(tp)"], w["v(tn)"], t_kicks[0])
    x_pts = 2 * math.pi * np.arange(N_BIAS) / N_BIAS
    h_p = fourier_eval(a0, a, b, x_pts)
    h_n = fourier_eval(a0, a, b, x_pts + math.pi)
    # device noise at the bias points, and both low-frequency paths at the first
    d2 = folder / "vco_op"
    # nominal weight of ss (a near -1): the tail run's own gain, above its resolution; the deck's digits exactly
    w0 = float(f"{-g.k_tail_fast:.9e}")
    op = dict(point, w0=f"{w0:.9e}")
    for j, p in enumerate(SUBPAIRS):
        op[f"kg{j + 1}"] = f"{g.k_sub[p]:.6e}"
    for k in range(N_BIAS):
        op[f"tp{k + 1}"] = f"{tp[k]:.6f}"
        op[f"tn{k + 1}"] = f"{tn[k]:.6f}"
    d2.mkdir(parents=True, exist_ok=True)
    for k in range(N_BIAS):
        for s in "pns":
            (d2 / f"nz{s}{k}").unlink(missing_ok=True)
    for n in ("nzfm", "nzfc"):
        (d2 / n).unlink(missing_ok=True)
    ofigs = spice.run_deck(spice.ROOT / "benches" / "noise_vco_op.sp", d2, params=op, cells=VCO_CELLS,
                           corner=corner, needs=["points_done", "a_tail"])
    a_tail = ofigs["a_tail"]
    if not -1.2 < a_tail < -0.5:
        raise BenchError(f"the tail node's current reaches the tank by {a_tail:.3f} A/A, not about -1")
    spp = [Spectrum(d2 / f"nzp{k}") for k in range(N_BIAS)]
    snn = [Spectrum(d2 / f"nzn{k}") for k in range(N_BIAS)]
    sss = [Spectrum(d2 / f"nzs{k}") for k in range(N_BIAS)]
    f_osc = 1.0 / t_period
    if f_osc < F_WHITE_MIN or f_osc > spp[0].f[-1]:
        raise BenchError(f"oscillation frequency {f_osc:g} Hz outside the noise analysis")
    paths = SimpleNamespace(ss=sss[0], fm=Spectrum(d2 / "nzfm"), fc=Spectrum(d2 / "nzfc"), w0=w0,
                            w=g.k_tail / a_tail)
    psd, lf = oscillator_psd(x_pts, h_p, h_n, spp, snn, sss, f_osc, paths)
    sources = oscillator_sources(psd)
    # figures at 1 MHz: the bias chain's correlation between its paths, each device's share of it, the tail's
    # current noise
    chain = {n: v for n, v in lf.by_device.items() if v.family == "bias_vco"}
    at = lambda arr: float(loglog(lf.f, arr, 1e6))  # noqa: E731
    s_chain = sum(at(v.s_f) for v in chain.values())
    rho_chain = sum(at(v.cross) for v in chain.values()) / math.sqrt(
        sum(at(v.s_t) for v in chain.values()) * sum(at(v.s_g) for v in chain.values()))
    tail_in = {n: v for n, v in lf.by_device.items() if v.family in ("vco_tail", "bias_vco")}
    i_tail = math.sqrt(sum(at(v.s_t) for v in tail_in.values())) / abs(a_tail)
    l1m = {s.name: dbc_at(F_SRC, s.s_rad2_hz) for s in sources}
    info = {"point": point, "f_osc_hz": f_osc, "f_osc_ghz": f_osc / 1e9, "f_gain_hz": g.f_osc,
            "cm_v": g.cm, "amp_se_v": g.amp, "amp_se_min_v": g.amp_min, "amp_se_max_v": g.amp_max,
            "amp_se_code0_v": g.amp_code0, "amp_se_code7_v": g.amp_code7,
            "k_tail_hz_a": g.k_tail, "k_tail_fast_hz_a": g.k_tail_fast, "a_tail": a_tail,
            **{f"k_{p}_hz_v": g.k_sub[p] for p in SUBPAIRS},
            "ki_sub_hz_v": -sum(g.k_sub[p] for p in SUBPAIRS[:3]),
            "kp_sub_hz_v": -sum(g.k_sub[p] for p in SUBPAIRS[3:]),
            "gain_runs": {n: (g.df[n], g.res[n], g.se[n]) for n in g.df}, "gain_window_s": g.window,
            "isf_rms": rms, "isf_dc": a0, "isf_fit_resid": resid,
            **{f"l1m_{n}_dbc_hz": v for n, v in l1m.items()},
            "l1m_dbc_hz": dbc_at(F_SRC, sum(s.s_rad2_hz for s in sources)),
            "rho_bias_1m": rho_chain, "i_tail_1m_a": i_tail,
            "bias_share_1m": {n: at(v.s_f) / s_chain for n, v in chain.items()},
            "cpu_s": {"vco_gain": g.cpu, "vco_kicks": run_cpu(d1), "vco_op": run_cpu(d2)}}
    return sources, info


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
    """The pumps' and R_p's sources, one run after another."""
    shares = {off: pulsing(corner, folder, off) for off in (OFFSET, 0.0, -OFFSET)}
    spectra = pump_on(corner, folder)
    srcs = pump_sources(shares, spectra, gains)
    return srcs + [rp_source(corner, folder, gains)], {"shares": shares}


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


# ---------------------------------------------------------------------------------------------------------------

def measure_sources(corner, folder, gains, point=None):
    """The loop's noise sources at a corner (estimates): a list of model.noise.Source.  The oscillator runs at
    point {vi, vp, code}, by default the lock point of the gains' band table (lock_point()).  Runs at most two
    ngspice runs at a time; prints nothing.  Its figures go to measure_sources.info: the oscillator's (f_osc_hz,
    cm_v, amp_se_v, amp_se_min_v and amp_se_max_v over codes 0, 7 and the point's, k_tail_hz_a, k_<pair>_hz_v,
    ki_sub_hz_v and kp_sub_hz_v, l1m_<source>_dbc_hz and l1m_dbc_hz, rho_bias_1m, i_tail_1m_a, bias_share_1m,
    cpu_s by run), the pumps' state shares and the edges' jitter."""
    for name in ("i_p", "i_i", "kp_hz_v", "ki_hz_v", "r_p", "c_p"):
        v = getattr(gains, name, None)
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise BenchError(f"gains: {name} is missing or not a positive number")
    if point is None:
        point = lock_point(gains)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # two ngspice runs at a time: the oscillator's three runs beside the pumps' and the filter's six (one at a time
    # with PLL_MODEL_WORKERS=1, as benches/pll_model.py)
    workers = 1 if os.environ.get("PLL_MODEL_WORKERS") == "1" else 2
    tank = Future()   # the tank's state from the oscillator's gain runs, for the clock path

    def osc_job():
        try:
            return oscillator(corner, folder, point, on_tank=tank.set_result)
        except BaseException as e:
            if not tank.done():
                tank.set_exception(e)
            raise

    def other_job():
        import noise_clock   # it imports this module's readers, so not at the top
        srcs, pinfo = pumps_and_filter(corner, folder, gains)
        clk, cinfo = noise_clock.clock_sources(corner, folder / "clock", tank.result())
        return srcs + clk, dict(pinfo, clock=cinfo,
                                swing_cases={"min_swing": cinfo["clk_min"], "max_swing": cinfo["clk_max"]})

    with ThreadPoolExecutor(max_workers=workers) as pool:
        fo = pool.submit(osc_job)
        fp = pool.submit(other_job)
        osc, info = fo.result()
        others, pinfo = fp.result()
    measure_sources.info = dict(info, **pinfo)
    return osc + others


# ---------------------------------------------------------------------------------------------------------------
# a designer's run at one corner, with the plan's loop

LABELS = {"vco_core": "core xmn1/2, xmp1/2: ISF, flicker by its DC term",
          "vco_tank": "coil, bank, varactors, receivers: ISF",
          "vco_tail": "tail xmt: ISF white, low-f through K_tail",
          "bias_vco": "bias chain: ISF white, low-f through K_tail + gates",
          "vco_levels": "gate levels: ISF white, low-f through the gates",
          "cp_prop": f"cp_prop: pump noise, worst of +-{OFFSET * 1e12:.0f} and 0 ps",
          "bias_cpp": "bias ib_cpp, referred like cp_prop",
          "cp_int": f"cp_int: pump noise, worst of +-{OFFSET * 1e12:.0f} and 0 ps",
          "bias_cpi": "bias ib_cpi, referred like cp_int",
          "rp": "R_p thermal through K_p",
          "ref_path": "reference receiver and the PFD's ref buffers",
          "fb_rx": "fb's matched receiver and the PFD's fb buffers",
          "clk_pair_gain": "clkbuf: CML pair and gain stages g1-g4, edges",
          "clk_cmos": "clkbuf: stage A and the taper, edges",
          "clk_gates": "clkbuf: AC-coupled gates, delay through their levels",
          "clk_bias": "clkbuf: bias lines"}

# the bias chain's devices by part, for its shares (device names as .noise writes them)
BIAS_PARTS = (("bias cell filter resistor xrf", r"\.xbias\.xrf\."),
              ("bias cell R_s xrs", r"\.xbias\.xrs\."),
              ("bias cell PMOS mirror xmp1-4", r"\.xbias\.xmp\d\."),
              ("bias cell NMOS xmn1/2, xmnr, xmncr, xmo/xmc_vco", r"\.xbias\.xm(n\d|nr|ncr|o_vco|c_vco)\."),
              ("tail-gate switch xpsw, xnsw, xpup, pd inverter", r"\.xvco\.x(psw|nsw|pup|pdp|pdn)\."),
              ("tail diode xmib", r"\.xvco\.xmib\."))

# the plan's loop; the designer's run takes K_i from the oscillator's sub-pairs (ki_sub_hz_v)
PLAN = SimpleNamespace(f_ref=125e6, n_div=32, i_p=280e-6, r_p=8e3, c_p=1.3e-12, kp_hz_v=200e6, i_i=20e-6,
                       c_i=15e-12, ki_hz_v=370e6, doublet_fz_hz=0.0, doublet_fp_hz=0.0)


def bias_parts(shares):
    """The bias chain's shares {device: share} summed by BIAS_PARTS, the rest as 'the rest'."""
    out = {name: 0.0 for name, _ in BIAS_PARTS}
    out["the rest"] = 0.0
    for dev, sh in shares.items():
        key = next((name for name, pat in BIAS_PARTS if re.search(pat, "." + dev.lower() + ".")), "the rest")
        out[key] += sh
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="noise sources at one corner, each through the plan's loop")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args(argv)
    os.environ["CORNER"] = a.corner
    from model import loop
    folder = spice.run_folder("noise")
    srcs = measure_sources(a.corner, folder, PLAN, PLAN_POINT)
    info = measure_sources.info
    plan = SimpleNamespace(**dict(vars(PLAN), ki_hz_v=info["ki_sub_hz_v"]))
    pt = info["point"]
    print(f"noise sources at {a.corner} (estimates: schematic sensitivities and .noise device noise)")
    win = info["gain_window_s"]
    print(f"oscillator at code {pt['code']}, vi {pt['vi']} V, vp {pt['vp']} V: {info['f_osc_ghz']:.4f} GHz (kick run); "
          f"gain runs {win[0] * 1e9:.1f}-{win[1] * 1e9:.1f} ns after the start: {info['f_gain_hz'] / 1e9:.4f} GHz, "
          f"common mode {info['cm_v']:.3f} V, swing {info['amp_se_v']:.3f} V a side (codes 0 / 7: "
          f"{info['amp_se_code0_v']:.3f} / {info['amp_se_code7_v']:.3f} V)")
    print(f"  K_tail {info['k_tail_hz_a'] / 1e9:+.2f} MHz/mA with the gate levels at rest "
          f"({info['k_tail_fast_hz_a'] / 1e9:+.2f} with the gates dragged by the tank's common mode); "
          f"ss per A into ts {info['a_tail']:.3f}")
    print("  sub-pairs, MHz/V of their gate level: " + ", ".join(
        f"{p} {info[f'k_{p}_hz_v'] / 1e6:+.1f}" for p in SUBPAIRS))
    print(f"  K_i from gi1-3 {info['ki_sub_hz_v'] / 1e6:.1f} MHz/V (plan 370), K_p from gp1-3 "
          f"{info['kp_sub_hz_v'] / 1e6:.1f} MHz/V (plan 200)")
    print(f"  ISF rms {info['isf_rms']:.3e} rad/C, DC {info['isf_dc']:.3e} rad/C (fit residual "
          f"{info['isf_fit_resid']:.2e})")
    print("  free-running L(1 MHz), dBc/Hz:")
    for name in OSC_SOURCES:
        print(f"    {name:10s} {LABELS[name]:52s} {info[f'l1m_{name}_dbc_hz']:7.1f}")
    print(f"    {'all':10s} {'the oscillator (the five above)':52s} {info['l1m_dbc_hz']:7.1f}")
    print(f"  bias chain at 1 MHz: tail path and gate path correlated {info['rho_bias_1m']:+.3f}; the tail's current "
          f"noise {info['i_tail_1m_a'] * 1e9:.3f} nA/sqrt(Hz) (tail and bias chain)")
    for name, sh in bias_parts(info["bias_share_1m"]).items():
        print(f"    {name:52s} {sh:6.1%}")
    print("  CPU of the oscillator's runs: " + ", ".join(f"{k} {v:.1f} s" for k, v in info["cpu_s"].items()))
    print(f"through the plan's loop (I_p 280 uA, R_p 8 kOhm, C_p 1.3 pF, K_p 200 MHz/V, I_i 20 uA, C_i 15 pF, "
          f"K_i {plan.ki_hz_v / 1e6:.0f} MHz/V from the sub-pairs, N 32); rms jitter 10 kHz - 62.5 MHz at 4 GHz")
    total = np.zeros_like(F_SRC)
    for s in srcs:
        out = loop.shape(plan, s.where, s.f_hz, s.s_rad2_hz)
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
