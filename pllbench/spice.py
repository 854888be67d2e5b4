"""Run a plain ngspice deck at one corner of the locked limits file.

A deck in benches/ includes three files from its run folder:
  header.spice  the kit's corner models, temperature and supply (the one signoff writes, or the same lines made here)
  cells.spice   the project's cells (the netlist signoff writes, or circuits/*.sp read here)
  params.spice  the bench's own .param lines
and prints its figures as 'name = number'.  Under signoff, $SIGNOFF_HEADER and $SIGNOFF_NETLIST are used as they
are; outside it, the same lines are made from signoff/pll.limits.toml so that a designer's run equals CI's.
One thread a run, one run folder a run.
"""
import os
import re
import resource
import shutil
import subprocess
import time
import tomllib
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "pll.limits.toml"
# Cells in the order of the architecture's table; circuits/pll.sp is the level above and is included, not listed.
CELLS = ["bias", "refrx", "pfd", "cp_prop", "cp_int", "lf", "vco", "div_cml", "cml2cmos", "tspc", "div4", "clkbuf", "pemon"]
# The drawn blocks: signoff simulates them extracted; outside signoff PLL_PEX names their extracted netlists.
DRAWN = ["pfd", "cp_prop", "cp_int"]
# The coil is a model outside every drawn block, given to every deck like the kit's models.
MODEL_INCLUDES = [ROOT / "circuits" / "coil.sp"]
# The crossings: points inside the specification's supply and temperature range, or of the kit's process and
# passive corners, that the three locked corners do not reach.  Run outside CI (make crossings); a row kept at one
# is a command bench with no_corners.  ss_cold and ff_hot_low take the passives of the locked corner of their
# process (wcs with ss, bcs with ff), as signoff's `at` combinations do; sf and fs take the typical passives and
# diodes (the kit has no dio_sf or dio_fs).
CROSSINGS = {
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_hot_low": {"name": "ff_hot_low", "process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs",
                   "hbt": "bcs"},
    "sf": {"name": "sf", "process": "sf", "vdd": 1.2, "temp": 27, "dio": "tt"},
    "fs": {"name": "fs", "process": "fs", "vdd": 1.2, "temp": 27, "dio": "tt"},
    "tt_wcs": {"name": "tt_wcs", "process": "tt", "vdd": 1.2, "temp": 27, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "tt_bcs": {"name": "tt_bcs", "process": "tt", "vdd": 1.2, "temp": 27, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}


class BenchError(RuntimeError):
    """A bench that cannot give its figure: it stops the run with a clear message."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set: the kit's models cannot be found")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise BenchError(f"kit {KIT} not found under PDK_ROOT={root}")
    return kit


def corners():
    """The corners of the locked limits file, then the crossings (CROSSINGS), by name."""
    if not LIMITS.is_file():
        raise BenchError(f"missing {LIMITS}")
    with open(LIMITS, "rb") as f:
        data = tomllib.load(f)
    table = {c["name"]: c for c in data["corner"]}
    for k, c in CROSSINGS.items():
        if k in table:
            raise BenchError(f"crossing {k!r} has the name of a locked corner")
        table[k] = c
    return table


def corner_header(name, temp=None, vdd=None):
    """The same model lines that signoff writes for a corner; temp and vdd, where given, replace the corner's
    (as signoff's `at` combinations do)."""
    table = corners()
    if name not in table:
        raise BenchError(f"unknown corner {name!r}; the limits file has {sorted(table)}")
    c = table[name]
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    proc = c["process"]
    res, cap, hbt = c.get("res", "typ"), c.get("cap", "typ"), c.get("hbt", "typ")
    dio = c.get("dio", proc)
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{proc}",
        f".lib {models}/cornerMOShv.lib mos_{proc}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd'] if vdd is None else vdd}",
    ]
    lines += [f'.include "{p}"' for p in MODEL_INCLUDES]
    return "\n".join(lines) + "\n"


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt"


def corner_vdd(name=None):
    if os.environ.get("SIGNOFF_VDD") and (name is None or name == os.environ.get("SIGNOFF_CORNER")):
        return float(os.environ["SIGNOFF_VDD"])
    return float(corners()[name or corner_name()]["vdd"])


def corner_temp(name=None):
    if os.environ.get("SIGNOFF_TEMP") and (name is None or name == os.environ.get("SIGNOFF_CORNER")):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(corners()[name or corner_name()]["temp"])


def header_text(name=None):
    """Under signoff: its header as written; else the corner's lines made here."""
    h = os.environ.get("SIGNOFF_HEADER")
    if h and (name is None or name == os.environ.get("SIGNOFF_CORNER")):
        p = Path(h)
        if not p.is_file():
            raise BenchError(f"SIGNOFF_HEADER {h} does not exist")
        return p.read_text()
    return corner_header(name or corner_name())


def cell_sources(cells=None):
    """Outside signoff, the file each cell is read from: circuits/CELL.sp, or for a drawn block
    $PLL_PEX/CELL.spice when PLL_PEX names a folder of extracted netlists (make pex's build/pex), as signoff's
    netlist holds them in CI."""
    pex = os.environ.get("PLL_PEX")
    out = {}
    for cell in (CELLS if cells is None else cells):
        if pex and cell in DRAWN:
            p = Path(pex)
            p = (p if p.is_absolute() else ROOT / p) / f"{cell}.spice"
        else:
            p = ROOT / "circuits" / f"{cell}.sp"
        out[cell] = p
    return out


def cells_text(cells=None):
    """Under signoff: its netlist of the listed cells; else each cell from cell_sources()."""
    n = os.environ.get("SIGNOFF_NETLIST")
    if n:
        p = Path(n)
        if not p.is_file():
            raise BenchError(f"SIGNOFF_NETLIST {n} does not exist")
        return p.read_text()
    out = []
    for cell, p in cell_sources(cells).items():
        if not p.is_file():
            raise BenchError(f"cell {cell}: missing {p}" + (" (run make pex)" if cell in DRAWN else ""))
        text = p.read_text()
        if p.suffix == ".spice" and "extracted by" not in text:
            raise BenchError(f"{p} is not an extracted netlist")
        out.append(text)
    return "\n".join(out)


def run_folder(bench, tag=None):
    """One folder a run: $SIGNOFF_DIR/bench[/tag] under signoff, else build/run/bench/corner[/tag]."""
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "run" / corner_name()
    d = base / bench
    if tag:
        d = d / tag
    d.mkdir(parents=True, exist_ok=True)
    return d


def point_tag(temp=None, vdd=None):
    """A run folder's tag for a temperature and supply in place of the corner's (None: the corner's own)."""
    if temp is None and vdd is None:
        return None
    return "t" + ("c" if temp is None else f"{temp:g}") + "_v" + ("c" if vdd is None else f"{vdd:g}")


def add_point_args(ap):
    """A bench's --corner, --temp and --vdd, for runs outside signoff."""
    ap.add_argument("--corner", default=None, help="outside signoff: the corner or crossing (default tt)")
    ap.add_argument("--temp", type=float, default=None, help="outside signoff: temperature (C) for the corner's")
    ap.add_argument("--vdd", type=float, default=None, help="outside signoff: supply (V) for the corner's")


def point_corner(a, **others):
    """The corner of a bench's parsed arguments (add_point_args): --corner sets it outside signoff.  Under signoff
    --corner, --temp, --vdd and each of others (flag: whether it was given) stop the bench with BenchError."""
    given = {"--corner": bool(a.corner), "--temp": a.temp is not None, "--vdd": a.vdd is not None, **others}
    if os.environ.get("SIGNOFF_HEADER") and any(given.values()):
        names = list(given)
        raise BenchError(f"{', '.join(names[:-1])} and {names[-1]} are for runs outside signoff")
    if a.corner:
        os.environ["CORNER"] = a.corner
    return corner_name()


def run_at(bench, deck, corner, data, temp=None, vdd=None, params=None, cells=None, needs=()):
    """One run of deck at the corner: under signoff signoff's header and supply, outside it the corner's header at
    temp and vdd where given (its folder tagged with them).  The deck must print vdd_v, the supply it ran at, which
    is checked against the run's.  data: the waveform file the deck writes, removed first.  Returns (figures,
    folder, the run's supply, the ngspice run's CPU seconds)."""
    if os.environ.get("SIGNOFF_HEADER"):
        header, tag, vdd_run = None, None, corner_vdd()
    else:
        header = corner_header(corner, temp=temp, vdd=vdd)
        vdd_run = corner_vdd(corner) if vdd is None else float(vdd)
        tag = point_tag(temp, vdd)
    folder = run_folder(bench, tag)
    (folder / data).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs = run_deck(deck, folder, params=params, cells=cells, header=header, needs=["vdd_v", *needs])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if abs(figs["vdd_v"] - vdd_run) > 1e-6:
        raise BenchError(f"the deck ran at {figs['vdd_v']:g} V, the run's supply is {vdd_run:g} V")
    return figs, folder, vdd_run, cpu


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
_ERRORS = [
    re.compile(r"^\s*Error[: ]", re.I),
    re.compile(r"\berror:", re.I),
    re.compile(r"measure .* failed", re.I),
    re.compile(r"Error on line", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"Timestep too small", re.I),
    re.compile(r"iteration limit reached", re.I),
]


def joined_lines(text):
    """A netlist's lines with each continuation ('+' in the first column) joined to the last line that is not a
    comment, as ngspice reads them; comment lines are kept where they stand, trailing blanks dropped."""
    out, last = [], None
    for raw in text.splitlines():
        if raw.startswith("+") and last is not None:
            out[last] += " " + raw[1:].strip()
            continue
        out.append(raw.rstrip())
        if raw.strip() and not raw.lstrip().startswith("*"):
            last = len(out) - 1
    return out


def parse_figures(text):
    """'name = number' lines of a run's output; a name printed twice keeps its last value."""
    figs = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def check_log(text, may_fail=()):
    """Raise on any ngspice error in a run's output, except measures the bench expects may fail."""
    for line in text.splitlines():
        if any(name in line for name in may_fail):
            continue
        for pat in _ERRORS:
            if pat.search(line):
                raise BenchError(f"ngspice: {line.strip()}")


CPU_FILE = "ngspice.cpu"   # a run's own CPU and wall time (run_ngspice writes it, tools/ci_cpu.py sums it)


def run_ngspice(name, folder, env):
    """ngspice -b NAME in folder; returns (stdout, stderr, exit status).  The process's own CPU time, from the
    kernel's account of that one child (wait4, so runs of other threads are not mixed in), and its wall time
    go to folder/ngspice.cpu as 'user_s = ', 'system_s = ', 'wall_s = ' lines (tools/ci_cpu.py sums them)."""
    folder = Path(folder)
    t0 = time.monotonic()
    with open(folder / "ngspice.stdout", "w+") as fo, open(folder / "ngspice.stderr", "w+") as fe:
        proc = subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=env, stdout=fo, stderr=fe)
        try:
            _, status, ru = os.wait4(proc.pid, 0)
        except BaseException:
            proc.kill()
            proc.wait()
            raise
        proc.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - t0
        fo.seek(0)
        fe.seek(0)
        out, err = fo.read(), fe.read()
    (folder / "ngspice.stdout").unlink()
    (folder / "ngspice.stderr").unlink()
    (folder / CPU_FILE).write_text(f"user_s = {ru.ru_utime:.3f}\nsystem_s = {ru.ru_stime:.3f}\nwall_s = {wall:.3f}\n")
    return out, err, proc.returncode


def run_deck(deck, folder, params=None, cells=None, corner=None, extra_files=None, may_fail=(), needs=(), header=None):
    """Run one deck in its own folder and return its figures.

    deck: path of a deck in benches/, or the text of one.  params: {name: value} written to params.spice.
    needs: figure names that must be printed; a missing one is an error, never a zero.
    header: the header's text in place of the corner's (a corner at another temperature or supply).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = pdk_root()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "header.spice").write_text(header_text(corner) if header is None else header)
    (folder / "cells.spice").write_text(cells_text(cells))
    lines = [f".param {k}={v}" for k, v in (params or {}).items()]
    (folder / "params.spice").write_text("* bench parameters\n" + "\n".join(lines) + "\n")
    for name, text in (extra_files or {}).items():
        (folder / name).write_text(text)
    if isinstance(deck, Path) or (isinstance(deck, str) and "\n" not in deck):
        src = Path(deck)
        if not src.is_absolute():
            src = ROOT / src
        if not src.is_file():
            raise BenchError(f"missing deck {src}")
        text = src.read_text()
        name = src.name
    else:
        text, name = deck, "deck.sp"
    (folder / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    out, err, code = run_ngspice(name, folder, env)
    log = out + "\n" + err
    (folder / "ngspice.log").write_text(log)
    if code != 0:
        raise BenchError(f"ngspice exited {code} in {folder}; see ngspice.log")
    check_log(log, may_fail)
    figs = parse_figures(out)
    missing = [n for n in needs if n not in figs]
    if missing:
        raise BenchError(f"{folder}: the run printed no {', '.join(missing)}")
    bad = [n for n in needs if figs[n] != figs[n]]
    if bad:
        raise BenchError(f"{folder}: {', '.join(bad)} is nan")
    return figs
