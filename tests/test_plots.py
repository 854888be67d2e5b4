"""tools/plots.py (make plots): the files it needs from a run folder, the run's name, the agreement of a replot
with the run, and the lock plots from a made-up run (no simulation)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)
CORNERS = ["tt", "ss_hot", "ff_cold"]


def made_up_run(base, extracted=("pfd", "cp_prop", "cp_int")):
    """A run folder with every file make plots reads; lock.csv of 40 cycles decaying from 230 ps."""
    run = base / "pll"
    (run).mkdir(parents=True)
    (run / "report.json").write_text('{"name": "pll", "verdict": "PASS"}')
    m = run / "spec" / "model" / "tt"
    m.mkdir(parents=True)
    (m / "cells.spice").write_text("* The cells of bench model\n")
    (m / "command.log").write_text("jitter_ps = 0.941\nbw_mhz = 3.81\n")
    v = run / "spec" / "vco" / "tt"
    v.mkdir(parents=True)
    (v / "command.log").write_text("f_min_ghz = 3.684\nf_max_ghz = 4.305\noverlap_min_mhz = 139\n")
    cells = "* The cells of bench loop\n" + "".join(f"* {c}, extracted by the project\n.subckt {c} a\n.ends\n"
                                                   for c in extracted)
    for c in CORNERS:
        d = run / "spec" / "loop" / c
        (d / "loop" / "closed").mkdir(parents=True)
        (d / "cells.spice").write_text(cells)
        rows = ["cycle,t_ref_ns,err_ps,vp_v,vi_v"] + [f"{k},{56 + 8 * k:.4f},{230 * 0.7 ** k:.3f},0.6,0.58"
                                                    for k in range(40)]
        (d / "loop" / "closed" / "lock.csv").write_text("\n".join(rows) + "\n")
    return run


def test_run_files_lists_every_missing_file(tmp_path):
    run = made_up_run(tmp_path)
    files = plots.run_files(run, CORNERS)
    assert files["lock_ss_hot"] == run / "spec" / "loop" / "ss_hot" / "loop" / "closed" / "lock.csv"
    (run / "spec" / "loop" / "ff_cold" / "loop" / "closed" / "lock.csv").unlink()
    (run / "spec" / "model" / "tt" / "cells.spice").unlink()
    with pytest.raises(plots.PlotsError) as e:
        plots.run_files(run, CORNERS)
    assert "ff_cold/loop/closed/lock.csv" in str(e.value) and "model/tt/cells.spice" in str(e.value)
    with pytest.raises(plots.PlotsError):
        plots.run_files(tmp_path / "nosuch", CORNERS)


def test_main_fails_with_a_message_on_a_run_without_its_files(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    err = capsys.readouterr().err
    assert "lacks" in err and "report.json" in err
    assert not (tmp_path / "out").exists()


def test_run_label_from_the_report(tmp_path):
    run = made_up_run(tmp_path)
    label = plots.run_label(run, run / "report.json")
    assert label.startswith("signoff run signoff/pll.toml, ") and label.endswith("(verdict PASS)")
    (run / "report.json").write_text("{not json")
    with pytest.raises(plots.PlotsError):
        plots.run_label(run, run / "report.json")


def test_same_figures_both_orders_and_missing():
    plots.same_figures({"a": 1.0, "b": 2.0}, {"a": 1.0, "b": 2.0}, ("a", "b"), "t")
    for mine, theirs in (({"a": 1.0}, {"a": 1.01}), ({"a": 1.01}, {"a": 1.0}), ({"a": -1.0}, {"a": 1.0})):
        with pytest.raises(plots.PlotsError):
            plots.same_figures(mine, theirs, ("a",), "t")
    with pytest.raises(plots.PlotsError):
        plots.same_figures({"a": 1.0}, {}, ("a",), "t")
    with pytest.raises(plots.PlotsError):
        plots.same_figures({}, {"a": 1.0}, ("a",), "t")


def test_lock_plots_from_a_made_up_run(tmp_path):
    run = made_up_run(tmp_path)
    files = plots.run_files(run, CORNERS)
    stage = tmp_path / "stage"
    stage.mkdir()
    rows = plots.lock_plots(files, CORNERS, "signoff run of nokit", stage)
    assert [r[0] for r in rows] == ["lock_tt.png", "lock_ss_hot.png", "lock_ff_cold.png"]
    assert all((stage / r[0]).stat().st_size > 1000 for r in rows)
    assert rows[0][1].startswith("transistors, drawn blocks extracted")
    text = plots.captions("signoff run of nokit", rows)
    assert "Run: signoff run of nokit." in text and "| lock_ff_cold.png | transistors" in text
    # a run that held the drawn blocks as schematics says so
    run2 = made_up_run(tmp_path / "b", extracted=())
    rows2 = plots.lock_plots(plots.run_files(run2, CORNERS), ["tt"], "x", stage)
    assert rows2[0][1].startswith("transistors, schematic")
    # a garbled table stops the plots
    files["lock_tt"].write_text("cycle,t_ref_ns,err_ps,vp_v,vi_v\n1,56,x,0.6,0.58\n")
    with pytest.raises(plots.PlotsError):
        plots.lock_plots(files, ["tt"], "x", stage)
