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


def test_span_steps_known():
    lo, hi = table(step=75e6, span=200e6)
    assert vb.band_figures(lo, hi)["span_steps_min"] == pytest.approx(200 / 75)
    hi[5] -= 50e6              # one narrow band: 150 MHz over the same mean step
    assert vb.band_figures(lo, hi)["span_steps_min"] == pytest.approx(150 / 75, rel=0.02)


def test_search_pick_nearest_mid_both_orders():
    # code 3 crosses 4.0 GHz at vi 0.55 (near mid), code 4 at 0.80: code 3 wins
    lo = [3.5e9, 3.6e9, 3.7e9, 3.9e9, 3.95e9, 4.2e9, 4.3e9, 4.4e9]
    hi = [3.7e9, 3.8e9, 3.9e9, 4.1e9, 4.0125e9, 4.4e9, 4.5e9, 4.6e9]
    k, v = vb.search_pick(lo, hi)
    assert k == 3 and v == pytest.approx(0.6)
    # the same gap the other way round: code 4 now nearer mid-range
    lo2, hi2 = list(lo), list(hi)
    lo2[3], hi2[3] = 3.99e9, 4.04e9      # code 3 crosses at 0.45
    lo2[4], hi2[4] = 3.95e9, 4.05e9      # code 4 crosses at 0.60
    assert vb.search_pick(lo2, hi2)[0] == 4


def test_search_pick_none_fails():
    lo = [3.0e9 + k * 1e6 for k in range(8)]
    hi = [f + 10e6 for f in lo]
    with pytest.raises(vb.spice.BenchError):
        vb.search_pick(lo, hi)


def test_local_slope_known():
    vis = [0.35, 0.475, 0.6, 0.725, 0.85]
    fs = [3.9e9 + 400e6 * (v - 0.35) + (0 if v < 0.6 else 50e6 * (v - 0.6)) for v in vis]
    assert vb.local_slope(vis, fs, 0.5) == pytest.approx(400e6)
    assert vb.local_slope(vis[::-1], fs[::-1], 0.7) == pytest.approx(450e6)


def test_tail_margin_worst_both_orders():
    a = {"x": {"vsd": 0.30, "vdsat": 0.15}, "y": {"vsd": 0.20, "vdsat": 0.16}}
    b = {"y": {"vsd": 0.20, "vdsat": 0.16}, "x": {"vsd": 0.30, "vdsat": 0.15}}
    for d in (a, b):
        m, tag = vb.tail_margin(d)
        assert tag == "y" and m == pytest.approx(0.04)
    with pytest.raises(vb.spice.BenchError):
        vb.tail_margin({})


def test_bank_stress_known_and_missing():
    import numpy as np
    t = np.linspace(0, 1e-9, 1001)
    w = {}
    for k in range(3):
        w[f"v(xvco.g{k})"] = np.zeros_like(t)
        w[f"v(xvco.x{k})"] = 0.75 + 0.3 * np.sin(2 * np.pi * 4e9 * t)
        w[f"v(xvco.y{k})"] = 0.75 - 0.3 * np.sin(2 * np.pi * 4e9 * t)
    w["v(xvco.g2)"] = np.full_like(t, 1.2)      # bit 2 on: its gate at vdd over terminals at 0.75 +- 0.3
    sel = t >= 0
    vg, vds = vb.bank_stress(w, sel)
    assert vg == pytest.approx(1.05, abs=2e-3)   # |0 - (0.75 + 0.3)| beats |1.2 - 0.45|
    assert vds == pytest.approx(0.6, abs=2e-3)
    del w["v(xvco.y1)"]
    with pytest.raises(vb.spice.BenchError):
        vb.bank_stress(w, sel)


def test_bank_stress_worst_from_either_state():
    import numpy as np
    t = np.linspace(0, 1e-9, 1001)
    w = {}
    for k in range(3):                          # every bit on: gate 1.3 V over terminals near 0 V
        w[f"v(xvco.g{k})"] = np.full_like(t, 1.3)
        w[f"v(xvco.x{k})"] = 0.02 * np.sin(2 * np.pi * 4e9 * t)
        w[f"v(xvco.y{k})"] = -0.02 * np.sin(2 * np.pi * 4e9 * t)
    w["v(xvco.g0)"] = np.zeros_like(t)          # bit 0 off, its terminals at 0.75 +- 0.2
    w["v(xvco.x0)"] = 0.75 + 0.2 * np.sin(2 * np.pi * 4e9 * t)
    w["v(xvco.y0)"] = 0.75 - 0.2 * np.sin(2 * np.pi * 4e9 * t)
    vg, vds = vb.bank_stress(w, t >= 0)
    assert vg == pytest.approx(1.32, abs=2e-3)  # the on gate over its terminal's -20 mV beats 0.95 V
    assert vds == pytest.approx(0.4, abs=2e-3)


def test_model_bench_functions_exposed():
    # the model bench looks them up on benches/vco.py by name
    assert callable(vb.band_switch_settle_s) and callable(vb.osc_start_s)
    assert vb.band_switch_settle_s.__name__ == "band_switch_settle_s"
    assert vb.osc_start_s.__name__ == "osc_start_s"


def fake_oscillator(monkeypatch):
    """one_run stood in by a made-up oscillator (no ngspice): the tags of the runs asked for."""
    asked = []

    def one_run(tag, deck, cells, start, vi, vp, code, cond=None):
        asked.append(tag)
        push = 0 if cond is None else -450e6 * (cond[1] - 1.2)
        f = 3.70e9 + 0.08e9 * code + 0.5e9 * (vi - 0.35) + 0.2e9 * (vp - 0.6) + push
        return {"f": f, "p": 3.1e-3, "cm": 0.485, "amp": 0.3, "vsd": 0.35, "vdsat": 0.14 + 0.01 * code,
                "il0": 25e-3, "vg": 1.2, "vds": 0.8}

    monkeypatch.setattr(vb, "one_run", one_run)
    monkeypatch.setenv("CORNER", "tt")
    return asked


def test_default_runs_only_what_the_rows_and_the_datasheet_read(monkeypatch, capsys):
    asked = fake_oscillator(monkeypatch)
    assert vb.main([]) == 0
    figs = vb.spice.parse_figures(capsys.readouterr().out)
    band = sorted(f"c{k}_{e}" for k in range(8) for e in ("lo", "hi"))
    assert sorted(asked) == sorted(["c4_cal", "c4_mid"] + band)
    assert figs["f_min_ghz"] == pytest.approx(3.70) and figs["f_max_ghz"] == pytest.approx(4.51)
    assert figs["overlap_min_mhz"] == pytest.approx(170.0) and figs["codes_monotonic"] == 1
    assert figs["power_mw"] == pytest.approx(3.1) and figs["tail_margin_min_v"] == pytest.approx(0.14)
    assert figs["search_code"] == 2 and "ki060_mhz_v" not in figs and "pushing_mhz_v" not in figs


def test_gains_add_the_gain_and_pushing_runs(monkeypatch, capsys):
    asked = fake_oscillator(monkeypatch)
    assert vb.main(["--gains"]) == 0
    figs = vb.spice.parse_figures(capsys.readouterr().out)
    assert len(asked) == 18 + 8 + 3 + 4     # code 2 picked: its three tuning points, then the four lock runs
    assert figs["ki060_mhz_v"] == pytest.approx(500.0) and figs["kp_mhz_v"] == pytest.approx(200.0)
    assert figs["pushing_mhz_v"] == pytest.approx(-450.0) and figs["vi_4g0_v"] == pytest.approx(0.63)
    assert figs["overlap_min_mhz"] == pytest.approx(170.0)
