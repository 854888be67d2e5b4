"""model.loop: the sampled loop against a type-II loop's textbook answer, its closed form against the sums it
stands for, its step response against the stepper's at the design bandwidth, each pump's path, the plan's figures."""
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, params, stepper  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt_plan.json"


def plan():
    return params.load(CASE)


def measured_like():
    """The plan with the gains of a measured corner: charge gains above the DC currents, a lag doublet on K_p."""
    return replace(plan(), i_p=353e-6, i_i=27.6e-6, r_p=6.85e3, c_p=1.50e-12, c_i=16.4e-12, kp_hz_v=214.5e6,
                   ki_hz_v=500e6, doublet_fz_hz=9.8e6, doublet_fp_hz=8.8e6, t_pfd_skew_s=19.4e-12)


def second_order(zeta, fn, f_ref=1e15):
    """Params whose loop is H = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2): C_p tiny, sampling nil."""
    p = plan()
    wn = 2 * math.pi * fn
    a, b = 2 * zeta * wn, wn ** 2          # L = (a + b/s)/s
    i_p = a * p.n_div / (p.r_p * p.kp_hz_v)
    i_i = b * p.n_div * p.c_i / p.ki_hz_v
    return replace(p, i_p=i_p, i_i=i_i, c_p=1e-22, f_ref=f_ref)


def textbook_bw(zeta, fn):
    x = 1 + 2 * zeta ** 2
    return fn * math.sqrt(x + math.sqrt(x * x + 1))


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0, 2.0])
def test_type2_bandwidth(zeta):
    p = second_order(zeta, 1e6)
    assert loop.bw_hz(p) == pytest.approx(textbook_bw(zeta, 1e6), rel=2e-3)


def test_type2_peaking_and_factor_two():
    p = second_order(0.707, 1e6)
    f = np.logspace(3, 8, 20000)
    s = 2j * math.pi * f
    wn = 2 * math.pi * 1e6
    h = (2 * 0.707 * wn * s + wn ** 2) / (s ** 2 + 2 * 0.707 * wn * s + wn ** 2)
    assert loop.peaking_db(p) == pytest.approx(20 * math.log10(np.max(np.abs(h))), abs=0.01)
    # a factor of 2 on the proportional current moves the bandwidth well beyond the tolerance
    assert loop.bw_hz(replace(p, i_p=2 * p.i_p)) > 1.3 * loop.bw_hz(p)


@pytest.mark.parametrize("case", [plan, measured_like])
@pytest.mark.parametrize("path", ["prop", "int", "both"])
def test_closed_form_is_the_sum_of_the_impulse_response(case, path):
    """L(z) = T sum_{n>=1} l(nT) z^-n, summed where it converges (|z| = 1.02), against the closed form."""
    p = case()
    T = 1 / p.f_ref
    n = np.arange(1, 4000)
    ln = loop.impulse(p, n * T, path)
    for theta in (0.003, 0.05, 0.4, 2.0, math.pi):
        z = 1.02 * np.exp(1j * theta)
        direct = T * np.sum(ln * z ** (-n.astype(float)))
        assert loop.sampled(p, z, path) == pytest.approx(direct, rel=1e-9)
    assert loop.impulse(p, 0.0, path) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("case", [plan, measured_like])
def test_sampled_loop_is_the_continuous_loop_over_its_images(case):
    """On the unit circle L(z) = sum_m L_c(j 2 pi (f + m f_ref)): the images of the continuous loop, the sum's
    tail (1/m^2) cut at m = +-40000."""
    p = case()
    f = np.array([1e4, 3e5, 3e6, 2e7, 6e7])
    m = np.arange(-40000, 40001)
    images = np.array([np.sum(loop.continuous(p, fk + m * p.f_ref)) for fk in f])
    assert np.allclose(loop.open_loop(p, f), images, rtol=2e-5, atol=0)
    # the half-period hold that stood for the sampling before differs by much more near the bandwidth
    hold = loop.continuous(p, f) * np.exp(-1j * math.pi * f / p.f_ref)
    assert abs(hold[2] / images[2] - 1) > 0.03


@pytest.mark.parametrize("case, err0", [(plan, 230e-12), (plan, -150e-12), (measured_like, 230e-12),
                                        (measured_like, -150e-12)])
def test_step_response_holds_to_the_stepper_at_the_design_bandwidth(case, err0):
    """The sampled loop's step response (model.loop) and the stepper's (model.stepper, the pumps' pulses as they
    act, linear pump) within 0.2 % of the step over 40 cycles, at the bandwidth of the plan and of a measured
    corner (2.9 and 3.5 MHz); 5 % more proportional gain in the sampled loop is seen."""
    p = case()
    assert 2.5e6 < loop.bw_hz(p) < 4e6
    s = stepper.step_response(p, err0, 40)
    m = loop.step_error(p, err0, 40)
    assert s[0] == pytest.approx(err0, abs=1e-16) and m[0] == pytest.approx(err0, abs=1e-16)
    assert np.max(np.abs(s - m)) < 0.002 * abs(err0)
    off = loop.step_error(replace(p, i_p=1.05 * p.i_p), err0, 40)
    assert np.max(np.abs(s - off)) > 0.005 * abs(err0)


def test_step_error_recursion_by_hand():
    """e_1 = e_0 (1 - T l(T)), e_2 = e_0 - T l(2T) e_0 - T l(T) e_1 at the pumps (no skew), the skew added back."""
    p = replace(plan(), t_pfd_skew_s=10e-12)
    T = 1 / p.f_ref
    e = loop.step_error(p, 110e-12, 3)
    e0 = 100e-12
    lt, l2t = T * loop.impulse(p, T), T * loop.impulse(p, 2 * T)
    e1 = e0 * (1 - lt)
    e2 = e0 - l2t * e0 - lt * e1
    assert e == pytest.approx(np.array([e0, e1, e2]) + 10e-12, rel=1e-12)


def test_paths_add_up_to_the_loop():
    p = measured_like()
    f = np.logspace(3, math.log10(62e6), 50)
    assert np.allclose(loop.path_gain(p, f, "prop") + loop.path_gain(p, f, "int"), loop.closed_loop(p, f),
                       rtol=1e-12, atol=1e-15)
    # well inside the loop the integral path carries it; well outside, the proportional one
    assert abs(loop.path_gain(p, [1e3], "int")[0]) > 0.99
    assert abs(loop.path_gain(p, [50e6], "prop")[0]) > 5 * abs(loop.path_gain(p, [50e6], "int")[0])


def test_plan_figures():
    """The plan's loop (architecture, section 1) gave 3.0 MHz and 0.5 dB with the half-period hold that stood for
    the sampling; the sampled loop gives 2.85 MHz and 0.51 dB, 76.8 degrees."""
    p = plan()
    f = loop.F_GRID
    lh = loop.continuous(p, f) * np.exp(-1j * math.pi * f / p.f_ref)
    h = np.abs(lh / (1 + lh))
    k = int(np.argmax(h)) + int(np.nonzero(h[int(np.argmax(h)):] < 2 ** -0.5)[0][0])
    assert f[k] / 1e6 == pytest.approx(3.0, abs=0.1)
    assert 20 * math.log10(np.max(h)) == pytest.approx(0.5, abs=0.1)
    assert loop.bw_hz(p) / 1e6 == pytest.approx(2.853, abs=0.005)
    assert loop.peaking_db(p) == pytest.approx(0.511, abs=0.005)
    assert loop.unity_gain_hz(p) / 1e6 == pytest.approx(2.24, abs=0.05)
    assert loop.phase_margin_deg(p) == pytest.approx(76.8, abs=0.2)


def test_integral_path_sampling_costs_no_phase():
    """B T^2 z/(z - 1)^2 = -B T^2/(4 sin^2(pi f T)): real and negative at every f, where the hold lags it by
    pi f T."""
    p = replace(plan(), i_p=1e-12)
    f = np.array([1e5, 1e6, 1e7, 5e7])
    L = loop.open_loop(p, f, "int")
    B = p.i_i * p.ki_hz_v / (p.c_i * p.n_div)
    T = 1 / p.f_ref
    assert np.allclose(L, -B * T ** 2 / (4 * np.sin(math.pi * f * T) ** 2), rtol=1e-9, atol=0)


def test_doublet():
    p = replace(plan(), doublet_fz_hz=4e6, doublet_fp_hz=2e6)
    d = loop.doublet(p, [1.0, 1e12])
    assert abs(d[0]) == pytest.approx(1.0, abs=1e-6)
    assert abs(d[1]) == pytest.approx(0.5, rel=1e-3)
    # a lag doublet below f_c costs bandwidth
    assert loop.bw_hz(p) < loop.bw_hz(plan())
    # the doublet's pole on the RC node's: the formulas' limit
    c = 1 / (p.r_p * p.c_p)
    q = replace(p, doublet_fp_hz=c / (2 * math.pi), doublet_fz_hz=1.1 * c / (2 * math.pi))
    near = replace(q, doublet_fp_hz=q.doublet_fp_hz * 1.001, doublet_fz_hz=q.doublet_fz_hz * 1.001)
    assert loop.bw_hz(q) == pytest.approx(loop.bw_hz(near), rel=1e-3)


def test_shape():
    p = plan()
    f = np.array([1e3, 6e7])
    s = np.array([1.0, 1.0])
    assert loop.shape(p, "input", f, s)[0] == pytest.approx(p.n_div ** 2, rel=1e-3)
    assert loop.shape(p, "int", f, s)[0] == pytest.approx(p.n_div ** 2, rel=1e-3)
    assert loop.shape(p, "prop", f, s)[0] < 1e-3 * p.n_div ** 2
    v = loop.shape(p, "vco", f, s)
    assert v[0] < 1e-4 and v[1] == pytest.approx(1.0, abs=0.05)
    assert list(loop.shape(p, "output", f, s)) == [1.0, 1.0]
    with pytest.raises(ValueError):
        loop.shape(p, "pfd", f, s)
    with pytest.raises(ValueError):
        loop.shape(p, "vco", f, s[:1])
    with pytest.raises(ValueError):
        loop.open_loop(p, f, "sum")


def test_shape_wide_is_shape_in_band_and_the_continuous_loop_above():
    p = measured_like()
    f = np.logspace(3, 9, 61)
    s = np.ones_like(f)
    lo = f <= p.f_ref / 2
    for where in loop.PLACES:
        w = loop.shape_wide(p, where, f, s)
        assert np.allclose(w[lo], loop.shape(p, where, f[lo], s[lo]), rtol=1e-12)
    # above f_ref/2, by hand from the continuous loop: L_c = (A/(s(1 + s tau)) + B/s^2) D(s)
    fh = np.array([100e6, 1e9])
    sh = 2j * math.pi * fh
    A = p.i_p * p.r_p * p.kp_hz_v / p.n_div
    B = p.i_i * p.ki_hz_v / (p.c_i * p.n_div)
    d = (1 + sh / (2 * math.pi * p.doublet_fz_hz)) / (1 + sh / (2 * math.pi * p.doublet_fp_hz))
    lp = A / (sh * (1 + sh * p.r_p * p.c_p)) * d
    li = B / sh ** 2 * d
    lc = lp + li
    one = np.ones(2)
    assert loop.shape_wide(p, "vco", fh, one) == pytest.approx(np.abs(1 / (1 + lc)) ** 2, rel=1e-9)
    assert loop.shape_wide(p, "input", fh, one) == pytest.approx(np.abs(p.n_div * lc / (1 + lc)) ** 2, rel=1e-9)
    assert loop.shape_wide(p, "prop", fh, one) == pytest.approx(np.abs(p.n_div * lp / (1 + lc)) ** 2, rel=1e-9)
    assert loop.shape_wide(p, "int", fh, one) == pytest.approx(np.abs(p.n_div * li / (1 + lc)) ** 2, rel=1e-9)
    assert list(loop.shape_wide(p, "output", fh, one)) == [1.0, 1.0]
    # far above the bandwidth the oscillator passes, while the sampled H(z) would bring it back at f_ref
    assert loop.shape_wide(p, "vco", np.array([125e6, 250e6]), one)[0] == pytest.approx(1.0, abs=0.02)
    assert loop.shape(p, "vco", np.array([124.9e6, 125e6]), one)[1] < 1e-3
    with pytest.raises(ValueError):
        loop.shape_wide(p, "pfd", fh, one)
