#!/usr/bin/env python3
"""The layout script of the drawn blocks: writes OUT/CELL.gds (top cell named CELL) for pfd, cp_prop and cp_int.

    python3 layout/draw.py --out build/gds [CELL ...] [--pdk PDK_ROOT]

With no CELL all three are drawn. Each block's placement and wires are in layout/CELL.py, whose draw(kit)
returns a gdstk.Cell named CELL; the device and wiring pieces are in layout/devices.py, drawn from the kit's
layer map and rule values. A missing kit file, a block module that is not written yet, or geometry below a
rule of the kit stops the script with a message and exit status 1.
"""
import argparse
import importlib
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import gdstk  # noqa: E402

from devices import LayoutError, load_kit  # noqa: E402

BLOCKS = ["pfd", "cp_prop", "cp_int"]


def draw_block(name, kit):
    if not (HERE / f"{name}.py").is_file():
        raise LayoutError(f"cell {name}: its layout module layout/{name}.py is not written yet")
    module = importlib.import_module(name)
    cell = module.draw(kit)
    if not isinstance(cell, gdstk.Cell) or cell.name != name:
        raise LayoutError(f"cell {name}: layout/{name}.py draw() must return a gdstk.Cell named {name!r}")
    return cell


def write(cell, out):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell.name}.gds"
    lib.write_gds(str(path))
    return path


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("cells", nargs="*", help=f"cells to draw (default all: {' '.join(BLOCKS)})")
    p.add_argument("--out", required=True, help="output folder for CELL.gds")
    p.add_argument("--pdk", help="kit root holding ihp-sg13g2/ (default $PDK_ROOT)")
    a = p.parse_args(argv)
    cells = a.cells or BLOCKS
    try:
        for c in cells:
            if c not in BLOCKS:
                raise LayoutError(f"unknown cell {c!r}: one of {', '.join(BLOCKS)}")
        kit = load_kit(a.pdk)
        for c in cells:
            path = write(draw_block(c, kit), Path(a.out))
            print(f"wrote {path}")
    except LayoutError as e:
        print(f"draw.py: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
