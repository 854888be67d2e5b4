"""model.stepper: the z-domain step response against the continuous loop at low bandwidth, the plan's tail, and
the controls (divider release, pd, pfd_rst, reference loss, band switch)."""
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import params, stepper  # noqa: E402
from model.stepper import Controls  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt_plan.json"
RUN = dict(pd=False, pre=False, pfd_rst=False, div_rstb=True)


def plan():
    return params.load(CASE)


def continuous_error(p, err0, t):
    """Phase error of the continuous loop after a phase step err0: E/Theta = 1/(1 + L), L = (A/(1 + s tau) + B/s)/s."""
    a = p.i_p * p.r_p * p.kp_hz_v / p.n_div
    b = p.i_i * p.ki_hz_v / (p.c_i * p.n_div)
    tau = p.r_p * p.c_p
    g = signal.lti([tau, 1, 0, 0], [tau, 1, a + b * tau, b])
    _, y = signal.step(g, T=t)
    return err0 * y


def test_step_response_matches_continuous_loop_at_low_bandwidth():
    p = plan()
    slow = replace(p, i_p=p.i_p / 40, i_i=p.i_i / 1600, c_p=p.c_p / 40)   # f_c about 56 kHz, zero f_c/12.8
    n = 3000
    e = stepper.step_response(slow, 200e-12, n)
    t = np.arange(n) / p.f_ref
    c = continuous_error(slow, 200e-12, t)
    assert np.max(np.abs(e - c)) < 0.02 * 200e-12
    # and a factor of 2 on the integral path would be seen
    e2 = stepper.step_response(replace(slow, i_i=2 * slow.i_i), 200e-12, n)
    assert np.max(np.abs(e2 - c)) > 0.05 * 200e-12


def test_plan_step_tail():
    """architecture.md section 1: a 230 ps step leaves about 14 ps over cycles 33-40."""
    e = stepper.step_response(plan(), 230e-12, 40)
    assert e[0] == pytest.approx(230e-12, abs=1e-16)
    tail = np.max(np.abs(e[32:40]))
    assert 10e-12 < tail < 18e-12
    # fb lagging gives UP: the error falls first
    assert e[1] < e[0]


def test_step_response_sign_and_leading_start():
    e = stepper.step_response(plan(), -150e-12, 20)
    assert e[0] == pytest.approx(-150e-12, abs=1e-16)
    assert e[1] > e[0]


FAST = dict(c_p=1e-15, r_p=800.0, kp_hz_v=2e9)     # the plan's K_p i_p R_p, R_p C_p = 0.8 ps, u within its rails


@pytest.mark.parametrize("change", [FAST, dict(FAST, doublet_fz_hz=9.8e6, doublet_fp_hz=8.8e6, t_pfd_skew_s=20e-12),
                                    dict()])
def test_first_sample_is_the_step_with_a_fast_rc_node(change):
    """The first compared error is err0 itself, though the UP pulse runs the oscillator fast before fb comes: with
    R_p C_p = 0.8 ps the proportional step K_p i_p R_p = 448 MHz (a times that through a doublet) is there at once,
    so fb placed e behind would arrive after e/(1 + 448/4000) (207 ps of 230): it is placed e (1 + 0.112) behind.
    With the plan's 10.4 ns the shortening is 0.29 ps."""
    p = replace(plan(), **change)
    e = stepper.step_response(p, 230e-12, 3)
    assert e[0] == pytest.approx(230e-12, abs=1e-16)
    s, run = stepper.step_start(p, 230e-12)
    lag = (s.next_fb - s.x[stepper.PHI]) / s.freq()       # where fb was placed, at the locked frequency
    e_p = 230e-12 - p.t_pfd_skew_s
    if change:
        k = p.kp_hz_v * p.i_p * p.r_p * (p.doublet_fp_hz / p.doublet_fz_hz if p.doublet_fz_hz else 1) / 4e9
        assert lag == pytest.approx(e_p * (1 + k), rel=0.01)
    else:
        assert lag - e_p == pytest.approx(0.29e-12, abs=0.02e-12)


def run_cycles(s, n, **kw):
    ctl = Controls(band=kw.pop("band", 4), **{**RUN, **kw})
    return [s.cycle(ctl) for _ in range(n)]


def test_pd_and_start():
    p = plan()
    s = stepper.Stepper(p)
    out = run_cycles(s, 10, pd=True)
    assert all(not o.fb_edges and o.f_vco_hz == 0 for o in out)
    start = p.bias_start_s + p.osc_start_s
    n = int(math.ceil(start * p.f_ref)) + 2
    out = run_cycles(s, n, pre=True, pfd_rst=True)
    first = next(k for k, o in enumerate(out) if o.f_vco_hz > 0)
    assert abs((first + 1) / p.f_ref - start) <= 1 / p.f_ref


def test_search_counts_frequency():
    p = plan()
    s = stepper.Stepper(p)
    run_cycles(s, 200, pre=True, pfd_rst=True)
    for band in (2, 6):
        run_cycles(s, 40, band=band, pre=True, pfd_rst=True)
        n = sum(len(o.fb_edges) for o in run_cycles(s, 256, band=band, pre=True, pfd_rst=True))
        want = 256 * p.band_freq(band, p.vi_preset) / p.n_div / p.f_ref
        assert abs(n - want) <= 1


def test_divider_release_on_second_edge():
    p = plan()
    s = stepper.Stepper(p)
    run_cycles(s, 200, pre=True, pfd_rst=True)
    out = run_cycles(s, 3, pre=True, pfd_rst=True, div_rstb=False)
    assert all(not o.fb_edges for o in out)
    o = s.cycle(Controls(band=4, pd=False, pre=True, pfd_rst=True, div_rstb=True))
    t_c500 = 8 / o.f_vco_hz
    assert t_c500 < o.fb_edges[0] <= 2 * t_c500 + 1e-12
    assert all(0 <= t < 1 / p.f_ref for t in o.fb_edges)


def test_pfd_rst_holds_vi_and_pre_presets():
    p = plan()
    s = stepper.Stepper(p)
    run_cycles(s, 200, pre=True, pfd_rst=True)
    o = run_cycles(s, 1, pre=True, pfd_rst=True)[0]
    assert o.vi == pytest.approx(p.vi_preset)
    s.x[stepper.VI] = 0.5
    out = run_cycles(s, 20, pfd_rst=True)
    assert all(o.vi == pytest.approx(0.5) and math.isnan(o.phase_err_s) for o in out)
    assert out[-1].vp == pytest.approx(p.vpref, abs=1e-6)


def locked(p):
    s = stepper.Stepper(p)
    run_cycles(s, 200, pre=True, pfd_rst=True)
    run_cycles(s, 2, pfd_rst=True, div_rstb=False)
    out = run_cycles(s, 1500)
    return s, out


def test_acquires_and_flags():
    p = plan()
    s, out = locked(p)
    assert abs(out[-1].phase_err_s) < 1e-12
    assert out[-1].f_vco_hz == pytest.approx(4.0e9, rel=1e-6)
    assert any(o.pe_flag for o in out[:50])
    assert not any(o.pe_flag for o in out[-200:])


def test_reference_loss_pulls_vi_down():
    p = plan()
    s, out = locked(p)
    vi0 = out[-1].vi
    lost = run_cycles(s, 5, ref_on=False)
    assert lost[-1].vi < vi0 - 4 * 0.9 * p.i_i / p.c_i / p.f_ref
    assert all(math.isnan(o.phase_err_s) for o in lost[1:])
    # with pfd_rst high the pumps stop and vi holds
    held = run_cycles(s, 5, ref_on=False, pfd_rst=True)
    assert held[-1].vi == pytest.approx(held[0].vi)


def test_band_switch_settles():
    p = plan()
    s = stepper.Stepper(p)
    run_cycles(s, 200, pre=True, pfd_rst=True)
    n = int(round(p.band_settle_s * p.f_ref))
    out = run_cycles(s, 3 * n, band=6, pre=True, pfd_rst=True)
    assert out[0].f_vco_hz < p.band_freq(6, p.vi_preset) - 20e6
    assert out[n].f_vco_hz == pytest.approx(p.band_freq(6, p.vi_preset), abs=0.03 * 174e6)
    assert out[-1].f_vco_hz == pytest.approx(p.band_freq(6, p.vi_preset), abs=1e5)


def test_band_out_of_range_fails():
    s = stepper.Stepper(plan())
    with pytest.raises(ValueError):
        s.cycle(Controls(band=8, **RUN))
