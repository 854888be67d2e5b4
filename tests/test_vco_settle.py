"""Short tests of the oscillator settling readers (benches/vco_settle.py): the consistent start, frequency in
windows, settling time, amplitude envelope and start time; known answers, both signs, bad input fails."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("vco_settle", ROOT / "benches" / "vco_settle.py")
vs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vs)


def test_parse_si():
    assert vs.parse_si("1.2n") == pytest.approx(1.2e-9)
    assert vs.parse_si("2.925") == pytest.approx(2.925)
    assert vs.parse_si("8k") == pytest.approx(8e3)
    assert vs.parse_si("3meg") == pytest.approx(3e6)
    with pytest.raises(vs.spice.BenchError):
        vs.parse_si("abc")


def test_coil_values_from_model():
    ls, rs = vs.coil_values()
    assert ls == pytest.approx(1.2e-9) and rs == pytest.approx(2.925)


def test_start_values_known():
    # 0.33 V single-ended at 4 GHz on 1.2 nH: I_pk = 0.66 / (2 pi 4e9 1.2e-9) = 21.88 mA; dv0 = I_pk * 2.925
    cm, dv0 = vs.start_values(0.52, 0.33, 4e9)
    assert cm == 0.52
    assert dv0 == pytest.approx(0.66 / (2 * np.pi * 4e9 * 1.2e-9) * 2.925, rel=1e-6)
    assert dv0 == pytest.approx(0.0640, abs=2e-4)
    with pytest.raises(vs.spice.BenchError):
        vs.start_values(0.52, 0.0, 4e9)
    with pytest.raises(vs.spice.BenchError):
        vs.corner_start("nokit_corner")


def chirp(f_of_t, t1, dt=1e-12):
    t = np.arange(0, t1, dt)
    ph = 2 * np.pi * np.cumsum(f_of_t(t)) * dt
    v = 0.3 * np.sin(ph)
    return t, 0.5 + v / 2, 0.5 - v / 2


def test_window_frequencies_known():
    t, p, n = chirp(lambda t: np.where(t < 20e-9, 4.0e9, 4.01e9), 40e-9)
    st, fs = vs.window_frequencies(t, p, n, 0.0, 40e-9, 5e-9)
    assert len(st) == 8
    assert fs[0] == pytest.approx(4.0e9, rel=1e-5)
    assert fs[-1] == pytest.approx(4.01e9, rel=1e-5)
    with pytest.raises(vs.measure.MeasureError):
        vs.window_frequencies(t, p, p, 0.0, 40e-9, 5e-9)   # no differential signal


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_known_both_signs(sign):
    # error 10 MHz * exp(-t/20 ns) after t = 20 ns: within 2 MHz from 20 ns + 20 ln 5 ns = 52.2 ns on
    win = 5e-9
    st = np.arange(0, 300e-9, win)
    mid = st + win / 2
    fs = 4e9 + sign * np.where(mid < 20e-9, 0.0, 10e6 * np.exp(-(mid - 20e-9) / 20e-9))
    ts, final = vs.settle_time(st, fs, win, 20e-9, 30e-9, 2e6)
    assert final == pytest.approx(4e9, abs=1e3)
    # windows are read at their centres: 45-50 ns (2.53 MHz off) is the last outside, 50-55 ns (1.97) inside
    assert ts == pytest.approx(30e-9)


def test_settle_time_not_settled_fails():
    win = 5e-9
    st = np.arange(0, 100e-9, win)
    fs = 4e9 + 1e6 * (st / 1e-9)          # a ramp of 1 MHz/ns never settles
    with pytest.raises(vs.measure.MeasureError):
        vs.settle_time(st, fs, win, 0.0, 30e-9, 2e6)
    with pytest.raises(vs.measure.MeasureError):
        vs.settle_time(st[:2], fs[:2], win, 0.0, 30e-9, 2e6)


def test_start_time_known():
    # amplitude 0.6 V (1 - exp(-(t - 2 ns)/3 ns)): within 10 % of final from 2 ns + 3 ln 10 ns = 8.9 ns
    dt = 1e-12
    t = np.arange(0, 40e-9, dt)
    env = np.where(t < 2e-9, 1e-4, 0.6 * (1 - np.exp(-(t - 2e-9) / 3e-9)) + 1e-4)
    v = env * np.sin(2 * np.pi * 4e9 * t)
    tk, pk = vs.amplitude_envelope(t, 0.5 + v / 2, 0.5 - v / 2)
    ts, final = vs.start_time(tk, pk, 2e-9, 10e-9, 0.10)
    assert final == pytest.approx(0.6, rel=1e-3)
    assert ts == pytest.approx(3e-9 * np.log(10), abs=0.15e-9)


def test_final_value_extrapolates_an_exponential_tail_both_signs():
    win = 5e-9
    st = np.arange(0, 160e-9, win)
    for sign in (1, -1):
        fs = 4e9 + sign * 10e6 * np.exp(-(st + win / 2) / 40e-9)
        # the plain mean of the last 30 ns is about 0.2 MHz off; the extrapolation lands within 20 kHz
        assert vs.final_value(st, fs, win, 30e-9) == pytest.approx(4e9, abs=2e4)
    flat = np.full(st.size, 4e9)
    assert vs.final_value(st, flat, win, 30e-9) == pytest.approx(4e9)
    with pytest.raises(vs.measure.MeasureError):
        vs.final_value(st[:2], flat[:2], win, 30e-9)


def test_start_time_fails_on_a_tiny_final_amplitude():
    t = np.arange(0, 20e-9, 1e-12)
    v = 2e-4 * np.sin(2 * np.pi * 4e9 * t)     # 0.2 mV: a tank that never started
    tk, pk = vs.amplitude_envelope(t, 0.5 + v / 2, 0.5 - v / 2)
    with pytest.raises(vs.measure.MeasureError):
        vs.start_time(tk, pk, 0.0, 5e-9, 0.10)


def test_start_time_fails_without_oscillation_or_when_still_growing():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(vs.measure.MeasureError):
        vs.amplitude_envelope(t, np.full_like(t, 0.5), np.full_like(t, 0.5))
    env = 0.01 * np.exp(t / 2e-9)         # still growing at the end
    v = env * np.sin(2 * np.pi * 4e9 * t)
    tk, pk = vs.amplitude_envelope(t, v / 2, -v / 2)
    with pytest.raises(vs.measure.MeasureError):
        vs.start_time(tk, pk, 0.0, 2e-9, 0.10)
