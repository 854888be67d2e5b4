"""Noise sources of the loop and the arithmetic that refers them: every figure made here is an estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so each source is built from
simulated sensitivities and the device noise of .noise at bias points (benches/noise.py), and given here as a
single-sided phase PSD S_phi(f) in rad^2/Hz (S_phi = 2 * 10^(L(f)/10)) at one of five places (model.loop.shape):

  "input"   phase at the PFD input (reference, the PFD's edges); it reaches the output through N H
  "prop"    the proportional pump's current noise referred to the PFD input; through N L_p / (1 + L)
  "int"     the integral pump's, likewise; through N L_i / (1 + L)
  "vco"     free-running phase of the oscillator at the output; it reaches it through 1 - H
  "output"  additive phase at the output, unshaped

A pump's current noise is referred to the PFD input through its own detector gain K_det = I / (2 pi) (A/rad),
weighted by the share of the reference period in which the pump is on (the charge-pump noise method: the pump's
on-state noise density, time-averaged over a period as it pulses in lock):

  S_phi,in(f) = a * S_i(f) / K_det^2,   K_det = I / (2 pi),   0 < a <= 1,

and reaches the output through its own path alone: the current i_n it adds to its path moves fb as
L_path i_n / K_det would, so the output sees N L_path / (1 + L) times S_phi,in, not N H.

Integrated jitter of an output phase PSD over [f_lo, f_hi]:  sigma_t = sqrt(int S_phi df) / (2 pi f_out).
The integral is exact for a PSD that is a power law between its points (the usual 1/f^k pieces).
"""
from dataclasses import dataclass
import math

import numpy as np

from .loop import PLACES   # where a source enters the loop: model.loop.shape()

BAND_LO_HZ = 10e3
BAND_HI_HZ = 62.5e6
WIDE_HI_HZ = 1e9          # the wideband figure at the output: 10 kHz - 1 GHz
FLOOR_HZ = 100e6          # the output's far-out floor is read here
F_OUT_HZ = 4.0e9


class NoiseError(ValueError):
    """A noise figure that cannot be made from its input."""


def _finite_array(x, what):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{what}: not a number or an array of numbers") from None
    if a.size == 0:
        raise NoiseError(f"{what}: empty")
    if not np.all(np.isfinite(a)):
        raise NoiseError(f"{what}: non-finite value")
    return a


def _finite_number(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)):
        raise NoiseError(f"{what}: not a number ({x!r})")
    x = float(x)
    if not math.isfinite(x):
        raise NoiseError(f"{what}: not finite")
    return x


@dataclass
class Source:
    """One noise source of the loop: a single-sided phase PSD (rad^2/Hz) at one place of the loop (PLACES)."""
    name: str
    where: str
    f_hz: np.ndarray
    s_rad2_hz: np.ndarray

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise NoiseError("a source needs a name")
        if self.where not in PLACES:
            raise NoiseError(f"source {self.name}: where must be one of {PLACES}, not {self.where!r}")
        f = _finite_array(self.f_hz, f"source {self.name}: f_hz")
        s = _finite_array(self.s_rad2_hz, f"source {self.name}: s_rad2_hz")
        if f.ndim != 1 or s.shape != f.shape:
            raise NoiseError(f"source {self.name}: f_hz and s_rad2_hz must be equal one-dimensional arrays")
        if f.size < 2:
            raise NoiseError(f"source {self.name}: fewer than two frequencies")
        if f[0] <= 0 or np.any(np.diff(f) <= 0):
            raise NoiseError(f"source {self.name}: frequencies must be positive and ascending")
        if np.any(s < 0):
            raise NoiseError(f"source {self.name}: negative density")
        if not np.any(s > 0):
            raise NoiseError(f"source {self.name}: zero at every frequency (a source that was not measured)")
        self.f_hz, self.s_rad2_hz = f, s

    def jitter_s(self, f_lo=BAND_LO_HZ, f_hi=BAND_HI_HZ, f_out=F_OUT_HZ):
        """rms jitter of this PSD taken as it stands (unshaped by the loop) over the band."""
        return integrate_jitter_s(self.f_hz, self.s_rad2_hz, f_lo, f_hi, f_out)


def refer_pump(s_i_a2_hz, i_pump_a, active_fraction):
    """Phase PSD at the PFD input (rad^2/Hz) of a pump's on-state current noise density S_i (A^2/Hz).

    i_pump_a is the pump's current as the loop sees it, signed so that UP raises the frequency: a pump whose
    measured gain is not positive is an error (a swapped UP/DN would turn the loop's feedback round).
    active_fraction is the share of the reference period in which the pump is on.
    """
    s = _finite_array(s_i_a2_hz, "pump current noise density")
    if np.any(s < 0):
        raise NoiseError("pump current noise density: negative value")
    i = _finite_number(i_pump_a, "pump current")
    if i <= 0:
        raise NoiseError(f"pump current {i:g} A: K_det = I/2pi must be positive (UP raises the frequency)")
    a = _finite_number(active_fraction, "active fraction")
    if not 0 < a <= 1:
        raise NoiseError(f"active fraction {a:g} is not in (0, 1]")
    kdet = i / (2 * math.pi)
    out = a * s / kdet ** 2
    return out if out.ndim else float(out)


def _powerlaw_integral(f1, f2, s1, s2):
    """Integral over [f1, f2] of the power law through (f1, s1) and (f2, s2); a zero end falls back to a line."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    r = f2 / f1
    k = math.log(s2 / s1) / math.log(r)
    if abs(k + 1) < 1e-9:
        return s1 * f1 * math.log(r)
    return s1 * f1 * (r ** (k + 1) - 1) / (k + 1)


def _powerlaw_at(f, fa, fb, sa, sb):
    if sa <= 0 or sb <= 0:
        return sa + (sb - sa) * (f - fa) / (fb - fa)
    return sa * (sb / sa) ** (math.log(f / fa) / math.log(fb / fa))


def integrate_phase(f_hz, s_rad2_hz, f_lo=BAND_LO_HZ, f_hi=BAND_HI_HZ):
    """Integral of a single-sided phase PSD over [f_lo, f_hi] (rad^2), power law between points."""
    f = _finite_array(f_hz, "frequencies")
    s = _finite_array(s_rad2_hz, "phase PSD")
    if f.ndim != 1 or s.shape != f.shape or f.size < 2:
        raise NoiseError("frequencies and PSD must be equal one-dimensional arrays of two points or more")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must be positive and ascending")
    if np.any(s < 0):
        raise NoiseError("phase PSD: negative value")
    lo = _finite_number(f_lo, "f_lo")
    hi = _finite_number(f_hi, "f_hi")
    if not 0 < lo < hi:
        raise NoiseError(f"band {lo:g}-{hi:g} Hz is empty or not positive")
    if lo < f[0] * (1 - 1e-12) or hi > f[-1] * (1 + 1e-12):
        raise NoiseError(f"band {lo:g}-{hi:g} Hz lies outside the data ({f[0]:g}-{f[-1]:g} Hz)")
    lo, hi = max(lo, f[0]), min(hi, f[-1])
    # the band's ends as points on the power law of their segments, then every point inside
    k_lo = max(int(np.searchsorted(f, lo, side="right")) - 1, 0)
    k_hi = min(int(np.searchsorted(f, hi, side="left")), f.size - 1)
    pts_f = [lo]
    pts_s = [_powerlaw_at(lo, f[k_lo], f[min(k_lo + 1, f.size - 1)], s[k_lo], s[min(k_lo + 1, f.size - 1)])
             if f[k_lo] != lo else s[k_lo]]
    inner = (f > lo) & (f < hi)
    pts_f += list(f[inner])
    pts_s += list(s[inner])
    pts_f.append(hi)
    pts_s.append(_powerlaw_at(hi, f[k_hi - 1], f[k_hi], s[k_hi - 1], s[k_hi]) if f[k_hi] != hi else s[k_hi])
    return float(sum(_powerlaw_integral(pts_f[j], pts_f[j + 1], pts_s[j], pts_s[j + 1])
                     for j in range(len(pts_f) - 1)))


def integrate_jitter_s(f_hz, s_rad2_hz, f_lo=BAND_LO_HZ, f_hi=BAND_HI_HZ, f_out=F_OUT_HZ):
    """rms jitter (s) of an output phase PSD over [f_lo, f_hi]: sqrt(int S_phi df) / (2 pi f_out)."""
    fo = _finite_number(f_out, "f_out")
    if fo <= 0:
        raise NoiseError("f_out must be positive")
    return math.sqrt(integrate_phase(f_hz, s_rad2_hz, f_lo, f_hi)) / (2 * math.pi * fo)


def worst(cases, f_lo=BAND_LO_HZ, f_hi=BAND_HI_HZ):
    """The worst of several cases of one source (the pump at three phase offsets, say): the Source whose PSD
    integrates to the most over the band.  Cases must share one place of the loop; a tie keeps the first."""
    cases = list(cases)
    if not cases:
        raise NoiseError("worst: no cases")
    for c in cases:
        if not isinstance(c, Source):
            raise NoiseError(f"worst: {c!r} is not a Source")
    places = {c.where for c in cases}
    if len(places) != 1:
        raise NoiseError(f"worst: cases at different places of the loop ({sorted(places)}) do not compare")
    vals = [integrate_phase(c.f_hz, c.s_rad2_hz, f_lo, f_hi) for c in cases]
    return cases[int(np.argmax(vals))]
