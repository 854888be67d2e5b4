"""Each pump's noise on its own path: benches/noise.py's pump_sources (the pumps' densities by state and offset,
each referred by its own K_det, on its own path) and model.loop.shape through N L_path/(1 + L), against the hand
arithmetic and the hand transfer; C_p drawn, read from the netlist (drawn_cp)."""
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import noise as bnoise  # noqa: E402
from model import loop, params  # noqa: E402
from model import noise as nz  # noqa: E402
from pllbench import spice  # noqa: E402
from pllbench.spice import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt_plan.json"
FS = np.logspace(2, 9, 57)                  # the spectra's grid, wider than the sources' (benches.noise.F_SRC)
GAINS = SimpleNamespace(i_p=353e-6, i_i=27.6e-6)
# on-state densities (A^2/Hz) by state: each pump's own devices, its bias output's and a bench device
PUMP = {"cpp": 4e-24 * (1 + 1e6 / FS), "cpi": 2.5e-25 * (1 + 3e5 / FS)}
BIAS = {"cpp": 6e-25 * np.ones_like(FS), "cpi": 9e-26 * np.ones_like(FS)}
STATE = {"up": 1.0, "dn": 1.3, "both": 2.0}
# state shares of the three offsets: +25 ps on longest, so the worst of the three
SHARES = {25e-12: {"up": 0.0031, "dn": 0.0, "both": 0.021}, 0.0: {"up": 0.0, "dn": 0.0, "both": 0.021},
          -25e-12: {"up": 0.0, "dn": 0.0029, "both": 0.021}}


def spectra():
    out = {}
    for pump, top in (("cpp", "xcpp"), ("cpi", "xcpi")):
        for state, k in STATE.items():
            out[(pump, state)] = SimpleNamespace(f=FS, device={f"m.{top}.xm1.nsg13": k * PUMP[pump],
                                                               "m.xb.xm7.nsg13": k * BIAS[pump],
                                                               "vsrc": 1e-20 * np.ones_like(FS)})
    return out


def by_hand(dens, i):
    """The worst offset's S_phi at the PFD input: sum(share * k_state) dens (2 pi / i)^2 (the active fraction
    cancels: a (S_i / a) / K_det^2)."""
    w = max(sum(sh[s] * STATE[s] for s in STATE) for sh in SHARES.values())
    return w * np.interp(bnoise.F_SRC, FS, dens) * (2 * math.pi / i) ** 2


def test_pump_sources_each_by_its_own_kdet_on_its_own_path():
    got = {s.name: s for s in bnoise.pump_sources(SHARES, spectra(), GAINS)}
    assert sorted(got) == ["bias_cpi", "bias_cpp", "cp_int", "cp_prop"]
    want = {"cp_prop": ("prop", PUMP["cpp"], GAINS.i_p), "bias_cpp": ("prop", BIAS["cpp"], GAINS.i_p),
            "cp_int": ("int", PUMP["cpi"], GAINS.i_i), "bias_cpi": ("int", BIAS["cpi"], GAINS.i_i)}
    for name, (where, dens, i) in want.items():
        assert got[name].where == where
        # loglog against linear interpolation of a smooth density on a fine grid: within 2e-3
        assert np.allclose(got[name].s_rad2_hz, by_hand(dens, i), rtol=2e-3, atol=0), name
    # swapping the pumps' currents moves each floor by (i_p/i_i)^2 = 164: far outside the check
    swapped = {s.name: s for s in bnoise.pump_sources(SHARES, spectra(), SimpleNamespace(i_p=GAINS.i_i,
                                                                                         i_i=GAINS.i_p))}
    assert not np.allclose(swapped["cp_int"].s_rad2_hz, by_hand(PUMP["cpi"], GAINS.i_i), rtol=0.5, atol=0)
    assert not np.allclose(swapped["cp_prop"].s_rad2_hz, by_hand(PUMP["cpp"], GAINS.i_p), rtol=0.5, atol=0)


def test_pump_sources_keep_the_worst_offset_in_either_order():
    flipped = {k: SHARES[k] for k in reversed(list(SHARES))}
    a = {s.name: s.s_rad2_hz for s in bnoise.pump_sources(SHARES, spectra(), GAINS)}
    b = {s.name: s.s_rad2_hz for s in bnoise.pump_sources(flipped, spectra(), GAINS)}
    for name in a:
        assert np.array_equal(a[name], b[name])


def hand_paths(p, f):
    """L_p(z) = T A [z/(z - 1) - z/(z - r)], r = exp(-T/(R_p C_p)); L_i(z) = T^2 B z/(z - 1)^2, no doublet."""
    T = 1 / p.f_ref
    z = np.exp(2j * math.pi * f * T)
    A = p.i_p * p.r_p * p.kp_hz_v / p.n_div
    B = p.i_i * p.ki_hz_v / (p.c_i * p.n_div)
    lp = T * A * (z / (z - 1) - z / (z - math.exp(-T / (p.r_p * p.c_p))))
    li = T ** 2 * B * z / (z - 1) ** 2
    return lp, li


@pytest.mark.parametrize("where", ["prop", "int"])
@pytest.mark.parametrize("shape_of", ["white", "flicker", "mixed"])
def test_a_current_density_on_one_path_against_the_hand_transfer(where, shape_of):
    p = params.load(CASE)
    f = np.logspace(4, math.log10(62e6), 60)
    s_i = {"white": 4e-24 * np.ones_like(f), "flicker": 4e-24 * 1e6 / f, "mixed": 4e-24 * (1 + 1e6 / f)}[shape_of]
    i = p.i_p if where == "prop" else p.i_i
    src = nz.Source("x", where, f, nz.refer_pump(s_i, i, 0.03))
    out = loop.shape(p, where, f, src.s_rad2_hz)
    lp, li = hand_paths(p, f)
    own = lp if where == "prop" else li
    hand = 0.03 * s_i * (2 * math.pi / i) ** 2 * np.abs(p.n_div * own / (1 + lp + li)) ** 2
    assert np.allclose(out, hand, rtol=1e-6, atol=0)
    # through the whole loop (N H) the same density reads higher: the path's share is below one in the band
    whole = loop.shape(p, "input", f, src.s_rad2_hz)
    j_own, j_whole = nz.integrate_jitter_s(f, out, f_hi=62e6), nz.integrate_jitter_s(f, whole, f_hi=62e6)
    assert j_whole > (1.15 if where == "int" else 1.01) * j_own


def test_drawn_cp_from_the_netlist():
    text = spice.cells_text(["lf"])
    # circuits/lf.sp: one 25.8 x 25.8 um cap_cmim from vp to vpref; 1.5 fF/um^2 and 0.04 fF/um of edge at tt
    assert bnoise.drawn_cp(text, spice.corner_header("tt")) == pytest.approx(25.8 ** 2 * 1.5e-15 +
                                                                            4 * 25.8 * 40e-18, rel=1e-9)
    # the corners' passives: wcs 1.1, bcs 0.9 times the area capacitance
    assert bnoise.drawn_cp(text, spice.corner_header("ss_hot")) == pytest.approx(
        25.8 ** 2 * 1.65e-15 + 4 * 25.8 * 40e-18, rel=1e-9)
    assert bnoise.drawn_cp(text, spice.corner_header("ff_cold")) == pytest.approx(
        25.8 ** 2 * 1.35e-15 + 4 * 25.8 * 40e-18, rel=1e-9)


def test_drawn_cp_counts_every_plate_and_only_vp_to_vpref():
    head = spice.corner_header("tt")
    net = (".subckt other vp vpref\nxc vp vpref cap_cmim w=100u l=100u\n.ends other\n"
           ".subckt lf vp vi pre vdd vss\nxa vpref vp cap_cmim w=10u\n+ l=20u m=3\nxb vi vss cap_cmim w=50u l=50u\n"
           "* xz vp vpref cap_cmim w=1u l=1u\n.ends lf\n")
    assert bnoise.drawn_cp(net, head) == pytest.approx(3 * (200 * 1.5e-15 + 60 * 40e-18), rel=1e-9)
    with pytest.raises(BenchError, match="no cap_cmim"):
        bnoise.drawn_cp(net.replace("xa vpref vp", "xa vpref vx"), head)
    with pytest.raises(BenchError, match="cornerCAP"):
        bnoise.drawn_cp(net, "* no kit lines\n")
