"""Short tests of the ckout bench's measurement (pllbench.measure.clock_levels) and its reader
(benches/ckout.py figures): trapezoids with known duty, levels and edges, tight enough to catch a factor of 2 in
duty or edge or a swapped rising and falling edge; levels read on the plateau, not on a switching kick; the worst
edge and level in both orders; and the inputs that must fail."""
import importlib.util
import tomllib
from pathlib import Path

import numpy as np
import pytest

from pllbench import measure
from pllbench.measure import MeasureError

_SPEC = importlib.util.spec_from_file_location(
    "ckout_bench", Path(__file__).resolve().parent.parent / "benches" / "ckout.py")
ck = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(ck)

VDD = 1.2
T_PER = 250e-12
DT = 0.1e-12


def trapezoid(t_high, t_rise, t_fall, lo=0.0, hi=VDD, n=12, t_start=0.1e-9, highs=None, lows=None, t_highs=None):
    """A clock of n periods from t_start: each period rises from lo to hi in t_rise (0-100 %), stays t_high on
    top, falls in t_fall, and stays low for the rest.  highs/lows: per-period top and bottom levels (else hi,
    lo); t_highs: per-period time on top (else t_high).  Sampled every 0.1 ps; returns (t, v)."""
    t = np.arange(0, t_start + (n + 1) * T_PER, DT)
    v = np.full(t.size, lo if lows is None else lows[0])
    for k in range(n):
        h = hi if highs is None else highs[k]
        low = lo if lows is None else lows[k]
        low_next = lo if lows is None else lows[min(k + 1, n - 1)]
        a = t_start + k * T_PER
        th = t_high if t_highs is None else t_highs[k]
        pts_t = [a, a + t_rise, a + t_rise + th, a + t_rise + th + t_fall, a + T_PER]
        pts_v = [low, h, h, low_next, low_next]
        sel = (t >= a) & (t < a + T_PER)
        v[sel] = np.interp(t[sel], pts_t, pts_v)
    return t, v


def kick(t, v, centres, amp, base=30e-12):
    """v with a triangular kick of amp (V, either sign) and the given base centred at each of the times (moved to
    the nearest 0.1 ps sample, so that the kick's top is sampled)."""
    v = v.copy()
    for c in centres:
        v += amp * np.clip(1 - np.abs(t - DT * round(c / DT)) / (base / 2), 0, None)
    return v


def row_limit(name):
    """The locked row's limits, {'min': .., 'max': ..}."""
    rows = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "pll.limits.toml").read_text())
    row = [r for r in rows["spec"] if r["name"] == name]
    assert len(row) == 1, name
    return row[0]


def expected_duty(t_high, t_rise, t_fall, lo=0.0, hi=VDD):
    """Share of the period above vdd/2 of a trapezoid from lo to hi."""
    x = (VDD / 2 - lo) / (hi - lo)      # fraction of each edge below vdd/2
    return 100 * ((1 - x) * (t_rise + t_fall) + t_high) / T_PER


def test_known_trapezoid():
    t, v = trapezoid(100e-12, 40e-12, 40e-12)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["duty_pct"] == pytest.approx(expected_duty(100e-12, 40e-12, 40e-12), abs=0.01)
    assert c["duty_pct"] == pytest.approx(56.0, abs=0.01)
    assert c["high_pct"] == pytest.approx(100.0, abs=1e-6)
    assert c["low_pct"] == pytest.approx(0.0, abs=1e-6)
    assert c["edge_ps"] == pytest.approx(24.0, abs=0.05)     # 60 % of a 40 ps full-swing edge
    assert c["period_ps"] == pytest.approx(250.0, abs=0.01)
    # the window read: the first rising crossing at or after t0, eight whole periods
    assert 0.2e-9 <= c["t_start"] < 0.2e-9 + T_PER
    assert c["t_end"] - c["t_start"] == pytest.approx(8 * T_PER, abs=1e-15)


def test_duty_not_inverted_or_halved():
    # 30 % duty: a measurement of the low time would read 70, one of half the period 60
    t, v = trapezoid(55e-12, 20e-12, 20e-12)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["duty_pct"] == pytest.approx(30.0, abs=0.01)
    t2, v2 = trapezoid(130e-12, 20e-12, 20e-12)
    assert measure.clock_levels(t2, v2, VDD, 0.2e-9)["duty_pct"] == pytest.approx(60.0, abs=0.01)


def test_duty_is_the_mean_of_the_periods():
    # periods 1-8 are measured (period 0's rise has no falling crossing before it); their tops alternate
    # 80 and 120 ps, so the mean duty is that of 100 ps, the largest that of 120 ps
    tops = [80e-12 if k % 2 else 120e-12 for k in range(12)]
    t, v = trapezoid(100e-12, 40e-12, 40e-12, t_highs=tops)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["duty_pct"] == pytest.approx(56.0, abs=0.01)


def test_levels_with_overshoot_and_undershoot():
    # edges between -5 % and 105 %: the 20-80 % time is 0.6 vdd over the slope (hi - lo) / t_rise
    lo, hi = -0.05 * VDD, 1.05 * VDD
    t, v = trapezoid(100e-12, 44e-12, 22e-12, lo=lo, hi=hi)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["high_pct"] == pytest.approx(105.0, abs=1e-6)
    assert c["low_pct"] == pytest.approx(-5.0, abs=1e-6)
    assert c["peak_pct"] == pytest.approx(105.0, abs=1e-6)
    assert c["trough_pct"] == pytest.approx(-5.0, abs=1e-6)
    assert c["rise_ps"] == pytest.approx(0.6 * 44 / 1.1, abs=0.05)
    assert c["fall_ps"] == pytest.approx(0.6 * 22 / 1.1, abs=0.05)
    assert c["duty_pct"] == pytest.approx(expected_duty(100e-12, 44e-12, 22e-12, lo, hi), abs=0.01)


def test_worst_level_of_the_periods_both_orders():
    n = 12
    highs = [VDD] * n
    lows = [0.0] * n
    highs[3] = 0.93 * VDD       # a low top in the fourth period
    lows[5] = 0.06 * VDD        # a high bottom after the sixth period's fall (the seventh period's start)
    t, v = trapezoid(100e-12, 30e-12, 30e-12, highs=highs, lows=lows)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["high_pct"] == pytest.approx(93.0, abs=1e-6)
    assert c["low_pct"] == pytest.approx(6.0, abs=1e-6)
    # the other way round: the low top late, the high bottom early
    highs = [VDD] * n
    lows = [0.0] * n
    highs[6] = 0.91 * VDD
    lows[2] = 0.08 * VDD
    t, v = trapezoid(100e-12, 30e-12, 30e-12, highs=highs, lows=lows)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["high_pct"] == pytest.approx(91.0, abs=1e-6)
    assert c["low_pct"] == pytest.approx(8.0, abs=1e-6)


def test_level_is_the_plateau_not_the_kick():
    # an 85 % high level with a 7 % Miller kick 29 ps before each falling vdd/2 crossing: the level reads 85 % and
    # fails ckout_high's limit; the kick alone (its peak at 92 %) would pass it and is printed apart
    t_rise, t_high, t_fall, hi = 30e-12, 100e-12, 30e-12, 0.85 * VDD
    t, v = trapezoid(t_high, t_rise, t_fall, hi=hi)
    x = (VDD / 2) / hi
    falls = [0.1e-9 + k * T_PER + t_rise + t_high + (1 - x) * t_fall for k in range(12)]
    v = kick(t, v, [f - 29e-12 for f in falls], 0.07 * VDD)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["high_pct"] == pytest.approx(85.0, abs=0.01)
    assert c["peak_pct"] == pytest.approx(92.0, abs=0.01)
    assert c["high_pct"] < row_limit("ckout_high")["min"] <= c["peak_pct"]
    assert c["low_pct"] == pytest.approx(0.0, abs=1e-6)
    assert c["duty_pct"] == pytest.approx(expected_duty(t_high, t_rise, t_fall, hi=hi), abs=0.01)


def test_low_level_known():
    # a 6 % low level with a 7 % undershoot kick 29 ps before each rising crossing: 6 % read, -1 % its trough
    t_rise, t_high, t_fall, lo = 30e-12, 100e-12, 30e-12, 0.06 * VDD
    t, v = trapezoid(t_high, t_rise, t_fall, lo=lo)
    x = (VDD / 2 - lo) / (VDD - lo)
    rises = [0.1e-9 + k * T_PER + x * t_rise for k in range(1, 12)]
    v = kick(t, v, [r - 29e-12 for r in rises], -0.07 * VDD)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["low_pct"] == pytest.approx(6.0, abs=0.01)
    assert c["trough_pct"] == pytest.approx(-1.0, abs=0.01)
    assert c["high_pct"] == pytest.approx(100.0, abs=1e-6)
    lim = row_limit("ckout_low")
    assert lim["min"] <= c["low_pct"] <= lim["max"]
    # a low level below ground reads as such; one at 12 % fails the row's max, the kick at 5 % would pass it
    t, v = trapezoid(t_high, t_rise, t_fall, lo=-0.03 * VDD)
    assert measure.clock_levels(t, v, VDD, 0.2e-9)["low_pct"] == pytest.approx(-3.0, abs=1e-6)
    lo = 0.12 * VDD
    t, v = trapezoid(t_high, t_rise, t_fall, lo=lo)
    x = (VDD / 2 - lo) / (VDD - lo)
    v = kick(t, v, [0.1e-9 + k * T_PER + x * t_rise - 29e-12 for k in range(1, 12)], -0.07 * VDD)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["low_pct"] == pytest.approx(12.0, abs=0.01)
    assert c["trough_pct"] == pytest.approx(5.0, abs=0.01)
    assert c["low_pct"] > lim["max"] >= c["trough_pct"]


def test_least_high_greatest_low_with_kicks_both_orders():
    # the period with the lowest high level carries the largest kick, so that its maximum is not the least of
    # the maxima; the same for the low levels: the level is picked, not the extreme
    n = 12
    for k_hi, k_lo in ((3, 8), (8, 3)):
        highs = [VDD] * n
        lows = [0.0] * n
        highs[k_hi] = 0.88 * VDD
        lows[k_lo] = 0.08 * VDD          # the level after period k_lo - 1's fall
        t, v = trapezoid(100e-12, 30e-12, 30e-12, highs=highs, lows=lows)
        a = 0.1e-9 + k_hi * T_PER
        v = kick(t, v, [a + 30e-12 + 100e-12 + 0.5 / 0.88 * 30e-12 - 29e-12], 0.25 * VDD)  # peak at 113 %
        a = 0.1e-9 + k_lo * T_PER
        v = kick(t, v, [a + 0.42 / 0.92 * 30e-12 - 29e-12], -0.20 * VDD)  # trough at -12 %, 29 ps before the rise
        c = measure.clock_levels(t, v, VDD, 0.2e-9)
        assert c["high_pct"] == pytest.approx(88.0, abs=0.01)
        assert c["low_pct"] == pytest.approx(8.0, abs=0.01)
        assert c["peak_pct"] == pytest.approx(113.0, abs=0.01)
        assert c["trough_pct"] == pytest.approx(-12.0, abs=0.01)


def test_slowest_edge_both_orders():
    # slow rise, fast fall: the rise is the worst
    t, v = trapezoid(100e-12, 60e-12, 20e-12)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["rise_ps"] == pytest.approx(36.0, abs=0.05)
    assert c["fall_ps"] == pytest.approx(12.0, abs=0.05)
    assert c["edge_ps"] == pytest.approx(36.0, abs=0.05)
    # fast rise, slow fall: the fall is the worst, and rising and falling are not swapped
    t, v = trapezoid(100e-12, 20e-12, 60e-12)
    c = measure.clock_levels(t, v, VDD, 0.2e-9)
    assert c["rise_ps"] == pytest.approx(12.0, abs=0.05)
    assert c["fall_ps"] == pytest.approx(36.0, abs=0.05)
    assert c["edge_ps"] == pytest.approx(36.0, abs=0.05)


def test_edge_not_halved_or_doubled():
    t, v = trapezoid(100e-12, 50e-12, 50e-12)
    e = measure.clock_levels(t, v, VDD, 0.2e-9)["edge_ps"]
    assert e == pytest.approx(30.0, abs=0.05)
    t2, v2 = trapezoid(100e-12, 25e-12, 25e-12)
    assert measure.clock_levels(t2, v2, VDD, 0.2e-9)["edge_ps"] == pytest.approx(15.0, abs=0.05)


def test_window_start_respected():
    # a slow first few periods, then the clock settles: only the periods from t0 count
    t, v = trapezoid(100e-12, 30e-12, 30e-12, n=20)
    slow = t < 1.0e-9
    t_s, v_s = trapezoid(100e-12, 70e-12, 30e-12, n=20)
    v = np.where(slow, v_s, v)
    c = measure.clock_levels(t, v, VDD, 1.2e-9)
    assert c["edge_ps"] == pytest.approx(18.0, abs=0.05)
    assert measure.clock_levels(t, v, VDD, 0.0)["edge_ps"] == pytest.approx(42.0, abs=0.05)


def test_never_crosses_fails():
    t = np.arange(0, 4e-9, DT)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.clock_levels(t, np.zeros(t.size), VDD, 0.0)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.clock_levels(t, np.full(t.size, VDD), VDD, 0.0)
    # a tank-sized swing about a low level never reaches vdd/2
    with pytest.raises(MeasureError, match="never crosses"):
        measure.clock_levels(t, 0.3 + 0.13 * np.sin(2 * np.pi * 4e9 * t), VDD, 0.0)


def test_too_few_periods_fails():
    t, v = trapezoid(100e-12, 30e-12, 30e-12, n=7)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.clock_levels(t, v, VDD, 0.0)
    # enough periods in the record, but not after t0
    t, v = trapezoid(100e-12, 30e-12, 30e-12, n=12)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.clock_levels(t, v, VDD, 1.5e-9)


def test_stops_toggling_fails():
    # the clock runs, then stays low: the window holds no crossing after t0
    t, v = trapezoid(100e-12, 30e-12, 30e-12, n=4)
    t2 = np.arange(0, 5e-9, DT)
    v2 = np.zeros(t2.size)
    v2[: v.size] = v
    with pytest.raises(MeasureError):
        measure.clock_levels(t2, v2, VDD, 2e-9)


def test_swing_short_of_80_percent_has_no_edge():
    # crosses vdd/2 but tops out at 75 %: no 20-80 % edge, an error and never a figure
    t, v = trapezoid(100e-12, 30e-12, 30e-12, hi=0.75 * VDD)
    with pytest.raises(MeasureError, match="80 %"):
        measure.clock_levels(t, v, VDD, 0.2e-9)
    t, v = trapezoid(100e-12, 30e-12, 30e-12, lo=0.25 * VDD)
    with pytest.raises(MeasureError, match="20 %"):
        measure.clock_levels(t, v, VDD, 0.2e-9)


def test_bad_input_fails():
    t, v = trapezoid(100e-12, 30e-12, 30e-12)
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(MeasureError):
        measure.clock_levels(t, bad, VDD, 0.0)
    with pytest.raises(MeasureError):
        measure.clock_levels(t, v[:-1], VDD, 0.0)
    with pytest.raises(MeasureError):
        measure.clock_levels(t, v, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.clock_levels(t, v, float("nan"), 0.0)


def test_short_phase_fails():
    # sampled every 10 ps: a 30 ps high phase (then a 30 ps low one) holds too few samples to give a level
    t, v = trapezoid(10e-12, 20e-12, 20e-12)
    with pytest.raises(MeasureError, match="high phase .* four needed"):
        measure.clock_levels(t[::100], v[::100], VDD, 0.2e-9)
    t, v = trapezoid(200e-12, 20e-12, 20e-12)
    with pytest.raises(MeasureError, match="low phase .* four needed"):
        measure.clock_levels(t[::100], v[::100], VDD, 0.2e-9)
    # the same clocks sampled every 1 ps read
    assert measure.clock_levels(t[::10], v[::10], VDD, 0.2e-9)["low_pct"] == pytest.approx(0.0, abs=1e-6)


def _write(path, names, cols):
    rows = [" ".join(names)] + [" ".join(f"{x:.6e}" for x in r) for r in zip(*cols)]
    path.write_text("\n".join(rows) + "\n")


def _tank(t):
    return 0.5 + 0.25 * np.sin(2 * np.pi * 4e9 * t), 0.5 - 0.25 * np.sin(2 * np.pi * 4e9 * t)


def _ckout_dat(tmp_path, t, v):
    """ckout.dat of the clock v with a 4 GHz tank beside it, every 5th sample (0.5 ps); returns (path, t)."""
    t, v = t[::5], v[::5]
    tp, tn = _tank(t)
    p = tmp_path / "ckout.dat"
    _write(p, ck.COLUMNS, [t, v, tp, tn])
    return p, t


def test_reader_known(tmp_path):
    p, t = _ckout_dat(tmp_path, *trapezoid(100e-12, 40e-12, 40e-12, t_start=0.05e-9))
    f = ck.figures(p, VDD, 0.1e-9, t[-1])
    assert f["duty_pct"] == pytest.approx(56.0, abs=0.02)
    assert f["edge_ps"] == pytest.approx(24.0, abs=0.1)
    assert f["high_pct"] == pytest.approx(100.0, abs=0.01)
    assert f["low_pct"] == pytest.approx(0.0, abs=0.01)
    assert f["f_ghz"] == pytest.approx(4.0, abs=0.001)
    assert f["amp_se_v"] == pytest.approx(0.25, abs=0.001)


def test_reader_fails_on_missing_or_garbled(tmp_path):
    t, v = trapezoid(100e-12, 40e-12, 40e-12, t_start=0.05e-9)
    t, v = t[::5], v[::5]
    tp, tn = _tank(t)
    p = tmp_path / "ckout.dat"
    with pytest.raises(MeasureError):
        ck.figures(p, VDD, 0.1e-9, t[-1])                      # missing file
    p.write_text("")
    with pytest.raises(MeasureError):
        ck.figures(p, VDD, 0.1e-9, t[-1])                      # empty file
    _write(p, ["time", "v(tp)", "v(tn)"], [t, tp, tn])
    with pytest.raises(MeasureError, match="v\\(ckout\\)"):
        ck.figures(p, VDD, 0.1e-9, t[-1])                      # no ckout column
    bad = v.copy()
    bad[100] = np.nan
    _write(p, ck.COLUMNS, [t, bad, tp, tn])
    with pytest.raises(MeasureError):
        ck.figures(p, VDD, 0.1e-9, t[-1])                      # nan
    _write(p, ck.COLUMNS, [t, v, tp, tn])
    text = p.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    p.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        ck.figures(p, VDD, 0.1e-9, t[-1])                      # unparsed number
    _write(p, ck.COLUMNS, [t, np.zeros(t.size), tp, tn])
    with pytest.raises(MeasureError, match="never crosses"):
        ck.figures(p, VDD, 0.1e-9, t[-1])                      # a stuck ckout


def test_reader_reads_the_level_not_the_kick(tmp_path):
    t_rise, t_high, t_fall, hi = 40e-12, 100e-12, 40e-12, 0.85 * VDD
    t, v = trapezoid(t_high, t_rise, t_fall, hi=hi, t_start=0.05e-9)
    x = (VDD / 2) / hi
    v = kick(t, v, [0.05e-9 + k * T_PER + t_rise + t_high + (1 - x) * t_fall - 29e-12 for k in range(12)],
             0.07 * VDD)
    p, t = _ckout_dat(tmp_path, t, v)
    f = ck.figures(p, VDD, 0.1e-9, t[-1])
    assert f["high_pct"] == pytest.approx(85.0, abs=0.01)
    assert f["peak_pct"] == pytest.approx(92.0, abs=0.05)
    assert f["low_pct"] == pytest.approx(0.0, abs=0.01)
    assert f["high_pct"] < row_limit("ckout_high")["min"]


def test_bench_exits_1_on_a_bad_reading(tmp_path, monkeypatch, capsys):
    # the bench's own path from ckout.dat to its exit status: a missing file, a ckout that never crosses vdd/2
    # and a phase too short to read each stop it with a message and status 1, never a figure
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    p = tmp_path / "ckout.dat"
    t, v = trapezoid(10e-12, 20e-12, 20e-12, t_start=0.05e-9)
    t = t[::100]
    tp, tn = _tank(t)
    cases = [(None, "missing waveform file"), (np.full(t.size, 0.3), "never crosses"),
             (v[::100], "four needed")]
    for ckv, msg in cases:
        p.unlink(missing_ok=True)
        if ckv is not None:
            _write(p, ck.COLUMNS, [t, ckv, tp, tn])
        monkeypatch.setattr(ck, "run", lambda corner, temp, vdd: (ck.figures(p, VDD, 0.1e-9, t[-1]), 0.0))
        assert ck.main([]) == 1
        out = capsys.readouterr()
        assert "error: ckout bench:" in out.err and msg in out.err
        assert "high_pct" not in out.out


def test_start_of_a_crossing(monkeypatch):
    # a corner with a stored start takes its own; a crossing without one, the locked corner of its process
    monkeypatch.setattr(ck.vco_settle, "START", {"tt": (0.485, 0.315), "ss_hot": (0.520, 0.343),
                                                 "ff_cold": (0.459, 0.295)})
    assert ck.start_corner("tt") == "tt"
    assert ck.start_corner("ss_hot") == "ss_hot"
    assert ck.start_corner("ss_cold") == "ss_hot"
    assert ck.start_corner("ff_hot_low") == "ff_cold"
    assert ck.start_corner("sf") == "tt"
    monkeypatch.setattr(ck.vco_settle, "START", {"tt": (0.485, 0.315), "ss_cold": (0.565, 0.136)})
    assert ck.start_corner("ss_cold") == "ss_cold"
    with pytest.raises(Exception):
        ck.start_corner("nokit_corner")
