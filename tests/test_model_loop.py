"""model.loop: the loop arithmetic against a type-II loop's textbook answer, and the plan's own figures."""
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt_plan.json"


def second_order(zeta, fn, f_ref=1e15):
    """Params whose loop is H = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2): C_p tiny, sampling delay nil."""
    p = params.load(CASE)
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


def test_plan_figures():
    """architecture.md section 1: 3.0 MHz and 0.5 dB at the centre (with the half-period sampling delay)."""
    p = params.load(CASE)
    assert loop.bw_hz(p) / 1e6 == pytest.approx(3.0, abs=0.1)
    assert loop.peaking_db(p) == pytest.approx(0.5, abs=0.1)
    assert loop.unity_gain_hz(p) / 1e6 == pytest.approx(2.24, abs=0.05)


def test_sampling_delay_costs_phase():
    p = params.load(CASE)
    fast = replace(p, f_ref=1e15)
    fc = loop.unity_gain_hz(fast)
    lost = loop.phase_margin_deg(fast) - loop.phase_margin_deg(p)
    assert lost == pytest.approx(math.degrees(2 * math.pi * fc / (2 * p.f_ref)), rel=0.1)


def test_doublet():
    p = replace(params.load(CASE), doublet_fz_hz=4e6, doublet_fp_hz=2e6)
    d = loop.doublet(p, [1.0, 1e12])
    assert abs(d[0]) == pytest.approx(1.0, abs=1e-6)
    assert abs(d[1]) == pytest.approx(0.5, rel=1e-3)
    # a lag doublet below f_c costs bandwidth
    assert loop.bw_hz(p) < loop.bw_hz(params.load(CASE))


def test_shape():
    p = params.load(CASE)
    f = np.array([1e3, 1e8])
    s = np.array([1.0, 1.0])
    assert loop.shape(p, "input", f, s)[0] == pytest.approx(p.n_div ** 2, rel=1e-3)
    v = loop.shape(p, "vco", f, s)
    assert v[0] < 1e-4 and v[1] == pytest.approx(1.0, abs=0.05)
    assert list(loop.shape(p, "output", f, s)) == [1.0, 1.0]
    with pytest.raises(ValueError):
        loop.shape(p, "pfd", f, s)
    with pytest.raises(ValueError):
        loop.shape(p, "vco", f, s[:1])
