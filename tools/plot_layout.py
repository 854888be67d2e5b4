#!/usr/bin/env python3
"""Generates docs/plots/layout.png: the drawn blocks' layouts (build/gds/pfd.gds, cp_prop.gds, cp_int.gds, as
`make layout` writes them) side by side, a few layers in a few colours, each titled with its cell name and its
size in um. Small: about 900 x 400 px.

    python3 tools/plot_layout.py [--gds build/gds] [--out docs/plots/layout.png] [--off CELL ...]

A cell whose GDS is missing is an error unless it is named after --off (then it is left out of the figure).
"""
import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["pfd", "cp_prop", "cp_int"]
# (layer, datatype) -> (name, colour, alpha), drawn bottom to top; numbers as in the kit's layers_def.drc
LAYERS = [
    ((31, 0), "NWell", "#c8c8a0", 0.35),
    ((1, 0), "Activ", "#2e9e3e", 0.55),
    ((5, 0), "GatPoly", "#d62728", 0.7),
    ((8, 0), "Metal1", "#1f77b4", 0.35),
    ((10, 0), "Metal2", "#9467bd", 0.35),
    ((30, 0), "Metal3", "#ff7f0e", 0.35),
    ((36, 0), "MIM", "#17becf", 0.5),
    ((24, 0), "RES (rppd)", "#8c564b", 0.6),
]


def polygons(path, name):
    lib = gdstk.read_gds(str(path))
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        raise SystemExit(f"plot_layout.py: {path} has no top cell {name!r}")
    cell = cells[name]
    out = {key: [] for key, *_ in LAYERS}
    for p in cell.get_polygons():
        key = (p.layer, p.datatype)
        if key in out:
            out[key].append(p.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return out, (x0, y0, x1, y1)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--out", default=str(ROOT / "docs" / "plots" / "layout.png"))
    ap.add_argument("--off", nargs="*", default=[], help="cells left out of the figure")
    a = ap.parse_args(argv)
    for c in a.off:
        if c not in CELLS:
            ap.error(f"--off {c}: not one of {' '.join(CELLS)}")
    shown = [c for c in CELLS if c not in a.off]
    if not shown:
        ap.error("every cell is off")
    missing = [c for c in shown if not (Path(a.gds) / f"{c}.gds").is_file()]
    if missing:
        print(f"plot_layout.py: error: no GDS for {', '.join(missing)} in {a.gds} (run make layout, or name them "
              f"after --off)", file=sys.stderr)
        return 1
    data = [(c, *polygons(Path(a.gds) / f"{c}.gds", c)) for c in shown]
    widths = [max(b[2] - b[0], 1e-3) for _, _, b in data]
    fig, axes = plt.subplots(1, len(data), figsize=(9, 4), dpi=100,
                             gridspec_kw={"width_ratios": [max(w, sum(widths) * 0.18) for w in widths]})
    axes = [axes] if len(data) == 1 else list(axes)
    for ax, (name, polys, (x0, y0, x1, y1)) in zip(axes, data):
        for key, label, colour, alpha in LAYERS:
            if polys[key]:
                ax.add_collection(PolyCollection(polys[key], facecolors=colour, edgecolors="none", alpha=alpha,
                                                 label=label))
        ax.set_xlim(x0, x1)
        ax.set_ylim(y0, y1)
        ax.set_aspect("equal")
        ax.set_title(f"{name}  {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
        ax.tick_params(labelsize=7)
    handles = {}
    for ax in axes:
        for h, l in zip(*ax.get_legend_handles_labels()):
            handles.setdefault(l, h)
    fig.legend(handles.values(), handles.keys(), loc="lower center", ncol=len(handles), fontsize=7, frameon=False)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
