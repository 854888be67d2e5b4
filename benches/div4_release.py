"""div4 release bench (finding DR-15): div4 released at many phases of its 500 MHz clock, on transistors at one
corner; schematic figures.

The deck benches/div4_release.sp holds eight div4 cells, each with its own clock driver (an inverter from one
30 ps edge source), its own reset driver (a 50 ps edge through an inverter pair, released at its own time) and
the real PFD's fb input as its load.  It runs twice side by side:
  grid  eight releases spread over one clock period, at the middle of each eighth: 125, 375, ..., 1875 ps after a
        rising clock edge (the first four while clk is high, the last four while it is low), each measured at the
        cell's pins and required within PHASE_TOL of its target, so that none lies within 125 - PHASE_TOL ps of
        a rising edge;
  edge  six releases close to a rising clock edge, from 60 ps before it to 30 ps after, where flop 1's setup and
        hold decide which edge takes the release, and two 10 ps either side of the falling edge; each within
        PHASE_TOL of its target.
Times are taken at vdd/2 at the cell's pins.  For each case:
  first edge   the rising clock edge, counted after the release, on which o first rises: the number of rising
               clk crossings between rstb's rising crossing and o's first rising crossing after it (0 when o is
               already high at the release); 2 by design
  runts        o's excursions from one rail (beyond 10 % of vdd) that turn back before reaching the other (beyond
               90 %), and o's pulses (between vdd/2 crossings) shorter than MIN_PULSE; o is watched from the start,
               through the reset, to the end of the run
  periods      clk rising edges between successive rising edges of o (4)
Figures:
  first_edge_min, first_edge_max   least and greatest first edge over the grid (2 by design)
  first_edge_near_min, first_edge_near_max   the same over the edge cases, where a release within flop 1's
                    setup-and-hold window is taken one edge later (3) or, after the edge at the pins but before
                    the cell's own clock closes flop 1's master, one earlier (1); printed, not judged
  runt_count        runts over all sixteen cases
  period_edges_min, period_edges_max   clk edges per o period over all cases (4)
  p_uw              mean power of one div4 (the cells' supply over one o period once every grid case runs, / 8)
The wall and CPU time of the two runs are printed as a comment.
A case whose release is not one clean rising edge, whose o never rises after it, or whose phase misses its
target stops the bench with an error: none of these gives a figure.
"""
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench import measure  # noqa: E402
from pllbench import spice  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "div4_release.sp"
CELLS = ["div4", "pfd"]
NCASE = 8
PERIOD = 2e-9                 # 500 MHz clock
MIN_PULSE = 3e-9              # o's pulses are 4 ns; one clock period lost or gained gives 2 or 6 ns
LO, HI = 0.1, 0.9             # rails: an excursion must pass 90 % (from low) or 10 % (from high) of vdd
PHASE_TOL = 20e-12            # a grid release may sit this far from its target phase
# Release phases after a rising clock edge at the cells' pins, in s.
GRID = [(k + 0.5) * PERIOD / 8 for k in range(NCASE)]
EDGE = [PERIOD + d for d in (-60e-12, -30e-12, -15e-12, 0.0, 15e-12, 30e-12)] + \
       [PERIOD / 2 - 10e-12, PERIOD / 2 + 10e-12]
# Delay from the deck's offK to the release phase at the pins, by corner: rstb's source edge, inverter pair and
# wire less the clock driver's; read from this bench's grid runs at each corner (schematic).  The phase check
# (PHASE_TOL) fails the bench when a change of the drivers or of the cell's input load moves it.
OFFSET = {"tt": 111e-12, "ss_hot": 149e-12, "ff_cold": 82e-12}
# the crossings (pllbench.spice.CROSSINGS, outside CI): the same, read from a grid run at each crossing with the
# nearest locked corner's offset applied (schematic div4, pfd from make pex's extraction)
OFFSET.update({"ss_cold": 141e-12, "ff_hot_low": 101e-12, "sf": 104e-12, "fs": 115e-12, "tt_wcs": 110e-12,
               "tt_bcs": 110e-12})
T0 = 4.5e-9                   # deck's t0: nominal source edge of the 3rd rising clock edge
NAMES = ("clk", "rstb", "fb")


def first_edge(t, clk, rstb, o, vdd):
    """(release time, first edge, o's first rise): the rising clk crossings (vdd/2) after rstb's rising crossing
    up to and including o's first rising crossing after it; 0 (and the release time) when o is already above
    vdd/2 at the release.

    rstb must rise exactly once and never fall; o must rise after the release."""
    t = np.asarray(t, dtype=float)
    rel = measure.crossings(t, rstb, vdd / 2, "rise")
    if rel.size != 1 or measure.crossings(t, rstb, vdd / 2, "fall").size:
        raise MeasureError(f"rstb: {rel.size} rising crossings where the release is one clean edge")
    tr = float(rel[0])
    if float(np.interp(tr, t, o)) > vdd / 2:
        return tr, 0, tr
    orise = measure.crossings(t, o, vdd / 2, "rise")
    orise = orise[orise > tr]
    if orise.size == 0:
        raise MeasureError(f"o never rises after the release at {tr:.4e} s")
    ck = measure.crossings(t, clk, vdd / 2, "rise")
    return tr, int(np.count_nonzero((ck > tr) & (ck <= orise[0]))), float(orise[0])


def release_phase(t, clk, t_release, vdd, period=PERIOD):
    """Time from the last rising clk crossing before the release to the release, in s."""
    ck = measure.crossings(t, clk, vdd / 2, "rise")
    before = ck[ck <= t_release]
    if before.size == 0:
        raise MeasureError(f"no rising clock edge before the release at {t_release:.4e} s")
    ph = t_release - float(before[-1])
    if not 0 <= ph < period * 1.05:
        raise MeasureError(f"release {ph * 1e12:.0f} ps after the last clock edge: the clock is not running")
    return ph


def runts(t, v, vdd, min_pulse=MIN_PULSE, lo=LO, hi=HI):
    """Number of runts of a logic signal: excursions beyond lo*vdd from the low rail (or below hi*vdd from the
    high rail) that turn back before passing hi*vdd (lo*vdd), and pulses between successive completed
    transitions (their vdd/2 crossings) shorter than min_pulse.  The signal must start at a rail."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise MeasureError("runts: need two equal finite arrays of at least two points")
    vl, vh, vm = lo * vdd, hi * vdd, vdd / 2
    if vl < v[0] < vh:
        raise MeasureError(f"runts: the signal starts at {v[0]:.3f} V, between the rails")
    high = v[0] >= vh
    count = 0
    edges = []          # vdd/2 crossing times of completed transitions
    out = False         # inside an excursion from the rail
    tmid = None
    for i in range(1, v.size):
        a, b = v[i - 1], v[i]
        if (a - vm) * (b - vm) < 0 or (b == vm and a != vm):
            tmid = t[i - 1] + (vm - a) / (b - a) * (t[i] - t[i - 1])
        if not high:
            if not out and b > vl:
                out, tmid = True, None
            if out and b >= vh:
                high, out = True, False
                edges.append(tmid if tmid is not None else t[i])
            elif out and b <= vl:
                out = False
                count += 1
        else:
            if not out and b < vh:
                out, tmid = True, None
            if out and b <= vl:
                high, out = False, False
                edges.append(tmid if tmid is not None else t[i])
            elif out and b >= vh:
                out = False
                count += 1
    if out:
        raise MeasureError("runts: the run ends inside a transition")
    widths = np.diff(np.asarray(edges))
    return count + int(np.count_nonzero(widths < min_pulse))


def period_edges(t, clk, o, vdd):
    """Rising clk crossings in each period of o (between successive rising crossings of o)."""
    orise = measure.crossings(t, o, vdd / 2, "rise")
    if orise.size < 2:
        raise MeasureError(f"o rises {orise.size} times: no whole period")
    ck = measure.crossings(t, clk, vdd / 2, "rise")
    return [int(np.count_nonzero((ck > a) & (ck <= b))) for a, b in zip(orise[:-1], orise[1:])]


def case_columns(d, k):
    """The time and case k's clk, rstb and o columns of a wrdata table."""
    cols = ["time"] + [f"v(xc{k}.{n})" for n in NAMES]
    missing = [c for c in cols if c not in d]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)}")
    return [d[c] for c in cols]


def judge_cases(d, vdd, phases, tol=PHASE_TOL):
    """Per case of one run: {phase, target, first_edge, t_first, runts, periods}; each phase within tol of its
    target."""
    out = []
    for k, target in enumerate(phases):
        t, clk, rstb, o = case_columns(d, k)
        tr, fe, t1 = first_edge(t, clk, rstb, o, vdd)
        ph = release_phase(t, clk, tr, vdd)
        dist = min(abs(ph - target), abs(ph - target + PERIOD), abs(ph - target - PERIOD))
        if dist > tol:
            raise MeasureError(f"case {k}: release {ph * 1e12:.0f} ps after a clock edge, target "
                               f"{target % PERIOD * 1e12:.0f} ps")
        out.append({"phase": ph, "target": target, "first_edge": fe, "t_first": t1, "runts": runts(t, o, vdd),
                    "periods": period_edges(t, clk, o, vdd)})
    return out


def figures(grid, edge):
    """Figures from the per-case results of the two runs."""
    if len(grid) == 0 or len(edge) == 0:
        raise MeasureError("a run has no cases")
    allc = list(grid) + list(edge)
    per = [p for c in allc for p in c["periods"]]
    if not per:
        raise MeasureError("no whole period of o in any case")
    return {
        "first_edge_min": min(c["first_edge"] for c in grid),
        "first_edge_max": max(c["first_edge"] for c in grid),
        "first_edge_near_min": min(c["first_edge"] for c in edge),
        "first_edge_near_max": max(c["first_edge"] for c in edge),
        "runt_count": sum(c["runts"] for c in allc),
        "period_edges_min": min(per),
        "period_edges_max": max(per),
    }


def power_uw(d, vdd, t0, ncase=NCASE):
    """Mean power of one div4 over one o period (4 clock periods) from t0, in uW."""
    if "i(vs4)" not in d:
        raise MeasureError("no column i(vs4)")
    return measure.mean_power(d["time"], d["i(vs4)"], vdd, t0, t0 + 4 * PERIOD) / ncase * 1e6


def run(tag, phases, vdd, corner):
    if corner not in OFFSET:
        raise spice.BenchError(f"no release offset for corner {corner!r} (the bench knows {sorted(OFFSET)})")
    folder = spice.run_folder("div4_release", tag)
    params = {f"off{k}": f"{ph - OFFSET[corner]:.4e}" for k, ph in enumerate(phases)}
    spice.run_deck(DECK, folder, params=params, cells=CELLS, needs=("tend_ns",))
    d = measure.read_wrdata(folder / "div4_release.txt")
    return d, judge_cases(d, vdd, phases)


def main():
    try:
        vdd = spice.corner_vdd()
        corner = spice.corner_name()
        w0 = time.time()
        with ThreadPoolExecutor(max_workers=2) as ex:
            runs = (("grid", GRID), ("edge", EDGE))
            (dg, grid), (_, edge) = list(ex.map(lambda a: run(a[0], a[1], vdd, corner), runs))
        wall = time.time() - w0
        for tag, cases in (("grid", grid), ("edge", edge)):
            for c in cases:
                print(f"# {tag}: release {c['phase'] * 1e12:6.0f} ps after a rising clk edge: first edge "
                      f"{c['first_edge']}, runts {c['runts']}, periods {c['periods']}", file=sys.stderr)
        figs = figures(grid, edge)
        # one o period from the last grid case's first rise, when every case is counting
        figs["p_uw"] = power_uw(dg, vdd, max(c["t_first"] for c in grid))
    except (spice.BenchError, MeasureError) as e:
        print(f"error: div4_release: {e}", file=sys.stderr)
        return 1
    print(f"# corner {spice.corner_name()}, schematic (transistors)")
    for k, v in figs.items():
        print(f"{k} = {v:g}" if k != "p_uw" else f"{k} = {v:.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# two runs side by side: wall {wall:.1f} s, ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
