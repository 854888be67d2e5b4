"""The datasheet's tables by corner from a sign-off run (generator of parts of docs/datasheet.md).

Rows: reads each configuration's rows (its limits file, through the configuration's include) and the run's
build/signoff/NAME/spec/values.csv, and prints one markdown table: row, source, limit, tt, ss_hot, ff_cold,
state. The source of a row follows its bench's cells in the configuration: a bench whose cells include a block
with an extracted netlist is "transistors, X extracted"; the model benches are "model"; a bench with no cell
is the logic's (RTL) or the flow's. A row with no value in the run is printed as "no figure". A values file
or a configuration that is missing or unreadable stops the script.

    python3 tools/datasheet_rows.py signoff/pll.toml signoff/drawn.toml [--values-root build/signoff]

Model parameters (--model RUN ...): the loop model's parameters at each corner, as the model bench saved them
in the run folder (RUN/spec/model/CORNER/model/params_CORNER.json, benches/pll_model.py; RUN is
build/signoff/pll for a sign-off run, or the --out folder of a `signoff sim`, one a corner or several), one
markdown table: parameter, unit, tt, ss_hot, ff_cold. A corner missing, found twice, or a file that model.params
refuses stops the script.

    python3 tools/datasheet_rows.py --model build/signoff/pll
"""
import argparse
import csv
import math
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
        # a record's copy (docs/run) opens with a '#' line saying what made it; signoff's rows never start so
        rows = list(csv.DictReader(ln for ln in fh if not ln.startswith("#")))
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


# the model's parameters: (label, unit, value from model.params.Params)
MODEL_ROWS = (
    ("I_p: proportional pump's charge per second of phase offset near zero offset, through the real PFD", "µA",
     lambda p: p.i_p * 1e6),
    ("K_det,p = I_p/2π: its detector gain", "µA/rad", lambda p: p.i_p / (2 * math.pi) * 1e6),
    ("I_i: integral pump's, likewise", "µA", lambda p: p.i_i * 1e6),
    ("K_det,i = I_i/2π", "µA/rad", lambda p: p.i_i / (2 * math.pi) * 1e6),
    ("R_p: proportional path's resistance (the vpref divider's included)", "kΩ", lambda p: p.r_p / 1e3),
    ("C_p: capacitance on vp, the varactor pair's included", "pF", lambda p: p.c_p * 1e12),
    ("C_i: capacitance on vi, the varactor pair's included", "pF", lambda p: p.c_i * 1e12),
    ("K_p: oscillator gain from vp at the lock point", "MHz/V", lambda p: p.kp_hz_v / 1e6),
    ("K_i: oscillator gain from vi at the lock point", "MHz/V", lambda p: p.ki_hz_v / 1e6),
    ("doublet zero f_z on K_p (0: none)", "MHz", lambda p: p.doublet_fz_hz / 1e6),
    ("doublet pole f_p on K_p (0: none)", "MHz", lambda p: p.doublet_fp_hz / 1e6),
    ("PFD path skew in the loop (ref → up less fb → dn)", "ps", lambda p: p.t_pfd_skew_s * 1e12),
    ("PFD reset pulse", "ps", lambda p: p.t_pfd_reset_s * 1e12),
    ("N", "", lambda p: p.n_div),
    ("f_ref", "MHz", lambda p: p.f_ref / 1e6),
)


def model_params(runs):
    """{corner: Params} from the run folders' RUN/spec/model/CORNER/model/params_CORNER.json, every corner once."""
    sys.path.insert(0, str(ROOT))
    from model import params as mparams
    found = {}
    for run in runs:
        run = Path(run)
        if not run.is_dir():
            raise RowsError(f"no run folder {run}")
        for c in CORNERS:
            f = run / "spec" / "model" / c / "model" / f"params_{c}.json"
            if not f.is_file():
                continue
            if c in found:
                raise RowsError(f"corner {c}: parameters in {found[c][0]} and {f}")
            try:
                p = mparams.load(f)
            except mparams.ParamError as e:
                raise RowsError(f"{f}: {e}") from None
            if p.corner != c:
                raise RowsError(f"{f} holds the parameters of corner {p.corner}")
            found[c] = (f, p)
    missing = [c for c in CORNERS if c not in found]
    if missing:
        raise RowsError(f"no model parameters of {', '.join(missing)} in {', '.join(str(r) for r in runs)} "
                        "(RUN/spec/model/CORNER/model/params_CORNER.json)")
    return {c: p for c, (_, p) in found.items()}


def model_table(runs):
    return model_table_of(model_params(runs))


def model_table_of(ps):
    """The table of {corner: parameters}, each with MODEL_ROWS' attributes (model.params.Params, or a record's)."""
    lines = ["| parameter | unit | tt | ss_hot | ff_cold |", "|---|---|---|---|---|"]
    for label, unit, get in MODEL_ROWS:
        lines.append(f"| {label} | {unit} | " + " | ".join(fmt(get(ps[c])) for c in CORNERS) + " |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("configs", nargs="*")
    ap.add_argument("--values-root", default=str(ROOT / "build" / "signoff"))
    ap.add_argument("--model", nargs="+", metavar="RUN", help="the model's parameters from these run folders")
    a = ap.parse_args(argv)
    if bool(a.configs) == bool(a.model):
        ap.error("give the configurations (rows) or --model RUN ... (the model's parameters), one of the two")
    print(model_table(a.model) if a.model else table(a.configs, a.values_root))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RowsError as e:
        print(f"datasheet_rows: {e}", file=sys.stderr)
        sys.exit(1)
