"""Short tests of the oscillator bench's own readers (benches/vco.py): band table, overlap in frequency order,
monotonic flag, the vi that reaches a target, and the deck's change of temperature and supply; known answers, both orders, bad input fails."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vb)


def table(step=75e6, span=200e6, f0=3.6e9):
    lo = [f0 + k * step for k in range(8)]
    hi = [f + span for f in lo]
    return lo, hi


def test_band_figures_known():
    lo, hi = table()
    f = vb.band_figures(lo, hi)
    assert f["f_min_ghz"] == pytest.approx(3.6)
    assert f["f_max_ghz"] == pytest.approx(3.6 + 7 * 0.075 + 0.2)
    # overlap of adjacent bands = span - step = 125 MHz (a factor of 2 or a swapped difference misses)
    assert f["overlap_min_mhz"] == pytest.approx(125.0)
    assert f["band3_lo_ghz"] == pytest.approx(3.825) and f["band3_hi_ghz"] == pytest.approx(4.025)
    assert f["codes_monotonic"] == 1


def test_overlap_picks_worst_in_both_orders():
    lo, hi = table()
    hi_a = list(hi)
    hi_a[1] -= 100e6           # band 1 overlaps band 2 by 25 MHz only
    hi_b = list(hi)
    hi_b[6] -= 100e6           # the same narrow gap at the other end of the table
    assert vb.band_figures(lo, hi_a)["overlap_min_mhz"] == pytest.approx(25.0)
    assert vb.band_figures(lo, hi_b)["overlap_min_mhz"] == pytest.approx(25.0)


def test_gap_is_negative():
    lo, hi = table(span=60e6)  # bands narrower than the step: 15 MHz gaps
    assert vb.band_figures(lo, hi)["overlap_min_mhz"] == pytest.approx(-15.0)


def test_overlap_in_frequency_order_and_monotonic_flag():
    lo, hi = table()
    # codes 3 and 4 swapped in frequency: the flag drops, the overlap still pairs neighbours in frequency
    lo[3], lo[4] = lo[4], lo[3]
    hi[3], hi[4] = hi[4], hi[3]
    f = vb.band_figures(lo, hi)
    assert f["codes_monotonic"] == 0
    assert f["overlap_min_mhz"] == pytest.approx(125.0)
    lo2, hi2 = table()
    hi2[5] = hi2[4] - 1e6      # only the high end falls: still not monotonic
    assert vb.band_figures(lo2, hi2)["codes_monotonic"] == 0


def test_crossing_vi_known():
    vis = [0.3, 0.4, 0.6, 0.8]
    fs = [3.90e9, 3.94e9, 4.02e9, 4.10e9]   # 400 MHz/V
    assert vb.crossing_vi(vis, fs, 4.0e9) == pytest.approx(0.55)
    # order of the points does not matter
    assert vb.crossing_vi(vis[::-1], fs[::-1], 4.0e9) == pytest.approx(0.55)


def test_crossing_vi_not_reached_fails():
    with pytest.raises(vb.spice.BenchError):
        vb.crossing_vi([0.3, 0.6, 0.9], [3.7e9, 3.8e9, 3.9e9], 4.0e9)


def test_conditions_follow_params():
    deck = "t\n.include header.spice\n.include cells.spice\n.include params.spice\nr1 a 0 1\n"
    d = vb.with_conditions(deck, -40, 1.14)
    assert d.index(".temp -40") > d.index(".include params.spice")
    assert ".param vdd=1.14" in d
    with pytest.raises(vb.spice.BenchError):
        vb.with_conditions("t\nr1 a 0 1\n", 125, 1.26)
