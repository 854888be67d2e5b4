"""Short tests of the noise referral and the jitter reader (model/noise.py): a known phase floor from a synthetic
current-noise density, known integrals over known bands, tight enough that a factor of 2 or a swapped sign of
K_det fails; the worst case picked in both orders; missing or garbled input, which must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, noise, params  # noqa: E402
from model.noise import NoiseError, Source  # noqa: E402

F = np.logspace(3, 9, 121)          # 1 kHz to 1 GHz, 20 points a decade
REL = 1e-6


def close(got, want, rel=REL):
    return abs(got - want) <= rel * abs(want)


def test_refer_pump_known_floor():
    # 20 uA pump, on 2 % of the period, white current noise 1e-23 A^2/Hz: K_det = 20e-6 / (2 pi) A/rad
    s_i, i_p, a = 1e-23, 20e-6, 0.02
    want = a * s_i / (i_p / (2 * math.pi)) ** 2          # 1.974e-14 rad^2/Hz at the PFD input
    got = noise.refer_pump(s_i, i_p, a)
    assert close(got, want)
    assert abs(got - 1.9739e-14) < 1e-18
    # a factor of 2 on any input of the referral (the current in K_det, the active fraction, the density) gives a
    # floor that the same check refuses
    for wrong in (noise.refer_pump(s_i, 2 * i_p, a), noise.refer_pump(s_i, i_p / 2, a),
                  noise.refer_pump(s_i, i_p, 2 * a), noise.refer_pump(2 * s_i, i_p, a)):
        assert not close(wrong, want)


def test_refer_pump_spectrum_and_output_floor():
    # flicker corner 1 MHz on a white floor: the referred spectrum keeps its shape point by point
    s_i = 4e-24 * (1 + 1e6 / F)
    got = noise.refer_pump(s_i, 280e-6, 0.05)
    want = 0.05 * s_i * (2 * math.pi / 280e-6) ** 2
    assert got.shape == F.shape
    assert np.allclose(got, want, rtol=1e-12, atol=0)
    # well inside the loop (1-3 kHz) the output sees N^2 = 1024 times the floor (20 log 32 = 30.1 dB), through
    # the whole loop (a reference-phase source) and through the integral pump's own path alike
    p = params.load(ROOT / "tests" / "cases" / "model_tt_plan.json")
    band = F[:10]
    for where in ("input", "int"):
        out = loop.shape(p, where, band, got[:10])
        assert np.all(np.abs(10 * np.log10(out / got[:10]) - 30.103) < 0.01)
    # the proportional pump's path carries little of it there
    assert np.all(loop.shape(p, "prop", band, got[:10]) < 1e-3 * 1024 * got[:10])


def test_refer_pump_kdet_sign_and_factors():
    with pytest.raises(NoiseError):
        noise.refer_pump(1e-23, -20e-6, 0.02)        # UP lowering the frequency: K_det negative
    with pytest.raises(NoiseError):
        noise.refer_pump(1e-23, 0.0, 0.02)
    # a swapped sign of K_det in the referral's arithmetic would square away: the check is on the current itself
    with pytest.raises(NoiseError):
        noise.refer_pump(np.full(3, 1e-23), -280e-6, 0.05)
    # the current enters squared: twice the current is a quarter of the floor, not a half
    one = noise.refer_pump(1e-23, 20e-6, 0.02)
    two = noise.refer_pump(1e-23, 40e-6, 0.02)
    assert close(one / two, 4.0)
    # the active fraction enters once
    assert close(noise.refer_pump(1e-23, 20e-6, 0.04) / one, 2.0)


def test_refer_pump_bad_input():
    for s, i, a in ((float("nan"), 20e-6, 0.02), (None, 20e-6, 0.02), ([], 20e-6, 0.02),
                    (-1e-23, 20e-6, 0.02), (1e-23, float("inf"), 0.02), (1e-23, "20u", 0.02),
                    (1e-23, 20e-6, 0.0), (1e-23, 20e-6, 1.5), (1e-23, 20e-6, None)):
        with pytest.raises(NoiseError):
            noise.refer_pump(s, i, a)


def test_jitter_white_band():
    # flat 1e-13 rad^2/Hz over 10 kHz - 62.5 MHz at 4 GHz
    s = np.full_like(F, 1e-13)
    want = math.sqrt(1e-13 * (62.5e6 - 10e3)) / (2 * math.pi * 4e9)      # 99.46 fs
    got = noise.integrate_jitter_s(F, s)
    assert close(got, want)
    assert abs(got - 99.46e-15) < 0.01e-15
    assert not close(got, want * math.sqrt(2)) and not close(got, want / math.sqrt(2))


def test_jitter_power_laws_and_band_edges():
    # A/f^2 and B/f alone are exact (power law between points), band ends between grid points; their sum
    # bends between points and is read within 1e-3
    a, b = 1e-2, 1e-7
    for lo, hi in ((10e3, 62.5e6), (123e3, 4.56e6), (1e3, 1e9)):
        assert close(noise.integrate_phase(F, a / F ** 2, lo, hi), a * (1 / lo - 1 / hi), 1e-9)
        assert close(noise.integrate_phase(F, b / F, lo, hi), b * math.log(hi / lo), 1e-9)
        want = a * (1 / lo - 1 / hi) + b * math.log(hi / lo)
        assert close(noise.integrate_phase(F, a / F ** 2 + b / F, lo, hi), want, 1e-3)
    # a band twice as wide at the top of a 1/f^2 PSD changes little, at the bottom a lot
    lo_half = noise.integrate_phase(F, a / F ** 2, 5e3, 62.5e6)
    assert close(lo_half, a * (1 / 5e3 - 1 / 62.5e6), 1e-9)


def test_jitter_band_outside_data_fails():
    s = np.full_like(F, 1e-13)
    with pytest.raises(NoiseError):
        noise.integrate_jitter_s(F, s, 100.0, 1e6)
    with pytest.raises(NoiseError):
        noise.integrate_jitter_s(F, s, 1e4, 2e9)
    with pytest.raises(NoiseError):
        noise.integrate_jitter_s(F, s, 1e6, 1e5)
    with pytest.raises(NoiseError):
        noise.integrate_jitter_s(F, s, f_out=0.0)


def test_jitter_garbled_input_fails():
    s = np.full_like(F, 1e-13)
    bad = s.copy()
    bad[7] = np.nan
    for f, v in ((F, bad), (F, s[:-1]), (F[::-1], s), (F, -s), (None, s), ([], [])):
        with pytest.raises(NoiseError):
            noise.integrate_jitter_s(f, v)


def test_source_checks():
    Source("vco", "vco", F, np.full_like(F, 1e-12))
    for where, f, s in (("pfd", F, F), ("vco", F, F[:-1]), ("vco", F[::-1], F), ("vco", F, -F),
                        ("vco", F, np.where(F > 1e6, np.nan, F)), ("vco", [1e3], [1.0])):
        with pytest.raises(NoiseError):
            Source("x", where, f, s)
    with pytest.raises(NoiseError):
        Source("", "vco", F, F)


def test_worst_both_orders():
    big = Source("cp_int +50 ps", "input", F, np.full_like(F, 3e-14))
    small = Source("cp_int 0 ps", "input", F, np.full_like(F, 1e-14))
    mid = Source("cp_int -50 ps", "input", F, 2e-14 * np.ones_like(F))
    assert noise.worst([big, small, mid]) is big
    assert noise.worst([small, mid, big]) is big
    assert noise.worst([mid, big]) is big
    # a PSD higher only outside the band does not win
    out_of_band = Source("x", "input", F, np.where(F > 1e8, 1e-9, 1e-15))
    assert noise.worst([out_of_band, small]) is small
    assert noise.worst([small, out_of_band]) is small


def test_worst_bad_input():
    a = Source("a", "input", F, np.full_like(F, 1e-14))
    b = Source("b", "vco", F, np.full_like(F, 1e-14))
    with pytest.raises(NoiseError):
        noise.worst([])
    with pytest.raises(NoiseError):
        noise.worst([a, b])
    with pytest.raises(NoiseError):
        noise.worst([a, 1e-14])
