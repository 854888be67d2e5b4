"""The committed plots from one finished sign-off run (`make plots RUN=DIR`; DIR is the output folder of `signoff
run signoff/pll.toml`, build/signoff/NAME, as CI leaves it).

  lock_CORNER.png   each locked corner's lock transient, from the loop bench's per-cycle table in the run
                    (DIR/spec/loop/CORNER/loop/closed/lock.csv; benches/loop.py --plot-csv): transistors, with the
                    drawn blocks as that run's netlist held them
  phase_noise_tt.png  phase noise by source at tt (model, estimate): the model bench again on the run's own
                    netlist (DIR/spec/model/tt/cells.spice; benches/pll_model.py model --netlist --plot), about
                    10 CPU-minutes; its jitter_ps and bw_mhz must equal the run's (DIR/spec/model/tt/command.log)
  vco_tuning.png    the oscillator's tuning curves at tt (schematic), as `make vco-plot` makes them from this
                    tree's cells (benches/vco.py --corner tt --plot), about 10 CPU-minutes; its band table must
                    equal the run's vco bench at tt (DIR/spec/vco/tt/command.log)
  captions.md       each plot with its source and the run that made it (generated; never edited by hand)

Every plot is drawn into build/plots/staging first and copied into docs/plots only when all of them are made
and agree with the run.  A run folder that lacks a file stops the script before any simulation, naming the
file; so does a figure that differs from the run's (the tree's benches or cells are then not the run's).  The
run is named by --name, else by the run's configuration and the git state of the tree that holds the folder.

    python3 tools/plots.py --run build/signoff/pll [--name "CI of 4f8c2e1"] [--out docs/plots]
"""
import argparse
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllbench import spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

# figures that a replot must give as the run gave them (relative tolerance; the runs are deterministic)
MODEL_SAME = ("jitter_ps", "bw_mhz")
VCO_SAME = ("f_min_ghz", "f_max_ghz", "overlap_min_mhz")
SAME_TOL = 1e-3


class PlotsError(RuntimeError):
    pass


def locked_corners(limits=spice.LIMITS):
    """The corners of the locked limits file, in its order."""
    try:
        with open(limits, "rb") as f:
            names = [c["name"] for c in tomllib.load(f)["corner"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise PlotsError(f"{limits}: no corners ({e})") from None
    if not names:
        raise PlotsError(f"{limits}: no corners")
    return names


def run_files(run, corners):
    """The files of a finished run that the plots need: {key: path}; a missing one raises, naming each."""
    run = Path(run)
    need = {"report": run / "report.json",
            "model_netlist": run / "spec" / "model" / "tt" / "cells.spice",
            "model_log": run / "spec" / "model" / "tt" / "command.log",
            "vco_log": run / "spec" / "vco" / "tt" / "command.log"}
    for c in corners:
        need[f"lock_{c}"] = run / "spec" / "loop" / c / "loop" / "closed" / "lock.csv"
    if not run.is_dir():
        raise PlotsError(f"no run folder {run} (make plots RUN=DIR, DIR from `signoff run signoff/pll.toml`)")
    missing = [p.relative_to(run).as_posix() for p in need.values() if not p.is_file()]
    if missing:
        raise PlotsError(f"the run folder {run} lacks " + ", ".join(missing))
    return need


def run_label(run, report):
    """'signoff run signoff/NAME.toml, commit abc1234 (verdict PASS)' from the run's report.json and the git
    state of the tree that holds the folder."""
    try:
        d = json.loads(Path(report).read_text())
        name, verdict = d["name"], d["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise PlotsError(f"{report}: unreadable ({e})") from None
    return f"signoff run signoff/{name}.toml, {loop.tree_label(Path(run).resolve())} (verdict {verdict})"


def same_figures(mine, theirs, names, what):
    """Raise unless every named figure is in both and equal within SAME_TOL (relative)."""
    for n in names:
        if n not in theirs:
            raise PlotsError(f"{what}: the run printed no {n}")
        if n not in mine:
            raise PlotsError(f"{what}: the replot printed no {n}")
        a, b = mine[n], theirs[n]
        if not abs(a - b) <= SAME_TOL * max(abs(a), abs(b), 1e-30):
            raise PlotsError(f"{what}: {n} {a:.6g} against the run's {b:.6g}: this tree's bench or cells are not "
                             "the run's")


def command(args, what):
    """Run one script of the project; its figures ('name = number' lines) or a PlotsError."""
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    for k in [k for k in env if k.startswith("SIGNOFF_") or k == "PLL_PEX"]:
        del env[k]
    print(f"plots: {' '.join(args)}", flush=True)
    p = subprocess.run([sys.executable] + args, cwd=ROOT, env=env, capture_output=True, text=True)
    if p.returncode != 0:
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-5:])
        raise PlotsError(f"{what} failed (exit {p.returncode}):\n{tail}")
    return spice.parse_figures(p.stdout)


def captions(label, rows):
    lines = ["# Plots and the runs that made them", "",
             "Generated by `make plots` (tools/plots.py) from one sign-off run; never edit by hand. "
             "docs/plots/layout.png and flow_layout.png are not made here.", "",
             f"Run: {label}.", "",
             "| plot | source | made by |", "|---|---|---|"]
    lines += [f"| {p} | {s} | {m} |" for p, s, m in rows]
    return "\n".join(lines) + "\n"


def lock_plots(files, corners, label, stage):
    """lock_CORNER.png of each corner into stage from the run's lock.csv files; their caption rows."""
    rows = []
    for c in corners:
        png = Path(stage) / f"lock_{c}.png"
        command(["benches/loop.py", "--corner", c, "--plot-csv", str(files[f"lock_{c}"]), "--run-name", label,
                 "--out", str(png)], f"lock plot at {c}")
        if not png.is_file():
            raise PlotsError(f"lock plot at {c}: {png} was not written")
        rows.append((png.name, f"{loop.netlist_kind(files[f'lock_{c}'])} (the run's loop bench at {c})",
                     f"`benches/loop.py --plot-csv` on the run's lock.csv at {c}"))
    return rows


def model_plot(files, stage, here):
    png = Path(stage) / "phase_noise_tt.png"
    mine = command(["benches/pll_model.py", "model", "--corner", "tt", "--netlist", str(files["model_netlist"]),
                    "--plot", str(png)], "phase-noise plot")
    same_figures(mine, spice.parse_figures(files["model_log"].read_text()), MODEL_SAME, "phase-noise plot")
    return (png.name, f"model, estimate; gains from transistor decks on the run's netlist (jitter "
                      f"{mine['jitter_ps']:.3f} ps rms at tt, as the run)",
            f"`benches/pll_model.py model --corner tt --netlist` on the run's model/tt/cells.spice, {here}")


def vco_plot(files, stage, here):
    png = Path(stage) / "vco_tuning.png"
    mine = command(["benches/vco.py", "--corner", "tt", "--plot", str(png)], "tuning plot")
    same_figures(mine, spice.parse_figures(files["vco_log"].read_text()), VCO_SAME, "tuning plot")
    return (png.name, "schematic (bias, vco, coil, div_cml, cml2cmos, clkbuf); band table equal to the run's vco "
                      "bench at tt",
            f"`make vco-plot` (benches/vco.py --corner tt --plot), {here}")


def make_plots(run, out, name=None):
    """Every plot of this script from the run, staged, then copied into out (docs/plots)."""
    run = Path(run).resolve()
    corners = locked_corners()
    files = run_files(run, corners)
    label = name or run_label(run, files["report"])
    stage = ROOT / "build" / "plots" / "staging"
    if stage.exists():
        shutil.rmtree(stage)
    stage.mkdir(parents=True)
    here = loop.tree_label()
    rows = lock_plots(files, corners, label, stage)
    rows.append(model_plot(files, stage, here))
    rows.append(vco_plot(files, stage, here))
    (stage / "captions.md").write_text(captions(label, rows))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for f in sorted(stage.iterdir()):
        shutil.copy(f, out / f.name)
        print(f"plots: wrote {out / f.name}")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", default="build/signoff/pll", help="a finished sign-off run's folder")
    ap.add_argument("--name", default=None, help="the run's name for titles and captions (default: from the run)")
    ap.add_argument("--out", default=str(ROOT / "docs" / "plots"))
    a = ap.parse_args(argv)
    try:
        make_plots(a.run, a.out, a.name)
    except (PlotsError, loop.LoopError, spice.BenchError) as e:
        print(f"plots: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
