"""The runner fails loudly: a missing kit, an unknown corner, an ngspice error or a figure not printed."""
import pytest

from pllbench import spice


def test_parse_figures():
    text = "noise\nf_ghz = 4.001\n x = -1.5e-3\nbad = word\nf_ghz = 4.002\n"
    assert spice.parse_figures(text) == {"f_ghz": 4.002, "x": -1.5e-3}


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.BenchError):
        spice.pdk_root()


def test_wrong_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.BenchError):
        spice.pdk_root()


def test_unknown_corner():
    with pytest.raises(spice.BenchError):
        spice.corner_header("nocorner")


def test_corner_header_matches_limits():
    h = spice.corner_header("ss_hot")
    assert "mos_ss" in h and "res_wcs" in h and ".temp 125" in h and "vdd=1.14" in h
    h = spice.corner_header("ff_cold")
    assert "mos_ff" in h and "cap_bcs" in h and ".temp -40" in h and "vdd=1.26" in h


def test_check_log_errors():
    with pytest.raises(spice.BenchError):
        spice.check_log("Error: no such vector v(x)")
    with pytest.raises(spice.BenchError):
        spice.check_log("meas tran tpd failed!".replace("meas", "measure"))
    spice.check_log("tpd = 1e-11\nall fine")
    spice.check_log("measure tpd failed", may_fail=("tpd",))


def test_run_deck_needs_figure(tmp_path):
    deck = "* t\n.include header.spice\n.include params.spice\nr1 a 0 1k\nv1 a 0 {vx}\n" \
           ".control\nset num_threads=1\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    figs = spice.run_deck(deck, tmp_path / "a", params={"vx": 0.5}, cells=[], corner="tt", needs=["va"])
    assert abs(figs["va"] - 0.5) < 1e-9
    with pytest.raises(spice.BenchError):
        spice.run_deck(deck, tmp_path / "b", params={"vx": 0.5}, cells=[], corner="tt", needs=["vb"])


def test_run_deck_ngspice_error(tmp_path):
    deck = "* t\n.include header.spice\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.BenchError):
        spice.run_deck(deck, tmp_path / "c", cells=[], corner="tt")


def test_joined_lines_continuations_and_comments():
    from pllbench.spice import joined_lines
    text = "x1 a b\n+ c sub\n* note\n+ w=1u\nr1 a 0 1k  \n"
    # a continuation after a comment continues the last device line, as ngspice reads it
    assert joined_lines(text) == ["x1 a b c sub w=1u", "* note", "r1 a 0 1k"]
    # a leading continuation has nothing to join and stays a line of its own
    assert joined_lines("+ orphan\nr1 a 0 1k") == ["+ orphan", "r1 a 0 1k"]


def test_point_tag_and_corner(monkeypatch):
    import argparse
    assert spice.point_tag() is None
    assert spice.point_tag(-40, 1.14) == "t-40_v1.14"
    assert spice.point_tag(vdd=1.26) == "tc_v1.26" and spice.point_tag(temp=125) == "t125_vc"
    ap = argparse.ArgumentParser()
    spice.add_point_args(ap)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("CORNER", raising=False)
    assert spice.point_corner(ap.parse_args([])) == "tt"
    assert spice.point_corner(ap.parse_args(["--corner", "ss_hot", "--temp", "-40"])) == "ss_hot"
    # under signoff a point flag, or another flag given, stops the bench
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    assert spice.point_corner(ap.parse_args([]), **{"-p": False}) == "ff_cold"
    for argv, others in ((["--vdd", "1.2"], {}), ([], {"-p": True})):
        with pytest.raises(spice.BenchError, match="are for runs outside signoff"):
            spice.point_corner(ap.parse_args(argv), **others)
