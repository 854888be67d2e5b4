"""Short tests of the measurements: known answers tight enough to catch a factor of 2, a swapped edge or sign,
worst picked in both orders, and missing or garbled input, which must fail."""
import numpy as np
import pytest

from pllbench import measure as m


def square(f, t, phase=0.0, duty=0.5, vdd=1.2):
    x = ((t - phase) * f) % 1.0
    return np.where(x < duty, vdd, 0.0)


def sine(f, t, delay=0.0):
    return 0.6 + 0.5 * np.sin(2 * np.pi * f * (t - delay))


T = np.linspace(0, 20e-9, 200001)


def test_frequency_known():
    f = m.frequency(T, sine(4.0e9, T), 0.6, 1e-9, 19e-9)
    assert abs(f - 4.0e9) < 1e3
    f2 = m.frequency(T, sine(2.0e9, T), 0.6, 1e-9, 19e-9)
    assert abs(f2 - 2.0e9) < 1e3


def test_crossings_edges_not_swapped():
    v = sine(1e9, T)
    r = m.crossings(T, v, 0.6, "rise")
    f = m.crossings(T, v, 0.6, "fall")
    assert abs(r[0] - 1e-9) < 1e-13 and abs(r[1] - 2e-9) < 1e-13
    assert abs(f[0] - 0.5e-9) < 1e-13


def test_differential_frequency():
    vp, vn = sine(4e9, T), sine(4e9, T, delay=0.125e-9)
    assert abs(m.differential_frequency(T, vp, vn, 1e-9, 19e-9) - 4e9) < 1e3


def test_phase_error_sign():
    period = 8e-9
    ref = np.arange(5) * period
    fb = ref + 230e-12
    assert np.allclose(m.phase_errors(ref, fb, period), 230e-12)
    assert np.allclose(m.phase_errors(fb, ref, period), -230e-12)


def test_phase_error_slip_fails():
    with pytest.raises(m.MeasureError):
        m.phase_errors([0.0, 8e-9], [0.0, 12.5e-9], 8e-9)


def test_worst_both_orders():
    assert m.worst_abs([10e-12, -40e-12, 30e-12]) == -40e-12
    assert m.worst_abs([30e-12, -40e-12, 10e-12][::-1]) == -40e-12
    assert m.worst_abs([-5.0, 7.0]) == 7.0
    assert m.worst_abs([7.0, -5.0]) == 7.0


def test_power_known():
    t = np.linspace(0, 1e-6, 1001)
    i = -np.full_like(t, 10e-3)            # 10 mA drawn from 1.2 V
    assert abs(m.mean_power(t, i, 1.2, 0, 1e-6) - 12e-3) < 1e-9
    i2 = -10e-3 * (1 + np.sign(np.sin(2 * np.pi * 1e7 * t)))
    assert abs(m.mean_power(t, i2, 1.2, 0, 1e-6) - 12e-3) < 0.2e-3


def test_duty_cycle():
    assert abs(m.duty_cycle(T, square(1e9, T, duty=0.3), 0.6, 1e-9, 19e-9) - 0.3) < 1e-3


def test_missing_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(bad)
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1 2\n1 2 3\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(short)
    with pytest.raises(m.MeasureError):
        m.frequency(T, np.zeros_like(T), 0.6, 0, 20e-9)
    with pytest.raises(m.MeasureError):
        m.worst_abs([])


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    d = m.read_wrdata(p)
    assert list(d) == ["time", "v(a)", "v(b)"]
    assert d["v(b)"][2] == 6
