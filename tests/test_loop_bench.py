"""Short tests of the loop bench's own arithmetic: the vi trim, the reference delay, the per-cycle phase error and
the figures of a closed run.  Known answers tight enough to catch a factor of 2, a swapped sign or edge; missing
and garbled input must fail."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

VDD = 1.2
T = 8e-9


def square(t, edges, high=4e-9):
    """A 0/VDD wave rising at each edge and high for `high`."""
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + high)] = VDD
    return v


def closed_waves(errs, f_tank=4.001e9, t_first=10e-9, dt=0.5e-12, i_vdd=-10e-3):
    n = len(errs)
    t = np.arange(0, t_first + n * T + 0.5e-9, dt)
    ref_edges = t_first + T * np.arange(n)
    fb_edges = ref_edges + np.asarray(errs)
    ph = 2 * np.pi * f_tank * t
    return {
        "time": t,
        "v(ref)": square(t, ref_edges),
        "v(xpll.fb)": square(t, fb_edges),
        "v(xpll.tp)": 0.6 + 0.3 * np.sin(ph),
        "v(xpll.tn)": 0.6 - 0.3 * np.sin(ph),
        "v(xpll.vp)": 0.6 + 0.01 * t / t[-1],
        "v(xpll.vi)": np.full_like(t, 0.55),
        "i(vdd)": np.full_like(t, i_vdd),
    }


def test_trim_step_known_root():
    # f = 4.0 GHz + 370 MHz/V * (v - 0.62): from 0.60 and 0.58 the secant lands on 0.62 exactly
    f = lambda v: 4.0e9 + 370e6 * (v - 0.62)  # noqa: E731
    v = loop.trim_step([(0.60, f(0.60)), (0.58, f(0.58))], 4.0e9, 0.3, 0.9)
    assert abs(v - 0.62) < 1e-9
    # one point: a step at the typical K_i (400 MHz/V), in the right direction
    v = loop.trim_step([(0.60, 4.004e9)], 4.0e9, 0.3, 0.9)
    assert abs(v - 0.59) < 1e-9
    v = loop.trim_step([(0.60, 3.996e9)], 4.0e9, 0.3, 0.9)
    assert abs(v - 0.61) < 1e-9


def test_trim_step_distrusts_implausible_slope_and_clamps():
    # a falling or flat pair (a pre-run still settling) gives no slope: the typical K_i is used, never a
    # step the wrong way
    v = loop.trim_step([(0.58, 3.9927e9), (0.5865, 3.9922e9)], 4.0e9, 0.3, 0.9)
    assert abs(v - (0.5865 + 7.8e6 / 400e6)) < 1e-9
    v = loop.trim_step([(0.60, 4.01e9), (0.62, 4.01e9)], 4.0e9, 0.3, 0.9)
    assert v < 0.62
    # a step is at most 60 mV, and vi stays in range
    assert abs(loop.trim_step([(0.60, 3.9e9)], 4.0e9, 0.3, 0.9) - 0.66) < 1e-9
    assert loop.trim_step([(0.88, 3.99e9)], 4.0e9, 0.3, 0.9) == 0.9
    with pytest.raises(loop.LoopError):
        loop.trim_step([], 4.0e9, 0.3, 0.9)
    with pytest.raises(loop.LoopError):
        loop.trim_step([(0.6, float("nan"))], 4.0e9, 0.3, 0.9)


def test_first_edge_after():
    assert loop.first_edge_after([1e-9, 9e-9, 17e-9], 10e-9) == 17e-9
    with pytest.raises(loop.LoopError):
        loop.first_edge_after([1e-9, 9e-9], 10e-9)


def test_reference_source_time():
    # mid-swing at the PFD = source delay + half the 100 ps edge + the path's delay
    assert abs(loop.ref_source_time(12e-9, 60e-12) - (12e-9 - 60e-12 - 50e-12)) < 1e-18


def test_loop_figures_known_answer():
    errs = [230e-12 * 0.8 ** k for k in range(12)]
    figs, per = loop.loop_figures(closed_waves(errs), VDD, 10e-9, 12, hold=8)
    assert abs(figs["start_err_ps"] - 230.0) < 1.0
    assert abs(figs["hold_err_ps"] - 230 * 0.8 ** 4) < 1.0  # cycle 5 is the first of the last 8
    assert abs(figs["f_out_ghz"] - 4.001) < 2e-5
    assert abs(figs["power_mw"] - 12.0) < 1e-6
    assert np.all(per["err"] > 0)  # fb lags: positive
    assert abs(per["vi"][0] - 0.55) < 1e-9


def test_loop_figures_sign_and_worst_in_both_orders():
    errs = [-150e-12, 40e-12, -60e-12, 20e-12, 10e-12]
    _, per = loop.loop_figures(closed_waves(errs), VDD, 10e-9, 5, hold=4)
    assert per["err"][0] < 0 and abs(per["err"][0] * 1e12 + 150) < 1.0  # fb leads: negative
    a, _ = loop.loop_figures(closed_waves(errs), VDD, 10e-9, 5, hold=4)
    b, _ = loop.loop_figures(closed_waves(errs[:1] + errs[1:][::-1]), VDD, 10e-9, 5, hold=4)
    assert abs(a["hold_err_ps"] - 60.0) < 1.0 and abs(b["hold_err_ps"] - 60.0) < 1.0


def test_loop_figures_fail_on_missing_or_short_input():
    w = closed_waves([100e-12] * 10)
    bad = dict(w)
    del bad["i(vdd)"]
    with pytest.raises(loop.LoopError):
        loop.loop_figures(bad, VDD, 10e-9, 10)
    with pytest.raises(loop.LoopError):
        loop.loop_figures(w, VDD, 10e-9, 12)  # asks for more cycles than the run holds
    stopped = dict(w)
    stopped["v(xpll.fb)"] = np.zeros_like(w["time"])  # divider stopped: no fb edge to pair
    with pytest.raises(Exception):
        loop.loop_figures(stopped, VDD, 10e-9, 10)


def test_ic_lines_skip_standins():
    text = loop.ic_text(0.61, VDD, set())
    assert ".ic v(xpll.vi)=0.610000" in text and "xpll.xdiv4.q2" in text and "xpll.tp" in text
    text = loop.ic_text(0.61, VDD, set(loop.spice.CELLS))
    assert "xpll.tp" not in text and "xdiv4" not in text


def test_tank_state_known_answer():
    t = np.arange(0, 6e-9, 1e-12)
    s = np.sin(2 * np.pi * 4e9 * t)
    cm, amp = loop.tank_state(t, 0.52 + 0.33 * s, 0.52 - 0.33 * s, 1e-9, 5e-9)
    assert abs(cm - 0.52) < 1e-3 and abs(amp - 0.33) < 2e-3
    with pytest.raises(loop.LoopError):
        loop.tank_state(t, np.full_like(t, 0.6), np.full_like(t, 0.5), 1e-9, 5e-9)  # no oscillation
    with pytest.raises(loop.LoopError):
        loop.tank_state(t, 0.52 + 0.33 * s, 0.52 - 0.33 * s, 7e-9, 8e-9)  # window outside the run


def test_subckt_nodes_inner_only():
    net = """* two cells
.subckt a p q vdd vss
xm1 n1 p vss vss sg13_lv_nmos w=1u l=0.13u
xc1 n1 q cap_cmim w=5u l=5u
xr1 n1 n2 vss rppd w=0.5u l=10u
cw_n2 n2 vss 4f
.ends a
.subckt b z vdd vss
xm9 k z vss vss sg13_lv_nmos w=1u l=0.13u
.ends b
"""
    assert loop.subckt_nodes(net, "a") == ["n1", "n2"]
    assert loop.subckt_nodes(net, "b") == ["k"]
    with pytest.raises(loop.LoopError):
        loop.subckt_nodes(net, "c")
    with pytest.raises(loop.LoopError):
        loop.subckt_nodes(".subckt d x\nq1 a b c npn\n.ends d\n", "d")


def test_snapshot_at_tank_peak():
    t = np.arange(0, 4e-9, 1e-12)
    s = np.sin(2 * np.pi * 4e9 * t)
    w = {"time": t, "v(xpll.tp)": 0.5 + 0.3 * s, "v(xpll.tn)": 0.5 - 0.3 * s, "v(xpll.xvco.g)": 0.7 + 0.1 * s}
    snap = loop.snapshot(w, ["xpll.tp", "xpll.xvco.g"], 2e-9, 4e-9)
    assert abs(snap["xpll.tp"] - 0.8) < 1e-4 and abs(snap["xpll.xvco.g"] - 0.8) < 1e-4
    with pytest.raises(loop.LoopError):
        loop.snapshot(w, ["xpll.xvco.h"], 2e-9, 4e-9)


def test_lock_csv_round_trip_and_garbled(tmp_path):
    p = tmp_path / "lock.csv"
    rows = ["cycle,t_ref_ns,err_ps,vp_v,vi_v"] + [f"{k},{8 * k:.4f},{230 * 0.8 ** k:.3f},0.6,0.55" for k in range(1, 11)]
    p.write_text("\n".join(rows) + "\n")
    per = loop.read_lock_csv(p)
    assert abs(per["err"][0] - 184e-12) < 1e-15 and per["err"].size == 10
    p.write_text("\n".join(rows[:5]) + "\n")
    with pytest.raises(loop.LoopError):
        loop.read_lock_csv(p)  # too few cycles
    p.write_text("\n".join(rows[:3] + ["4,32,x,0.6,0.55"] + rows[4:]) + "\n")
    with pytest.raises(loop.LoopError):
        loop.read_lock_csv(p)
