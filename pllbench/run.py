"""Run one plain deck of benches/ at one corner: python3 -m pllbench.run benches/X.sp [--corner tt] [-p k=v]
[--temp T] [--vdd V]

The corner is one of the locked limits file or a crossing (pllbench.spice.CROSSINGS); --temp and --vdd replace its
temperature and supply, as signoff's `at` combinations do.

The run folder is build/run/CORNER/DECK (one folder a run); its figures are printed as 'name = number'.
Exit 1 on any ngspice error or on a figure named with --need that was not printed.
"""
import argparse
import os
import sys
from pathlib import Path

from . import spice


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("deck")
    ap.add_argument("--corner", default=None)
    ap.add_argument("-p", "--param", action="append", default=[], help="NAME=VALUE for params.spice")
    ap.add_argument("--need", action="append", default=[], help="a figure that must be printed")
    ap.add_argument("--cells", default=None, help="comma-separated cells (default: all)")
    ap.add_argument("--temp", type=float, default=None, help="temperature (C) in place of the corner's")
    ap.add_argument("--vdd", type=float, default=None, help="supply (V) in place of the corner's")
    a = ap.parse_args(argv)
    if a.corner:
        os.environ["CORNER"] = a.corner
    params = dict(p.split("=", 1) for p in a.param)
    cells = a.cells.split(",") if a.cells else None
    try:
        tag = spice.point_tag(a.temp, a.vdd)
        folder = spice.run_folder(Path(a.deck).stem, tag)
        header = None
        if tag:
            if os.environ.get("SIGNOFF_HEADER"):
                raise spice.BenchError("--temp and --vdd are for runs outside signoff")
            header = spice.corner_header(spice.corner_name(), temp=a.temp, vdd=a.vdd)
        figs = spice.run_deck(a.deck, folder, params=params, cells=cells, needs=a.need, header=header)
    except spice.BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
