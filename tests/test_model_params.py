"""model.params: the plan's case loads; a missing or non-numeric field fails, naming the field."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt_plan.json"


def plan():
    return json.loads(CASE.read_text())


def write(tmp_path, d):
    p = tmp_path / "p.json"
    p.write_text(json.dumps(d))
    return p


def test_plan_case_loads():
    p = params.load(CASE)
    assert p.corner == "tt"
    assert p.i_p == pytest.approx(280e-6)
    assert p.band_freq(4, 0.6) == pytest.approx(4.012e9)
    # code 0 is the slowest band, code 7 the fastest
    assert p.band_freq(0, 0.6) < p.band_freq(7, 0.6)
    # interpolation between table points, and its inverse
    assert p.band_freq(4, 0.5375) == pytest.approx((3.952e9 + 4.012e9) / 2)
    assert p.vi_for(4, 4.0e9) == pytest.approx(0.575)
    assert p.band_slope(4, 0.58) == pytest.approx(480e6)


@pytest.mark.parametrize("field", ["i_p", "c_i", "kp_hz_v", "band_f", "band_vi", "corner", "t_pfd_reset_s"])
def test_missing_field_names_it(tmp_path, field):
    d = plan()
    del d[field]
    with pytest.raises(params.ParamError, match=field):
        params.load(write(tmp_path, d))


@pytest.mark.parametrize("bad", ["280u", None, True, [1], float("nan")])
def test_non_numeric_field_names_it(tmp_path, bad):
    d = plan()
    d["i_i"] = bad
    text = json.dumps(d)
    p = tmp_path / "p.json"
    p.write_text(text)
    with pytest.raises(params.ParamError, match="i_i"):
        params.load(p)


def test_band_table_shape_checked(tmp_path):
    d = plan()
    d["band_f"] = d["band_f"][:7]
    with pytest.raises(params.ParamError, match="band_f"):
        params.load(write(tmp_path, d))
    d = plan()
    d["band_f"][3] = d["band_f"][3][:4]
    with pytest.raises(params.ParamError, match=r"band_f\[3\]"):
        params.load(write(tmp_path, d))
    d = plan()
    d["band_f"][2][1] = "x"
    with pytest.raises(params.ParamError, match=r"band_f\[2\]\[1\]"):
        params.load(write(tmp_path, d))


def test_unknown_field_and_garbled_file(tmp_path):
    d = plan()
    d["i_pp"] = 1.0
    with pytest.raises(params.ParamError, match="i_pp"):
        params.load(write(tmp_path, d))
    p = tmp_path / "bad.json"
    p.write_text('{"corner": "tt", ')
    with pytest.raises(params.ParamError, match="not JSON"):
        params.load(p)
    with pytest.raises(params.ParamError, match="no parameter file"):
        params.load(tmp_path / "none.json")


def test_round_trip(tmp_path):
    p = params.load(CASE)
    p.to_json(tmp_path / "q.json")
    assert params.load(tmp_path / "q.json") == p
