"""The clock and edge noise arithmetic of benches/noise_clock.py on synthetic inputs: a known stage noise referred
through a known sensitivity to its per-edge jitter and phase PSD, worked out by hand, tight enough that a factor of
2 fails; the one-sided factors checked against a sampled white current; and bad input, which must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import noise_clock as nc  # noqa: E402
from model import noise as nz  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402
from pllbench.spice import BenchError  # noqa: E402

F_OUT = 4e9


def close(got, want, rel=1e-9):
    return abs(got - want) <= rel * abs(want)


def triangle():
    """h(tau): a triangle of peak 400 s/C over 60 ps (zero at both ends), sampled every 1 ps."""
    dtau = 1e-12
    tau = np.arange(61) * dtau
    h = 400.0 * (1 - np.abs(tau - 30e-12) / 30e-12)
    return h, dtau


def test_white_jitter_and_phase_by_hand():
    # a stage output of white current noise 4e-23 A^2/Hz (single-sided; 4kT gamma gm at about 7 mS) behind the
    # triangle: integral of h^2 over the window = 400^2 * 60 ps / 3 = 3.2e-6 s^3/C^2 (trapezoid on the samples:
    # exact to the sampling's 1/(3 n^2)); sigma^2 = 1/2 * 4e-23 * 3.2e-6 = 6.4e-29 s^2, sigma = 8.0 fs
    h, dtau = triangle()
    s_w = np.full_like(h, 4e-23)
    sigma = nc.white_sigma(h, s_w, dtau)
    want = math.sqrt(0.5 * 4e-23 * 400.0 ** 2 * 60e-12 / 3)
    assert abs(sigma - want) < 1e-3 * want
    assert abs(sigma - 8.0e-15) < 0.01e-15
    # each edge at 4 GHz carries it: S_t = 2 sigma^2 / f_e = 3.2e-38 s^2/Hz flat to 2 GHz, S_phi = (2 pi f_e)^2
    # S_t = 2.021e-17 rad^2/Hz, L = -170.0 dBc/Hz
    s_t = 2 * sigma ** 2 / F_OUT
    phi = nc.timing_to_phase(s_t, F_OUT)
    assert close(float(phi), nc.white_edge_psd(sigma, F_OUT), 1e-12)
    assert abs(10 * math.log10(float(phi) / 2) - (-170.0)) < 0.05
    # unshaped over 10 kHz - 1 GHz: sqrt(S_phi * band) / (2 pi f_out) = sigma sqrt(2 band / f_e) = 5.657 fs
    src = nz.Source("t", "output", nc.F_SRC, np.full_like(nc.F_SRC, float(phi)))
    j = src.jitter_s(1e4, 1e9, F_OUT)
    assert abs(j - sigma * math.sqrt(2 * (1e9 - 1e4) / F_OUT)) < 1e-6 * j
    # a factor of 2 on the density, the sensitivity or the one-sided factor is refused by the same checks
    for wrong in (nc.white_sigma(h, 2 * s_w, dtau), nc.white_sigma(2 * h, s_w, dtau),
                  math.sqrt(2) * sigma, sigma / math.sqrt(2)):
        assert not abs(wrong - want) < 0.1 * want


def test_one_sided_factor_against_sampled_white_current():
    # a white current of single-sided density S sampled every dt has variance S/(2 dt); its charge through h
    # gives each edge the variance white_sigma returns (fixed seed, 20000 edges: 2 % on sigma)
    h, dtau = triangle()
    s = 4e-23
    rng = np.random.default_rng(7)
    i = rng.normal(0.0, math.sqrt(s / (2 * dtau)), size=(20000, h.size))
    dt = i @ h * dtau
    want = nc.white_sigma(h, np.full_like(h, s), dtau)
    assert abs(dt.std() / want - 1) < 0.02


def test_flicker_through_the_sensitivity_by_hand():
    # a flicker current of 1e-21 A^2/Hz at 1 kHz (1/f), on during the triangle at a constant level: the integral
    # of h times its amplitude is 400 * 30 ps * sqrt(1e-21 * 1e3 / f): S_t(1 kHz) = (1.2e-8)^2 * 1e-21
    h, dtau = triangle()
    f = nc.F_SRC
    s_f = np.tile(1e-21 * 1e3 / f, (h.size, 1))
    st = nc.flicker_timing(h, s_f, dtau)
    want = (400.0 * 30e-12) ** 2 * 1e-21 * 1e3 / f
    assert np.allclose(st, want, rtol=1e-9, atol=0)
    assert not np.allclose(nc.flicker_timing(h, 2 * s_f, dtau), want, rtol=0.5, atol=0)
    # at 125 MHz edges (the PFD input) the phase PSD at 1 kHz is (2 pi 125 MHz)^2 1.44e-37 = 8.88e-20 rad^2/Hz
    phi = nc.timing_to_phase(st, nc.F_REF)
    assert abs(nz.integrate_phase(f, phi, 1e3, 1e3 * 1.0001) / (1e3 * 1e-4) / 8.883e-20 - 1) < 2e-3


def test_edge_source_white_and_flicker_add():
    white = {"a": 30e-15, "b": 40e-15}
    flick = {"a": np.full_like(nc.F_SRC, 1e-40), "b": np.zeros_like(nc.F_SRC)}
    src, sig = nc.edge_source("s", ["a", "b"], white, flick, nc.F_REF)
    assert close(sig, 50e-15)
    want = nc.white_edge_psd(50e-15, nc.F_REF) + (2 * math.pi * nc.F_REF) ** 2 * 1e-40
    assert np.allclose(src.s_rad2_hz, want, rtol=1e-12, atol=0)
    assert src.where == "input"


@pytest.mark.parametrize("bad", [None, [], [1e-23, float("nan")], [1e-23, float("inf")], [1e-23, -1e-30]])
def test_density_missing_negative_or_not_finite(bad):
    with pytest.raises(BenchError):
        nc.check_density(bad, "x")
    if bad:
        with pytest.raises(BenchError):
            nc.white_sigma(np.ones(len(bad)), bad, 1e-12)


def test_a_zero_source_is_refused():
    white = {"a": 0.0}
    flick = {"a": np.zeros_like(nc.F_SRC)}
    with pytest.raises((BenchError, nz.NoiseError)):
        nc.edge_source("s", ["a"], white, flick, nc.F_REF)


def edges(n=12, period=250e-12):
    return 1e-9 + period * np.arange(n)


def test_kicks_read_at_their_edges():
    base = edges()
    pert = base.copy()
    pert[3:6] += [20e-15, 40e-15, -10e-15]
    kicks = [(base[k] - 50e-12, base[k]) for k in (3, 4, 5)]
    h = nc.kick_sensitivity(base, pert, kicks, nc.QK, 250e-12)
    assert np.allclose(h, np.array([20e-15, 40e-15, -10e-15]) / nc.QK)


def test_kicks_below_resolution_fail():
    base = edges()
    pert = base + 0.5e-15
    kicks = [(base[k] - 50e-12, base[k]) for k in (3, 4, 5)]
    with pytest.raises(MeasureError):
        nc.kick_sensitivity(base, pert, kicks, nc.QK, 250e-12)


def test_kicks_outside_one_period_fail():
    nc.kick_phases(np.linspace(-125e-12, 100e-12, 10), 250e-12)
    with pytest.raises(MeasureError):
        nc.kick_phases(np.linspace(-125e-12, 130e-12, 10), 250e-12)
    with pytest.raises(MeasureError):
        nc.kick_phases(np.array([0.0, 20e-12, 10e-12]), 250e-12)
    # two kicks read at one edge
    base = edges()
    pert = base + np.where(np.arange(base.size) == 4, 30e-15, 0.0)
    with pytest.raises(MeasureError):
        nc.kick_sensitivity(base, pert, [(base[4] - 10e-12, base[4]), (base[4] + 5e-12, base[4])], nc.QK,
                            250e-12)


def test_slow_fit_recovers_sensitivities_and_fails_on_nothing():
    rng = np.random.default_rng(3)
    dv = rng.normal(0, 5e-3, size=(40, 3))
    s = np.array([-80e-12, 30e-12, 5e-12])
    got, se, resid = nc.slow_fit(dv @ s, dv, ["a", "b", "c"], nc.RES_FLOOR)
    assert np.allclose(got, s, rtol=1e-6, atol=1e-16)
    with pytest.raises(MeasureError):
        nc.slow_fit(np.full(40, 0.1e-15), dv, ["a", "b", "c"], nc.RES_FLOOR)
    small = dv.copy()
    small[:, 1] *= 1e-2
    with pytest.raises(MeasureError):
        nc.slow_fit(small @ s + 1e-12, small, ["a", "b", "c"], nc.RES_FLOOR)


def test_held_points_raw_round_trip(tmp_path):
    text = nc.raw_text({"a": [0.1, 0.2], "sel": [0.0, 3.0]})
    p = tmp_path / "held.raw"
    p.write_text(text)
    raw = nc.read_raw(p)
    assert np.allclose(raw["a"][0], [0.1, 0.2]) and np.allclose(raw["sel"][0], [0.0, 3.0])
    with pytest.raises(BenchError):
        nc.raw_text({"a": [0.1], "b": [0.1, 0.2]})


def test_tank_checked():
    ok = {"f_hz": 4e9, "cm_v": 0.485, "amp_se_v": 0.3, "amp_se_min_v": 0.1, "amp_se_max_v": 0.4}
    nc.check_tank(ok)
    for k in ok:
        with pytest.raises(BenchError):
            nc.check_tank({**ok, k: 0.0})
    with pytest.raises(BenchError):
        nc.check_tank({**ok, "amp_se_v": 0.5})
