"""The store of finished ngspice runs (pllbench.runstore): what enters a run's key, and a run made once."""
import threading
import time
from pathlib import Path

import pytest

from pllbench import runstore, spice

CELLS = """* The cells of bench one
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends inv
.subckt buf a y vdd vss
xi1 a m vdd vss inv
xi2 m y vdd vss inv
.ends buf
.subckt filt p n
xr p n n rppd w=1u l=22.8u
.ends filt
"""
DECK = """* a deck
.include header.spice
.include cells.spice
.include params.spice
vdd vdd 0 1.2
xb in out vdd 0 buf
.control
tran 1p 1n
.endc
.end
"""
KIT_LIB = "* a kit model file\n.model m1 nmos\n"


def make_run(folder, cells=CELLS, deck=DECK, params=".param a=1\n", coil_dir=None, kit=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    coil = (coil_dir or folder.parent) / "coil.sp"
    coil.parent.mkdir(parents=True, exist_ok=True)
    if not coil.exists():
        coil.write_text("* coil\n.subckt coil a b\nl1 a b 1n\n.ends coil\n")
    lines = [f'.include "{coil}"']
    if kit:
        lines.append(f".lib {kit / 'models.lib'} mos_tt")
    (folder / "header.spice").write_text("* tt\n" + "\n".join(lines) + "\n.temp 27\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "params.spice").write_text(params)
    (folder / "deck.sp").write_text(deck)
    return ["header.spice", "cells.spice", "params.spice", "deck.sp"]


def key(folder, inputs, kit=None):
    return runstore.run_key(folder, inputs, kit=kit, env={"PDK_ROOT": "/kit", "PDK": "k"})


def test_key_ignores_cells_the_run_does_not_reach(tmp_path):
    a = key(tmp_path / "a", make_run(tmp_path / "a"))
    b = key(tmp_path / "b", make_run(tmp_path / "b", cells=CELLS.replace("l=22.8u", "l=2.28u")))
    assert a is not None and a == b


def test_key_follows_a_cell_reached_through_another(tmp_path):
    a = key(tmp_path / "a", make_run(tmp_path / "a"))
    # inv is reached only through buf: a change there must change the key
    b = key(tmp_path / "b", make_run(tmp_path / "b", cells=CELLS.replace("w=0.5u", "w=0.6u")))
    assert a != b


def test_key_follows_a_cell_reached_from_an_extra_file(tmp_path):
    # the loop decks instantiate pll from pll.spice, which instantiates the cells
    deck = DECK.replace("xb in out vdd 0 buf", ".include pll.spice\nxp in out top")
    pll = ".subckt top i o\nxf i o filt\n.ends top\n"
    runs = []
    for name, cells in (("a", CELLS), ("b", CELLS.replace("l=22.8u", "l=2.28u"))):
        inputs = make_run(tmp_path / name, cells=cells, deck=deck)
        (tmp_path / name / "pll.spice").write_text(pll)
        runs.append(key(tmp_path / name, inputs + ["pll.spice"]))
    assert None not in runs and runs[0] != runs[1]


def test_key_ignores_comment_lines_but_not_values(tmp_path):
    a = key(tmp_path / "a", make_run(tmp_path / "a"))
    b = key(tmp_path / "b", make_run(tmp_path / "b", cells=CELLS.replace("bench one", "bench two")))
    c = key(tmp_path / "c", make_run(tmp_path / "c", params=".param a=2\n"))
    d = key(tmp_path / "d", make_run(tmp_path / "d", deck=DECK.replace("1n", "2n")))
    assert a == b
    assert len({a, c, d}) == 3


def test_key_follows_the_header_seed(tmp_path):
    # mismatch samples differ only in the header's seed line (and their model sections)
    keys = []
    for name, seed in (("a", 1), ("b", 2)):
        inputs = make_run(tmp_path / name)
        h = tmp_path / name / "header.spice"
        h.write_text(h.read_text() + f".option seed={seed}\n")
        keys.append(key(tmp_path / name, inputs))
    assert keys[0] != keys[1]


def test_key_reads_an_included_file_by_content_not_path(tmp_path):
    a = key(tmp_path / "a", make_run(tmp_path / "a", coil_dir=tmp_path / "tree1"))
    b = key(tmp_path / "b", make_run(tmp_path / "b", coil_dir=tmp_path / "tree2"))
    assert a == b
    (tmp_path / "tree3").mkdir()
    (tmp_path / "tree3" / "coil.sp").write_text("* coil\n.subckt coil a b\nl1 a b 2n\n.ends coil\n")
    c = key(tmp_path / "c", make_run(tmp_path / "c", coil_dir=tmp_path / "tree3"))
    assert c != a


def test_key_takes_a_kit_file_by_path_size_and_time(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.lib").write_text(KIT_LIB)
    a = key(tmp_path / "a", make_run(tmp_path / "a", kit=kit), kit=kit)
    (kit / "models.lib").write_text(KIT_LIB + ".model m2 pmos\n")
    b = key(tmp_path / "b", make_run(tmp_path / "b", kit=kit), kit=kit)
    assert a is not None and a != b


@pytest.mark.parametrize("line", ['.model ctl d_cosim simulation="ivlng"', "source other.cir", ".include missing.sp"])
def test_a_run_that_reads_other_files_has_no_key(tmp_path, line):
    inputs = make_run(tmp_path / "a", deck=DECK.replace("vdd vdd 0 1.2", "vdd vdd 0 1.2\n" + line))
    assert key(tmp_path / "a", inputs) is None


def test_store_and_fetch(tmp_path):
    store = tmp_path / "store"
    inputs = make_run(tmp_path / "a")
    before = runstore.snapshot(tmp_path / "a")
    (tmp_path / "a" / "out.dat").write_text("1 2\n")
    (tmp_path / "a" / "ngspice.cpu").write_text("user_s = 1\nsystem_s = 0\nwall_s = 1\n")
    k = key(tmp_path / "a", inputs)
    store.mkdir()
    assert runstore.fetch(store, k, tmp_path / "a") is None
    runstore.put(store, k, tmp_path / "a", before, "f = 1\n", "")
    make_run(tmp_path / "b")
    out, err, code = runstore.fetch(store, k, tmp_path / "b")
    assert (out, err, code) == ("f = 1\n", "", 0)
    assert (tmp_path / "b" / "out.dat").read_text() == "1 2\n"
    assert not (tmp_path / "b" / "ngspice.cpu").exists()
    assert f"key = {k}" in (tmp_path / "b" / runstore.REUSED_FILE).read_text()
    # inputs were not stored as outputs
    assert sorted(p.name for p in (store / k / "files").iterdir()) == ["out.dat"]


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """run_deck with run_ngspice replaced: each call writes out.dat and prints f = <calls>; CODE sets its exit."""
    calls = []
    state = {"code": 0}

    def fake(name, folder, env):
        calls.append(Path(folder))
        time.sleep(0.05)
        (Path(folder) / "out.dat").write_text(f"{len(calls)}\n")
        (Path(folder) / "ngspice.cpu").write_text("user_s = 1\nsystem_s = 0\nwall_s = 1\n")
        return f"f = {len(calls)}\n", "", state["code"]

    monkeypatch.setattr(spice, "run_ngspice", fake)
    monkeypatch.setattr(spice.shutil, "which", lambda n: None if n != "ngspice" else "/bin/sh")
    monkeypatch.setenv("PDK_ROOT", str(Path(spice.pdk_root()).parent))
    monkeypatch.setenv(runstore.ENV, str(tmp_path / "store"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(spice, "cells_text", lambda cells=None: CELLS)
    return calls, state


def test_run_deck_makes_a_run_once(tmp_path, fake_ngspice):
    calls, _ = fake_ngspice
    f1 = spice.run_deck(DECK, tmp_path / "r1", params={"a": 1}, corner="tt")
    f2 = spice.run_deck(DECK, tmp_path / "r2", params={"a": 1}, corner="tt")
    f3 = spice.run_deck(DECK, tmp_path / "r3", params={"a": 2}, corner="tt")
    assert (f1["f"], f2["f"], f3["f"]) == (1, 1, 2)
    assert [c.name for c in calls] == ["r1", "r3"]
    assert (tmp_path / "r2" / "out.dat").read_text() == "1\n"
    assert (tmp_path / "r2" / runstore.REUSED_FILE).is_file()
    assert "f = 1" in (tmp_path / "r2" / "ngspice.log").read_text()


def test_a_failed_run_is_not_stored(tmp_path, fake_ngspice):
    calls, state = fake_ngspice
    state["code"] = 1
    with pytest.raises(spice.BenchError):
        spice.run_deck(DECK, tmp_path / "r1", corner="tt")
    state["code"] = 0
    spice.run_deck(DECK, tmp_path / "r2", corner="tt")
    assert [c.name for c in calls] == ["r1", "r2"]


def test_two_benches_asking_at_once_make_one_run(tmp_path, fake_ngspice):
    calls, _ = fake_ngspice
    figs = {}

    def one(name):
        figs[name] = spice.run_deck(DECK, tmp_path / name, corner="tt")["f"]

    ts = [threading.Thread(target=one, args=(f"r{i}",)) for i in range(4)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert len(calls) == 1
    assert set(figs.values()) == {1}


def test_without_a_store_every_run_is_made(tmp_path, fake_ngspice, monkeypatch):
    calls, _ = fake_ngspice
    monkeypatch.delenv(runstore.ENV)
    spice.run_deck(DECK, tmp_path / "r1", corner="tt")
    spice.run_deck(DECK, tmp_path / "r2", corner="tt")
    assert len(calls) == 2
