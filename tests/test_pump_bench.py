"""Short tests of the pump and spur benches' own reading and arithmetic: known answers tight enough to catch a
factor of 2 or a swapped sign or edge, the worst picked in both orders, and garbled or missing input, which
must fail."""
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
import spur  # noqa: E402
from pllbench import measure  # noqa: E402

F = 125e6
T = 1 / F


def grid(n=4001, t0=0.0, span=2 * T, seed=1):
    """Non-uniform time points, as a simulator writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, n - 1)
    t = t0 + np.concatenate(([0.0], np.cumsum(steps))) * span / steps.sum()
    t[-1] = t0 + span
    return t


def test_tone_known_amplitude_and_phase():
    t = grid()
    v = 0.6 + 1e-3 * np.cos(2 * np.pi * F * (t - 1e-9) + 0.7) + 3e-4 * np.cos(4 * np.pi * F * t)
    a = spur.tone(t, v, F, 1e-9)
    assert abs(abs(a) - 1e-3) < 1e-5
    assert abs(cmath.phase(a) - 0.7) < 1e-2


def test_tone_factor_two_and_sign():
    t = grid()
    a1 = spur.tone(t, 1e-3 * np.cos(2 * np.pi * F * t), F, 0.0)
    a2 = spur.tone(t, 2e-3 * np.cos(2 * np.pi * F * t), F, 0.0)
    an = spur.tone(t, -1e-3 * np.cos(2 * np.pi * F * t), F, 0.0)
    assert abs(a2 / a1 - 2) < 1e-3
    assert abs(an / a1 + 1) < 1e-3


def test_tone_removes_drift():
    # a net charge left over the period is a ramp: it must not read as a tone
    t = grid()
    v = 0.6 + 1e-2 * (t / T)
    assert abs(spur.tone(t, v, F, 0.0)) < 1e-7


def test_tone_garbled_input_fails():
    t = grid()
    v = np.cos(2 * np.pi * F * t)
    with pytest.raises(measure.MeasureError):
        spur.tone(t[:100], v[:100], F, 0.0)          # does not cover the period
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError):
        spur.tone(t, bad, F, 0.0)
    with pytest.raises(measure.MeasureError):
        spur.tone(t[::-1], v, F, 0.0)
    with pytest.raises(measure.MeasureError):
        spur.tone(t, v[:-1], F, 0.0)


def test_spur_known_answer():
    # 200 MHz/V and 100 uV: deviation 20 kHz, beta/2 = 20e3 / (2 * 125e6) = 8e-5: -81.94 dBc
    s = spur.spur_dbc(200e6, 1e-4, 370e6, 0.0, F)
    assert abs(s - 20 * math.log10(8e-5)) < 1e-9
    assert abs(s - (-81.938)) < 1e-2
    # factor 2 in ripple is 6.02 dB
    assert abs(spur.spur_dbc(200e6, 2e-4, 370e6, 0.0, F) - s - 6.0206) < 1e-3


def test_spur_phasors_add():
    one = spur.spur_dbc(200e6, 1e-4, 200e6, 1e-4, F)
    opposed = spur.spur_dbc(200e6, 1e-4, 200e6, -0.5e-4, F)
    assert abs(one - (20 * math.log10(2 * 2e4 / (2 * F)))) < 1e-9
    assert abs(opposed - (20 * math.log10(1e4 / (2 * F)))) < 1e-9


def test_spur_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        spur.spur_dbc(float("nan"), 1e-4, 370e6, 0.0, F)
    with pytest.raises(measure.MeasureError):
        spur.spur_dbc(-200e6, 1e-4, 370e6, 0.0, F)
    with pytest.raises(measure.MeasureError):
        spur.spur_dbc(200e6, 0.0, 370e6, 0.0, F)
    with pytest.raises(measure.MeasureError):
        spur.spur_dbc(200e6, "1e-4", 370e6, 0.0, F)


def test_cycle_charge_known():
    t = grid(n=40001, span=T)
    i = np.where((t > 2e-9) & (t < 2.5e-9), 20e-6, 0.0)
    q = pump.cycle_charge(t, i, (0.0, T))
    assert abs(q - 20e-6 * 0.5e-9) < 0.01 * 1e-14
    assert abs(pump.cycle_charge(t, -i, (0.0, T)) + q) < 1e-20
    with pytest.raises(measure.MeasureError):
        pump.cycle_charge(t, i, (0.0, 2 * T))


def test_zero_offset_known_and_sign():
    # 20 uA pump, 0.4 fC of net DN charge at zero offset: balance when fb lags by +20 ps
    q = lambda o: 20e-6 * o - 0.4e-15  # noqa: E731
    assert abs(pump.zero_offset(-20e-12, q(-20e-12), 20e-12, q(20e-12)) - 20e-12) < 1e-16
    assert abs(pump.zero_offset(20e-12, q(20e-12), -20e-12, q(-20e-12)) - 20e-12) < 1e-16
    # swapped UP and DN: charge falls with lag, which must be refused
    with pytest.raises(measure.MeasureError):
        pump.zero_offset(-20e-12, -q(-20e-12), 20e-12, -q(20e-12))
    with pytest.raises(measure.MeasureError):
        pump.zero_offset(-20e-12, 1e-15, 20e-12, 1e-15)
    with pytest.raises(measure.MeasureError):
        pump.zero_offset(-20e-12, float("nan"), 20e-12, 1e-15)


def test_dc_step_to_the_zero_and_its_least_step():
    # -0.4 fC at a measured 4 ps on a 20 uA pump: the zero 20 ps further on
    assert abs(pump.dc_step({"e": 4e-12, "q": -0.4e-15}, (19e-6, 21e-6)) - 24e-12) < 1e-16
    assert abs(pump.dc_step({"e": 4e-12, "q": 0.4e-15}, (19e-6, 21e-6)) + 16e-12) < 1e-16
    # a point within the least step of its zero: round 2 the least step away, on the zero's side
    assert abs(pump.dc_step({"e": 4e-12, "q": -0.01e-15}, (20e-6, 20e-6)) - (4e-12 + pump.R2_MIN_STEP)) < 1e-16
    assert abs(pump.dc_step({"e": 4e-12, "q": 0.01e-15}, (20e-6, 20e-6)) - (4e-12 - pump.R2_MIN_STEP)) < 1e-16
    for bad in ({"e": float("nan"), "q": 0.0}, {"e": 0.0, "q": float("inf")}):
        with pytest.raises(measure.MeasureError):
            pump.dc_step(bad, (20e-6, 20e-6))
    with pytest.raises(measure.MeasureError):
        pump.dc_step({"e": 0.0, "q": 1e-16}, (20e-6, 0.0))


def test_sweep_mismatch_known_and_both_orders():
    x = np.linspace(0.35, 0.85, 11)
    iu = 20e-6 * (1 + 0.03 * (x - 0.35) / 0.5)          # +3 % at 0.85 V, equal at 0.35 V
    idn = np.full_like(x, 20e-6)
    i06, worst, at06 = pump.sweep_mismatch({"v-sweep": x, "iu": iu}, {"v-sweep": x, "id": idn}, "v-sweep", 0.6)
    assert abs(i06 - 20e-6 * (1 + 0.015 / 2)) < 1e-11
    assert abs(worst - 100 * 0.6 / 20.3) < 1e-6
    assert abs(at06 - 100 * 0.3 / 20.15) < 1e-6
    # the same worst with the sweep reversed, and the sign flips when UP and DN are swapped
    r = pump.sweep_mismatch({"v-sweep": x[::-1], "iu": iu[::-1]}, {"v-sweep": x[::-1], "id": idn}, "v-sweep", 0.6)
    assert abs(r[1] - worst) < 1e-9
    s = pump.sweep_mismatch({"v-sweep": x, "iu": idn}, {"v-sweep": x, "id": iu}, "v-sweep", 0.6)
    assert abs(s[1] + 100 * 0.6 / 20.3) < 1e-6


def test_sweep_mismatch_bad_input_fails():
    x = np.linspace(0.35, 0.85, 11)
    good = {"v-sweep": x, "i": np.full_like(x, 20e-6)}
    with pytest.raises(measure.MeasureError):
        pump.sweep_mismatch(good, {"v-sweep": x[:-1], "i": np.full(10, 20e-6)}, "v-sweep", 0.6)
    with pytest.raises(measure.MeasureError):
        pump.sweep_mismatch(good, {"v-sweep": x, "i": -np.full_like(x, 20e-6)}, "v-sweep", 0.6)
    with pytest.raises(measure.MeasureError):
        pump.sweep_mismatch(good, good, "v-sweep", 0.95)
    with pytest.raises(measure.MeasureError):
        pump.sweep_mismatch({"x": x, "i": x}, good, "v-sweep", 0.6)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "q.txt")


def test_schedule_windows_follow_offsets():
    ref, fb, win = pump.schedule((-20e-12, 20e-12), cycles_each=2, warm=1)
    assert len(ref) == 5 and len(win) == 2
    assert abs((fb[2] - ref[2]) + 20e-12) < 1e-18 and abs((fb[4] - ref[4]) - 20e-12) < 1e-18
    assert win[0][0] < ref[2] < win[0][1] and win[1][0] < ref[4] < win[1][1]
    assert abs(win[1][1] - win[1][0] - pump.T_REF) < 1e-18


def test_fit_zero_known_sign_and_noise():
    q = lambda o: 20e-6 * o - 0.4e-15  # noqa: E731
    pts = (-20e-12, 20e-12, 20.05e-12)
    # a third point next to the second, with 0.005 fC of noise, must not upset the fit
    z = pump.fit_zero(pts, (q(pts[0]), q(pts[1]), q(pts[2]) - 0.005e-15))
    assert abs(z - 20e-12) < 0.5e-12
    assert abs(pump.fit_zero(pts[::-1], [q(x) for x in pts[::-1]]) - 20e-12) < 1e-16
    with pytest.raises(measure.MeasureError):
        pump.fit_zero(pts, [-q(x) for x in pts])
    with pytest.raises(measure.MeasureError):
        pump.fit_zero((1e-12,), (1e-15,))
    with pytest.raises(measure.MeasureError):
        pump.fit_zero(pts, (1e-15, float("nan"), 0.0))


def pulse(t, t_on, t_off, vdd=1.2, edge=100e-12):
    """A trapezoid pulse crossing vdd/2 at t_on (rising) and t_off (falling)."""
    return np.clip((t - t_on) / edge + 0.5, 0, 1) * vdd - np.clip((t - t_off) / edge + 0.5, 0, 1) * vdd


def test_high_time_interpolates_known_width():
    # coarse, uneven points: the width must come from interpolated crossings, not from the point spacing
    t = grid(n=400, span=T)
    v = pulse(t, 2.0e-9, 2.1737e-9)
    assert abs(pump.high_time(t, v, 0.6, (0.0, T)) - 173.7e-12) < 0.2e-12
    # the complement, measured low, gives the same width; a pulse twice as long reads twice as long
    assert abs(pump.high_time(t, 1.2 - v, 0.6, (0.0, T), low=True) - 173.7e-12) < 0.2e-12
    v2 = pulse(t, 2.0e-9, 2.3474e-9)
    assert abs(pump.high_time(t, v2, 0.6, (0.0, T)) - 2 * 173.7e-12) < 0.4e-12


def test_overlap_known_and_both_orders():
    t = grid(n=2000, span=T)
    up = pulse(t, 2.0e-9, 2.2e-9)
    dn = pulse(t, 2.05e-9, 2.2e-9)
    assert abs(pump.overlap(t, up, dn, 1.2, (0.0, T)) - 150e-12) < 0.2e-12
    assert abs(pump.overlap(t, dn, up, 1.2, (0.0, T)) - 150e-12) < 0.2e-12


def test_high_time_bad_input_fails():
    t = grid(n=400, span=T)
    v = pulse(t, 2.0e-9, 2.2e-9)
    with pytest.raises(measure.MeasureError):
        pump.high_time(t, v, 0.6, (0.0, 2 * T))
    with pytest.raises(measure.MeasureError):
        pump.high_time(t[:5], v[:5], 0.6, (0.0, t[4]))


def test_switch_charge_known_sign_and_bad_input():
    # 20 uA UP for 180 ps and 20.2 uA DN for 170 ps: ideal 3.6 - 3.434 = 0.166 fC; 0.1 fC more was measured
    q = 20e-6 * 180e-12 - 20.2e-6 * 170e-12 + 0.1e-15
    assert abs(pump.switch_charge(q, 20e-6, 180e-12, 20.2e-6, 170e-12) - 0.1e-15) < 1e-21
    # UP and DN swapped must not give the same answer
    assert abs(pump.switch_charge(q, 20.2e-6, 170e-12, 20e-6, 180e-12) - 0.1e-15) > 0.3e-15
    with pytest.raises(measure.MeasureError):
        pump.switch_charge(float("nan"), 20e-6, 180e-12, 20e-6, 170e-12)
    with pytest.raises(measure.MeasureError):
        pump.switch_charge(q, -20e-6, 180e-12, 20e-6, 170e-12)


def test_deck_sections_and_spur_text():
    # the core block is the same in the DC and the transient deck, and spur.py's deck text keeps its placeholders
    assert pump.deck_section(pump.DC_DECK, "core") == pump.CORE
    assert "xcpi up upb dn dnb ib_cpi vi vdd 0 cp_int" in pump.CORE
    # the PFD driven as in the loop: the reference through its receiver, fb's recorded edge into the matched stage
    assert "xpfd refr fbr rst up upb dn dnb vdd 0 pfd" in pump.PFD
    assert "xrxr ref refr vdd 0 refrx" in pump.PFD and "xrxf fb fbr vdd 0 refrx" in pump.PFD
    assert not any(ln.split()[-1:] == ["div4"] for ln in pump.PFD.splitlines() if not ln.startswith("*"))
    assert "vref0" not in pump.PFD and "vfb0" not in pump.PFD
    assert "xpfd" not in pump.CORE and "cp_int" not in pump.PFD
    # div4 is clocked in the edge deck alone, with both of its loads: the matched stage and the logic's tap
    fbd = pump.FB_DECK.read_text()
    assert "xdiv4 c500 div_rstb fb fbo vdd 0 div4" in fbd and "xrxf fb fbr vdd 0 refrx" in fbd
    assert "cw_fb fb 0 30f" in fbd and "cw_fbo fbo 0 40f" in fbd and "cfbo fbo 0 8.6f" in fbd
    for deck in (pump.DC_DECK, pump.FB_DECK, pump.TRAN_DECK):
        assert "set num_threads=1" in deck.read_text()


def test_deck_section_missing_fails(tmp_path):
    p = tmp_path / "d.sp"
    p.write_text("* x\n* ---- core: a\nr1 a 0 1k\n")
    with pytest.raises(pump.BenchError):
        pump.deck_section(p, "core")
    with pytest.raises(pump.BenchError):
        pump.deck_section(p, "pfd")
    p.write_text("* ---- core: a\nr1 a 0 1k\n* ---- end core ----\n")
    assert pump.deck_section(p, "core").strip() == "r1 a 0 1k"


def _edge_wave(t, rises, vdd=1.2, tr=60e-12, high=4e-9):
    """A clock with smooth edges (tanh, 10-90 % about 1.1*tr) rising at `rises`, each high for `high`."""
    x = np.zeros_like(t)
    for r in rises:
        x += 0.5 * (np.tanh((t - r) / (tr / 2)) - np.tanh((t - r - high) / (tr / 2)))
    return vdd * x


def test_fb_edge_shape_known_edge():
    # the recorded wave: two rises one period apart, the second kept with its fall; crossings at the shape's 0
    t = grid(n=60001, span=20e-9)
    rises = [5.3e-9, 5.3e-9 + T]
    v = _edge_wave(t, rises, high=3.98e-9)
    sh = pump.fb_edge_shape(t, v, 1.2)
    assert sh["high"] == pytest.approx(3.98e-9, abs=0.05e-12)
    for key in ("rise", "fall"):
        dt, vv = sh[key]
        assert dt[0] == pytest.approx(-pump.FB_BEFORE) and dt[-1] == pytest.approx(pump.FB_AFTER)
        assert np.interp(0.0, dt, vv) == pytest.approx(0.6, abs=1e-3)
        # the kept points replay the wave within the tolerance, with far fewer points than the simulator's
        centre = rises[1] if key == "rise" else rises[1] + 3.98e-9
        sel = (t > centre - pump.FB_BEFORE) & (t < centre + pump.FB_AFTER)
        assert np.max(np.abs(np.interp(t[sel] - centre, dt, vv) - v[sel])) <= pump.FB_TOL + 1e-9
        assert 5 < dt.size < sel.sum() / 5
    assert sh["rise"][1][-1] > 1.19 and sh["fall"][1][-1] < 0.01


def test_fb_edge_shape_bad_wave_fails():
    t = grid(n=60001, span=20e-9)
    with pytest.raises(measure.MeasureError):          # one rise only
        pump.fb_edge_shape(t, _edge_wave(t, [5.3e-9]), 1.2)
    with pytest.raises(measure.MeasureError):          # not one period apart (a divider that divides by 3)
        pump.fb_edge_shape(t, _edge_wave(t, [5.3e-9, 5.3e-9 + 6e-9], high=3e-9), 1.2)
    with pytest.raises(measure.MeasureError):          # the wave ends before the kept edge's window
        sel = t < 13.4e-9
        pump.fb_edge_shape(t[sel], _edge_wave(t, [5.3e-9, 5.3e-9 + T])[sel], 1.2)


def test_simplify_keeps_corners_and_ends():
    t = np.linspace(0, 1, 1001)
    v = np.clip((t - 0.3) * 5, 0, 1)        # flat, ramp, flat: four corners
    ts, vs = pump.simplify(t, v, 1e-6)
    assert ts[0] == 0 and ts[-1] == 1 and ts.size <= 6
    assert np.max(np.abs(np.interp(t, ts, vs) - v)) < 1e-6
    with pytest.raises(measure.MeasureError):
        pump.simplify([0, 0, 1], [0, 1, 2], 1e-3)


def test_pwl_sources_edges_and_sign():
    ref, fb, windows = pump.schedule((-20e-12, 20e-12))
    t = grid(n=60001, span=20e-9)
    shape = pump.fb_edge_shape(t, _edge_wave(t, [5.3e-9, 5.3e-9 + T], high=3.98e-9), 1.2)
    text = pump.pwl_sources(ref, fb, 1.2, shape)
    assert text.count("vref0 ref0 0 pwl(") == 1 and text.count("vfb0 fb 0 pwl(") == 1
    assert "vck0" not in text and "vdrb0" not in text

    def wave(part):
        pts = np.array([tuple(map(float, ln[1:].split())) for ln in part.splitlines() if ln.startswith("+ ") and
                        len(ln.split()) == 3])
        return pts[:, 0], pts[:, 1]
    tr, vr = wave(text[text.index("vref0"):text.index("vfb0")])
    tf, vf = wave(text[text.index("vfb0"):])
    # the reference's ramps start where the schedule puts them (mid-supply half a ramp later, before its 2 kOhm);
    # fb crosses mid-supply REF_MID after its scheduled time, so the asked offset holds at the receivers' inputs
    assert np.allclose(measure.crossings(tr, vr, 0.6, "rise"), np.array(ref) + pump.T_EDGE / 2, atol=0.05e-12)
    fr = np.array(measure.crossings(tf, vf, 0.6, "rise"))
    assert np.allclose(fr, np.array(fb) + pump.REF_MID, atol=0.05e-12)
    assert np.allclose(np.array(measure.crossings(tf, vf, 0.6, "fall")) - fr, 3.98e-9, atol=0.05e-12)
    # three cycles at -20 ps (one warm), then two at +20 ps: fb leads, then lags
    assert np.allclose(np.array(fb) - np.array(ref), [-20e-12] * 3 + [20e-12] * 2, atol=1e-16)
    assert len(windows) == 2 and windows[0][1] < windows[1][0] + pump.T_REF
    # an edge before the PFD's reset ends, or edges that do not pair, are refused
    with pytest.raises(pump.BenchError):
        pump.pwl_sources([0.6e-9], [0.6e-9], 1.2, shape)
    with pytest.raises(pump.BenchError):
        pump.pwl_sources(ref, fb[:-1], 1.2, shape)


def test_edge_offsets_measured_at_the_inputs():
    t = np.linspace(0, 40e-9, 40001)
    ref_e, fb_e = [4.5e-9, 12.5e-9], [4.5e-9 - 20e-12, 12.5e-9 + 30e-12]
    sq = lambda edges: sum(np.clip((t - e) / 100e-12 + 0.5, 0, 1) * (t < e + 4e-9) for e in edges) * 1.2
    w = [(0.5e-9, 8.5e-9), (8.5e-9, 16.5e-9)]
    e = pump.edge_offsets(t, sq(ref_e), sq(fb_e), 1.2, w)
    assert np.allclose(e, [-20e-12, 30e-12], atol=0.2e-12)
    with pytest.raises(pump.measure.MeasureError):
        pump.edge_offsets(t, sq(ref_e), sq(fb_e[:1]), 1.2, w)


def test_schedule_without_warmup():
    ref, fb, w = pump.schedule((7e-12,), warm=0)
    assert len(ref) == 2
    assert np.allclose(np.array(fb) - np.array(ref), 7e-12)
    # the measured cycle is the second: its window straddles the second reference edge
    a, b = w[0]
    assert a < ref[1] < b and b - a == pytest.approx(pump.T_REF)
    ref1, _, w1 = pump.schedule((7e-12,))
    assert len(ref1) == 3 and w1[0][0] == pytest.approx(w[0][0] + pump.T_REF)
