"""Short tests of the divider bench's readers: known answers tight enough to catch a factor of 2 or a swapped
sign, and missing or garbled input, which must fail."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllbench.measure import MeasureError

_SPEC = importlib.util.spec_from_file_location(
    "divider_bench", Path(__file__).resolve().parent.parent / "benches" / "divider.py")
d = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(d)

T = np.linspace(0, 10e-9, 100001)


def test_input_capacitance_known():
    f, c = 4e9, 12e-15
    v = 0.6 + 0.25 * np.sin(2 * np.pi * f * T)
    i = c * 0.25 * 2 * np.pi * f * np.cos(2 * np.pi * f * T)
    assert d.input_capacitance(T, i, v, 1e-9, 9e-9) == pytest.approx(c, rel=0.01)


def test_input_capacitance_ignores_resistive_part_and_keeps_sign():
    f, c, r = 4e9, 12e-15, 2e3
    v = 0.6 + 0.25 * np.sin(2 * np.pi * f * T)
    i = c * 0.25 * 2 * np.pi * f * np.cos(2 * np.pi * f * T) + (v - 0.6) / r
    assert d.input_capacitance(T, i, v, 1e-9, 9e-9) == pytest.approx(c, rel=0.01)
    # the current out of the node gives a negative capacitance, not the same number
    assert d.input_capacitance(T, -i, v, 1e-9, 9e-9) == pytest.approx(-c, rel=0.01)


def test_input_capacitance_fails_on_bad_input():
    v = np.full(T.size, 0.6)
    with pytest.raises(MeasureError):
        d.input_capacitance(T, np.zeros(T.size), v, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        d.input_capacitance(T, np.zeros(10), v, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        d.input_capacitance(T, np.zeros(T.size), v, 20e-9, 30e-9)


def test_divides():
    assert d.divides(2.0e9, 2.0e9)
    assert d.divides(2.0015e9, 2.0e9)
    assert not d.divides(4.0e9, 2.0e9)
    assert not d.divides(1.0e9, 2.0e9)
    assert not d.divides(2.9e9, 2.0e9)
    with pytest.raises(MeasureError):
        d.divides(float("nan"), 2.0e9)
    with pytest.raises(MeasureError):
        d.divides(2.0e9, 0.0)


def test_dividing_run():
    f = [3.3, 3.65, 4.0, 4.35, 4.8]
    assert d.dividing_run(f, [True] * 5) == (3.3, 4.8)
    assert d.dividing_run(f, [False, True, True, True, False]) == (3.65, 4.35)
    # a gap below 4.0 GHz: the run holding 4.0 GHz counts, not the frequencies beyond the gap
    assert d.dividing_run(f, [True, False, True, True, True]) == (4.0, 4.8)
    # order of the input does not matter
    assert d.dividing_run(f[::-1], [True, False, True, True, True][::-1]) == (4.0, 4.8)
    with pytest.raises(MeasureError):
        d.dividing_run(f, [False] * 5)


def test_selfosc_static_and_running():
    t = np.linspace(0, 10e-9, 20001)
    still = {"time": t, "v(op)": np.full(t.size, 0.9), "v(on)": np.full(t.size, 0.9)}
    assert d.selfosc(still) == 0.0
    run = {"time": t, "v(op)": 0.9 + 0.2 * np.sin(2 * np.pi * 2.9e9 * t),
           "v(on)": 0.9 - 0.2 * np.sin(2 * np.pi * 2.9e9 * t)}
    assert d.selfosc(run) == pytest.approx(2.9e9, rel=1e-3)


def test_deck_file_and_step():
    deck = d.DECK.read_text()
    assert "xdiv tp tn op on ib_div vddd 0 div_cml" in deck
    assert "xc2c op on c2 ib_div vddc 0 cml2cmos" in deck
    assert ".include params.spice" in deck and "set num_threads=1" in deck
    assert "tran 2p $&p_tstop 0 $&p_tmax" in deck
    # 50 steps a cycle or more at the highest tested input
    step = float(d.TMAX.rstrip("p")) * 1e-12
    assert 1 / (max(d.FREQS_GHZ) * 1e9) / step >= 50
