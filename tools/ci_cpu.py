"""CPU by bench and corner from a finished sign-off run's folder (build/signoff/NAME after `signoff run`).

signoff's report.json gives each check's wall time only (the spec check's seconds, not a bench's).  The CPU is
what the run folders hold: every ngspice run that pllbench.spice.run_deck starts leaves ngspice.cpu in its own
folder, that one process's user and system seconds as the kernel counts them (wait4) and its wall seconds.
This script sums them by the folder of the signoff command that made them (the nearest folder above holding a
command.log: spec/BENCH/CORNER for a bench at a corner), so each figure is the CPU of that bench's ngspice
processes at that corner.  Not counted: the benches' own Python work (the loop model's arithmetic, the
measurements), the logic bench's Icarus, the flow bench's OpenROAD and decks that signoff runs itself
(signoff/drawn.toml's).  The runs of signoff's faults check, which plants each fault in a copy of the project,
are counted under faults/NAME/run/, a row of their own.  Where a bench prints its own total (model_cpu_s: the
model bench's process with its children) --detail shows it beside the folder's sum.

A folder that is missing, holds no ngspice.cpu, or holds one that does not read as three 'name = number' lines
stops the script with a message.

    python3 tools/ci_cpu.py build/signoff/pll           markdown table: CPU minutes by bench and corner (docs/runs.md's)
    python3 tools/ci_cpu.py build/signoff/pll --detail  also each command folder's runs, CPU s and wall s
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllbench.spice import CPU_FILE  # noqa: E402

LIMITS = ROOT / "signoff" / "pll.limits.toml"
CPU_KEYS = ("user_s", "system_s", "wall_s")
OWN_TOTAL = "model_cpu_s"  # a bench's own total, printed by benches/pll_model.py (self and children)
_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class CpuError(RuntimeError):
    pass


def read_cpu(path):
    """{user_s, system_s, wall_s} of one run's ngspice.cpu; anything else in the file, a missing key or a
    negative time raises."""
    vals = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        m = _LINE.match(line)
        if not m:
            raise CpuError(f"{path}: line not understood: {line!r}")
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            raise CpuError(f"{path}: not a number: {line!r}") from None
    missing = [k for k in CPU_KEYS if k not in vals]
    if missing:
        raise CpuError(f"{path}: no {', '.join(missing)}")
    if any(vals[k] < 0 or vals[k] != vals[k] for k in CPU_KEYS):
        raise CpuError(f"{path}: a negative or nan time")
    return {k: vals[k] for k in CPU_KEYS}


def command_folder(path, run):
    """The nearest folder at or above path, inside run, that holds a command.log (signoff's folder of one
    command: spec/BENCH/CORNER); the run folder itself if none does."""
    for d in Path(path).parents:
        if d == run or run not in d.parents:
            break
        if (d / "command.log").is_file():
            return d
    return run


def printed_figures(log):
    figs = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = _LINE.match(line)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figs


def collect(run):
    """{command folder (relative to run, as a string): {'runs', 'cpu_s', 'wall_s', 'own_s'}}, and the command
    folders that hold no ngspice.cpu."""
    run = Path(run).resolve()
    if not run.is_dir():
        raise CpuError(f"no run folder {run}")
    files = sorted(run.rglob(CPU_FILE))
    if not files:
        raise CpuError(f"{run} holds no {CPU_FILE}: not a sign-off run folder, or one made before run_deck "
                       "recorded each ngspice run's CPU")
    groups = {}

    def group(f):
        key = command_folder(f, run).relative_to(run).as_posix() or "."
        return groups.setdefault(key, {"runs": 0, "cpu_s": 0.0, "wall_s": 0.0, "own_s": None})

    for f in files:
        c = read_cpu(f)
        g = group(f)
        g["runs"] += 1
        g["cpu_s"] += c["user_s"] + c["system_s"]
        g["wall_s"] += c["wall_s"]
    for key, g in groups.items():
        log = run / key / "command.log"
        if log.is_file():
            g["own_s"] = printed_figures(log).get(OWN_TOTAL)
    bare = sorted(d.relative_to(run).as_posix() for d in (p.parent for p in run.rglob("command.log"))
                  if d.relative_to(run).as_posix() not in groups)
    return groups, bare


def corner_order(limits=LIMITS):
    try:
        with open(limits, "rb") as f:
            return [c["name"] for c in tomllib.load(f)["corner"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise CpuError(f"{limits}: no corners ({e})") from None


def table(groups, corners):
    """Markdown: a row a bench (a fault's copy its own row) with its ngspice runs, CPU minutes at each of the
    corners, at its other points (combinations of temperature and supply, mismatch samples) together, in all, and
    the wall minutes of its runs summed (runs side by side overlap); a last row 'all'.  groups: {command folder:
    {'runs', 'cpu_s', 'wall_s'}}, each folder spec/BENCH/POINT or faults/NAME/run/spec/BENCH/POINT, else
    CpuError.  Returns (text, CPU seconds in all)."""
    rows = {}
    for key, g in groups.items():
        parts = key.split("/")
        if len(parts) < 3 or parts[-3] != "spec":
            raise CpuError(f"folder {key!r} is not spec/BENCH/POINT or faults/NAME/run/spec/BENCH/POINT")
        bench, point = parts[-2], parts[-1]
        label = f"{bench}, the fault {parts[1]}'s copy" if parts[0] == "faults" else bench
        row = rows.setdefault(label, {"runs": 0, "wall": 0.0, "other": 0.0, "points": 0,
                                      **{c: None for c in corners}})
        row["runs"] += g["runs"]
        row["wall"] += g["wall_s"] or 0.0
        if point in corners:
            row[point] = (row[point] or 0.0) + g["cpu_s"]
        else:
            row["other"] += g["cpu_s"]
            row["points"] += 1
    out = ["| bench | ngspice runs | " + " | ".join(corners) + " | combinations and samples | CPU | wall of its runs |",
           "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    tot = {"runs": 0, "cpu": 0.0, "wall": 0.0}
    for label in sorted(rows, key=lambda k: (", the fault" in k, k)):
        row = rows[label]
        cpu = sum(row[c] or 0.0 for c in corners) + row["other"]
        cells = [f"{row[c] / 60:.1f}" if row[c] is not None else "" for c in corners]
        other = f"{row['other'] / 60:.1f} ({row['points']} points)" if row["points"] else ""
        out.append(f"| {label} | {row['runs']} | " + " | ".join(cells) +
                   f" | {other} | {cpu / 60:.1f} | {row['wall'] / 60:.1f} |")
        tot["runs"] += row["runs"]
        tot["cpu"] += cpu
        tot["wall"] += row["wall"]
    out.append(f"| all | {tot['runs']} | " + " | ".join("" for _ in corners) +
               f" |  | {tot['cpu'] / 60:.1f} | {tot['wall'] / 60:.1f} |")
    return "\n".join(out), tot["cpu"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("run", help="a finished sign-off run's folder, build/signoff/NAME")
    ap.add_argument("--detail", action="store_true", help="each command folder's runs, CPU s and wall s")
    a = ap.parse_args(argv)
    try:
        groups, bare = collect(a.run)
        text, total = table(groups, corner_order())
    except (CpuError, OSError) as e:
        print(f"ci_cpu: error: {e}", file=sys.stderr)
        return 1
    print(f"CPU minutes of the ngspice runs (user + system, each process's own) by bench and corner, from "
          f"{a.run}:")
    print(text)
    if bare:
        print("no ngspice run recorded (not counted): " + ", ".join(bare))
    if a.detail:
        print(f"folder, ngspice runs, CPU s, sum of the runs' wall s (parallel runs overlap), and the bench's own "
              f"total where it prints one ({OWN_TOTAL}):")
        for key in sorted(groups):
            g = groups[key]
            own = "" if g["own_s"] is None else f", own total {g['own_s']:.1f} CPU-s"
            print(f"  {key}: {g['runs']} runs, {g['cpu_s']:.1f} CPU-s, {g['wall_s']:.1f} s{own}")
    print(f"total_cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
