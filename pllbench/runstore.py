"""A store of finished ngspice runs, keyed by everything the run reads, so that a run made twice in one sign-off
is simulated once.

Two benches at one corner make some of the same runs: the loop bench measures the model's gains again (the
oscillator's K steps, the pumps through the PFD, the filter, the bands near lock) with the model bench's decks,
parameters and cells, and a fault's run of the model bench repeats every run that the patched cell does not
reach.  ngspice is deterministic here (one thread, fixed seed), so a run whose every input is the same gives the
same output, and the second one is copied from the first.

The key (run_key) is a SHA-256 over:
  - the deck and every file that pllbench.spice.run_deck wrote into the run folder (.spiceinit, header, params,
    extra files), comment lines included;
  - of cells.spice (the netlist signoff gives a bench, every cell of the bench's list), its lines outside any
    subcircuit and each subcircuit that the run reaches: instantiated by an X line of the deck or of another
    input file, or by a subcircuit so reached.  A cell the run does not instantiate does not enter the key;
  - for each .include / .lib line, the file it names in place of its path: a file of the run folder by its
    name (its text is in the key already), a kit file under PDK_ROOT by its path, size and modification time
    (the kit is installed, never edited), any other file by its content (the coil model, from either copy of
    the project);
  - PDK_ROOT, PDK and the ngspice executable's path, size and modification time.
A deck that names a file some other way (d_cosim, osdi or codemodel lines, a control-section `source`), or an
.include of a missing file, has no key and always runs.

Only a run that exited 0 is stored: its standard output and error and every file it wrote into its folder.  A
run taken from the store gets those files, and ngspice.reused (the key and the folder of the run that was made)
in place of ngspice.cpu: it used no CPU in this run (tools/ci_cpu.py counts it apart).  A key is locked while
its run is made (fcntl.flock on KEY.lock), so a second bench asking for it waits and then copies it.

The store is the folder PLL_RUN_STORE names (the Makefile's sign-off targets set build/runstore and empty it
first, so every stored run was made in that sign-off); with PLL_RUN_STORE unset every run is made.
"""
import fcntl
import hashlib
import json
import os
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

ENV = "PLL_RUN_STORE"
CPU_FILE = "ngspice.cpu"         # a made run's own CPU (pllbench.spice.run_ngspice writes it)
REUSED_FILE = "ngspice.reused"   # a copied run's key and origin, in place of CPU_FILE
KEY_VERSION = "pll-runstore 1"

_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]*\"|'[^']*'|\S+)(.*)$", re.I)
# lines that make ngspice read or load a file by another route: such a run has no key
_UNKEYED = [re.compile(p, re.I) for p in (r"d_cosim", r"^\s*\.?osdi\b", r"^\s*\.?pre_osdi\b", r"^\s*codemodel\b",
                                          r"^\s*source\b", r"^\s*\.?load\b")]


class NoKey(Exception):
    """The run reads something the key cannot describe: it is always made."""


def store_dir():
    """The store's folder from PLL_RUN_STORE, or None."""
    d = os.environ.get(ENV)
    return Path(d) if d else None


def logical_lines(text):
    """Lines as ngspice reads them: '+' continuations joined to the last line that is not a comment, whole-line
    comments ('*' first) and blank lines dropped; inline comments and case are kept (a difference there only
    makes the key differ)."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _split_netlist(lines):
    """(top-level lines, {subckt name: [lines]}) of a list of logical lines; a nested .subckt stays in its
    parent's block."""
    top, subs, depth, cur = [], {}, 0, None
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            depth += 1
            if depth == 1:
                parts = s.split()
                if len(parts) < 2:
                    raise NoKey(f"a .subckt line without a name: {s}")
                cur = parts[1].lower()
                subs[cur] = [s]
                continue
        if depth >= 1:
            subs[cur].append(s)
            if low.startswith(".ends"):
                depth -= 1
                if depth == 0:
                    cur = None
            continue
        top.append(s)
    if depth:
        raise NoKey("a .subckt without its .ends")
    return top, subs


def _instance_model(line):
    """The subcircuit an X line instantiates: its last word that is not a parameter (name=value)."""
    words = re.sub(r"\s*=\s*", "=", line.lower()).replace("(", " ").replace(")", " ").split()
    words = [w for w in words[1:] if "=" not in w]
    if not words:
        raise NoKey(f"an X line without a subcircuit: {line}")
    return words[-1]


def _reached(roots, subs):
    """Names of the subcircuits in subs reached from the X lines in roots."""
    seen, todo = set(), [_instance_model(s) for s in roots if s[:1] in "xX"]
    while todo:
        name = todo.pop()
        if name in seen or name not in subs:
            continue
        seen.add(name)
        todo += [_instance_model(s) for s in subs[name][1:] if s[:1] in "xX"]
    return seen


def _file_id(path, kit):
    """What an included file contributes to the key."""
    p = Path(path)
    if not p.is_file():
        raise NoKey(f"an include of a missing file: {path}")
    if kit and str(p.resolve()).startswith(str(Path(kit).resolve()) + os.sep):
        st = p.stat()
        return f"kit:{p.resolve()}:{st.st_size}:{int(st.st_mtime)}"
    return "file:" + hashlib.sha256(_normalised(p.read_text(errors="replace"), p.parent, set(), kit).encode()).hexdigest()


def _normalised(text, base, inputs, kit):
    """Logical lines with each include's path replaced by its file's identity; raises NoKey on a line that reads a
    file by another route."""
    out = []
    for s in logical_lines(text):
        if any(p.search(s) for p in _UNKEYED):
            raise NoKey(f"the run reads a file the key cannot describe: {s}")
        m = _INCLUDE.match(s)
        if m:
            target = m.group(2).strip("\"'")
            if target in inputs:
                ident = f"input:{target}"
            else:
                p = Path(target)
                ident = _file_id(p if p.is_absolute() else Path(base) / p, kit)
            s = f".{m.group(1)} <{ident}>{m.group(3)}"
        out.append(s)
    return "\n".join(out)


def run_key(folder, inputs, kit=None, ngspice=None, env=None):
    """The key of the run in folder whose input files (names in the folder) are inputs, cells.spice among them;
    None when the run cannot be keyed (see NoKey).  env: the run's environment (PDK_ROOT and PDK enter the key)."""
    folder = Path(folder)
    env = os.environ if env is None else env
    h = hashlib.sha256()
    h.update(KEY_VERSION.encode())
    for var in ("PDK_ROOT", "PDK"):
        h.update(f"\n{var}={env.get(var, '')}".encode())
    if ngspice:
        st = Path(ngspice).stat()
        h.update(f"\nngspice={ngspice}:{st.st_size}:{int(st.st_mtime)}".encode())
    names = set(inputs)
    try:
        roots = []
        for name in sorted(names - {"cells.spice"}):
            text = (folder / name).read_text(errors="replace")
            if name == ".spiceinit":
                norm = "\n".join(logical_lines(text))     # osdi lines here name the kit's models by $PDK_ROOT
            else:
                norm = _normalised(text, folder, names, kit)
                top, subs = _split_netlist(norm.splitlines())
                roots += top + [s for lines in subs.values() for s in lines[1:]]
            h.update(f"\n== {name}\n{norm}".encode())
        if "cells.spice" in names:
            cells = _normalised((folder / "cells.spice").read_text(errors="replace"), folder, names, kit)
            top, subs = _split_netlist(cells.splitlines())
            reached = _reached(roots + top, subs)
            h.update(b"\n== cells.spice top\n" + "\n".join(top).encode())
            for name in sorted(reached):
                h.update(f"\n== subckt {name}\n".encode() + "\n".join(subs[name]).encode())
    except NoKey:
        return None
    return h.hexdigest()


@contextmanager
def locked(store, key):
    """Hold KEY.lock in the store while a run is looked up, made and stored."""
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def fetch(store, key, folder):
    """Copy a stored run into folder: (stdout, stderr, exit status), or None when the key is not stored."""
    entry = store / key
    meta = entry / "run.json"
    if not meta.is_file():
        return None
    info = json.loads(meta.read_text())
    for name in info["files"]:
        shutil.copyfile(entry / "files" / name, Path(folder) / name)
    (Path(folder) / REUSED_FILE).write_text(f"key = {key}\nmade_in = {info['folder']}\n")
    return info["stdout"], info["stderr"], 0


def put(store, key, folder, before, stdout, stderr):
    """Store a run that exited 0: every file of folder that is new or changed since `before` (name -> mtime)."""
    folder = Path(folder)
    entry = store / key
    tmp = store / f"{key}.tmp{os.getpid()}"
    shutil.rmtree(tmp, ignore_errors=True)
    (tmp / "files").mkdir(parents=True)
    files = []
    for p in sorted(folder.iterdir()):
        if not p.is_file() or p.name in (CPU_FILE, REUSED_FILE):
            continue
        if p.name in before and before[p.name] == p.stat().st_mtime_ns:
            continue
        shutil.copyfile(p, tmp / "files" / p.name)
        files.append(p.name)
    (tmp / "run.json").write_text(json.dumps({"folder": str(folder), "files": files, "stdout": stdout,
                                              "stderr": stderr}))
    shutil.rmtree(entry, ignore_errors=True)
    os.replace(tmp, entry)


def snapshot(folder):
    """name -> mtime (ns) of the files in folder, before a run."""
    return {p.name: p.stat().st_mtime_ns for p in Path(folder).iterdir() if p.is_file()}
