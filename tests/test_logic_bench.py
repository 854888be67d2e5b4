"""Short tests of the logic bench's readers (benches/logic.py): cocotb's results file, the reset test's log, and
the tally against the listed cases; known answers, and missing or garbled input, which must fail."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
lb = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(lb)

XML = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <property name="random_seed" value="1" />
    <testcase name="cold_start_tt" classname="test_pll_ctrl" file="x.py" lineno="1" time="1.0" />
    <testcase name="registers" classname="test_pll_ctrl" file="x.py" lineno="2" time="1.0">
      <failure message="AssertionError: wr_err not set" />
    </testcase>
    <testcase name="fb_held_must_fail" classname="test_pll_ctrl" file="x.py" lineno="3" time="1.0">
      <error message="RuntimeError" />
    </testcase>
    <testcase name="ref_loss_in_search" classname="test_pll_ctrl" file="x.py" lineno="4" time="0">
      <skipped />
    </testcase>
  </testsuite>
</testsuites>
"""


def test_results_known_answer(tmp_path):
    f = tmp_path / "results.xml"
    f.write_text(XML)
    got = lb.parse_results(f)
    assert got == [("cold_start_tt", True), ("registers", False), ("fb_held_must_fail", False),
                   ("ref_loss_in_search", False)]
    failures, tests, failed = lb.tally(got, ["registers", "cold_start_tt", "ref_loss_in_search", "fb_held_must_fail"])
    assert (failures, tests) == (3, 4)
    assert failed == ["registers", "fb_held_must_fail", "ref_loss_in_search"]


def test_results_missing_or_garbled(tmp_path):
    with pytest.raises(lb.LogicBenchError):
        lb.parse_results(tmp_path / "none.xml")
    f = tmp_path / "bad.xml"
    f.write_text(XML[:300])
    with pytest.raises(lb.LogicBenchError):
        lb.parse_results(f)
    f.write_text("<testsuites></testsuites>")
    with pytest.raises(lb.LogicBenchError):
        lb.parse_results(f)
    f.write_text("<html><testcase name='a'/></html>")
    with pytest.raises(lb.LogicBenchError):
        lb.parse_results(f)


def test_tally_needs_exactly_the_listed_cases():
    res = [("a", True), ("b", True)]
    assert lb.tally(res, ["b", "a"]) == (0, 2, [])
    with pytest.raises(lb.LogicBenchError):
        lb.tally(res, ["a", "b", "c"])           # a case did not run
    with pytest.raises(lb.LogicBenchError):
        lb.tally(res + [("d", True)], ["a", "b"])  # a case that is not listed
    with pytest.raises(lb.LogicBenchError):
        lb.tally([("a", True), ("a", True)], ["a", "b"])


def test_reset_log_known_answer():
    log = "unknown output bit 3 at 17000 ps (in reset)\nreset checks = 8\nx_outputs = 2\n"
    assert lb.parse_reset_log(log) == 2
    assert lb.parse_reset_log("reset checks = 8\nx_outputs = 0\n") == 0


def test_reset_log_missing_or_garbled():
    for log in ["", "reset checks = 8\n", "x_outputs = 0\n", "reset checks = 7\nx_outputs = 0\n",
                "reset checks = 8\nx_outputs = x\n", "reset checks = 8\nx_outputs = 0\nx_outputs = 0\n",
                "reset checks = 8\nx_outputs = -1\n"]:
        with pytest.raises(lb.LogicBenchError):
            lb.parse_reset_log(log)


def test_cases_listed_once_and_grouped():
    assert len(set(lb.CASES)) == len(lb.CASES)
    assert sorted(n for g in lb.GROUPS for n in g) == sorted(lb.CASES)
