"""Short tests of tools/datasheet_rows.py: a row's cells by corner, its state and source, and bad input."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_rows as dr  # noqa: E402

CONFIG = """name = "ip"
[[cell]]
name = "a"
schematic = "a.sp"
[[cell]]
name = "b"
schematic = "b.sp"
extracted = "b.spice"
[[bench]]
name = "one"
command = "x"
cell = ["a", "b"]
[[bench]]
name = "logic"
command = "y"
[[spec]]
name = "gain"
figure = "one.gain_db"
min = 10
unit = "dB"
about = "gain"
[[spec]]
name = "fails"
figure = "logic.failures"
max = 0
about = "failures"
"""


def write(tmp, values):
    tmp.mkdir(parents=True, exist_ok=True)
    cfg = tmp / "ip.toml"
    cfg.write_text(CONFIG)
    (tmp / "ip" / "spec").mkdir(parents=True)
    (tmp / "ip" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return cfg


def test_rows_by_corner_state_and_source(tmp_path):
    cfg = write(tmp_path, "gain,tt,12.5,dB,schematic\ngain,ss_hot,9.5,dB,schematic\nfails,tt,0,,configured\n")
    t = dr.table([cfg], tmp_path).splitlines()
    gain = next(ln for ln in t if ln.startswith("| gain"))
    assert "| transistors, b extracted, rest schematic | ≥ 10 dB | 12.5 | 9.5 |  | missed |" in gain
    fails = next(ln for ln in t if ln.startswith("| failures"))
    assert "RTL in Icarus around the model" in fails and fails.endswith("| met |")


def test_met_only_when_every_corner_is(tmp_path):
    cfg = write(tmp_path, "gain,ss_hot,9.5,dB,schematic\ngain,tt,12.5,dB,schematic\n")
    assert "| missed |" in dr.table([cfg], tmp_path)
    cfg = write(tmp_path / "b", "gain,tt,10.5,dB,schematic\ngain,ff_cold,11,dB,schematic\n")
    row = next(ln for ln in dr.table([cfg], tmp_path / "b").splitlines() if ln.startswith("| gain"))
    assert row.endswith("| 10.5 |  | 11 | met |")


def test_missing_or_garbled_values_fail(tmp_path):
    cfg = write(tmp_path, "gain,tt,twelve,dB,schematic\n")
    with pytest.raises(dr.RowsError):
        dr.table([cfg], tmp_path)
    with pytest.raises(dr.RowsError):
        dr.table([cfg], tmp_path / "nowhere")
    with pytest.raises(dr.RowsError):
        dr.table([tmp_path / "no.toml"], tmp_path)


def test_combinations_and_samples_read_as_least_to_greatest(tmp_path):
    vals = ("gain,tt temp=-40 vdd=1.14,12.5,dB,schematic\ngain,tt temp=125 vdd=1.26,11,dB,schematic\n"
            "gain,ss_hot temp=-40 vdd=1.14,9.5,dB,schematic\ngain,ss_hot temp=125 vdd=1.14,13,dB,schematic\n")
    cfg = write(tmp_path, vals)
    row = next(ln for ln in dr.table([cfg], tmp_path).splitlines() if ln.startswith("| gain"))
    assert "| 11 to 12.5 | 9.5 to 13 |  | missed |" in row
    cfg = write(tmp_path / "b", "gain,tt temp=125 vdd=1.26,11,dB,schematic\ngain,tt temp=-40 vdd=1.14,12.5,dB,schematic\n")
    row = next(ln for ln in dr.table([cfg], tmp_path / "b").splitlines() if ln.startswith("| gain"))
    assert "| 11 to 12.5 |  |  | met |" in row


def test_where_with_no_corner_fails(tmp_path):
    cfg = write(tmp_path, "gain,hot temp=-40,12.5,dB,schematic\n")
    with pytest.raises(dr.RowsError):
        dr.table([cfg], tmp_path)


def test_row_whose_bench_is_not_built_shows_no_figure(tmp_path):
    cfg = write(tmp_path, "gain,tt,12.5,dB,schematic\n")
    cfg.write_text(CONFIG + '[[spec]]\nname = "later"\nfigure = "two.f_ghz"\nmax = 3.8\nunit = "GHz"\nabout = "later"\n')
    row = next(ln for ln in dr.table([cfg], tmp_path).splitlines() if ln.startswith("| later"))
    assert "not built: no bench two yet" in row and row.endswith("| no figure |")
    (tmp_path / "ip" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nlater,tt,3.7,GHz,schematic\n")
    with pytest.raises(dr.RowsError):
        dr.table([cfg], tmp_path)


def test_library_cells_of_an_analog_configuration_are_extracted(tmp_path):
    cfg = write(tmp_path, "gain,tt,12.5,dB,schematic\n")
    cfg.write_text(CONFIG.replace('name = "ip"', 'name = "ip"\n[library]\ncells = ["c"]\nlayout = "g/{cell}.gds"') +
                   '[[bench]]\nname = "three"\ndeck = "t.sp"\ncell = ["c"]\n'
                   '[[spec]]\nname = "skew"\nfigure = "three.skew_ps"\nmax = 5\nabout = "skew"\n')
    (tmp_path / "ip" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nskew,tt,0.1,ps,layout\n")
    row = next(ln for ln in dr.table([cfg], tmp_path).splitlines() if ln.startswith("| skew"))
    assert "| transistors, c extracted |" in row


# ---- the model's parameters by corner (--model) ---------------------------------------------------------------
PLAN = ROOT / "tests" / "cases" / "model_tt_plan.json"


def write_params(run, corner, **change):
    import json
    d = json.loads(PLAN.read_text())
    d.update(corner=corner, **change)
    f = run / "spec" / "model" / corner / "model" / f"params_{corner}.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(d))
    return f


def test_model_parameters_by_corner_from_one_run(tmp_path):
    write_params(tmp_path, "tt")
    write_params(tmp_path, "ss_hot", i_p=324.18e-6, doublet_fz_hz=8.27e6, doublet_fp_hz=7.55e6)
    write_params(tmp_path, "ff_cold", t_pfd_skew_s=24.27e-12)
    # a fault's run under the sign-off folder is not the corner's
    write_params(tmp_path / "faults" / "x" / "run", "tt", i_p=1.0)
    rows = dr.model_table([tmp_path]).splitlines()
    assert rows[0] == "| parameter | unit | tt | ss_hot | ff_cold |"
    ip = next(r for r in rows if r.startswith("| I_p"))
    assert ip.endswith("| µA | 280 | 324.18 | 280 |")
    kdet = next(r for r in rows if r.startswith("| K_det,i"))
    assert kdet.endswith("| µA/rad | 3.1831 | 3.1831 | 3.1831 |")          # 20 uA / 2 pi
    assert next(r for r in rows if r.startswith("| doublet zero")).endswith("| MHz | 0 | 8.27 | 0 |")
    assert next(r for r in rows if r.startswith("| PFD path skew")).endswith("| ps | 0 | 0 | 24.27 |")
    assert next(r for r in rows if r.startswith("| C_p")).endswith("| pF | 1.3 | 1.3 | 1.3 |")
    assert next(r for r in rows if r.startswith("| N ")).endswith("|  | 32 | 32 | 32 |")


def test_model_parameters_from_a_folder_a_corner(tmp_path):
    for c in ("tt", "ss_hot", "ff_cold"):
        write_params(tmp_path / c, c, r_p={"tt": 7e3, "ss_hot": 7.7e3, "ff_cold": 6.1e3}[c])
    row = next(r for r in dr.model_table([tmp_path / c for c in ("ff_cold", "tt", "ss_hot")]).splitlines()
               if r.startswith("| R_p"))
    assert row.endswith("| kΩ | 7 | 7.7 | 6.1 |")


def test_model_parameters_missing_twice_or_garbled_fail(tmp_path):
    write_params(tmp_path / "a", "tt")
    write_params(tmp_path / "a", "ss_hot")
    with pytest.raises(dr.RowsError, match="ff_cold"):
        dr.model_table([tmp_path / "a"])
    write_params(tmp_path / "b", "ff_cold")
    write_params(tmp_path / "b", "tt")
    with pytest.raises(dr.RowsError, match="corner tt"):
        dr.model_table([tmp_path / "a", tmp_path / "b"])
    f = write_params(tmp_path / "c", "ff_cold", c_i="15p")
    with pytest.raises(dr.RowsError, match="c_i"):
        dr.model_table([tmp_path / "a", tmp_path / "c"])
    f.write_text(f.read_text().replace('"15p"', "15e-12").replace('"corner": "ff_cold"', '"corner": "tt"'))
    with pytest.raises(dr.RowsError, match="corner tt"):
        dr.model_table([tmp_path / "a", tmp_path / "c"])
    with pytest.raises(dr.RowsError, match="no run folder"):
        dr.model_table([tmp_path / "none"])


def test_main_takes_rows_or_model_not_both(tmp_path, capsys):
    for c in ("tt", "ss_hot", "ff_cold"):
        write_params(tmp_path, c)
    assert dr.main(["--model", str(tmp_path)]) == 0
    assert "| K_p: oscillator gain from vp at the lock point | MHz/V | 200 | 200 | 200 |" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        dr.main([])
    with pytest.raises(SystemExit):
        dr.main(["signoff/pll.toml", "--model", str(tmp_path)])
