"""Short tests of the clkbuf bench's reader (benches/clkbuf.py figures): a written clkbuf.dat of known duty,
levels and supply current reads back its figures; a missing, garbled or never-crossing file fails with a message."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllbench.measure import MeasureError

_SPEC = importlib.util.spec_from_file_location(
    "clkbuf_bench", Path(__file__).resolve().parent.parent / "benches" / "clkbuf.py")
cb = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(cb)

VDD = 1.2
T_PER = 250e-12


def write_dat(path, duty=0.5, i_sup=-5e-3, never_cross=False, garble=False):
    """A clkbuf.dat from 8 ns to 11 ns: a 4 GHz trapezoid (10 ps edges) of the given duty, and a constant supply
    current; never_cross holds ckout at 0.3 V; garble leaves a row one column short."""
    t = np.arange(8e-9, 11e-9, 0.5e-12)
    ph = np.mod(t - 8.1e-9, T_PER)
    th = duty * T_PER
    e = 10e-12
    v = np.interp(ph, [0, e, th, th + e, T_PER], [0, VDD, VDD, 0, 0])
    if never_cross:
        v = np.full(t.size, 0.3)
    lines = ["time v(ckout) i(vsb)"] + [f"{a:.6e} {b:.6e} {i_sup:.6e}" for a, b in zip(t, v)]
    if garble:
        lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_clock_reads_back(tmp_path):
    f = cb.figures(write_dat(tmp_path / "clkbuf.dat", duty=0.6), VDD)
    # duty at vdd/2: 60 % of the period on top, the 10 ps edges symmetric about it
    assert f["duty_pct"] == pytest.approx(60.0, abs=0.1)
    assert f["high_pct"] == pytest.approx(100.0, abs=0.01)
    assert f["low_pct"] == pytest.approx(0.0, abs=0.01)
    assert f["f_ghz"] == pytest.approx(4.0, rel=1e-3)
    assert f["edge_ps"] == pytest.approx(6.0, abs=0.2)
    assert f["p_mw"] == pytest.approx(6.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        cb.figures(tmp_path / "clkbuf.dat", VDD)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="columns"):
        cb.figures(write_dat(tmp_path / "clkbuf.dat", garble=True), VDD)


def test_never_crossing_fails(tmp_path):
    with pytest.raises(MeasureError):
        cb.figures(write_dat(tmp_path / "clkbuf.dat", never_cross=True), VDD)
