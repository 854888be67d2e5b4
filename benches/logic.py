"""The logic bench: pll_ctrl (rtl/) in Icarus, under cocotb, its loops closed through model.stepper.

    python3 benches/logic.py                      every cocotb case (benches/logic/cases.py) and the reset test
    python3 benches/logic.py --only CASE ...      some cases, while designing
    python3 benches/logic.py --cold-start PARAMS_JSON --workdir DIR
                                                  the cold start at those model parameters: prints lock_us

The run folder is $SIGNOFF_DIR under signoff, else build/run/logic (emptied first).  The cocotb cases run as
two simulations side by side; their results come from cocotb's results files.  Figures:

    failures     cases that failed (each also printed by name on a line "failed: NAME")
    tests        cases that ran
    x_outputs    output bits of pll_ctrl that were x or z in the Icarus reset test (benches/logic/tb_reset.sv)

The bench exits non-zero when something could not run: iverilog or vvp missing, a build or simulation that
crashed, a results file missing or garbled, a case count other than the list's, a reset-test log without its
figure.  A case that fails is a figure, not an error.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
sys.path.insert(0, str(BENCH))
from cases import CASES, COLD_START, GROUPS  # noqa: E402

TOP = "pll_ctrl"


class LogicBenchError(RuntimeError):
    """Something the bench needs could not run or could not be read."""


# ---- readers (tests/test_logic_bench.py) ---------------------------------------------------------------------
def parse_results(path):
    """(name, passed) for each test case of a cocotb results file (JUnit XML).  A case with a failure, an error
    or a skip did not pass.  LogicBenchError on a missing, empty or garbled file."""
    p = Path(path)
    if not p.is_file():
        raise LogicBenchError(f"no results file {p}")
    try:
        root = ET.parse(p).getroot()
    except ET.ParseError as e:
        raise LogicBenchError(f"{p}: not XML ({e})") from None
    if root.tag not in ("testsuites", "testsuite"):
        raise LogicBenchError(f"{p}: not a results file (root {root.tag})")
    out = []
    for tc in root.iter("testcase"):
        name = tc.get("name")
        if not name:
            raise LogicBenchError(f"{p}: a test case without a name")
        bad = any(ch.tag in ("failure", "error", "skipped") for ch in tc)
        out.append((name, not bad))
    if not out:
        raise LogicBenchError(f"{p}: no test case")
    return out


def parse_reset_log(text):
    """x_outputs of the reset test's log; LogicBenchError unless it holds exactly one figure line and the count
    of checks that the test makes (8)."""
    xs = re.findall(r"^x_outputs = (\S+)\s*$", text, re.M)
    if len(xs) != 1:
        raise LogicBenchError(f"reset test: {len(xs)} x_outputs lines")
    if not re.fullmatch(r"\d+", xs[0]):
        raise LogicBenchError(f"reset test: x_outputs is not a count: {xs[0]!r}")
    checks = re.findall(r"^reset checks = (\d+)\s*$", text, re.M)
    if checks != ["8"]:
        raise LogicBenchError(f"reset test: checks {checks}, expected 8")
    return int(xs[0])


def tally(results, expected):
    """failures, tests and the failed names, from (name, passed) pairs; LogicBenchError when the cases that ran
    are not exactly the expected ones."""
    names = [n for n, _ in results]
    if sorted(names) != sorted(expected):
        missing = sorted(set(expected) - set(names))
        extra = sorted(set(names) - set(expected))
        raise LogicBenchError(f"cases run {len(names)}, listed {len(expected)}; missing {missing}, not listed {extra}")
    failed = [n for n, ok in results if not ok]
    return len(failed), len(results), failed


# ---- running -------------------------------------------------------------------------------------------------
def run_folder():
    d = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "run" / "logic"
    return d


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not installed")


def sources():
    src = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(s.name == f"{TOP}.sv" for s in src):
        raise LogicBenchError(f"rtl/{TOP}.sv is missing")
    return src


def _env():
    # one thread a simulation: OpenBLAS's threads on the model's 6 x 6 matrices cost 100 times the work on a
    # shared machine
    return {"PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT)]), "COCOTB_RANDOM_SEED": "1",
            "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}


def _runner(build_dir, always):
    """A cocotb Icarus runner whose build is build_dir (compiled again when always, else when out of date)."""
    from cocotb_tools.runner import get_runner
    r = get_runner("icarus")
    log = build_dir.parent / "build.log"
    try:
        r.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ns", "1ps"),
                always=always, log_file=log)
    except (Exception, SystemExit) as e:
        raise LogicBenchError(f"Icarus build failed ({e}); see {log}") from None
    return r


def build(work):
    _runner(work / "sim_build", True)
    return work / "sim_build"


def run_cases(module, names, build_dir, test_dir, env=None):
    """One simulation of `names` from test module `module`; returns the results file's path."""
    test_dir.mkdir(parents=True, exist_ok=True)
    res = test_dir / "results.xml"
    r = _runner(build_dir, False)
    try:
        r.test(test_module=module, hdl_toplevel=TOP, testcase=list(names), build_dir=build_dir,
               test_dir=test_dir, results_xml=str(res), extra_env={**_env(), **(env or {})}, seed=1,
               timescale=("1ns", "1ps"), log_file=test_dir / "sim.log")
    except (Exception, SystemExit) as e:
        raise LogicBenchError(f"simulation of {module} in {test_dir} failed ({e}); see {test_dir / 'sim.log'}") \
            from None
    return res


def reset_test(work):
    vvp = work / "reset.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp),
           str(BENCH / "tb_reset.sv")] + [str(s) for s in sources()]
    c = subprocess.run(cmd, capture_output=True, text=True)
    if c.returncode != 0:
        raise LogicBenchError(f"reset test does not compile:\n{c.stderr}")
    c = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work)
    (work / "reset.log").write_text(c.stdout + c.stderr)
    if c.returncode != 0:
        raise LogicBenchError(f"reset test crashed (exit {c.returncode}); see {work / 'reset.log'}")
    return parse_reset_log(c.stdout)


def bench(only=None):
    check_tools()
    work = run_folder()
    if work.exists() and not os.environ.get("SIGNOFF_DIR"):
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    if only:
        bad = [n for n in only if n not in CASES]
        if bad:
            raise LogicBenchError(f"no such case: {bad[0]}")
        groups = [[n for n in g if n in only] for g in GROUPS]
        expected = list(only)
    else:
        groups, expected = GROUPS, CASES
    x_outputs = reset_test(work)
    build_dir = build(work)
    results, errors = [], []

    def one(k, names):
        try:
            results.append((k, run_cases("test_pll_ctrl", names, build_dir, work / f"group{k}")))
        except LogicBenchError as e:
            errors.append(str(e))

    threads = [threading.Thread(target=one, args=(k, g)) for k, g in enumerate(groups) if g]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if errors:
        raise LogicBenchError("; ".join(errors))
    pairs = [pr for _, res in sorted(results) for pr in parse_results(res)]
    failures, tests, failed = tally(pairs, expected)
    print(f"failures = {failures}")
    print(f"tests = {tests}")
    print(f"x_outputs = {x_outputs}")
    for n in failed:
        print(f"failed: {n}")


def cold_start(params, workdir):
    check_tools()
    sys.path.insert(0, str(ROOT))
    from model.params import ParamError, load
    try:
        load(params)
    except ParamError as e:
        raise LogicBenchError(f"parameters: {e}") from None
    work = Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    lock_file = work / "lock_us.txt"
    if lock_file.exists():
        lock_file.unlink()
    build_dir = build(work)
    res = run_cases("test_cold_start", [COLD_START], build_dir, work / "cold_start",
                    env={"LOGIC_PARAMS": str(Path(params).resolve()), "LOGIC_LOCK_FILE": str(lock_file)})
    (_, ok), = parse_results(res)
    if not ok or not lock_file.is_file():
        print(f"logic: the RTL did not lock at {params}; see {work / 'cold_start' / 'sim.log'}", file=sys.stderr)
        return 1
    v = float(lock_file.read_text())
    print(f"lock_us = {v:.4f}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cold-start", metavar="PARAMS_JSON")
    ap.add_argument("--workdir")
    ap.add_argument("--only", nargs="+", metavar="CASE")
    a = ap.parse_args(argv)
    try:
        if a.cold_start:
            if not a.workdir:
                raise LogicBenchError("--cold-start needs --workdir")
            return cold_start(a.cold_start, a.workdir)
        if a.workdir:
            raise LogicBenchError("--workdir goes with --cold-start")
        bench(a.only)
        return 0
    except LogicBenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
