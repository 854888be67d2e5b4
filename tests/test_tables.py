"""The committed sizing tables against device physics, and their reader against garbled input.

Reads docs/tables/*.csv as committed; runs no ngspice (python3 tools/tables.py regenerates them)."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("tables", ROOT / "tools" / "tables.py")
tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tables)

UT = 1.380649e-23 * 300.15 / 1.602176634e-19  # thermal voltage at 27 C


def curves(dev):
    rows = tables.read_gmid(dev)
    out = {}
    for L in tables.LENGTHS_UM:
        rr = [r for r in rows if r["l_um"] == L]
        out[L] = {k: np.array([r[k] for r in rr]) for k in tables.GMID_COLUMNS}
    return out


def at_gmid(c, target, key):
    """key at gm/ID = target on the strong side of the curve's peak (VGS above it)."""
    k = int(np.argmax(c["gm_id_per_v"]))
    g = c["gm_id_per_v"][k:][::-1]
    assert g[0] < target < g[-1], f"gm/ID {target} outside the curve"
    return float(np.interp(target, g, c[key][k:][::-1]))


@pytest.fixture(scope="module")
def nmos():
    return curves("n")


@pytest.fixture(scope="module")
def pmos():
    return curves("p")


@pytest.fixture(scope="module")
def inv():
    return tables.read_inv()


@pytest.mark.parametrize("dev", ["n", "p"])
def test_sweep_complete(dev):
    for L, c in curves(dev).items():
        assert len(c["vgs_v"]) == tables.VGS_POINTS, f"L={L}"
        assert np.allclose(c["vgs_v"], np.arange(tables.VGS_POINTS) * tables.VGS_STEP, atol=5e-4)
        assert np.all(np.diff(c["id_ua_per_um"]) > 0), f"L={L}: ID not rising with VGS"
        assert np.all(c["gds_id_per_v"] > 0) and np.all(c["ft_ghz"] > 0)


@pytest.mark.parametrize("dev", ["n", "p"])
def test_gmid_weak_and_strong_inversion(dev):
    for L, c in curves(dev).items():
        g = c["gm_id_per_v"]
        weak = g[c["vgs_v"] <= 0.1]
        assert np.all((weak > 20) & (weak < 35)), f"L={L}: weak-inversion gm/ID {weak}"
        assert g.max() < 1 / UT, f"L={L}: gm/ID {g.max()} above q/kT"
        assert g[-1] < 6, f"L={L}: gm/ID {g[-1]} at |VGS| = 1.2 V is not strong inversion"


def test_drive_currents(nmos, pmos):
    idn, idp = nmos[0.13]["id_ua_per_um"][-1], pmos[0.13]["id_ua_per_um"][-1]
    assert 250 < idn < 500, f"NMOS L=0.13 ID/W {idn} uA/um at VGS = 1.2 V, VDS = 0.6 V"
    assert 100 < idp < 300, f"PMOS L=0.13 ID/W {idp} uA/um"
    assert 1.5 < idn / idp < 3.0
    for c in (nmos, pmos):
        assert c[0.13]["id_ua_per_um"][-1] > c[0.26]["id_ua_per_um"][-1] > c[0.5]["id_ua_per_um"][-1] \
            > c[1.0]["id_ua_per_um"][-1]


def test_ft_falls_with_length(nmos, pmos):
    for c in (nmos, pmos):
        f = [at_gmid(c[L], 10, "ft_ghz") for L in tables.LENGTHS_UM]
        assert all(a > b for a, b in zip(f, f[1:])), f"fT at gm/ID = 10 by L: {f}"
        assert f[0] > 8 * f[-1]
    assert 30 < nmos[0.13]["ft_ghz"].max() < 120
    assert 12 < at_gmid(nmos[0.13], 10, "ft_ghz") < 35
    assert 10 < at_gmid(nmos[0.13], 10, "id_ua_per_um") < 40


def test_gate_capacitance(nmos):
    # per um of width: overlap and fringe alone at VGS = 0; grows with L in inversion
    c = [nmos[L]["cgg_ff_per_um"][-1] for L in tables.LENGTHS_UM]
    assert all(a < b for a, b in zip(c, c[1:]))
    assert 0.8 < nmos[0.13]["cgg_ff_per_um"][0] < 2.0


def test_inverter_delays(inv):
    by = {(r["wn_um"], r["load"]): r for r in inv}
    assert sorted({r["wn_um"] for r in inv}) == list(tables.WN_UM)
    for wn in tables.WN_UM:
        fo1, fo4 = by[(wn, "FO1")], by[(wn, "FO4")]
        assert fo4["tpd_ps"] > fo1["tpd_ps"]
        assert 2.0 < fo4["tpd_ps"] / fo1["tpd_ps"] < 4.5, f"Wn={wn}: FO4/FO1"
        for r in (fo1, fo4):
            assert r["wp_um"] == pytest.approx(tables.RATIO * wn)
            assert r["tpd_ps"] == pytest.approx(0.5 * (r["tplh_ps"] + r["tphl_ps"]), rel=2e-3)
            assert 0.7 < r["trise_ps"] / r["tfall_ps"] < 1.4
            assert 4.5 < r["cin_ff"] / wn < 6.5, f"Wn={wn}: input capacitance {r['cin_ff']} fF"
        assert fo1["cin_ff"] == pytest.approx(fo4["cin_ff"], rel=0.02)
    # wider inverters share diffusions between fingers: delay at a fixed fan-out and input capacitance per um
    # fall a little with size, never rise
    fo4s = [by[(wn, "FO4")]["tpd_ps"] for wn in tables.WN_UM]
    assert all(a >= b for a, b in zip(fo4s, fo4s[1:])) and max(fo4s) / min(fo4s) < 1.4
    assert 40 < by[(1.0, "FO4")]["tpd_ps"] < 120
    cpu = [by[(wn, "FO1")]["cin_ff"] / wn for wn in tables.WN_UM]
    assert all(a >= b for a, b in zip(cpu, cpu[1:])) and 4.5 < min(cpu) and max(cpu) < 6.5
    for r in inv:
        assert r["nf_n"] == max(1, math.ceil(r["wn_um"] - 1e-9)) and r["nf_p"] == math.ceil(r["wp_um"] - 1e-9)


def _copy(tmp_path, name):
    src = tables.OUT / name
    dst = tmp_path / name
    dst.write_text(src.read_text())
    return dst


@pytest.mark.parametrize("garble", [
    lambda ln: ln.replace(",", ",x", 1),          # a field that is not a number
    lambda ln: ln.rsplit(",", 1)[0],              # a missing field
    lambda ln: ln + ",1.0",                       # an extra field
    lambda ln: ",".join(ln.split(",")[:3] + ["nan"] + ln.split(",")[4:]),
])
def test_garbled_row_fails(tmp_path, garble):
    p = _copy(tmp_path, "gmid_nmos.csv")
    lines = p.read_text().splitlines()
    k = len(lines) // 2
    lines[k] = garble(lines[k])
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError):
        tables.read_table(p, tables.GMID_COLUMNS)


def test_bad_files_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_table(tmp_path / "none.csv", tables.GMID_COLUMNS)
    p = _copy(tmp_path, "inv_delay.csv")
    text = p.read_text()
    p.write_text(text.split("\n", 1)[1])           # without the 'generated' line
    with pytest.raises(tables.TableError):
        tables.read_table(p, tables.INV_COLUMNS, tables.INV_TEXT)
    p.write_text(text.replace(",FO4,", ",,", 1))       # an empty text field
    with pytest.raises(tables.TableError):
        tables.read_table(p, tables.INV_COLUMNS, tables.INV_TEXT)
    head = [ln for ln in text.splitlines() if ln.startswith("#") or ln.startswith("wn_um")]
    p.write_text("\n".join(head) + "\n")           # no rows
    with pytest.raises(tables.TableError):
        tables.read_table(p, tables.INV_COLUMNS, tables.INV_TEXT)
    assert math.isfinite(tables.read_inv()[0]["tpd_ps"])
