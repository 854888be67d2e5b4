"""clkbuf bench: the clock buffer alone, driven by a tank-like source, into the converter's clock load.

One run of benches/clkbuf.sp (the bias cell's ib_buf into clkbuf; a differential 4 GHz sine, 0.10 V peak a side
at 0.52 V, through 150 ohm rppd a side; ckout into 200 fF and 20 fF of wire) at one corner and one temperature and
supply.  Under signoff the header, netlist and run folder are $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR,
and the supply is SIGNOFF_VDD (signoff runs the bench at each combination of the row's `at`); outside it,
--corner C [--temp T] [--vdd V] makes the header with pllbench.spice.corner_header (a crossing of
pllbench.spice.CROSSINGS too).

Step and window (schematic, working tree): trap with a 5 ps ceiling, read over 8 periods from TMEAS = 8 ns;
at ss_hot's process, -40 C, 1.14 V duty_pct is within 0.02 point of a 1 ps ceiling read from 14 ns (the figures
beside the deck's tran line); about 7 CPU-s a run there.

Figures (schematic, transistors; pllbench.measure.clock_levels over 8 whole periods from TMEAS):
  duty_pct   duty of ckout at vdd/2, mean of the 8 periods
  high_pct   the least of the 8 high phases' levels, % of vdd (a phase's level: its median over its middle half)
  low_pct    the greatest of the 8 low phases' levels, % of vdd
  peak_pct, trough_pct   the highest and lowest samples, % of vdd (over- and undershoot, for information)
  edge_ps    the slowest 20-80 % edge of the 8 periods, rising or falling
  f_ghz      ckout's frequency over the 8 periods
  p_mw       clkbuf's own supply power over the 8 periods
and, from the deck, cin_ff and gin_us (ip at 4 GHz), pd_ckout and pd_ua (pd = 1).  vdd is the run's supply
(SIGNOFF_VDD, --vdd, or the corner's), checked against the supply the deck printed.  A run that fails, a ckout that
never crosses vdd/2 in the window, fewer than 8 whole periods, a phase whose middle half holds fewer than four
samples, or a missing or garbled clkbuf.dat stops the bench with a message and exit status 1, never a figure.
The ngspice run's CPU seconds go to stderr.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import measure, spice  # noqa: E402

DECK = spice.ROOT / "benches" / "clkbuf.sp"
CELLS = ["bias", "clkbuf"]
TMEAS, TSTOP = 8e-9, 11e-9
PERIODS = 8
COLUMNS = ["time", "v(ckout)", "i(vsb)"]
DECK_FIGURES = ["cin_ff", "gin_us", "pd_ckout", "pd_ua"]


def figures(path, vdd, t0=TMEAS, periods=PERIODS):
    """The bench's figures from a run's clkbuf.dat (measure.clock_levels, and clkbuf's power over the periods)."""
    w = measure.read_wrdata(path)
    t, ck, isup = measure.columns(w, COLUMNS, str(path))
    c = measure.clock_levels(t, ck, vdd, t0, periods)
    p = measure.mean_power(t, isup, vdd, c["t_start"], c["t_end"])  # over the periods clock_levels read
    return {"duty_pct": c["duty_pct"], "high_pct": c["high_pct"], "low_pct": c["low_pct"],
            "peak_pct": c["peak_pct"], "trough_pct": c["trough_pct"], "edge_ps": c["edge_ps"],
            "f_ghz": 1e3 / c["period_ps"], "p_mw": 1e3 * p}


def run(corner, temp=None, vdd=None, params=None):
    """One run at the corner (and temperature and supply, outside signoff); returns (figures, CPU seconds).
    params: deck parameters in place of the bench's (tmeas, tstop, tmax, amp, vcm), for runs outside signoff."""
    p = {"tmeas": TMEAS, "tstop": TSTOP}
    p.update(params or {})
    figs, folder, vdd_run, cpu = spice.run_at("clkbuf", DECK, corner, "clkbuf.dat", temp, vdd, p, CELLS,
                                              ["clkbuf_done"] + DECK_FIGURES)
    try:
        out = figures(folder / "clkbuf.dat", vdd_run, t0=float(p["tmeas"]))
    except measure.MeasureError as e:
        raise measure.MeasureError(f"{folder}/clkbuf.dat: {e}") from None
    out.update({k: figs[k] for k in DECK_FIGURES})
    return out, cpu


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    spice.add_point_args(ap)
    ap.add_argument("-p", "--param", action="append", default=[],
                    help="outside signoff: NAME=VALUE for the deck (tmeas, tstop, tmax, amp, vcm)")
    a = ap.parse_args(argv)
    try:
        corner = spice.point_corner(a, **{"-p": bool(a.param)})
        params = dict(x.split("=", 1) for x in a.param)
        figs, cpu = run(corner, a.temp, a.vdd, params)
    except (spice.BenchError, measure.MeasureError, ValueError) as e:
        print(f"error: clkbuf bench: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"# clkbuf: ngspice {cpu:.1f} CPU-s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
