"""Short tests of the div4 release bench's measurement code on synthetic waveforms: the first edge counted on
known edge sequences (2, 3, 0 when o is already high, never off by one when o's edge lags its clock edge), a
release's phase, runts of both kinds found and clean pulses passed, the worst picked in both orders, and
missing or garbled input failing."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllbench.measure import MeasureError

_SPEC = importlib.util.spec_from_file_location(
    "div4_release_bench", Path(__file__).resolve().parent.parent / "benches" / "div4_release.py")
rel = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(rel)

VDD = 1.2
NS = 1e-9
PS = 1e-12
T = np.arange(0, 30 * NS, 2 * PS)
EDGE = 20 * PS


def square(rises, width, t=T, edge=EDGE):
    """0/VDD wave with linear edges: high from each rise for width."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - r) / edge, 0, 1)
        down = np.clip((t - (r + width)) / edge, 0, 1)
        v = np.maximum(v, VDD * (up - down))
    return v


def clock():
    """500 MHz clock rising at 0.5 + 2k ns (crossing vdd/2 10 ps later)."""
    return square([0.5 * NS + 2 * k * NS for k in range(15)], 1 * NS)


def step(t0):
    return VDD * np.clip((T - t0) / (30 * PS), 0, 1)


def divided(first_clk_index, delay=300 * PS, n=3):
    """o rising delay after clock edge first_clk_index (0.5 + 2k ns) and every 4 edges, high for 4 ns."""
    rises = [0.5 * NS + 2 * (first_clk_index + 4 * j) * NS + delay for j in range(n)]
    return square(rises, 4 * NS)


def test_first_edge_two_and_three():
    clk = clock()
    # release at 5.2 ns (0.69 ns after the edge at 4.5 ns): next edges 6.5 (1st), 8.5 (2nd), 10.5 (3rd)
    rs = step(5.2 * NS)
    _, fe, t1 = rel.first_edge(T, clk, rs, divided(4), VDD)
    assert fe == 2
    assert t1 == pytest.approx(8.5 * NS + 10 * PS + 300 * PS, abs=3 * PS)
    _, fe3, _ = rel.first_edge(T, clk, rs, divided(5), VDD)
    assert fe3 == 3
    # released while clk is low (6.0 ns): rising edges 6.5 and 8.5 (falling edges would count 7.5 only)
    _, fe_low, _ = rel.first_edge(T, clk, step(6.0 * NS), divided(4), VDD)
    assert fe_low == 2


def test_first_edge_late_output_not_counted_twice():
    # o's edge 1.5 ns after its clock edge still belongs to that edge (the next clock edge comes after it)
    clk = clock()
    _, fe, _ = rel.first_edge(T, clk, step(5.2 * NS), divided(4, delay=1.5 * NS), VDD)
    assert fe == 2


def test_first_edge_zero_when_high_at_release():
    clk = clock()
    o = square([5.0 * NS], 4 * NS)
    _, fe, t1 = rel.first_edge(T, clk, step(5.2 * NS), o, VDD)
    assert fe == 0
    assert t1 == pytest.approx(5.2 * NS + 15 * PS, abs=3 * PS)


def test_first_edge_needs_one_clean_release_and_a_rise():
    clk = clock()
    with pytest.raises(MeasureError):
        rel.first_edge(T, clk, np.zeros_like(T), divided(4), VDD)
    glitch = step(5.2 * NS) - step(5.6 * NS) + step(6.0 * NS)
    with pytest.raises(MeasureError):
        rel.first_edge(T, clk, glitch, divided(4), VDD)
    with pytest.raises(MeasureError):
        rel.first_edge(T, clk, step(5.2 * NS), np.zeros_like(T), VDD)


def test_release_phase():
    clk = clock()
    assert rel.release_phase(T, clk, 5.2 * NS, VDD) == pytest.approx(0.69 * NS, abs=2 * PS)
    assert rel.release_phase(T, clk, 6.4 * NS, VDD) == pytest.approx(1.89 * NS, abs=2 * PS)
    with pytest.raises(MeasureError):
        rel.release_phase(T, clk, 0.2 * NS, VDD)


def test_clean_divided_output_has_no_runt():
    assert rel.runts(T, divided(4), VDD) == 0


def test_short_swing_is_a_runt():
    o = divided(4)
    bump = 0.6 * VDD * np.clip(1 - np.abs(T - 2 * NS) / (100 * PS), 0, 1)
    assert rel.runts(T, o + bump, VDD) == 1
    # a dip from the high rail that stops at 0.3 vdd
    dip = 0.7 * VDD * np.clip(1 - np.abs(T - 10.5 * NS) / (100 * PS), 0, 1)
    assert rel.runts(T, np.clip(o - dip, 0, VDD), VDD) == 1


def test_short_pulse_is_a_runt():
    # a full-swing pulse of 1 ns before the divided output, and one of 2 ns (a lost clock period)
    o = np.maximum(divided(4), square([2.0 * NS], 1 * NS))
    assert rel.runts(T, o, VDD) == 1
    o2 = square([2.0 * NS], 2 * NS) + square([8.0 * NS], 4 * NS)
    assert rel.runts(T, o2, VDD) == 1
    # 4 ns pulses pass, 2.9 ns fail against the stated 3 ns
    assert rel.runts(T, square([2 * NS, 10 * NS], 4 * NS), VDD) == 0
    assert rel.runts(T, square([2 * NS, 10 * NS], 2.9 * NS), VDD) >= 1


def test_runts_garbled_input_fails():
    with pytest.raises(MeasureError):
        rel.runts(T, np.full_like(T, 0.6), VDD)
    with pytest.raises(MeasureError):
        rel.runts(T[:5], divided(4)[:4], VDD)
    bad = divided(4).copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        rel.runts(T, bad, VDD)


def test_period_edges():
    clk = clock()
    assert rel.period_edges(T, clk, divided(2), VDD) == [4, 4]
    with pytest.raises(MeasureError):
        rel.period_edges(T, clk, divided(2, n=1), VDD)


def table(cases, o_first):
    """A wrdata table of len(cases) cases: release times and o's first clock edge index per case."""
    d = {"time": T}
    for k, (tr, idx) in enumerate(zip(cases, o_first)):
        d[f"v(xc{k}.clk)"] = clock()
        d[f"v(xc{k}.rstb)"] = step(tr)
        d[f"v(xc{k}.fb)"] = divided(idx)
    return d


def test_judge_cases_and_phase_check():
    # releases 125 ps and 1125 ps after the edge at 4.5 ns (clk crosses 10 ps after it starts, rstb 15 ps):
    # o on the edge at 8.5 ns (index 4), the 2nd after either release
    d = table([4.5 * NS + 120 * PS, 4.5 * NS + 1120 * PS], [4, 4])
    got = rel.judge_cases(d, VDD, [125 * PS, 1125 * PS])
    assert [c["first_edge"] for c in got] == [2, 2]
    assert [c["runts"] for c in got] == [0, 0]
    # the same waveforms judged against targets 250 ps away fail
    with pytest.raises(MeasureError):
        rel.judge_cases(d, VDD, [375 * PS, 1375 * PS])


def test_missing_column_fails():
    d = table([4.6 * NS], [4])
    del d["v(xc0.fb)"]
    with pytest.raises(MeasureError):
        rel.judge_cases(d, VDD, [125 * PS])
    with pytest.raises(MeasureError):
        rel.power_uw({"time": T}, VDD, 5 * NS)


def case(fe, runts=0, periods=(4,)):
    return {"first_edge": fe, "runts": runts, "periods": list(periods)}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_worst_in_both_orders(order):
    grid = [case(2), case(3), case(0), case(2)][::order]
    edge = [case(1, runts=1), case(3, periods=(4, 5))][::order]
    f = rel.figures(grid, edge)
    assert f["first_edge_min"] == 0
    assert f["first_edge_max"] == 3
    assert f["first_edge_near_min"] == 1
    assert f["first_edge_near_max"] == 3
    assert f["runt_count"] == 1
    assert f["period_edges_min"] == 4 and f["period_edges_max"] == 5


def test_figures_grid_only_for_first_edge():
    # an edge case taken one edge later does not move the judged figures
    f = rel.figures([case(2)] * 8, [case(3), case(2)])
    assert (f["first_edge_min"], f["first_edge_max"]) == (2, 2)
    with pytest.raises(MeasureError):
        rel.figures([], [case(2)])


def test_power_known_current():
    # 8 cells drawing 160 uA in all at 1.2 V: 24 uW each; the supply's current is negative into its + node
    d = {"time": T, "i(vs4)": np.full_like(T, -160e-6)}
    assert rel.power_uw(d, VDD, 5 * NS) == pytest.approx(24.0, rel=1e-6)


def test_ic_block_names_nodes_of_the_cell():
    # the "Latch nodes for .ic" block of circuits/div4.sp names only nets of the subcircuit, each once, and
    # every device of the cell carries its junction areas and perimeters
    text = (Path(__file__).resolve().parent.parent / "circuits" / "div4.sp").read_text().splitlines()
    start = next(i for i, line in enumerate(text) if "Latch nodes for .ic" in line)
    hi = next(line for line in text[start:] if line.startswith("*   at vdd:")).split(":", 1)[1].split()
    lo = next(line for line in text[start:] if line.startswith("*   at 0:")).split(":", 1)[1]
    lo = lo.split(",")[0].split()
    body = text[next(i for i, line in enumerate(text) if line.startswith(".subckt div4")) + 1:]
    body = body[:next(i for i, line in enumerate(body) if line.startswith(".ends"))]
    nets = set()
    for line in body:
        if line.startswith("x"):
            tok = line.split()
            assert all(f"{k}=" in line for k in ("as", "ad", "ps", "pd")), line
            nets.update(tok[1:5])
    assert len(hi) + len(lo) == len(set(hi) | set(lo))
    assert set(hi) | set(lo) <= nets
    assert {"a1", "b1", "s1", "q1", "a2", "b2", "s2", "q2"} <= set(hi) | set(lo)


ROOT = Path(__file__).resolve().parent.parent


def _lines(path):
    """A netlist's element and .subckt lines, comments and the control section left out."""
    out, control = [], False
    for line in path.read_text().splitlines():
        s = line.strip().lower()
        if s.startswith(".control"):
            control = True
        elif s.startswith(".endc"):
            control = False
        elif s and not control and not s.startswith("*"):
            out.append(line.split())
    return out


def test_fb_to_the_logic_has_its_own_stage_and_load():
    # div4: o and ofb are two output stages on d1, neither net touching the other's devices (DR-35)
    div4 = _lines(ROOT / "circuits" / "div4.sp")
    assert next(t for t in div4 if t[0] == ".subckt")[1:] == ["div4", "clk", "rstb", "o", "ofb", "vdd", "vss"]
    for net in ("o", "ofb"):
        drv = [t for t in div4 if t[0].startswith("x") and net in t[1:5]]
        assert len(drv) == 2 and all(t[1] == net and t[2] == "d1" for t in drv), drv
    # pll: fb (div4's o) reaches the matched stage alone; fbo is a port with its wire to the logic
    pll = _lines(ROOT / "circuits" / "pll.sp")
    assert "fbo" in next(t for t in pll if t[0] == ".subckt")
    on = lambda net: sorted(t[0] for t in pll if t[0] != ".subckt" and net in t[1:-1])
    assert on("fb") == ["cw_fb", "xdiv4", "xrxf"]
    assert on("fbo") == ["cw_fbo", "xdiv4"]
    # every deck that holds div4 or pll loads fb's tap with the wire and the logic's input
    decks = []
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        lines = _lines(deck)
        for t in lines:
            if t[-1] == "div4" and t[0].lower().startswith("x"):
                assert len(t) == 8, (deck.name, t)
                tap = t[4]
                caps = {u[0]: u[3] for u in lines if u[0].lower().startswith("c") and u[1] == tap and u[2] == "0"}
                assert caps == {"cw_fbo": "40f", "cfbo": "8.6f"}, (deck.name, caps)
                decks.append(deck.name)
            elif t[-1] == "pll" and t[0].lower().startswith("x"):
                assert t[4] == "fbo" and ["cfbo", "fbo", "0", "8.6f"] in lines, deck.name
                decks.append(deck.name)
    assert {"div4.sp", "div4_release.sp", "model_pfd_fb.sp", "pump_fb.sp", "tspc.sp", "loop_closed.sp",
            "loop_prerun.sp", "loop_drift.sp", "loop_logic.sp"} <= set(decks)
