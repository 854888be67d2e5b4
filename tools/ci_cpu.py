"""CPU by bench and corner from a finished sign-off run's folder (build/signoff/NAME after `signoff run`).

signoff's report.json gives each check's wall time only (the spec check's seconds, not a bench's).  The CPU is
what the run folders hold: every ngspice run that pllbench.spice.run_deck starts leaves ngspice.cpu in its own
folder, that one process's user and system seconds as the kernel counts them (wait4) and its wall seconds.
This script sums them by the folder of the signoff command that made them (the nearest folder above holding a
command.log: spec/BENCH/CORNER for a bench at a corner), so each figure is the CPU of that bench's ngspice
processes at that corner.  Not counted: the benches' own Python work (the loop model's arithmetic, the
measurements), the logic bench's Icarus, the flow bench's OpenROAD and decks that signoff runs itself
(signoff/drawn.toml's).  The runs of signoff's faults check, which plants each fault in a copy of the project,
are counted under faults/NAME/run/.  Where a bench prints its own total (model_cpu_s: the model bench's process
with its children) it is shown beside the sum.

A folder that is missing, holds no ngspice.cpu, or holds one that does not read as three 'name = number' lines
stops the script with a message.

    python3 tools/ci_cpu.py build/signoff/pll           markdown table: CPU minutes by bench and corner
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


def split_key(key):
    """(bench, where) of a command folder: spec/BENCH/WHERE, else (its parent path, its name)."""
    parts = key.split("/")
    if len(parts) == 3 and parts[0] == "spec":
        return parts[1], parts[2]
    if len(parts) == 1:
        return key, ""
    return "/".join(parts[:-1]), parts[-1]


def corner_order(limits=LIMITS):
    try:
        with open(limits, "rb") as f:
            return [c["name"] for c in tomllib.load(f)["corner"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise CpuError(f"{limits}: no corners ({e})") from None


def table(groups, corners):
    """Markdown: CPU minutes of each bench's ngspice runs at each corner (and any other folder), with totals."""
    cells, wheres = {}, []
    for key, g in groups.items():
        bench, where = split_key(key)
        cells[(bench, where)] = g
        if where not in wheres:
            wheres.append(where)
    cols = [c for c in corners if c in wheres] + sorted(w for w in wheres if w not in corners)
    benches = sorted({b for b, _ in cells})
    lines = ["| bench | " + " | ".join(c or "(no corner)" for c in cols) + " | all |",
             "|---|" + "---|" * (len(cols) + 1)]
    total = 0.0
    for b in benches:
        row, s = [], 0.0
        for c in cols:
            g = cells.get((b, c))
            if g is None:
                row.append("")
                continue
            s += g["cpu_s"]
            txt = f"{g['cpu_s'] / 60:.1f}"
            if g["own_s"] is not None:
                txt += f" ({g['own_s'] / 60:.1f})"
            row.append(txt)
        total += s
        lines.append(f"| {b} | " + " | ".join(row) + f" | {s / 60:.1f} |")
    lines.append("| all | " + " | ".join("" for _ in cols) + f" | {total / 60:.1f} |")
    return "\n".join(lines), total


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
          f"{a.run}; in brackets the bench's own total where it prints one ({OWN_TOTAL}):")
    print(text)
    if bare:
        print("no ngspice run recorded (not counted): " + ", ".join(bare))
    if a.detail:
        print("folder, ngspice runs, CPU s, sum of the runs' wall s (parallel runs overlap):")
        for key in sorted(groups):
            g = groups[key]
            print(f"  {key}: {g['runs']} runs, {g['cpu_s']:.1f} CPU-s, {g['wall_s']:.1f} s")
    print(f"total_cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
