"""The loop's sampled transfer functions at one corner: the pumps' charge deposited once a reference period.

With i the pumps' charge per second of phase offset (the detector gives i/2pi A per rad), K in Hz/V taken as
2 pi K rad/s/V, the divider 1/N and T = 1/f_ref, the continuous loop of each path is

    L_p(s) = A / (s (1 + s tau)) D(s),   A = i_p R_p K_p / N,   tau = R_p C_p = 1/c
    L_i(s) = B / s^2 D(s),               B = i_i K_i / (C_i N)
    D(s)   = (1 + s/w_z) / (1 + s/w_p) = a + (1 - a) w/(s + w),   a = f_p/f_z,  w = w_p   (D = 1: no doublet)

with l(t) = l_p(t) + l_i(t) its impulse response:

    l_p(t) = A [a (1 - e^-ct) + (1 - a)((1 - e^-wt) - w/(w - c) (e^-ct - e^-wt))]
    l_i(t) = B [a t + (1 - a)(t - (1 - e^-wt)/w)]

The pumps act once a period: the error e_k at the k-th reference edge deposits the charge i e_k as one impulse
at that edge, which advances fb at the n-th edge by e_k T l((n - k) T).  The error at the edges after a step
(model.stepper follows the same loop pulse by pulse) is

    e_n = e_step - T sum_{k<n} l((n - k) T) e_k                                        (step_error)

and in z the open loop is the impulse-invariant transform of l (l(0) = 0, as C_p > 0), read on z = exp(j 2 pi f T):

    L(z) = T sum_{n>=1} l(nT) z^-n = L_p(z) + L_i(z),   H = L/(1 + L),   E/Theta = 1/(1 + L)
    L_p(z) = T A [a (U - X(c)) + (1 - a)(U - X(w) - w/(w - c) (X(c) - X(w)))]
    L_i(z) = T B [a R + (1 - a)(R - (U - X(w))/w)]
    U = z/(z - 1),  R = T z/(z - 1)^2,  X(k) = z/(z - exp(-k T))

which is also the continuous loop summed over its images, sum_m L_c(j 2 pi (f + m f_ref)).

i_p, i_i are the pumps' gains near zero offset, where the locked loop works (the stepper follows the whole
measured charge curve q(e) for large errors); the PFD's path skew t_pfd_skew_s is a constant phase shift and
leaves these transfer functions as they are.

bw_hz is the -3 dB frequency of |H| (the first crossing of 1/sqrt 2 above the peak), peaking_db the largest
|H| in dB.  Output phase noise, by where a source enters (shape()):

    S_out = |N H|^2 S_input + |N L_p/(1 + L)|^2 S_prop + |N L_i/(1 + L)|^2 S_int + |1 - H|^2 S_vco + S_output

up to f_ref/2; the wideband figures (to 1 GHz) go on above it through the continuous loop (shape_wide()).

S_prop, S_int: a pump's current noise referred to the PFD input by its own K_det = I/2pi (model.noise); it moves
fb through its own path alone.
"""
import math

import numpy as np

F_GRID = np.logspace(3, math.log10(62.4e6), 4000)   # 1 kHz up to just under f_ref/2
PLACES = ("input", "prop", "int", "vco", "output")


def _terms(p):
    """(A, B, a, c, w) of the docstring: path gains (1/s, 1/s^2), doublet share a, RC and doublet poles (rad/s)."""
    A = p.i_p * p.r_p * p.kp_hz_v / p.n_div
    B = p.i_i * p.ki_hz_v / (p.c_i * p.n_div)
    c = 1.0 / (p.r_p * p.c_p)
    if p.doublet_fz_hz == 0 and p.doublet_fp_hz == 0:
        return A, B, 1.0, c, math.inf
    w = 2 * math.pi * p.doublet_fp_hz
    if abs(w - c) < 1e-9 * c:
        w = c * (1 + 1e-6)          # w = c is the formulas' limit: taken a part in a million apart
    return A, B, p.doublet_fp_hz / p.doublet_fz_hz, c, w


def _pick(path, lp, li):
    if path == "prop":
        return lp
    if path == "int":
        return li
    if path == "both":
        return lp + li
    raise ValueError(f"a path is 'prop', 'int' or 'both', not {path!r}")


def continuous(p, f_hz, path="both"):
    """L_c(j 2 pi f) of a path ('prop', 'int' or 'both') before sampling: complex array."""
    f = np.asarray(f_hz, dtype=float)
    s = 2j * math.pi * f
    A, B, _, c, _ = _terms(p)
    return _pick(path, A / (s * (1 + s / c)), B / s ** 2) * doublet(p, f)


def impulse(p, t_s, path="both"):
    """l(t) of a path: fb's advance (s) t after the charge of a unit error (s), per second of T; l(0) = 0."""
    t = np.asarray(t_s, dtype=float)
    A, B, a, c, w = _terms(p)
    ec = np.exp(-c * t)
    if math.isinf(w):
        return _pick(path, A * (1 - ec), B * t)
    ew = np.exp(-w * t)
    lp = A * (a * (1 - ec) + (1 - a) * ((1 - ew) - w / (w - c) * (ec - ew)))
    li = B * (a * t + (1 - a) * (t - (1 - ew) / w))
    return _pick(path, lp, li)


def sampled(p, z, path="both"):
    """L(z) of a path, T sum_{n>=1} l(nT) z^-n in closed form (docstring), at complex z."""
    z = np.asarray(z, dtype=complex)
    return _sampled(p, z, z - 1, path)


def _sampled(p, z, zm1, path):
    """sampled() with z - 1 given apart (exact near z = 1, where the loop's gain is large)."""
    T = 1.0 / p.f_ref
    A, B, a, c, w = _terms(p)
    U = z / zm1
    R = T * z / zm1 ** 2

    def X(k):
        return z / (zm1 - math.expm1(-k * T))

    if math.isinf(w):
        return _pick(path, T * A * (U - X(c)), T * B * R)
    lp = T * A * (a * (U - X(c)) + (1 - a) * (U - X(w) - w / (w - c) * (X(c) - X(w))))
    li = T * B * (a * R + (1 - a) * (R - (U - X(w)) / w))
    return _pick(path, lp, li)


def open_loop(p, f_hz, path="both"):
    """L(z) at z = exp(j 2 pi f T), frequencies f (Hz): complex array (one path's with path)."""
    x = 2j * math.pi * np.asarray(f_hz, dtype=float) / p.f_ref
    return _sampled(p, np.exp(x), np.expm1(x), path)


def doublet(p, f_hz):
    """D(j 2 pi f) of the varactor coupling: (1 + s/w_z)/(1 + s/w_p), 1 when fz = fp = 0."""
    f = np.asarray(f_hz, dtype=float)
    if p.doublet_fz_hz == 0 and p.doublet_fp_hz == 0:
        return np.ones_like(f, dtype=complex)
    s = 2j * math.pi * f
    return (1 + s / (2 * math.pi * p.doublet_fz_hz)) / (1 + s / (2 * math.pi * p.doublet_fp_hz))


def closed_loop(p, f_hz):
    """H = L/(1 + L) at f (Hz)."""
    L = open_loop(p, f_hz)
    return L / (1 + L)


def path_gain(p, f_hz, path):
    """L_path/(1 + L) at f (Hz): one pump's share of the closed loop ('prop' and 'int' add up to H)."""
    return open_loop(p, f_hz, path) / (1 + open_loop(p, f_hz))


def step_error(p, err0_s, cycles):
    """Error (s) read at the PFD's inputs at each of `cycles` reference edges after a phase step, the first
    being err0_s: e_n = e_step - T sum_{k<n} l((n - k) T) e_k at the pumps, whose edges see the error less
    t_pfd_skew_s (linear pumps of gain i_p, i_i)."""
    if cycles < 1:
        raise ValueError("cycles must be 1 or more")
    T = 1.0 / p.f_ref
    g = T * impulse(p, T * np.arange(cycles))
    e = np.zeros(cycles)
    e[0] = err0_s - p.t_pfd_skew_s
    for n in range(1, cycles):
        e[n] = e[0] - float(np.dot(g[n:0:-1], e[:n]))
    return e + p.t_pfd_skew_s


def peaking_db(p, f_hz=F_GRID):
    """Largest |H| in dB over the grid (0 when |H| never exceeds 1)."""
    h = np.abs(closed_loop(p, f_hz))
    return max(0.0, 20 * math.log10(float(np.max(h))))


def bw_hz(p, f_hz=F_GRID):
    """-3 dB frequency of the closed loop: where |H| falls through 1/sqrt(2) above its peak (interpolated in
    log f).  ValueError when it does not fall below it on the grid."""
    f = np.asarray(f_hz, dtype=float)
    h = np.abs(closed_loop(p, f))
    k0 = int(np.argmax(h))
    lim = 1 / math.sqrt(2)
    below = np.nonzero(h[k0:] < lim)[0]
    if below.size == 0:
        raise ValueError(f"|H| stays above -3 dB up to {f[-1]:.4g} Hz")
    k = k0 + int(below[0])
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = h[k - 1], h[k]
    return math.exp(x0 + (lim - y0) * (x1 - x0) / (y1 - y0))


def unity_gain_hz(p, f_hz=F_GRID):
    """Frequency where |L| falls through 1."""
    f = np.asarray(f_hz, dtype=float)
    m = np.abs(open_loop(p, f))
    k = int(np.nonzero(m < 1)[0][0])
    return math.exp(math.log(f[k - 1]) + (0 - math.log(m[k - 1])) * (math.log(f[k]) - math.log(f[k - 1]))
                    / (math.log(m[k]) - math.log(m[k - 1])))


def phase_margin_deg(p, f_hz=F_GRID):
    fc = unity_gain_hz(p, f_hz)
    return 180 + math.degrees(float(np.angle(open_loop(p, [fc])[0])))


def _power_gain(p, where, f, sampled_loop=True):
    """|transfer|^2 from where a source enters (PLACES) to the output at f (Hz): the sampled loop's L(z), or the
    continuous L_c with its images left out."""
    if where not in PLACES:
        raise ValueError(f"a source enters at one of {PLACES}, not {where!r}")
    if where == "output":
        return np.ones_like(f)
    L = open_loop(p, f) if sampled_loop else continuous(p, f)
    if where == "input":
        return np.abs(p.n_div * L / (1 + L)) ** 2
    if where in ("prop", "int"):
        Lpath = open_loop(p, f, where) if sampled_loop else continuous(p, f, where)
        return np.abs(p.n_div * Lpath / (1 + L)) ** 2
    return np.abs(1 / (1 + L)) ** 2     # 'vco': 1 - H


def _checked(f_hz, s_rad2_hz):
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(s_rad2_hz, dtype=float)
    if f.shape != s.shape or f.ndim != 1 or f.size < 2:
        raise ValueError("a source's f_hz and s_rad2_hz are one-dimensional and of one length")
    return f, s


def shape(p, where, f_hz, s_rad2_hz):
    """A source's phase PSD at the output (rad^2/Hz at f_out) by where it enters (PLACES): 'input' through
    |N H|^2, 'prop' and 'int' (a pump's noise referred by its own K_det) through |N L_path/(1 + L)|^2, 'vco'
    through |1 - H|^2, 'output' unshaped."""
    f, s = _checked(f_hz, s_rad2_hz)
    return _power_gain(p, where, f) * s


def shape_wide(p, where, f_hz, s_rad2_hz):
    """shape() up to f_ref/2, and above it the same transfers through the continuous loop L_c, its images left
    out.  The sampled H(z) repeats every f_ref and says nothing of the output between the reference's edges;
    far above the loop's bandwidth |L_c| is small, so the oscillator and the output sources pass and the rest
    fall away (an estimate for the wideband figures; at f_ref/2 the two forms differ by the images)."""
    f, s = _checked(f_hz, s_rad2_hz)
    lo = f <= p.f_ref / 2
    g = np.empty_like(s)
    g[lo] = _power_gain(p, where, f[lo])
    g[~lo] = _power_gain(p, where, f[~lo], sampled_loop=False)
    return g * s
