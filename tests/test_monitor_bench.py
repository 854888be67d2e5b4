"""Short tests of the monitor bench's own reading and decision code, on synthetic cycles and waveforms:
known thresholds recovered, the signs kept apart, the worst picked in both orders, and missing, empty or garbled
input failing."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllbench.measure import MeasureError

_SPEC = importlib.util.spec_from_file_location(
    "monitor_bench", Path(__file__).resolve().parent.parent / "benches" / "monitor.py")
mon = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(mon)

PS = 1e-12


def ramp_cycles(th_pos, th_neg, sign_first=+1):
    """Both ramps, 0..260 ps by 4 ps, flagged at and beyond each side's threshold (ps, th_neg < 0)."""
    out = []
    for sign in (sign_first, -sign_first):
        for k in range(66):
            e = sign * 4 * k
            flagged = e >= th_pos if sign > 0 else e <= th_neg
            out.append((e * PS, flagged))
    return out


def test_known_thresholds_recovered():
    f = mon.judge(ramp_cycles(92, -120))
    assert f["threshold_pos_ps"] == pytest.approx(92)
    assert f["threshold_neg_ps"] == pytest.approx(-120)
    assert f["flag_min_ps"] == pytest.approx(92)
    assert f["clear_max_ps"] == pytest.approx(116)


def test_signs_not_swapped():
    # positive side flags at 60, negative at -140: a swap of sign or of side would give 140 / -60
    f = mon.judge(ramp_cycles(60, -140))
    assert f["threshold_pos_ps"] == pytest.approx(60)
    assert f["threshold_neg_ps"] == pytest.approx(-140)
    g = mon.judge(ramp_cycles(140, -60))
    assert g["threshold_pos_ps"] == pytest.approx(140)
    assert g["threshold_neg_ps"] == pytest.approx(-60)


@pytest.mark.parametrize("first", [+1, -1])
def test_worst_picked_in_both_orders(first):
    a = mon.judge(ramp_cycles(60, -140, first))
    b = mon.judge(ramp_cycles(140, -60, first))
    for f in (a, b):
        assert f["flag_min_ps"] == pytest.approx(60)
        assert f["clear_max_ps"] == pytest.approx(136)
    rev = mon.judge(list(reversed(ramp_cycles(60, -140, first))))
    assert rev == a


def test_non_monotone_flag_counts():
    # a stray flag at 40 ps and a miss at 200 ps both count
    cyc = ramp_cycles(100, -100)
    cyc = [(e, True) if abs(e - 40 * PS) < 1e-15 else (e, f) for e, f in cyc]
    cyc = [(e, False) if abs(e - 200 * PS) < 1e-15 else (e, f) for e, f in cyc]
    f = mon.judge(cyc)
    assert f["flag_min_ps"] == pytest.approx(40)
    assert f["clear_max_ps"] == pytest.approx(200)


def test_empty_fails():
    with pytest.raises(MeasureError):
        mon.judge([])


def test_never_rising_fails():
    with pytest.raises(MeasureError, match="never rises"):
        mon.judge([(e, False) for e, _ in ramp_cycles(100, -100)])


def test_one_side_never_rising_fails():
    cyc = [(e, f and e > 0) for e, f in ramp_cycles(100, -100)]
    with pytest.raises(MeasureError, match="negative"):
        mon.judge(cyc)


def test_flag_at_zero_fails():
    with pytest.raises(MeasureError, match="zero"):
        mon.judge([(0.0, True)] + ramp_cycles(100, -100))


def test_never_clear_fails():
    with pytest.raises(MeasureError, match="never clear"):
        mon.judge([(e, True) for e, _ in ramp_cycles(100, -100) if e != 0])


def test_garbled_cycle_fails():
    with pytest.raises(MeasureError):
        mon.judge([(float("nan"), True)] + ramp_cycles(100, -100))


def synthetic(errors_ps, threshold_ps, vdd=1.2, garble_at=None):
    """ref and fb square waves with the given per-cycle errors and a flag set 200 ps after each lagging edge."""
    T = mon.PERIOD
    t = np.arange(0, (len(errors_ps) + 1) * T, 1e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    flag = np.zeros_like(t)
    state = 0.0
    for k, e in enumerate(errors_ps):
        r = 1e-9 + k * T
        f = r + e * PS
        ref[(t >= r) & (t < r + T / 2)] = vdd
        fb[(t >= f) & (t < f + T / 2)] = vdd
        lag = max(r, f)
        state = vdd if abs(e) >= threshold_ps else 0.0
        flag[t >= lag + 200 * PS] = state
    if garble_at is not None:
        r = 1e-9 + garble_at * T
        flag[(t > r + T / 2 - 50 * PS) & (t < r + T / 2 + 50 * PS)] = vdd / 2
    return t, ref, fb, flag


def test_cycles_read_from_waveforms():
    errs = [0, 0, 0, 40, -80, 120, -160, 200]
    t, ref, fb, flag = synthetic(errs, 100)
    cyc = mon.cycle_decisions(t, ref, fb, flag, 1.2, skip=3)
    # square steps on a 1 ps grid: each crossing is known to within a step
    assert np.allclose([e / PS for e, _ in cyc], [40, -80, 120, -160, 200], atol=1.5)
    assert [f for _, f in cyc] == [False, False, True, True, True]


def test_cycles_garbled_flag_fails():
    errs = [0, 0, 0, 40, -80, 120]
    t, ref, fb, flag = synthetic(errs, 100, garble_at=4)
    with pytest.raises(MeasureError, match="logic level"):
        mon.cycle_decisions(t, ref, fb, flag, 1.2, skip=3)


def test_cycles_no_edges_fail():
    t = np.linspace(0, 50e-9, 5001)
    z = np.zeros_like(t)
    with pytest.raises(MeasureError):
        mon.cycle_decisions(t, z, z, z, 1.2, skip=3)


def test_deck_ramp_and_sources():
    errs = mon.ramp(-1)
    assert len(errs) == mon.WARMUP + 66
    assert errs[-1] == pytest.approx(-260 * PS)
    deck = mon.DECK.read_text()
    assert "x1 ref fb rst up upb dn dnb vdd 0 pfd" in deck
    assert "x2 up dn flag vdd 0 pemon" in deck
    assert ".include monitor_pwl.spice" in deck and ".include params.spice" in deck
    assert "set num_threads=1" in deck


def pwl_points(text, name):
    """(t, v) points of source `name` in a monitor_pwl.spice text."""
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(name + " "))
    pts = []
    for ln in lines[i + 1:]:
        if not ln.startswith("+"):
            break
        body = ln[1:].replace(")", "").split()
        if body:
            pts.append((float(body[0]), float(body[1])))
    return np.array(pts)


@pytest.mark.parametrize("sign", [+1, -1])
def test_pwl_file_edges(sign):
    errs = mon.ramp(sign)
    text = mon.pwl_file_text(errs, 1.2)
    ref = pwl_points(text, "vr")
    fb = pwl_points(text, "vf")
    assert np.all(np.diff(ref[:, 0]) > 0) and np.all(np.diff(fb[:, 0]) > 0)
    # rising edges start where the level leaves 0 for 1.2 V
    r_up = ref[1:][(ref[1:, 1] > 0.6) & (ref[:-1, 1] < 0.6)][:, 0] - mon.EDGE
    f_up = fb[1:][(fb[1:, 1] > 0.6) & (fb[:-1, 1] < 0.6)][:, 0] - mon.EDGE
    assert r_up.size == f_up.size == len(errs)
    assert r_up[0] == pytest.approx(mon.T_FIRST)
    assert np.allclose(np.diff(r_up), mon.PERIOD)
    # fb lags by the ramp (positive errors) or leads (negative): a swapped sign fails here
    assert np.allclose((f_up - r_up) / PS, np.array(errs) / PS, atol=1e-3)
    assert (f_up[-1] - r_up[-1]) / PS == pytest.approx(sign * 260, abs=1e-3)
    assert np.max(ref[:, 1]) == pytest.approx(1.2)


def test_missing_waveform_fails(tmp_path):
    from pllbench import measure
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "monitor.txt")
