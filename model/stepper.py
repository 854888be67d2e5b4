"""The loop stepped one reference period at a time: the z-domain model with exact discretisation between edges.

State between events (constant pump currents I_P into the RC node, I_I into C_i):

    u  = vp - vpref         du/dt  = -u/(R_p C_p) + I_P/C_p          the RC node relaxes with R_p C_p
    vi                      dvi/dt = I_I/C_i                          clamped to [vi_min, vi_max]; pre holds vi_preset
    c  = f(band, vi) + K_p u                                          control frequency (band table, linear in vi
                                                                      within a table segment)
    g                       dg/dt  = w_p (c - g)                      doublet: f = a c + (1 - a) g, a = f_p/f_z, so
                                                                      f/c = (1 + s/w_z)/(1 + s/w_p)
    b                       db/dt  = -b/tau_b                         band-switch settling, tau_b = band_settle_s/4
    phi                     dphi/dt = a c + (1 - a) g + b             oscillator phase in cycles

is linear with constant coefficients between events, so x(t) = expm(A t) x(0) exactly (an augmented matrix
carries the constant inputs).  Events are the reference edge at the start of each period, fb edges (phi
reaching the divider's next count), the end of the PFD's reset pulse, a rail or a table breakpoint reached,
and the oscillator's start.  The PFD is tri-state: the reference sets UP, fb sets DN, both set start a reset
of t_pfd_reset_s that clears them (edges in it are lost).  With the linear pump (empty charge table) UP drives
+i_p and +i_i, DN -i_p and -i_i, no net charge flows in the reset, and the charge of a cycle is i times the phase
error, deposited as the pumps act (a pulse of width e from the edge that comes first): for e << T and the linear
pump this is the loop of model.loop, whose charge is an impulse at the reference edge (step_error() there; the
two agree within 0.2 % of a 230 ps step at the design bandwidth, tests/test_model_loop.py).  With the pumps'
measured charge per cycle q(e) (params q_offset_s, q_p_c, q_i_c) the model follows that curve at every error:

    q(e) = q0 + integral_0^|e| i_on(tau) dtau  (UP, e > 0),   q0 - integral_0^|e| i_on(tau) dtau  (DN, e < 0)

q0 = q(0), the charge left at zero offset (interpolated between the table's nearest offsets of each sign),
flows as q0/t_pfd_reset_s while both are on; a pulse's current tau after its start, i_on(tau) = |dq/de| at
e = +-tau, is piecewise constant between the table's offsets (the last segment's slope beyond them).  Near zero it
is i_p, i_i (the small-signal gain that loop.py uses); further out it falls towards the pumps' DC currents.  The
pulse's age breakpoints are events like the others.  The PFD's ref and fb paths differ by t_pfd_skew_s in the
loop (the reference's slow edge, the divider's fast one): the edges here are the ones the pumps act on, and the
error a cycle reports is the one read at the PFD's inputs, e_in = e + t_pfd_skew_s; a constant skew is a constant
phase shift, so it moves where on q(e) the loop works, not the loop's dynamics.  The monitor compares e itself
(its window is measured on the outputs' pulses).

Controls of a cycle apply from just after the reference edge that starts the period (the logic's outputs
change on that edge): that edge meets the previous cycle's pfd_rst.  ref_on describes that edge itself.
Before the first cycle the logic is in reset: pd, pre and pfd_rst high, div_rstb low.  A pd fall starts
the oscillator bias_start_s + osc_start_s + phase0_s later (pd powers the bias down too); it starts at phase 0.
div_rstb low stops fb; on its release the first fb edge is on the 2nd rising edge of the 500 MHz divider
clock (phi a multiple of 8) after the release, then every n_div cycles.
"""
import bisect
import copy
import math
from dataclasses import dataclass, field, replace

import numpy as np

from .params import Params

DIV_PRE = 8            # oscillator cycles per period of the divider's 500 MHz clock (div_cml and two TSPC)
BAND_TAU_SHARE = 4.0   # band_settle_s is four time constants of the band switch's settling (2 % left)


@dataclass
class Controls:
    band: int
    pd: bool
    pre: bool
    pfd_rst: bool
    div_rstb: bool
    ref_on: bool = True


@dataclass
class CycleOut:
    fb_edges: list = field(default_factory=list)
    pe_flag: bool = False
    phase_err_s: float = math.nan
    f_vco_hz: float = 0.0
    vi: float = 0.0
    vp: float = 0.0


def expm(m):
    """exp(m) of a small matrix by scaling and squaring of its Taylor series (order 14 at norm 1/4 or less: error
    below 1e-20 of the norm).  Plain numpy products: scipy's expm is slow where BLAS threads compete."""
    m = np.asarray(m, dtype=float)
    norm = float(np.max(np.sum(np.abs(m), axis=0))) if m.size else 0.0
    sq = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    x = m / (2.0 ** sq)
    e = np.eye(m.shape[0])
    term = np.eye(m.shape[0])
    for k in range(1, 15):
        term = term @ x / k
        e = e + term
    for _ in range(sq):
        e = e @ e
    return e


RESET = Controls(band=0, pd=True, pre=True, pfd_rst=True, div_rstb=False)

# state vector indices
U, VI, G, B, PHI, ONE = range(6)


class Stepper:
    def __init__(self, params: Params, phase0_s=0.0):
        p = params
        self.p = p
        self.phase0_s = float(phase0_s)
        self.t = 0.0
        self.T = 1.0 / p.f_ref
        self.n = int(round(p.n_div))
        self.tau_p = p.r_p * p.c_p
        # a zero settling time is a jump within 1 fs; an unknown one (nan) is usable only without band switches
        self.tau_b = max(p.band_settle_s / BAND_TAU_SHARE, 1e-15) if p.band_settle_s == p.band_settle_s else math.inf
        if p.doublet_fz_hz > 0:
            self.a, self.wp = p.doublet_fp_hz / p.doublet_fz_hz, 2 * math.pi * p.doublet_fp_hz
        else:
            self.a, self.wp = 1.0, 0.0
        self.x = np.zeros(6)
        self.x[U] = 0.0
        self.x[VI] = p.vi_preset
        self.x[ONE] = 1.0
        self.band = None
        self.prev = RESET
        self.osc_at = math.inf          # oscillator start time (s); inf while pd is high
        self.osc_on = False
        self.next_fb = math.inf         # phi of the next fb edge; inf while the divider is held
        self.up = self.dn = False
        self.t_up = self.t_dn = math.nan
        self.reset_end = math.nan       # end of the PFD's reset pulse, nan when none
        self.q0_p, self.q0_i, self.pulse = pump_profile(p)
        self._settle_doublet()

    # ---- frequency -------------------------------------------------------------------------------------------
    def _control(self, x):
        return self.p.band_freq(self.band or 0, x[VI]) + self.p.kp_hz_v * x[U]

    def _settle_doublet(self):
        self.x[G] = self._control(self.x)

    def freq(self):
        """Instantaneous oscillator frequency (Hz); 0 while it is not running."""
        if not self.osc_on:
            return 0.0
        return self.a * self._control(self.x) + (1 - self.a) * self.x[G] + self.x[B]

    # ---- exact advance between events ------------------------------------------------------------------------
    def _matrix(self, ip, ii, vi_held):
        p = self.p
        A = np.zeros((6, 6))
        # the table segment that vi moves into (a breakpoint belongs to the segment ahead)
        v = self.x[VI] + (0.0 if vi_held else math.copysign(1e-9, ii) if ii else 0.0)
        k = _seg(p.band_vi, v)
        xk, sk = p.band_vi[k], p.band_slope(self.band or 0, v)
        fk = p.band_freq(self.band or 0, xk)
        A[U, U] = -1.0 / self.tau_p
        A[U, ONE] = ip / p.c_p
        if not vi_held:
            A[VI, ONE] = ii / p.c_i
        # control c = fk + sk (vi - xk) + kp u, as a row
        c = np.zeros(6)
        c[VI], c[U], c[ONE] = sk, p.kp_hz_v, fk - sk * xk
        A[G] = self.wp * c
        A[G, G] -= self.wp
        A[B, B] = -1.0 / self.tau_b
        if self.osc_on:
            A[PHI] = self.a * c
            A[PHI, G] += 1 - self.a
            A[PHI, B] += 1.0
        return A, k

    def _limits(self, ip, ii, vi_held, k):
        """Time until u reaches a rail, vi a rail or a table breakpoint (inf when none), for constant currents."""
        p = self.p
        dt = math.inf
        u0, uinf = self.x[U], ip * self.p.r_p
        lo, hi = -p.vpref, p.vdd - p.vpref
        for rail in (lo, hi):
            if (uinf - rail) * (u0 - rail) < 0 and abs(u0 - rail) > 1e-12:
                r = (rail - uinf) / (u0 - uinf)
                if 0 < r < 1:
                    dt = min(dt, -self.tau_p * math.log(r))
        if not vi_held and ii != 0:
            rate = ii / p.c_i
            marks = [p.vi_min, p.vi_max] + list(p.band_vi[1:-1])
            for m in marks:
                d = (m - self.x[VI]) / rate
                if d > 1e-15:
                    dt = min(dt, d)
        return dt

    def _advance(self, dt, ip, ii, vi_held):
        """Advance by dt (s) with constant currents; stop early at an fb edge.  Returns the time advanced and
        whether it stopped on an fb edge."""
        done = 0.0
        while done < dt - 1e-18:
            # a rail already reached holds the current that pushes beyond it
            p = self.p
            ip_eff, ii_eff = ip, ii
            if (self.x[U] >= p.vdd - p.vpref - 1e-12 and ip > 0) or (self.x[U] <= -p.vpref + 1e-12 and ip < 0):
                ip_eff = self.x[U] / p.r_p      # the pump's current balances R_p: u holds
            held = vi_held or (self.x[VI] >= p.vi_max - 1e-12 and ii > 0) or (self.x[VI] <= p.vi_min + 1e-12 and ii < 0)
            A, k = self._matrix(ip_eff, ii_eff, held)
            step = min(dt - done, self._limits(ip_eff, ii_eff, held, k))
            step = max(step, 1e-16)
            E = expm(A * step)
            x1 = E @ self.x
            if self.osc_on and x1[PHI] >= self.next_fb:
                # the fb edge lies in this step: Newton on phi(t) = next_fb (phi rises monotonically), kept
                # inside the bracket
                lo_t, hi_t = 0.0, step
                th = step * (self.next_fb - self.x[PHI]) / max(x1[PHI] - self.x[PHI], 1e-30)
                for _ in range(50):
                    xt = expm(A * th) @ self.x
                    r = xt[PHI] - self.next_fb
                    if r >= 0:
                        hi_t = th
                    else:
                        lo_t = th
                    if abs(r) < 1e-9 or hi_t - lo_t < 1e-17:
                        hi_t = th
                        break
                    fr = (A @ xt)[PHI]
                    tn = th - r / fr if fr > 0 else math.nan
                    th = tn if lo_t < tn < hi_t else 0.5 * (lo_t + hi_t)
                self.x = expm(A * hi_t) @ self.x
                self.x[PHI] = max(self.x[PHI], self.next_fb)
                self._clip()
                return done + hi_t, True
            self.x = x1
            self._clip()
            done += step
        return dt, False

    def _clip(self):
        p = self.p
        self.x[U] = min(max(self.x[U], -p.vpref), p.vdd - p.vpref)
        self.x[VI] = min(max(self.x[VI], p.vi_min), p.vi_max)

    # ---- one reference period --------------------------------------------------------------------------------
    def cycle(self, ctl: Controls) -> CycleOut:
        p, T = self.p, self.T
        if not 0 <= int(ctl.band) <= 7:
            raise ValueError(f"band {ctl.band} is not a code 0..7")
        out = CycleOut()
        errs = []
        # the reference edge that starts the period, with the previous controls
        if ctl.ref_on:
            self._ref_edge(0.0, self.prev.pfd_rst, errs)
        # the logic's outputs for this period
        self._apply(ctl)
        tl = 0.0
        while tl < T:
            cands = [T]
            if not math.isnan(self.reset_end):
                cands.append(self.reset_end - self.t)
            if not self.osc_on and self.osc_at < math.inf:
                cands.append(self.osc_at - self.t)
            if self.up and self.dn:
                # the reset: the charge left at zero offset (none for the linear pump)
                ip = self.q0_p / p.t_pfd_reset_s if self.q0_p else 0.0
                ii = self.q0_i / p.t_pfd_reset_s if self.q0_i else 0.0
            elif self.up or self.dn:
                sign, t_on = (1, self.t_up) if self.up else (-1, self.t_dn)
                ip, ii, brk = self._pulse(self.t + tl - t_on, sign)
                if t_on + brk - self.t > tl + AGE_TOL:
                    cands.append(t_on + brk - self.t)
            else:
                ip = ii = 0.0
            t_next = max(min(cands), tl)
            adv, fb = self._advance(t_next - tl, ip, ii, ctl.pre)
            tl += adv
            if ctl.pre:
                self.x[VI] = p.vi_preset
            if fb:
                # the divider's edge: on to the next count
                self.next_fb += self.n
                if tl < T:
                    out.fb_edges.append(tl)
                self._fb_edge(tl, ctl.pfd_rst, errs)
                continue
            if not math.isnan(self.reset_end) and tl >= self.reset_end - self.t - 1e-18:
                self.up = self.dn = False
                self.reset_end = math.nan
            if not self.osc_on and tl >= self.osc_at - self.t - 1e-18:
                self._start_osc()
        self.t += T
        self.prev = ctl
        if errs:
            out.phase_err_s = errs[-1] + p.t_pfd_skew_s
            out.pe_flag = any(abs(e) > p.pe_threshold_s for e in errs)
        out.f_vco_hz = self.freq()
        out.vi = float(self.x[VI])
        out.vp = float(self.x[U] + p.vpref)
        return out

    def _pulse(self, age, sign):
        """(i_p, i_i, next breakpoint's age) of an UP (sign +1) or DN (-1) pulse `age` seconds after its start."""
        ages, sp, si = self.pulse[sign]
        k = bisect.bisect_right(ages, age + AGE_TOL) - 1
        nxt = ages[k + 1] if k + 1 < len(ages) else math.inf
        return sign * sp[k], sign * si[k], nxt

    def _apply(self, ctl):
        p = self.p
        band = int(ctl.band)
        if self.band is None:
            self.band = band
            self._settle_doublet()
        elif band != self.band:
            # the tank's frequency moves by the tables' difference, settling with tau_b; the doublet sees no step
            d = p.band_freq(band, self.x[VI]) - p.band_freq(self.band, self.x[VI])
            self.band = band
            self.x[G] += d
            self.x[B] -= d
        if ctl.pd:
            self.osc_on, self.osc_at = False, math.inf
            self.x[PHI] = 0.0
        elif self.osc_at == math.inf and not self.osc_on:
            self.osc_at = self.t + p.bias_start_s + p.osc_start_s + self.phase0_s
        if ctl.pre:
            self.x[VI] = p.vi_preset
        if ctl.pfd_rst:
            self.up = self.dn = False
            self.reset_end = math.nan
        if not ctl.div_rstb:
            self.next_fb = math.inf
        elif not self.prev.div_rstb or self.next_fb == math.inf:
            # released on this edge: the 2nd rising edge of the 500 MHz clock after the release
            self.next_fb = DIV_PRE * (math.floor(self.x[PHI] / DIV_PRE + 1e-12) + 2)

    def _start_osc(self):
        self.osc_on = True
        self.x[PHI] = 0.0
        self.x[B] = 0.0
        if self.next_fb < math.inf:
            self.next_fb = 2 * DIV_PRE

    def _ref_edge(self, tl, pfd_rst, errs):
        if pfd_rst or not math.isnan(self.reset_end) or self.up:
            return
        self.up, self.t_up = True, self.t + tl
        if self.dn:
            errs.append(self.t_dn - self.t_up)
            self.reset_end = self.t + tl + self.p.t_pfd_reset_s

    def _fb_edge(self, tl, pfd_rst, errs):
        if pfd_rst or not math.isnan(self.reset_end) or self.dn:
            return
        self.dn, self.t_dn = True, self.t + tl
        if self.up:
            errs.append(self.t_dn - self.t_up)
            self.reset_end = self.t + tl + self.p.t_pfd_reset_s


AGE_TOL = 1e-16   # a pulse's age within 0.1 fs of a breakpoint is past it


def pump_profile(p):
    """(q0_p, q0_i, {+1: UP, -1: DN: (ages, i_p segments, i_i segments)}) from the params' charge table: ages
    the pulse's breakpoints from 0 (s), each segment's current the table's charge slope over it (A, positive); the
    linear pump (empty table) is one segment at i_p, i_i and no charge at zero offset."""
    o = list(p.q_offset_s)
    if not o:
        return 0.0, 0.0, {1: ((0.0,), (p.i_p,), (p.i_i,)), -1: ((0.0,), (p.i_p,), (p.i_i,))}
    q0 = [float(np.interp(0.0, o, q)) for q in (p.q_p_c, p.q_i_c)]
    prof = {}
    for sign in (1, -1):
        pts = sorted((sign * e, k) for k, e in enumerate(o) if sign * e > 0)
        ages = [0.0] + [a for a, _ in pts]
        segs = []
        for q, qz in ((p.q_p_c, q0[0]), (p.q_i_c, q0[1])):
            qs = [qz] + [q[k] for _, k in pts]
            sl = [sign * (qs[j + 1] - qs[j]) / (ages[j + 1] - ages[j]) for j in range(len(ages) - 1)]
            segs.append(tuple(sl + [sl[-1]]))
        # the last age starts the last slope's extension; ages and slopes have one length
        prof[sign] = (tuple(ages), segs[0], segs[1])
    return q0[0], q0[1], prof


def _seg(x, v):
    k = 0
    while k < len(x) - 2 and v > x[k + 1]:
        k += 1
    return k


def lock_point(params, band=None, vi0=None):
    """Band and vi of the locked loop: the given ones, else the band whose 4.0 GHz (n_div f_ref) lies nearest
    vi_preset on its table."""
    f0 = params.n_div * params.f_ref
    if band is None:
        cands = [(abs(params.vi_for(b, f0) - params.vi_preset), b) for b in range(8)]
        band = min(cands)[1]
    if vi0 is None:
        vi0 = params.vi_for(band, f0)
    return int(band), float(vi0)


def linearised(params, band, vi0):
    """The params with band's table replaced by the line through (vi0, n_div f_ref) of slope ki_hz_v: the loop
    at its lock point, with the gains the loop sees there."""
    f0 = params.n_div * params.f_ref
    row = tuple(f0 + params.ki_hz_v * (v - vi0) for v in params.band_vi)
    bf = list(params.band_f)
    bf[band] = row
    return replace(params, band_f=tuple(bf))


def step_response(params, err0_s, cycles, band=None, vi0=None):
    """Phase error (s) at each of `cycles` reference edges of the closed loop, read at the PFD's inputs, the
    first being err0_s: the loop at the locked frequency (vp at vpref, vi at the lock point, the doublet settled),
    pfd_rst released just before the first compared edge, fb lagging by err0_s (leading when negative) at that
    edge; the pumps' edges lag by err0_s - t_pfd_skew_s.  A lagging fb comes while UP already runs the
    oscillator fast: step_start() places it where it then arrives err0_s after the reference edge (fb_lag())."""
    if cycles < 1:
        raise ValueError("cycles must be 1 or more")
    s, run = step_start(params, err0_s, band, vi0)
    out = []
    for _ in range(cycles):
        o = s.cycle(run)
        out.append(o.phase_err_s)
    return np.asarray(out, dtype=float)


FB_LAG_TOL = 1e-17      # s: the first compared error within 0.01 fs of the one asked for
FB_LAG_TRIALS = 30


def fb_lag(s, run, e):
    """The lag d (s at the locked frequency f0) of fb's phase behind the first reference edge at which fb, lagging
    by e > 0 at the pumps, arrives e after that edge.  UP runs from the edge and the oscillator runs fast until fb
    comes, so fb placed d = e behind arrives early: e/(1 + K_p i_p R_p/f0) when R_p C_p is short against e.  The
    arrival t(d) rises with d: secant steps on t(d) = e from d = e, each one cycle of a copy of the stepper."""
    def arrival(d):
        c = copy.deepcopy(s)
        c.x[PHI] = c.next_fb - d * c.freq()
        c.cycle(run)
        if math.isnan(c.t_dn):
            raise ValueError(f"no fb edge in the first cycle for a lag of {d * 1e12:.3f} ps")
        return c.t_dn - c.t_up

    d0, t0 = e, arrival(e)
    if abs(t0 - e) < FB_LAG_TOL:
        return d0
    d1 = e * e / t0
    for _ in range(FB_LAG_TRIALS):
        t1 = arrival(d1)
        if abs(t1 - e) < FB_LAG_TOL:
            return d1
        if t1 == t0:
            break
        d0, t0, d1 = d1, t1, d1 + (e - t1) * (d1 - d0) / (t1 - t0)
    raise ValueError(f"no lag of fb gives a first compared error of {e * 1e12:.3f} ps")


def step_start(params, err0_s, band=None, vi0=None):
    """(stepper, controls) of step_response() just before its first compared reference edge: fb leading
    (err0_s < t_pfd_skew_s) placed |e| before that edge with its DN pulse run up to it, lagging placed by fb_lag()."""
    band, vi0 = lock_point(params, band, vi0)
    lp = linearised(params, band, vi0)
    s = Stepper(lp)
    run = Controls(band=band, pd=False, pre=False, pfd_rst=False, div_rstb=True)
    s.band = band
    s.x[VI] = vi0
    s.x[U] = 0.0
    s.x[B] = 0.0
    s._settle_doublet()
    s.osc_on, s.osc_at = True, -math.inf
    s.prev = run
    f0 = s.freq()
    s.next_fb = float(s.n)
    err0_s = err0_s - lp.t_pfd_skew_s      # the pumps' edges
    if err0_s > 0:
        s.x[PHI] = s.next_fb - fb_lag(s, run, err0_s) * f0
    elif err0_s == 0:
        s.x[PHI] = s.next_fb
    else:
        # fb's edge comes |err0_s| before the first reference edge: DN pulses from there to it
        s.x[PHI] = s.next_fb
        s.next_fb += s.n
        s.dn, s.t_dn = True, err0_s
        age = 0.0
        while age < -err0_s - AGE_TOL:
            ip, ii, brk = s._pulse(age, -1)
            dt = min(brk, -err0_s) - age
            s._advance(dt, ip, ii, False)
            age += dt
    return s, run
