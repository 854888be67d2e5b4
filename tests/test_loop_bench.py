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
    text = loop.ic_text(0.61, VDD, set(), (0.52, 0.33))
    assert ".ic v(xpll.vi)=0.610000" in text and "xpll.xdiv4." in text and "xpll.tp" in text
    # the tank starts at a zero crossing: tp - tn is I_L * R_s, tens of mV, never a peak apart
    tp = float(text.split("v(xpll.tp)=")[1].split()[0])
    tn = float(text.split("v(xpll.tn)=")[1].split()[0])
    assert 0.03 < tp - tn < 0.1 and abs((tp + tn) / 2 - 0.52) < 1e-6
    text = loop.ic_text(0.61, VDD, set(loop.spice.CELLS))
    assert "xpll.tp" not in text and "xdiv4" not in text


COIL = """* coil
.subckt coil a b
ls   a   m   1.2n
rs   m   b   2.925
csa  a   sa  40f
rsa  sa  0   100
csb  b   sb  40f
rsb  sb  0   100
.ends coil
"""


def test_coil_values_and_numbers():
    lval, rval = loop.coil_values(COIL)
    assert abs(lval - 1.2e-9) < 1e-15 and abs(rval - 2.925) < 1e-9  # the substrate 100 ohm are not R_s
    assert abs(loop.spice_number("4.7meg") - 4.7e6) < 1e-6 and abs(loop.spice_number("40f") - 40e-15) < 1e-27
    assert loop.spice_number("1e-3") == 1e-3 and loop.spice_number("2.5k") == 2500
    with pytest.raises(loop.LoopError):
        loop.spice_number("abc")
    with pytest.raises(loop.LoopError):
        loop.coil_values(COIL.replace("ls   a   m   1.2n\n", ""))  # no inductor
    with pytest.raises(loop.LoopError):
        loop.coil_values(COIL.replace("rs   m   b   2.925\n", ""))  # no series resistor


def test_tank_start_at_zero_crossing():
    # 0.33 V single-ended peak at 4 GHz in 1.2 nH: i_pk = 0.66 / (2 pi 4e9 1.2e-9) = 21.88 mA; x 2.925 ohm = 64.0 mV
    tp, tn = loop.tank_start(0.52, 0.33, 1.2e-9, 2.925)
    assert abs((tp - tn) - 0.06400) < 2e-4 and tp > tn
    assert abs((tp + tn) / 2 - 0.52) < 1e-12
    tp2, tn2 = loop.tank_start(0.52, 0.66, 1.2e-9, 2.925)  # twice the peak, twice the drop
    assert abs((tp2 - tn2) - 2 * (tp - tn)) < 1e-9
    with pytest.raises(loop.LoopError):
        loop.tank_start(0.52, -0.33, 1.2e-9, 2.925)


def test_coil_ratio_known_answer():
    t = np.arange(0, 20e-9, 1e-12)
    i = 0.022 * np.cos(2 * np.pi * 4e9 * t)  # starts at its peak: ratio 1
    i0, pk, r = loop.coil_ratio(t, i, 16e-9, 20e-9)
    assert abs(pk - 0.022) < 1e-4 and abs(r - 1.0) < 0.01 and abs(i0 - 0.022) < 1e-9
    # the inconsistent start of the first landing: 0.24 A at t = 0 against a 24 mA peak, ratio 10
    i_bad = i.copy()
    i_bad[0] = 0.24
    assert abs(loop.coil_ratio(t, i_bad, 16e-9, 20e-9)[2] - 0.24 / 0.022) < 0.1
    # a start at half the peak (tp = tn with a kick) and a negative start both give |i0| / peak
    i_neg = i.copy()
    i_neg[0] = -0.011
    assert abs(loop.coil_ratio(t, i_neg, 16e-9, 20e-9)[2] - 0.5) < 0.01
    with pytest.raises(loop.LoopError):
        loop.coil_ratio(t, np.full_like(t, 0.01), 16e-9, 20e-9)  # no oscillation
    with pytest.raises(loop.LoopError):
        loop.coil_ratio(t, i, 30e-9, 40e-9)  # window outside the run
    with pytest.raises(loop.LoopError):
        loop.coil_ratio(t, i[:-1], 16e-9, 20e-9)  # garbled: unequal lengths


DIV4_NOTES = """* div4: notes
*
* Latch nodes for .ic (DR-5), state 00 with clk low and rstb high:
*   .ic v(X.a1)=vdd v(X.b1)=0 v(X.q1)=0
*   .ic v(X.n2)=vdd v(O)=0 v(X.r)=0.6
* (X = the instance path; O = the net on its o port)
.subckt div4 clk rstb o vdd vss
.ends div4
"""


def test_div4_ic_nodes_from_the_cells_notes():
    ic = dict(loop.div4_ic_nodes(DIV4_NOTES, vdd=1.14))
    assert ic == {"xpll.xdiv4.a1": 1.14, "xpll.xdiv4.b1": 0.0, "xpll.xdiv4.q1": 0.0, "xpll.xdiv4.n2": 1.14,
                  "xpll.fb": 0.0, "xpll.xdiv4.r": 0.6}
    with pytest.raises(loop.LoopError):
        loop.div4_ic_nodes(DIV4_NOTES.replace("Latch nodes", "Other nodes"))  # no block
    with pytest.raises(loop.LoopError):
        loop.div4_ic_nodes(DIV4_NOTES.replace("v(X.a1)=vdd", "v(X.a1)=high"))  # garbled value
    with pytest.raises(loop.LoopError):
        loop.div4_ic_nodes(DIV4_NOTES.replace("v(X.b1)", "v(Y.b1)"))  # neither X.node nor O
    # the committed cell's own block reads
    assert len(loop.div4_ic_nodes(loop.DIV4_FILE.read_text())) >= 8


def test_window_means_and_settling_match():
    t = np.arange(0, 100e-9, 1e-12)
    v = 0.5 + 0.01 * (1 - np.exp(-t / 20e-9))
    edges = np.arange(0, 100e-9 + 1e-15, 20e-9)
    w = loop.window_means(t, v, edges)
    assert w.size == 5 and np.all(np.diff(w) > 0) and abs(w[-1] - (0.5 + 0.01 * (1 - np.exp(-4.5)))) < 2e-4
    f = 4e9 + 4e6 * (1 - np.exp(-(edges[:-1] + 10e-9) / 20e-9))  # same course: correlation near +1
    r, move = loop.settling_match(f, w)
    assert r > 0.99 and move > 0
    r2, _ = loop.settling_match(f, 1.0 - w)  # mirrored course: near -1
    assert r2 < -0.99
    r3, _ = loop.settling_match(f, np.full(5, 0.7))  # a node that stays put
    assert r3 == 0.0
    with pytest.raises(loop.LoopError):
        loop.settling_match(f, w[:3])
    with pytest.raises(loop.LoopError):
        loop.window_means(t, v, np.array([200e-9, 300e-9]))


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


def test_trim_restarts_once_from_the_measured_common_mode(monkeypatch):
    # a synthetic oscillator: f = 4.0 GHz + 400 MHz/V (vi - 0.60) + 5 MHz if the tank started off its 0.480 V
    b = loop.Bench([], "tt")
    b.tank, b.vi0, b.coil = (0.500, 0.30), 0.60, True
    starts = []

    def prerun(vi, k):
        starts.append(b.tank[0])
        off = 5e6 if abs(b.tank[0] - 0.480) > 1e-3 else 0.0
        return 4.0e9 + 400e6 * (vi - 0.60) + off, 60e-9, 63e-12, 1.0, (0.480, 0.29)

    monkeypatch.setattr(b, "prerun", prerun)
    vi, f, _, _, _, runs = b.trim()
    # the first run (20 mV off) moves the start; its point gives a step but no slope; later runs share one start
    assert starts[0] == 0.500 and all(s == 0.480 for s in starts[1:])
    assert abs(f - 4.0e9) < loop.TRIM_TOL and abs(vi - 0.60) < 0.5e6 / 400e6 and runs == len(starts)
    # a start on the common mode is kept, and a run within tolerance ends the trim at once
    b2 = loop.Bench([], "tt")
    b2.tank, b2.vi0, b2.coil = (0.480, 0.29), 0.60, True
    monkeypatch.setattr(b2, "prerun", lambda vi, k: (4.0001e9, 60e-9, 63e-12, 1.0, (0.4805, 0.29)))
    assert b2.trim()[-1] == 1


def test_check_coil_stops_an_inconsistent_start():
    b = loop.Bench([], "tt")
    t = np.arange(0, 20e-9, 1e-12)
    i = 0.02 * np.cos(2 * np.pi * 4e9 * t)
    assert abs(b.check_coil({"time": t, "i(l.xpll.xcoil.ls)": i}, 20e-9, "test") - 1.0) < 0.01
    bad = i.copy()
    bad[0] = 0.24  # the first landing's peak start
    with pytest.raises(loop.LoopError):
        b.check_coil({"time": t, "i(l.xpll.xcoil.ls)": bad}, 20e-9, "test")
    with pytest.raises(loop.LoopError):
        b.check_coil({"time": t}, 20e-9, "test")  # no coil column


def _pex_folder(tmp_path, cells=("pfd", "cp_prop", "cp_int"), marked=True):
    d = tmp_path / "pex"
    d.mkdir(parents=True)
    for c in cells:
        head = f"* {c}, extracted by Magic\n" if marked else f"* {c}\n"
        (d / f"{c}.spice").write_text(head + f".subckt {c} a b\n.ends {c}\n")
    return d


def test_cell_origins_follow_pll_pex(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("PLL_PEX", raising=False)
    o = loop.cell_origins()
    assert all(k == "schematic" for k, _ in o.values()) and loop.netlist_kind_of(o) == "transistors, schematic"
    pex = _pex_folder(tmp_path)
    monkeypatch.setenv("PLL_PEX", str(pex))
    o = loop.cell_origins()
    assert [c for c, (k, _) in o.items() if k == "extracted"] == ["pfd", "cp_prop", "cp_int"]
    assert o["pfd"][1] == pex / "pfd.spice" and o["vco"][1] == ROOT / "circuits" / "vco.sp"
    assert loop.netlist_kind_of(o) == "transistors, drawn blocks extracted"
    lines = loop.netlist_lines(o)
    assert lines[0] == f"netlist: pfd from {pex / 'pfd.spice'} (extracted layout)"
    assert lines[-1].startswith("netlist: bias, refrx, lf, vco,") and "schematic (circuits/CELL.sp)" in lines[-1]
    text = loop.cell_netlist(())
    assert loop.extracted_cells(text) == ["pfd", "cp_prop", "cp_int"] and ".subckt vco " in text
    # stand-ins win over the extracted netlist; the kind names them
    o = loop.cell_origins(["pfd"])
    assert o["pfd"][0] == "stand-in" and loop.netlist_kind_of(o) == "behavioural stand-ins: pfd"


def test_cell_netlist_refuses_a_missing_or_unmarked_extraction(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("PLL_PEX", str(_pex_folder(tmp_path, cells=("pfd", "cp_prop"))))
    with pytest.raises(loop.LoopError, match="make pex"):
        loop.cell_netlist(())  # no cp_int.spice
    monkeypatch.setenv("PLL_PEX", str(_pex_folder(tmp_path / "b", marked=False)))
    with pytest.raises(loop.LoopError, match="not an extracted netlist"):
        loop.cell_netlist(())


def test_cell_origins_under_signoff_read_its_netlist(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text("* The cells of bench loop\n* pfd, extracted by the project\n* pfd\n.subckt pfd a\n.ends\n"
                   "* cp_prop\n.subckt cp_prop a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    monkeypatch.setenv("PLL_PEX", str(tmp_path / "nosuch"))  # ignored under signoff
    o = loop.cell_origins()
    assert o["pfd"] == ("extracted", net) and o["cp_prop"][0] == "schematic" and o["cp_int"][0] == "schematic"
    assert loop.netlist_kind_of(o) == "transistors, pfd extracted"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(loop.LoopError):
        loop.cell_origins()


def test_netlist_kind_of_a_finished_run(tmp_path):
    closed = tmp_path / "loop" / "tt" / "loop" / "closed"
    closed.mkdir(parents=True)
    (closed / "lock.csv").write_text("cycle\n")
    with pytest.raises(loop.LoopError):
        loop.netlist_kind(closed / "lock.csv")  # nothing says what it simulated
    (tmp_path / "loop" / "tt" / "cells.spice").write_text(
        "".join(f"* {c}, extracted by the project\n" for c in ("pfd", "cp_prop", "cp_int")))
    assert loop.netlist_kind(closed / "lock.csv") == "transistors, drawn blocks extracted"
    (closed / "cells.spice").write_text("* pfd\n.subckt pfd a\n.ends\n")  # the nearest one counts
    assert loop.netlist_kind(closed / "lock.csv") == "transistors, schematic"


def test_cpu_counts_the_loops_own_runs(monkeypatch, tmp_path):
    # ngspice stood in: each run leaves its ngspice.cpu as pllbench.spice.run_ngspice does
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("PLL_PEX", raising=False)
    order = []

    def run_deck(deck, folder, **kw):
        order.append(Path(deck).name)
        (Path(folder) / loop.spice.CPU_FILE).write_text("user_s = 10.5\nsystem_s = 0.5\nwall_s = 11\n")
        return {}

    monkeypatch.setattr(loop.spice, "run_deck", run_deck)

    def trim(self):
        self.deck("loop_prerun.sp", "prerun0", {}, 0.58)
        return 0.5813, 4.0001e9, 60e-9, 63e-12, 1.0, 1

    def closed(self, vi, t_fb, delay, cycles):
        self.deck("loop_closed.sp", "closed", {}, vi)
        per = {"err": np.zeros(cycles)}
        return {"start_err_ps": 230.0}, per, 11.0, tmp_path

    monkeypatch.setattr(loop.Bench, "trim", trim)
    monkeypatch.setattr(loop.Bench, "closed", closed)
    # a run of another thread meanwhile (the gains beside the loop) is not the loop's: only its two runs count
    figs, _ = loop.run_transistor_loop("tt")
    assert order == ["loop_prerun.sp", "loop_closed.sp"]
    assert figs["cpu_s"] == pytest.approx(22.0) and figs["vi_trim_v"] == 0.5813 and figs["band"] == 4
