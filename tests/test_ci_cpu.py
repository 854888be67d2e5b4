"""tools/ci_cpu.py on a made-up sign-off run folder (tests/cases/ci_cpu_run.txt, known sums), and the CPU record
that pllbench.spice.run_deck leaves beside each ngspice run."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("ci_cpu", ROOT / "tools" / "ci_cpu.py")
ci_cpu = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ci_cpu)
CASE = ROOT / "tests" / "cases" / "ci_cpu_run.txt"


def make_run(base):
    """The made-up run folder of tests/cases/ci_cpu_run.txt under base."""
    run, f, text = base / "pll", None, []

    def flush():
        if f is not None:
            p = run / f
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text("\n".join(text) + "\n")

    for line in CASE.read_text().splitlines():
        if line.startswith("#"):
            continue
        if line.startswith("== "):
            flush()
            f, text = line[3:].strip(), []
        else:
            text.append(line)
    flush()
    return run


def test_sums_by_bench_and_corner(tmp_path):
    run = make_run(tmp_path)
    groups, bare = ci_cpu.collect(run)
    assert set(groups) == {"spec/loop/tt", "spec/loop/ss_hot", "spec/model/tt", "spec/pump/tt"}
    assert groups["spec/loop/tt"]["cpu_s"] == pytest.approx(612.0) and groups["spec/loop/tt"]["runs"] == 2
    assert groups["spec/loop/tt"]["own_s"] == pytest.approx(900.0)
    assert groups["spec/loop/ss_hot"]["cpu_s"] == pytest.approx(306.0) and groups["spec/loop/ss_hot"]["own_s"] is None
    assert groups["spec/model/tt"]["cpu_s"] == pytest.approx(244.0)
    assert groups["spec/loop/tt"]["wall_s"] == pytest.approx(640.0)
    assert bare == ["spec/logic/all"]
    text, total = ci_cpu.table(groups, ["tt", "ss_hot", "ff_cold"])
    assert total == pytest.approx(1192.0)
    lines = text.splitlines()
    assert lines[0] == ("| bench | ngspice runs | tt | ss_hot | ff_cold | combinations and samples | CPU | "
                        "wall of its runs |")
    assert any(ln.startswith("| loop | 3 | 10.2 | 5.1 |  |  | 15.3 | ") for ln in lines)
    assert any(ln.startswith("| model | 2 | 4.1 |  |  |  | 4.1 | ") for ln in lines)
    assert any(ln.startswith("| pump | 1 | 0.5 |  |  |  | 0.5 | ") for ln in lines)
    assert lines[-1].startswith("| all | 6 |") and "| 19.9 |" in lines[-1]


def test_main_prints_the_total(tmp_path, capsys):
    run = make_run(tmp_path)
    assert ci_cpu.main([str(run), "--detail"]) == 0
    out = capsys.readouterr().out
    assert "total_cpu_s = 1192.0" in out and "spec/loop/tt: 2 runs, 612.0 CPU-s" in out
    assert "no ngspice run recorded (not counted): spec/logic/all" in out


def test_missing_empty_or_garbled_fails(tmp_path, capsys):
    assert ci_cpu.main([str(tmp_path / "nosuch")]) == 1
    empty = tmp_path / "empty"
    (empty / "spec" / "loop" / "tt").mkdir(parents=True)
    (empty / "spec" / "loop" / "tt" / "command.log").write_text("hold_err_ps = 6.9\n")
    assert ci_cpu.main([str(empty)]) == 1
    run = make_run(tmp_path / "a")
    f = run / "spec" / "loop" / "tt" / "loop" / "closed" / "ngspice.cpu"
    good = f.read_text()
    for bad in ("user_s = 500\nwall_s = 530\n",  # no system_s
                good + "Total CPU time 3 s\n",  # an unparsed line
                good.replace("500", "-500"),  # negative
                ""):
        f.write_text(bad)
        with pytest.raises(ci_cpu.CpuError):
            ci_cpu.collect(run)
        assert ci_cpu.main([str(run)]) == 1
    assert "error" in capsys.readouterr().err


def test_table_fault_copies_and_other_points():
    g = {"spec/clkbuf/tt_temp=-40_vdd=1.14": {"runs": 1, "cpu_s": 60.0, "wall_s": 61.0},
         "spec/clkbuf/tt_temp=125_vdd=1.26": {"runs": 1, "cpu_s": 120.0, "wall_s": 121.0},
         "spec/gain/tt": {"runs": 7, "cpu_s": 180.0, "wall_s": None},
         "faults/lf_slip/run/spec/gain/tt": {"runs": 7, "cpu_s": 174.0, "wall_s": 180.0}}
    text, total = ci_cpu.table(g, ["tt", "ss_hot", "ff_cold"])
    lines = text.splitlines()
    assert "| clkbuf | 2 |  |  |  | 3.0 (2 points) | 3.0 | 3.0 |" in lines
    assert "| gain | 7 | 3.0 |  |  |  | 3.0 | 0.0 |" in lines
    assert lines[-2] == "| gain, the fault lf_slip's copy | 7 | 2.9 |  |  |  | 2.9 | 3.0 |"  # a fault's copy after
    assert total == pytest.approx(534.0)
    for bad in ("loop/tt", ".", "spec/loop"):
        with pytest.raises(ci_cpu.CpuError, match="not spec/BENCH/POINT"):
            ci_cpu.table({bad: {"runs": 1, "cpu_s": 1.0, "wall_s": 1.0}}, ["tt"])


def test_run_deck_records_the_process_cpu(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    import sys
    sys.path.insert(0, str(ROOT))
    from pllbench import spice
    # a transient long enough to take measurable CPU: 2e5 forced steps of an RC
    deck = ("* cpu\n.include header.spice\nr1 a b 1k\nc1 b 0 1n\nv1 a 0 pulse(0 1 0 1n 1n 5u 10u)\n"
            ".control\nset num_threads=1\ntran 0.1n 20u 0 0.1n\necho \"done = 1\"\n.endc\n.end\n")
    spice.run_deck(deck, tmp_path / "r", cells=[], corner="tt", needs=["done"])
    c = ci_cpu.read_cpu(tmp_path / "r" / spice.CPU_FILE)
    assert 0 < c["user_s"] + c["system_s"] <= c["wall_s"] * 1.05 + 0.05
    assert not (tmp_path / "r" / "ngspice.stdout").exists() and (tmp_path / "r" / "ngspice.log").is_file()
