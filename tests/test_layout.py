"""The layout script's bad-input behaviour: a missing kit file or layer map, and geometry below a rule it cites,
stop it with a clear message (not what signoff checks: DRC and LVS of the drawn cells are signoff's)."""
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import devices  # noqa: E402
from devices import LayoutError, load_kit  # noqa: E402

DECKS = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")


def _kit_or_fail():
    """The kit, or a failed test: a check that can't run is never a skip."""
    try:
        return load_kit()
    except LayoutError as e:
        pytest.fail(f"no kit here: {e}")


def _draw(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "draw.py"), *args], capture_output=True,
                          text=True, cwd=ROOT)


def _fake_kit(tmp_path, layers=True, rules=True):
    kit = _kit_or_fail()
    decks = tmp_path / DECKS
    decks.mkdir(parents=True)
    src = Path(kit.root)
    if layers:
        shutil.copy(src / "layers_def.drc", decks)
    if rules:
        shutil.copy(src / "sg13g2_tech_default.json", decks)
    return tmp_path


def test_missing_layer_map(tmp_path):
    root = _fake_kit(tmp_path, layers=False)
    with pytest.raises(LayoutError, match="layer map not found"):
        load_kit(str(root))
    r = _draw("--out", str(tmp_path / "gds"), "--pdk", str(root), "pfd")
    assert r.returncode != 0
    assert "layer map not found" in r.stderr and "layers_def.drc" in r.stderr
    assert not (tmp_path / "gds" / "pfd.gds").exists()


def test_missing_rule_file(tmp_path):
    root = _fake_kit(tmp_path, rules=False)
    r = _draw("--out", str(tmp_path / "gds"), "--pdk", str(root), "pfd")
    assert r.returncode != 0
    assert "rule values not found" in r.stderr and "sg13g2_tech_default.json" in r.stderr


def test_missing_kit_folder(tmp_path):
    r = _draw("--out", str(tmp_path / "gds"), "--pdk", str(tmp_path / "nowhere"), "pfd")
    assert r.returncode != 0 and "not found" in r.stderr


def test_empty_layer_map(tmp_path):
    root = _fake_kit(tmp_path)
    (root / DECKS / "layers_def.drc").write_text("# nothing here\n")
    with pytest.raises(LayoutError, match="holds no layer definitions"):
        load_kit(str(root))


def test_unknown_cell(tmp_path):
    r = _draw("--out", str(tmp_path / "gds"), "nand")
    assert r.returncode != 0 and "unknown cell" in r.stderr


@pytest.mark.parametrize("call, rule", [
    (lambda c, k: devices.mos(c, k, "nmos", 0, 0, 1.0, 0.12), "Gat_a"),          # gate length
    (lambda c, k: devices.mos(c, k, "nmos", 0, 0, 0.10, 0.13), "Act_a"),         # finger width
    (lambda c, k: devices.mos(c, k, "pmos", 0, 0, 1.0, 0.13, gap=0.08), "Cnt_f"),  # contact to gate
    (lambda c, k: devices.mos(c, k, "nmos", 0, 0, 1.0, 0.13, nf=2, pitch=0.30), "Gat_b"),  # gate spacing
    (lambda c, k: devices.mos(c, k, "nmos", 0, 0, 1.0, 0.13, poly_top=0.1), "Gat_c"),      # end cap
    (lambda c, k: devices.strap(c, k, "Metal1", 0, 0, 0.15, 2), "M1_a"),         # Metal1 width
    (lambda c, k: devices.strap(c, k, "Metal2", 0, 0, 2, 0.19), "Mn_a"),         # Metal2 width
    (lambda c, k: devices.ptap(c, k, 0, 0, 2, 0.25), "Cnt_a"),                   # tie too narrow for a contact
    (lambda c, k: devices.guard_ring(c, k, "p", 0, 0, 1.0, 3, width=0.4), "Act_b"),  # ring opening
])
def test_geometry_below_a_rule(call, rule):
    kit = _kit_or_fail()
    with pytest.raises(LayoutError, match=rf"rule {rule}\b"):
        call(gdstk.Cell("t"), kit)


def test_finger_width_grid():
    kit = _kit_or_fail()
    with pytest.raises(LayoutError, match="multiple of 10 nm"):
        devices.mos(gdstk.Cell("t"), kit, "nmos", 0, 0, 0.555, 0.13)


def test_off_grid_edge():
    kit = _kit_or_fail()
    with pytest.raises(LayoutError, match="off the kit's"):
        devices.rect(gdstk.Cell("t"), kit, "Metal1", 0, 0, 1.0012, 1)


def test_block_module_not_written(tmp_path, monkeypatch):
    import draw
    monkeypatch.setattr(draw, "HERE", tmp_path)
    kit = _kit_or_fail()
    with pytest.raises(LayoutError, match="not written yet"):
        draw.draw_block("cp_prop", kit)
