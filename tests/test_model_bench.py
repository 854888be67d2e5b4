"""benches/pll_model.py: the arithmetic on the decks' figures, with known answers, both orders, bad input."""
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll_model as pm  # noqa: E402
from model import params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt_plan.json"


def test_charge_slope():
    o = np.array([-100, -20, 20, 100, 230]) * 1e-12
    q = 280e-6 * o + 3e-15
    assert pm.charge_slope(o, q) == pytest.approx(280e-6)
    assert pm.charge_slope(o[1:3], q[1:3]) == pytest.approx(280e-6)
    with pytest.raises(pm.ModelBenchError, match="swapped"):
        pm.charge_slope(o, -q)
    with pytest.raises(pm.ModelBenchError):
        pm.charge_slope(o, q[:4])
    with pytest.raises(pm.ModelBenchError):
        pm.charge_slope(o, np.where(o > 0, np.nan, q))


def test_rail():
    v = np.linspace(0, 1.2, 121)
    i_up = 20e-6 * np.clip((1.1 - v) / 0.1, 0, 1)       # falls from full at 1.0 V to 0 at 1.1 V: half at 1.05
    i_dn = 20e-6 * np.clip(v / 0.1, 0, 1)               # half at 0.05 V
    assert pm.rail(v, i_up, top=True) == pytest.approx(1.05, abs=1e-6)
    assert pm.rail(v, i_dn, top=False) == pytest.approx(0.05, abs=1e-6)
    with pytest.raises(pm.ModelBenchError):
        pm.rail(v, np.full_like(v, 20e-6), top=True)
    with pytest.raises(pm.ModelBenchError):
        pm.rail(v[::-1], i_up)


def test_step_gain_recovers_doublet():
    k, dv, a, tau = 200e6, 0.04, 0.8, 20e-9
    resp = lambda t: k * dv * (1 - (1 - a) * math.exp(-t / tau))   # noqa: E731
    kl, ks, fz, fp = pm.step_gain(resp(0), resp(10e-9), resp(1e-6), dv, 10e-9)
    assert kl == pytest.approx(k, rel=1e-6)
    assert ks == pytest.approx(a * k, rel=1e-6)
    assert fp == pytest.approx(1 / (2 * math.pi * tau), rel=1e-6)
    assert fz == pytest.approx(fp / a, rel=1e-6)
    # the same with the step down: the gain is a slope, its sign kept
    kl2, _, fz2, fp2 = pm.step_gain(-resp(0), -resp(10e-9), -resp(1e-6), -dv, 10e-9)
    assert (kl2, fz2, fp2) == pytest.approx((kl, fz, fp))


def test_step_gain_no_doublet_and_errors():
    assert pm.step_gain(8e6, 8.05e6, 8.1e6, 0.04, 10e-9)[2:] == (0.0, 0.0)
    with pytest.raises(pm.ModelBenchError, match="falls"):
        pm.step_gain(-8e6, -8e6, -8e6, 0.04, 10e-9)
    with pytest.raises(pm.ModelBenchError, match="between"):
        pm.step_gain(6e6, 9e6, 8e6, 0.04, 10e-9)
    with pytest.raises(pm.ModelBenchError):
        pm.step_gain(6e6, float("nan"), 8e6, 0.04, 10e-9)


def test_window_threshold_both_orders():
    e = np.array([50, 70, 90, 110, 130]) * 1e-12
    pos = [False, False, True, True, True]        # flags from 90: window 80 ps
    neg = [False, False, False, True, True]       # from 110: 100 ps
    assert pm.window_threshold(e, pos, neg) == pytest.approx(80e-12)
    assert pm.window_threshold(e, neg, pos) == pytest.approx(80e-12)
    with pytest.raises(pm.ModelBenchError, match="monotonic"):
        pm.window_threshold(e, [False, True, False, True, True], neg)
    with pytest.raises(pm.ModelBenchError, match="no flag"):
        pm.window_threshold(e, [False] * 5, neg)
    with pytest.raises(pm.ModelBenchError, match="already"):
        pm.window_threshold(e, [True] * 5, neg)
    with pytest.raises(pm.ModelBenchError):
        pm.window_threshold(e, pos[:4], neg)


def test_flag_level():
    assert pm.flag_level(1.19, 1.2) is True
    assert pm.flag_level(0.01, 1.2) is False
    with pytest.raises(pm.ModelBenchError):
        pm.flag_level(0.6, 1.2)
    with pytest.raises(pm.ModelBenchError):
        pm.flag_level(float("nan"), 1.2)


def test_lock_point():
    vi = [0.35, 0.85]
    f = [[3.6e9 + 0.1e9 * c, 3.85e9 + 0.1e9 * c] for c in range(8)]
    # code 2 reaches 4.0 GHz at 0.75 V, code 3 at 0.55 V, code 4 at 0.35 V: nearest 0.6 V is code 3
    code, v = pm.lock_point(vi, f, 0.6)
    assert code == 3 and v == pytest.approx(0.55)
    assert pm.lock_point(vi, f[::-1], 0.6)[0] == 4          # a table in the wrong order picks another code
    with pytest.raises(pm.ModelBenchError, match="no band"):
        pm.lock_point(vi, [[3.0e9, 3.1e9]] * 8, 0.6)


def test_lock_point_search_matches_the_whole_table():
    vi = [0.35, 0.85]
    f = [[3.6e9 + 0.1e9 * c, 3.85e9 + 0.1e9 * c] for c in range(8)]
    asked = []

    def code_row(c):
        asked.append(c)
        return f[c]

    # nearest 0.6 V is code 3 (0.55 V); from code 0 the search walks up and stops past the crossing
    for vpref in (0.6, 0.4, 0.8, 0.36):
        whole = pm.lock_point(vi, f, vpref)
        for code0 in range(8):
            asked.clear()
            code, v, rows = pm.lock_point_search(code_row, code0, vi, vpref)
            assert (code, v) == pytest.approx(whole)
            assert len(set(asked)) == len(asked)            # no code measured twice
            assert sum(r is not None for r in rows) == len(asked)
    asked.clear()
    assert pm.lock_point_search(code_row, 3, vi, 0.6)[0] == 3 and sorted(asked) == [2, 3]
    # two measured bands out of order: every code is measured and the whole table decides (a disorder among
    # codes the search does not reach is the oscillator bench's row vco_band_code_direction, not this search's)
    g = [f[c] for c in (0, 1, 2, 4, 3, 5, 6, 7)]
    asked.clear()
    code, v, rows = pm.lock_point_search(lambda c: (asked.append(c), g[c])[1], 4, vi, 0.6)
    assert (code, v) == pytest.approx(pm.lock_point(vi, g, 0.6)) and sorted(asked) == list(range(8))
    with pytest.raises(pm.ModelBenchError, match="no band"):
        pm.lock_point_search(lambda c: [3.0e9 + 1e6 * c, 3.1e9 + 1e6 * c], 4, vi, 0.6)


def test_agree_pct():
    t = np.full(40, 10e-12)
    t[0] = 200e-12
    m = t.copy()
    m[0] = 190e-12
    m[5] = 40e-12                     # 30 ps off at cycle 6
    assert pm.agree_pct(t, m) == pytest.approx(15.0)
    # the step is the transistor's first error: the other order divides by the model's
    assert pm.agree_pct(m, t) == pytest.approx(100 * 30 / 190)
    with pytest.raises(pm.ModelBenchError, match="without a compared edge"):
        pm.agree_pct(np.where(np.arange(40) == 7, np.nan, t), m)
    with pytest.raises(pm.ModelBenchError, match="39"):
        pm.agree_pct(t[:39], m[:39])
    with pytest.raises(pm.ModelBenchError, match="no step"):
        pm.agree_pct(np.zeros(40), m)


def test_jitter_by_source():
    from model import noise
    p = params.load(CASE)
    f = np.logspace(3, 8, 200)
    flat = 1e-12 * np.ones_like(f)
    # an output source is unshaped: its jitter is that of its own PSD
    out = noise.Source("buf", "output", f, flat)
    vco = noise.Source("vco", "vco", f, 1e-6 * (1e6 / f) ** 2)
    total, by, _ = pm.jitter(p, [out, vco])
    assert by["buf"] == pytest.approx(noise.integrate_jitter_s(f, flat) * 1e12, rel=1e-3)
    assert total == pytest.approx(math.hypot(by["buf"], by["vco"]), rel=1e-3)
    with pytest.raises(pm.ModelBenchError, match="band"):
        pm.jitter(p, [noise.Source("x", "input", f[50:], flat[50:])])
    with pytest.raises(pm.ModelBenchError, match="no source"):
        pm.jitter(p, [])


def test_wide_figures_and_the_floor_by_swing():
    from model import noise
    p = params.load(CASE)
    f = np.logspace(3, 9, 300)
    # a white output floor of -150 dBc/Hz and an oscillator at -100 dBc/Hz at 1 MHz falling 20 dB a decade
    buf = noise.Source("clkbuf", "output", f, 2 * 10 ** (-150 / 10) * np.ones_like(f))
    vco = noise.Source("vco_core", "vco", f, 2 * 10 ** (-100 / 10) * (1e6 / f) ** 2)
    w = pm.wide_figures(p, [buf, vco], {"min_swing": [noise.Source("clkbuf", "output", f, 10 * buf.s_rad2_hz)]})
    # at 100 MHz the loop is far away: the oscillator -140 dBc/Hz plus the floor -150 dBc/Hz
    hand = 10 * math.log10(10 ** -14 + 10 ** -15)
    assert w["ckout_floor_dbc_hz"] == pytest.approx(hand, abs=0.05)
    assert w["ckout_floor_min_swing_dbc_hz"] == pytest.approx(10 * math.log10(10 ** -14 + 10 ** -14), abs=0.05)
    # 10 kHz - 1 GHz: the floor alone integrates to sqrt(2e-15 * 1e9) rad; the whole is more than the band's
    floor_only = math.sqrt(2e-15 * (1e9 - 1e4)) / (2 * math.pi * 4e9) * 1e12
    assert pm.wide_figures(p, [buf])["jitter_wide_ps"] == pytest.approx(floor_only, rel=1e-3)
    assert w["jitter_wide_ps"] > pm.jitter(p, [buf, vco])[0]
    with pytest.raises(pm.ModelBenchError, match="not among the sources"):
        pm.wide_figures(p, [buf, vco], {"x": [noise.Source("other", "output", f, buf.s_rad2_hz)]})


def test_oscillator_by_source_leaves_out_rp_and_adds_in_power():
    from model import noise
    f = np.logspace(3, 9, 61)
    a = noise.Source("vco_core", "vco", f, 2 * 10 ** (-116 / 10) * (1e6 / f) ** 2)
    b = noise.Source("bias_vco", "vco", f, 2 * 10 ** (-96 / 10) * (1e6 / f) ** 2)
    r = noise.Source("rp", "vco", f, 2 * 10 ** (-90 / 10) * (1e6 / f) ** 2)
    o = noise.Source("clkbuf", "output", f, np.ones_like(f) * 1e-15)
    by = pm.oscillator_by_source([a, b, r, o])
    assert set(by) == {"vco_core", "bias_vco", "all"}
    assert by["vco_core"] == pytest.approx(-116, abs=0.01)
    assert by["all"] == pytest.approx(10 * math.log10(10 ** -11.6 + 10 ** -9.6), abs=0.01)
    with pytest.raises(pm.ModelBenchError, match="no oscillator"):
        pm.oscillator_by_source([r, o])


def test_noise_sources_saved_and_read_back(tmp_path):
    from model import noise
    f = np.logspace(3, 8, 41)
    srcs = [noise.Source("cp_int", "int", f, 1e-15 * (1 + 1e5 / f)), noise.Source("vco", "vco", f, 1e-6 / f ** 2)]
    pm.save_sources(srcs, tmp_path / "s.json")
    back = pm.load_sources(tmp_path / "s.json")
    assert [(s.name, s.where) for s in back] == [("cp_int", "int"), ("vco", "vco")]
    assert all(np.array_equal(a.s_rad2_hz, b.s_rad2_hz) and np.array_equal(a.f_hz, b.f_hz)
               for a, b in zip(srcs, back))
    p = params.load(CASE)
    assert pm.jitter(p, back)[0] == pm.jitter(p, srcs)[0]
    with pytest.raises(pm.ModelBenchError, match="no noise sources"):
        pm.load_sources(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('[{"name": "x", "where": "int"}]')
    with pytest.raises(pm.ModelBenchError, match="not a list of noise sources"):
        pm.load_sources(tmp_path / "bad.json")
    (tmp_path / "bad.json").write_text('[{"name": "x", "where": "pfd", "f_hz": [1, 2], "s_rad2_hz": [1, 1]}]')
    with pytest.raises(noise.NoiseError):
        pm.load_sources(tmp_path / "bad.json")


def test_step_comparison_saved_with_unmeasured_fields_null(tmp_path):
    import json
    d = dict(params.load(CASE).__dict__)
    d["osc_start_s"] = math.nan
    d["band_f"] = tuple(tuple(math.nan for _ in r) if k != 4 else r for k, r in enumerate(d["band_f"]))
    view = params.Params(**d)
    t = np.linspace(230e-12, 5e-12, 40)
    pm.save_step(view, 4, 0.575, t, t * 1.01, tmp_path / "step.json")
    s = json.loads((tmp_path / "step.json").read_text())
    assert s["band"] == 4 and s["vi0"] == 0.575 and s["params"]["osc_start_s"] is None
    assert s["params"]["band_f"][0][0] is None and s["params"]["band_f"][4] == list(d["band_f"][4])
    assert s["err_t_s"] == pytest.approx(list(t)) and s["err_m_s"] == pytest.approx(list(t * 1.01))


def fake_runs(monkeypatch):
    """pll_model's decks stood in by figures of a made-up PLL (no ngspice): the tags of the runs asked for."""
    asked = []
    rows = {c: (3.7e9 + 0.08e9 * c, 4.0e9 + 0.08e9 * c) for c in range(8)}   # codes 0-3 reach 4.0 GHz

    def run(deck, tag, params, cells, needs=()):
        asked.append(tag)
        if deck == "model_lf.sp":
            return {"rp_kohm": 6.85, "cp_pf": 1.07, "ci_pf": 15.3, "vpref_v": 0.6}, None
        if deck == "model_vco.sp":
            lo, hi = rows[int(params["code"])]
            return {"f1_ghz": lo / 1e9, "f2_ghz": hi / 1e9}, None
        if deck == "model_pump.sp":
            o = np.array(pm.PUMP_OFFSETS)
            f = {f"qp{k + 1}_fc": 353e-6 * x * 1e15 for k, x in enumerate(o)}
            f.update({f"qi{k + 1}_fc": 27.6e-6 * x * 1e15 for k, x in enumerate(o)})
            return dict(f, dnw_ps=168.0, upw_ps=170.0, dref_ps=270.0, dfb_ps=269.5), None
        if deck == "model_pfd_fb.sp":
            return {"dref_ps": 272.0, "dfb_ps": 269.0, "e2_ps": 150.0, "e3_ps": -150.0}, None
        if deck == "model_kstep.sp":
            f = [3.98068, 3.98294, 3.98536, 3.98753]
            step = {"kstep_none": (0, 0, 0), "kstep_vp": (0.00771, 0.00812, 0.00858),
                    "kstep_vi": (0.02286, 0.02302, 0.02502)}[tag]
            out = {"f1_ghz": f[0], "qvp_fc": -0.34, "qvi_fc": -0.58}
            out.update({f"f{k + 2}_ghz": f[k + 1] + step[k] for k in range(3)})
            if tag == "kstep_vp":
                out["qvp_fc"] = -17.3
            if tag == "kstep_vi":
                out["qvi_fc"] = -51.95
            return out, None
        raise AssertionError(f"no stand-in for {deck}")

    monkeypatch.setattr(pm, "_run", run)
    monkeypatch.setattr(pm, "run_rails", lambda: asked.append("rails") or {"vi_min": 0.3, "vi_max": 0.9})
    monkeypatch.setattr(pm, "run_pemon", lambda vdd: asked.append("pemon") or 100e-12)
    monkeypatch.setattr(pm, "run_startup", lambda: asked.append("startup") or 0.3e-6)
    monkeypatch.setattr(pm, "vco_time", lambda corner, k: asked.append(k) or 50e-9)
    monkeypatch.setenv("CORNER", "tt")
    return asked


def test_gain_mode_runs_only_what_bandwidth_and_peaking_read(monkeypatch, capsys):
    asked = fake_runs(monkeypatch)
    g, extra = pm.measure_gains("tt", 1.2, "model")
    whole = sorted(asked)
    assert {"rails", "pemon", "startup", "pfd_fb", "band_settle_s", "osc_start_s"} <= set(whole)
    assert [t for t in whole if t.startswith("band") and t[4:].isdigit()] == [f"band{c}" for c in range(8)]
    assert extra["lock_code"] == 2
    asked.clear()
    gg, gextra = pm.measure_gains("tt", 1.2, "gain", code0=4)
    # the filter, the pumps, the three K steps and the codes that find the lock point: nothing else
    assert sorted(asked) == ["band1", "band2", "band3", "band4", "kstep_none", "kstep_vi", "kstep_vp", "lf",
                             "pump"]
    assert gextra["lock_code"] == 2 and gextra["vi_lock"] == extra["vi_lock"]
    assert gg["t_pfd_skew_s"] is None and gg["vi_min"] is None and gg["pe_threshold_s"] is None
    # the same decks' figures give the same bandwidth and peaking in both modes
    capsys.readouterr()
    pm.print_loop(pm.gains_view(g), extra)
    whole_loop = capsys.readouterr().out
    pm.print_gains(gg, gextra)
    pm.print_loop(pm.gains_view(gg), gextra)
    out = capsys.readouterr().out
    assert "pfd_skew_loop_ps" not in out and "vi_min_v" not in out
    figs = pm.spice.parse_figures(out)
    ref = pm.spice.parse_figures(whole_loop)
    assert figs["bw_mhz"] == ref["bw_mhz"] and figs["peaking_db"] == ref["peaking_db"]
    assert 1 < figs["bw_mhz"] < 10 and 0 < figs["peaking_db"] < 3


def test_loop_mode_runs_what_the_step_response_reads(monkeypatch):
    asked = fake_runs(monkeypatch)
    g, extra = pm.measure_gains("tt", 1.2, "loop", code0=4, workers=1)
    # the gain mode's runs, the rails and the PFD's path skew: no start, band-switch, bias-start or monitor run
    assert sorted(asked) == ["band1", "band2", "band3", "band4", "kstep_none", "kstep_vi", "kstep_vp", "lf",
                             "pfd_fb", "pump", "rails"]
    assert extra["lock_code"] == 2 and "osc_start_s" not in g and g["bias_start_s"] is None
    assert g["t_pfd_skew_s"] == pytest.approx(2.5e-12) and g["vi_max"] == 0.9 and g["pe_threshold_s"] is None
    assert all(math.isnan(x) for c in (0, 5, 6, 7) for x in g["band_f"][c])
    with pytest.raises(pm.ModelBenchError, match="no mode"):
        pm.measure_gains("tt", 1.2, "fast")
