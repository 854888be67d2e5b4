"""The PFD input buffers' devices for the edge-noise estimate, found by their connections (benches/noise.py
stage_devices), on the schematic and on a netlist written as Magic writes an extracted cell."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
from pllbench.spice import BenchError  # noqa: E402

STAGES = (("r1", "ref"), ("cku", "r1"), ("f1", "fb"), ("ckd", "f1"))


def test_schematic_buffers():
    text = (ROOT / "circuits" / "pfd.sp").read_text()
    got = {k: sorted(noise.stage_devices(text, "pfd", g, k)) for k, g in STAGES}
    assert got == {"r1": ["xmbr1n", "xmbr1p"], "cku": ["xmbr2n", "xmbr2p"],
                   "f1": ["xmbf1n", "xmbf1p"], "ckd": ["xmbf2n", "xmbf2p"]}


EXTRACTED = """* pfd, extracted by Magic (form of the netlist signoff writes; a hand-written case)
.subckt pfd ref fb rst up upb dn dnb vdd vss
X0 vdd qd ra vdd sg13_lv_pmos ad=0.5p pd=3u as=0.35p ps=1.7u w=1u l=0.13u pre_layout=0
X9 cku r1 vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13u pre_layout=0
X22 cku r1 vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X26 r1 ref vss vss sg13_lv_nmos ad=0.25p pd=2u as=0.25p ps=2u w=0.5u l=0.13u pre_layout=0
X42 vdd ref r1 vdd sg13_lv_pmos ad=0.5p pd=3u
+ as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X4 rs0 rsti vss rppd l=1.93u w=0.5u
Cw11 cku nu1 3.9e-18
.ends
.subckt other r1 ref vdd vss
X1 r1 ref vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_extracted_names_by_connection():
    assert sorted(noise.stage_devices(EXTRACTED, "pfd", "ref", "r1")) == ["x26", "x42"]
    assert sorted(noise.stage_devices(EXTRACTED, "pfd", "r1", "cku")) == ["x22", "x9"]


def test_no_driver_is_an_error():
    with pytest.raises(BenchError):
        noise.stage_devices(EXTRACTED, "pfd", "fb", "f1")
