"""ckout bench: the converter clock at the IP's output, read after the oscillator has settled.

One run of benches/ckout.sp (bias cell, vco with its coil in code 4 at vi = vp = 0.6 V through the loop filter's
impedances, div_cml with cml2cmos as the tank's divider load, clkbuf into the converter's 200 fF and 20 fF of
wire) at one corner and one temperature and supply.  Under signoff the header, netlist and run folder are
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, and the supply is SIGNOFF_VDD (signoff runs the bench at each
combination of -40 / 125 C and 1.14 / 1.26 V at each corner); outside it, --corner C [--temp T] [--vdd V] makes
the header with pllbench.spice.corner_header (a crossing of pllbench.spice.CROSSINGS too).  No drawn block is in
the run.

The tank starts at a zero crossing of tp - tn at its oscillating common mode (`.ic` without `uic`, DR-12), from
the corner's stored start (benches/vco_settle.py START; a crossing without one takes the locked corner of its
process: ss from ss_hot, ff from ff_cold, the others from tt).  At another temperature or supply the start is a little off
and the tank's amplitude settles from it before the window.

Run length and window.  Long runs of benches/ckout.sp from the corner's start (schematic, working tree, 4 ps
ceiling; the differential envelope per half period against the mean of its last 10 ns): the tank's amplitude is
within 3 % (5 %) of its final value from these times, ns:
                 -40 C 1.14 V   -40 C 1.26 V   125 C 1.14 V   125 C 1.26 V
  tt               33 (28)        21 (18)         8 (0)          0 (0)        27 C 1.2 V: 37 (27)
  ss_hot           72 (58)         6 (5)         37 (24)        25 (15)
  ff_cold          36 (29)        24 (18)         1 (1)          1 (1)
(80 ns runs; 150 ns at ss_hot's process, -40 C, 1.14 V, the slowest case: the tank falls from the start to
0.116 V a side by 10 ns, then rises on a slow tail to 0.136 V.)  The ckout figures follow the amplitude: at tt,
-40 C, 1.14 V duty_pct read 51.28 over 32-34.5 ns and 51.69 over 72-74.5 ns, the tank at 0.217 and 0.209 V a
side, and 51.66 over 60-62.5 ns; elsewhere they stand within 0.15 points of duty and 0.1 ps of edge from 24 ns.
So the window starts at TMEAS = 60 ns, where every combination but the slowest is within 3 % and the slowest
within 4 % from below (the tank 0.131 V a side against 0.136 V: a smaller swing than the final one, the failing
side for the buffer), and runs 3 ns (8 periods from the first rising crossing need 2.25 ns at 4.0 GHz, 2.5 ns at
3.6 GHz): TSTOP = 63 ns.  A window from 72 ns (the slowest case within 3 %) cost about 50 CPU-s a run.

Figures (schematic, transistors):
  duty_pct   duty of ckout at vdd/2, mean of 8 whole periods from the window's start
  high_pct   the least of the 8 high phases' levels, % of vdd
  low_pct    the greatest of the 8 low phases' levels, % of vdd
             (a phase's level: its median over the middle half of the phase between its vdd/2 crossings, so the
             last stage's switching kick, whose top comes 25-41 ps before the next crossing at tt's four
             combinations, is not read as the level)
  peak_pct   the highest sample of the 8 periods, % of vdd (the overshoot, for information)
  trough_pct the lowest sample of the 8 periods, % of vdd (the undershoot, for information)
  edge_ps    the slowest 20-80 % edge of the 8 periods, rising or falling
  f_ghz      the tank's frequency over the window (differential zero crossings), for information
  amp_se_v   the tank's single-ended peak (half of tp's peak-to-peak) over the window, for information
(pllbench.measure.clock_levels.)  vdd is the run's supply (SIGNOFF_VDD, --vdd, or the corner's), checked against
the supply the deck printed.  A run that fails, a ckout that never crosses vdd/2 in the window, fewer than 8 whole
periods, a phase whose middle half holds fewer than four samples, or a missing or garbled ckout.dat stops the bench
with a message and exit status 1, never a figure.
The ngspice run's CPU seconds go to stderr.
"""
import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import measure, spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("vco_settle", Path(__file__).resolve().parent / "vco_settle.py")
vco_settle = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vco_settle)

DECK = spice.ROOT / "benches" / "ckout.sp"
CELLS = ["bias", "vco", "div_cml", "cml2cmos", "clkbuf"]
TMEAS, TSTOP = 60e-9, 63e-9
PERIODS = 8
# the stored start of a crossing: the locked corner of its process
START_BY_PROCESS = {"ss": "ss_hot", "ff": "ff_cold"}
COLUMNS = ["time", "v(ckout)", "v(tp)", "v(tn)"]


def start_corner(corner):
    """The corner whose stored start (benches/vco_settle.py START) the run takes."""
    if corner in vco_settle.START:
        return corner
    table = spice.corners()
    if corner not in table:
        raise spice.BenchError(f"unknown corner {corner!r}")
    return START_BY_PROCESS.get(table[corner]["process"], "tt")


def figures(path, vdd, t0=TMEAS, t1=TSTOP, periods=PERIODS):
    """The bench's figures from a run's ckout.dat: the clock's (measure.clock_levels) and the tank's."""
    w = measure.read_wrdata(path)
    t, ck, tp, tn = measure.columns(w, COLUMNS, str(path))
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise measure.MeasureError(f"fewer than two samples between {t0:g} and {t1:g} s")
    amp = float(np.max(tp[sel]) - np.min(tp[sel])) / 2
    try:
        f = measure.differential_frequency(t, tp, tn, t0, t1)
    except measure.MeasureError as e:
        raise measure.MeasureError(f"the tank: {e} ({amp:.3f} V a side)") from None
    try:
        c = measure.clock_levels(t, ck, vdd, t0, periods)
    except measure.MeasureError as e:
        raise measure.MeasureError(f"ckout: {e} (the tank {amp:.3f} V a side at {f / 1e9:.4f} GHz)") from None
    return {"duty_pct": c["duty_pct"], "high_pct": c["high_pct"], "low_pct": c["low_pct"],
            "peak_pct": c["peak_pct"], "trough_pct": c["trough_pct"],
            "edge_ps": c["edge_ps"], "f_ghz": f / 1e9, "amp_se_v": amp}


def run(corner, temp=None, vdd=None):
    """One run at the corner (and temperature and supply, outside signoff); returns (figures, CPU seconds)."""
    cm0, dv0 = vco_settle.corner_start(start_corner(corner))
    params = {"tstop": TSTOP, "tmeas": TMEAS, "cm0": f"{cm0:.4f}", "dv0": f"{dv0:.5f}"}
    _, folder, vdd_run, cpu = spice.run_at("ckout", DECK, corner, "ckout.dat", temp, vdd, params, CELLS,
                                           ["ckout_done"])
    try:
        return figures(folder / "ckout.dat", vdd_run), cpu
    except measure.MeasureError as e:
        raise measure.MeasureError(f"{folder}/ckout.dat: {e}") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    spice.add_point_args(ap)
    a = ap.parse_args(argv)
    try:
        corner = spice.point_corner(a)
        figs, cpu = run(corner, a.temp, a.vdd)
    except (spice.BenchError, measure.MeasureError) as e:
        print(f"error: ckout bench: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"# ckout: ngspice {cpu:.1f} CPU-s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
