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


# ---- the level of a clock's phase (clock_levels, the ckout rows) ----
def test_phase_level_middle_half_median():
    # a plateau at 1.1 V with a 0.2 V spike over the last quarter of the phase and a ramp over the first:
    # neither is in the middle half, which reads 1.1
    t = np.arange(0, 100.5e-12, 0.5e-12)
    v = np.full(t.size, 1.1)
    v[t > 80e-12] = 1.3
    v[t < 20e-12] = np.linspace(0.6, 1.1, int((t < 20e-12).sum()))
    assert m.phase_level(t, v, 0.0, 100e-12, "high") == pytest.approx(1.1, abs=1e-12)
    # a spike inside the middle half but over less than half of it: still the plateau, high or low
    v2 = np.full(t.size, 0.05)
    v2[(t > 60e-12) & (t < 70e-12)] = -0.2
    assert m.phase_level(t, v2, 0.0, 100e-12, "low") == pytest.approx(0.05, abs=1e-12)


def test_phase_level_weights_time_not_samples():
    # the last 20 ps of the middle half (of 50 ps) sampled 50 times as densely, as a simulator steps through a
    # kick: by samples the kick is most of them, by time less than half, and the level is the plateau's
    coarse = np.arange(0, 55e-12, 5e-12)
    dense = np.arange(55e-12, 75e-12, 0.1e-12)
    t = np.concatenate((coarse, dense, np.arange(75e-12, 100.5e-12, 5e-12)))
    v = np.where((t >= 55e-12) & (t < 75e-12), 1.25, 1.0)
    assert ((t >= 25e-12) & (t <= 75e-12) & (v > 1.1)).sum() > ((t >= 25e-12) & (t <= 75e-12) & (v < 1.1)).sum()
    assert m.phase_level(t, v, 0.0, 100e-12, "high") == pytest.approx(1.0, abs=1e-12)
    # the kick over most of the time is the level
    v = np.where((t >= 45e-12) & (t < 75e-12), 1.25, 1.0)
    assert m.phase_level(t, v, 0.0, 100e-12, "high") == pytest.approx(1.25, abs=1e-12)


def test_phase_level_needs_four_samples():
    # samples at whole ps: the middle half of 0-7 ps (1.75-5.25) holds four, of 0-6 ps (1.5-4.5) three
    t = np.arange(0, 20) * 1e-12
    v = np.full(t.size, 1.2)
    assert m.phase_level(t, v, 0.0, 7e-12, "high") == pytest.approx(1.2)
    with pytest.raises(m.MeasureError, match="high phase .* 3 samples .* four needed"):
        m.phase_level(t, v, 0.0, 6e-12, "high")
    with pytest.raises(m.MeasureError, match="low phase .* 0 samples"):
        m.phase_level(t, v, 2.1e-12, 2.9e-12, "low")
