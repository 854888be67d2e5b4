"""The datasheet's table of rows by corner, from a sign-off run's values (generator of a part of docs/datasheet.md).

Reads each configuration's rows (its limits file, through the configuration's include) and the run's
build/signoff/NAME/spec/values.csv, and prints one markdown table: row, source, limit, tt, ss_hot, ff_cold,
state. The source of a row follows its bench's cells in the configuration: a bench whose cells include a block
with an extracted netlist is "transistors, X extracted"; the model benches are "model"; a bench with no cell
is the logic's (RTL) or the flow's. A row with no value in the run is printed as "no figure". A values file
or a configuration that is missing or unreadable stops the script.

    python3 tools/datasheet_rows.py signoff/pll.toml signoff/drawn.toml [--values-root build/signoff]
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
COMMAND_SOURCE = {"logic": "RTL in Icarus around the model", "flow": "stock OpenROAD flow (slow and fast Liberty)"}


class RowsError(Exception):
    pass


def load_config(path):
    """A configuration with its includes merged (lists added up): {'spec': [...], 'bench': [...], 'cell': [...]}."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"no configuration {path}")
    try:
        d = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise RowsError(f"{path}: {e}") from None
    out = {"spec": [], "bench": [], "cell": [], "name": d.get("name", path.stem)}
    inc = d.get("include")
    for p in ([inc] if isinstance(inc, str) else inc or []):
        sub = load_config(ROOT / p)
        for k in ("spec", "bench", "cell"):
            out[k] += sub[k]
    for k in ("spec", "bench", "cell"):
        out[k] += d.get(k, [])
    lib = d.get("library", {})
    if lib.get("layout"):
        # an analog configuration's drawn cells: each simulated from its extracted layout
        out["cell"] += [{"name": c, "layout": lib["layout"]} for c in lib.get("cells", [])]
    return out


def source(cfg, bench):
    """Where a bench's figures come from, by its cells."""
    b = next((x for x in cfg["bench"] if x["name"] == bench), None)
    if b is None:
        raise RowsError(f"no bench {bench} in the configuration")
    cells = b.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if not cells:
        return COMMAND_SOURCE.get(bench, "command")
    drawn = [c["name"] for c in cfg["cell"] if c["name"] in cells and (c.get("extracted") or c.get("layout"))]
    kind = "model; gains from transistor benches" if bench == "model" else "transistors"
    if not drawn:
        return f"{kind}, schematic"
    rest = "" if len(drawn) == len(cells) else ", rest schematic"
    return f"{kind}, {' '.join(drawn)} extracted{rest}"


def limit_text(s):
    lo, hi, unit = s.get("min"), s.get("max"), s.get("unit", "")
    if lo is not None and hi is not None:
        t = f"{lo:g} to {hi:g}"
    elif lo is not None:
        t = f"≥ {lo:g}"
    elif hi is not None:
        t = f"≤ {hi:g}"
    else:
        raise RowsError(f"row {s['name']} has no limit")
    return f"{t} {unit}".strip() + (" (stretch)" if s.get("stretch") else "")


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"no values file {path}")
    with path.open(newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows or set(rows[0]) < {"row", "where", "value"}:
        raise RowsError(f"{path}: not a values file (columns row, where, value)")
    out = {}
    for r in rows:
        try:
            v = float(r["value"])
        except ValueError:
            raise RowsError(f"{path}: value {r['value']!r} of {r['row']} is not a number") from None
        out.setdefault(r["row"], []).append((r["where"], v))
    return out


def corner_of(where):
    """The corner of a values file's 'where': 'tt', 'tt,<sample>' or 'tt temp=-40 vdd=1.14' (a row's `at`)."""
    c = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    if c not in CORNERS:
        raise RowsError(f"values file: {where!r} names no corner of {', '.join(CORNERS)}")
    return c


def fmt(v):
    a = abs(v)
    return f"{v:.5g}" if a >= 1 or a == 0 else f"{v:.3g}"


def within(s, v):
    return (s.get("min") is None or v >= s["min"]) and (s.get("max") is None or v <= s["max"])


def table(configs, values_root):
    lines = ["| row | source | limit | tt | ss_hot | ff_cold | state |", "|---|---|---|---|---|---|---|"]
    for cfg_path in configs:
        cfg = load_config(cfg_path)
        vals = read_values(Path(values_root) / cfg["name"] / "spec" / "values.csv")
        for s in cfg["spec"]:
            bench = s["figure"].split(".")[0]
            got = vals.get(s["name"], [])
            by_corner = {c: [] for c in CORNERS}
            for where, v in got:
                by_corner[corner_of(where)].append(v)
            # one value a corner as it is; several (mismatch samples, or a row's `at` combinations of temperature
            # and supply) as their least to their greatest
            cells = {c: (fmt(vs[0]) if len(vs) == 1 else f"{fmt(min(vs))} to {fmt(max(vs))}") if vs else ""
                     for c, vs in by_corner.items()}
            if not got:
                state = "no figure"
            elif all(within(s, v) for _, v in got):
                state = "met"
            else:
                state = "missed" + (" (stretch)" if s.get("stretch") else "")
            built = any(x["name"] == bench for x in cfg["bench"])
            if not built and got:
                raise RowsError(f"row {s['name']} has values but no bench {bench} in the configuration")
            src = source(cfg, bench) if built else f"not built: no bench {bench} yet"
            lines.append(f"| {s.get('about', s['name'])} | {src} | {limit_text(s)} | "
                         f"{cells['tt']} | {cells['ss_hot']} | {cells['ff_cold']} | {state} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("configs", nargs="+")
    ap.add_argument("--values-root", default=str(ROOT / "build" / "signoff"))
    a = ap.parse_args(argv)
    print(table(a.configs, a.values_root))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RowsError as e:
        print(f"datasheet_rows: {e}", file=sys.stderr)
        sys.exit(1)
