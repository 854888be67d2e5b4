"""The oscillator's part of the noise bench (benches/noise.py): one source reaching the frequency by two paths adds
in amplitude, through the pure function and through the assembly by device; the gains solved from perturbed runs
with side effects; the frequency change of two runs that share a drift; and the bad inputs that must stop the bench
(a density missing, negative, not finite or zero; a gain run that moved nothing above its resolution; kicks that
do not step once through one period)."""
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
from pllbench.measure import MeasureError  # noqa: E402
from pllbench.spice import BenchError  # noqa: E402

# one noise current of the bias chain, i_n (A/sqrt(Hz)), as the oscillator at tt sees it: it reaches the tank as
# a tail current through the mirrors (ss = T i_n, ss per ampere into the tail node A_TAIL) and the gate levels
# (fm = G i_n, Hz); K_TAIL the tail's gain (Hz/A), so the tail path's frequency is (K_TAIL / A_TAIL) ss
I_N = 2e-12
A_TAIL = -0.966
T = A_TAIL * 200.0
K_TAIL = -25.2e9
G = -3.6e12
W0 = 37.4e9                  # the deck's nominal weight on ss (a near -1)
W = K_TAIL / A_TAIL


def one_source(g=G):
    s_t = (T * I_N) ** 2
    s_g = (g * I_N) ** 2
    s_c = (W0 * T * I_N + g * I_N) ** 2
    return s_t, s_g, s_c


def test_one_source_by_two_paths_adds_in_amplitude():
    s_t, s_g, s_c = one_source()
    rho = bnoise.path_correlation(s_t, s_g, s_c, W0)
    assert float(rho) == pytest.approx(1.0, abs=1e-9)
    got = float(bnoise.two_path_psd(W, s_t, s_g, rho))
    want = ((W * T + G) * I_N) ** 2                      # both paths lower the frequency: amplitudes add
    power = (W * T * I_N) ** 2 + (G * I_N) ** 2          # added in power
    swapped = ((W * T - G) * I_N) ** 2                   # one path's sign swapped
    assert got == pytest.approx(want, rel=1e-9)
    for wrong in (power, swapped):
        assert abs(got / wrong - 1) > 0.3
    # the known figure: (25.2e9 * 200 * 2e-12 + 3.6e12 * 2e-12)^2 = (10.08 + 7.2)^2 = 298.6 Hz^2/Hz
    assert got == pytest.approx((10.08 + 7.2) ** 2, rel=1e-9)
    assert power == pytest.approx(10.08 ** 2 + 7.2 ** 2, rel=1e-9)
    assert swapped == pytest.approx((10.08 - 7.2) ** 2, rel=1e-9)


def test_opposite_paths_cancel_in_amplitude():
    s_t, s_g, s_c = one_source(g=-G)
    rho = bnoise.path_correlation(s_t, s_g, s_c, W0)
    assert float(rho) == pytest.approx(-1.0, abs=1e-9)
    got = float(bnoise.two_path_psd(W, s_t, s_g, rho))
    assert got == pytest.approx((10.08 - 7.2) ** 2, rel=1e-9)


def test_uncorrelated_sources_add_in_power():
    # two independent currents, one on each path: the sum output carries no cross term
    s_t, s_g = (T * I_N) ** 2, (G * I_N) ** 2
    s_c = W0 ** 2 * s_t + s_g
    rho = bnoise.path_correlation(s_t, s_g, s_c, W0)
    assert abs(float(rho)) < 1e-9
    assert float(bnoise.two_path_psd(W, s_t, s_g, rho)) == pytest.approx(10.08 ** 2 + 7.2 ** 2, rel=1e-9)


def test_correlation_above_one_is_an_error():
    s_t, s_g, s_c = one_source()
    with pytest.raises(BenchError):
        bnoise.path_correlation(s_t, s_g, 1.5 * s_c, W0)
    with pytest.raises(BenchError):
        bnoise.path_correlation(-s_t, s_g, s_c, W0)
    with pytest.raises(BenchError):
        bnoise.path_correlation(s_t, s_g, s_c, 0.0)
    with pytest.raises(BenchError):
        bnoise.two_path_psd(W, s_t, float("nan"), 1.0)


class FakeSpectrum:
    """A .noise spectrum by device (flat densities), as benches/noise.py's Spectrum holds it."""

    def __init__(self, f, device):
        self.f = f
        self.device = {n: np.full_like(f, v) for n, v in device.items()}
        self.flicker = {}
        self.total = sum(self.device.values())

    def at(self, name, f, kind="device"):
        return bnoise.loglog(self.f, (self.device if kind == "device" else self.flicker)[name], f)


def test_assembly_adds_the_bias_chains_paths_in_amplitude():
    # a bias-cell device on both paths, a gate-level device on the gates alone, a bench resistor that is left out;
    # no sensitivity (h = 0), so each source is its low-frequency paths alone, S_f / f^2
    f = np.logspace(2, 10, 33)
    s_t, s_g, s_c = one_source()
    lev = (2.5 * I_N * 1e12) ** 2
    dev = {"n.xbias.xrf.nr1": (s_t, s_g, s_c), "n.xvco.xmd1.nsg13_lv_pmos": (0.0, lev, lev), "rvp": (1e-24, 0, 0)}
    ss = FakeSpectrum(f, {n: v[0] for n, v in dev.items()})
    fm = FakeSpectrum(f, {n: v[1] for n, v in dev.items()})
    fc = FakeSpectrum(f, {n: v[2] for n, v in dev.items()})
    paths = SimpleNamespace(ss=ss, fm=fm, fc=fc, w0=W0, w=W)
    h = np.zeros(4)
    psd, lf = bnoise.oscillator_psd(h, h, h, [ss] * 4, [ss] * 4, [ss] * 4, 4e9, paths)
    assert sorted(psd) == ["bias_vco", "vco_levels"]
    assert np.allclose(psd["bias_vco"] * bnoise.F_SRC ** 2, (10.08 + 7.2) ** 2, rtol=1e-9)
    assert not np.allclose(psd["bias_vco"] * bnoise.F_SRC ** 2, 10.08 ** 2 + 7.2 ** 2, rtol=0.1)
    assert np.allclose(psd["vco_levels"] * bnoise.F_SRC ** 2, lev, rtol=1e-9)
    assert lf.by_device["n.xbias.xrf.nr1"].family == "bias_vco"


def test_families():
    for dev, fam in (("n.xvco.xmn1.nsg13_lv_nmos", "vco_core"), ("n.xvco.xmp2.nsg13_lv_pmos", "vco_core"),
                     ("n.xvco.xmt.nsg13_lv_pmos", "vco_tail"), ("n.xbias.xrf.nr1", "bias_vco"),
                     ("n.xvco.xpsw.nsg13_lv_pmos", "bias_vco"), ("n.xvco.xmib.nsg13_lv_pmos", "bias_vco"),
                     ("n.xvco.xmr2.nsg13_lv_pmos", "vco_levels"), ("n.xvco.xri3p.nr1", "vco_levels"),
                     ("n.xvco.xrp1n.nr1", "vco_levels"), ("n.xvco.xmpn.nsg13_lv_pmos", "vco_levels"),
                     ("r.xcoil.rs", "vco_tank"), ("n.xvco.xs2.nsg13_lv_nmos", "vco_tank"),
                     ("n.xvco.xvi2p.nsg13_lv_nmos", "vco_tank"), ("r.xvco.xcp1p.r1", "vco_tank"),
                     ("d.xvco.xisi.xdnwpsub.douter", "vco_tank"), ("n.xdiv.xm1.nsg13_lv_nmos", "vco_tank"),
                     ("rvp", None), ("rb0", None), ("n.xdcpp.nsg13_lv_pmos", None)):
        assert bnoise.family_of(dev) == fam, dev
    with pytest.raises(BenchError):
        bnoise.family_of("n.xvco.xnew1.nsg13_lv_nmos")


def good_psd():
    return {n: np.full_like(bnoise.F_SRC, 1e-12) for n in bnoise.OSC_SOURCES}


def test_sources_bad_densities_fail():
    assert [s.name for s in bnoise.oscillator_sources(good_psd())] == list(bnoise.OSC_SOURCES)
    for name in bnoise.OSC_SOURCES:
        missing = good_psd()
        del missing[name]
        with pytest.raises(BenchError, match="missing"):
            bnoise.oscillator_sources(missing)
        for bad, what in ((-1e-12, "negative"), (float("nan"), "not finite"), (float("inf"), "not finite"),
                          (0.0, "zero")):
            psd = good_psd()
            psd[name] = psd[name].copy()
            psd[name][7] = bad
            with pytest.raises(BenchError, match=what):
                bnoise.oscillator_sources(psd)
        psd = good_psd()
        psd[name] = np.zeros_like(bnoise.F_SRC)
        with pytest.raises(BenchError):
            bnoise.oscillator_sources(psd)


def gain_case():
    """Seven perturbed runs of a known oscillator: K_tail -25 MHz/mA with the levels at rest, sub-pairs -150,
    -149, -161, -44, -80, -82 MHz/V; the tail's run drags every level by 0.7 mV, a gate's current moves its
    level's other pair by 1.4 mV."""
    k_tail, k = -25e9, np.array([-150e6, -149e6, -161e6, -44e6, -80e6, -82e6])
    d_i = np.r_[40e-6, np.zeros(6)]
    d_v = np.zeros((7, 6))
    d_v[0] = 0.7e-3
    for j in range(6):
        d_v[1 + j, j] = 9e-3
        d_v[1 + j, (j + 3) % 6] = 1.4e-3
    df = k_tail * d_i + d_v @ k
    return d_i, d_v, df, k_tail, k


def test_gains_solved_with_the_side_effects_taken_out():
    d_i, d_v, df, k_tail, k = gain_case()
    res = np.full(7, 3e3)
    kt, ks, se = bnoise.solve_gains(d_i, d_v, df, res, ("tail",) + bnoise.SUBPAIRS)
    assert kt == pytest.approx(k_tail, rel=1e-9)
    assert np.allclose(ks, k, rtol=1e-9)
    # the tail's run as it is (the levels dragged) reads far more
    assert abs(df[0] / d_i[0]) > 1.4 * abs(k_tail)
    assert np.all(se > 0)


def test_gain_run_without_change_fails():
    d_i, d_v, df, _, _ = gain_case()
    res = np.full(7, 3e3)
    df = df.copy()
    df[4] = 12e3                       # gp1 moved 12 kHz against a resolution of 3 kHz: not 5 times above it
    with pytest.raises(BenchError, match="gp1"):
        bnoise.solve_gains(d_i, d_v, df, res, ("tail",) + bnoise.SUBPAIRS)
    df[4] = 0.0
    with pytest.raises(BenchError, match="gp1"):
        bnoise.solve_gains(d_i, d_v, df, res, ("tail",) + bnoise.SUBPAIRS)
    df[4] = float("nan")
    with pytest.raises(BenchError):
        bnoise.solve_gains(d_i, d_v, df, res, ("tail",) + bnoise.SUBPAIRS)


def tank(f0, df, t):
    """A tank whose frequency drifts from f0 + df up by 3 MHz over its first 10 ns (the start's drift)."""
    f = f0 + df + 3e6 * (1 - np.exp(-t / 10e-9))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))])
    return {"time": t, "v(tp)": 0.49 + 0.33 * np.sin(phase), "v(tn)": 0.49 - 0.33 * np.sin(phase)}


def test_frequency_change_through_a_common_drift():
    t = np.arange(0, 4e-9, 0.5e-12)
    base = tank(3.99e9, 0.0, t)
    for want in (-1.5e6, -0.63e6, 0.4e6):
        got, res = bnoise.frequency_change(base, tank(3.99e9, want, t), 1e-9, 4e-9)
        assert got == pytest.approx(want, rel=2e-3)
        assert res < 0.01 * abs(want)
    # the drift alone is 3 MHz-scale: one run's line moves with it, the difference does not
    f1, _ = bnoise.frequency_fit(base["time"], base["v(tp)"], base["v(tn)"], 1e-9, 4e-9)
    assert f1 - 3.99e9 > 0.5e6


def test_kick_phases_once_through_one_period():
    n = 24
    for start in (0.02, 0.5, 0.97):          # a first kick late in its cycle wraps the later ones: still once
        bnoise.check_kick_phases(2 * math.pi * np.mod(start + np.arange(n) / n, 1.0))
    # a drift that walks 1.15 periods: the last kicks land on the first ones' phases
    with pytest.raises(MeasureError):
        bnoise.check_kick_phases(2 * math.pi * np.mod(0.48 + np.arange(n) * 1.2 / n, 1.0))
    # one kick doubled onto another's phase, one wrapped back into the cycle before
    x = 2 * math.pi * (0.5 + np.arange(n)) / n
    dbl = x.copy()
    dbl[10] = dbl[9]
    back = x.copy()
    back[10] = x[3]
    for bad in (dbl, back, x[:2], np.r_[x[:5], np.nan]):
        with pytest.raises(MeasureError):
            bnoise.check_kick_phases(bad)


def test_kick_isf_refuses_kicks_past_one_period():
    # the kicks of tests/test_readers.py's tone, spaced 1.2/16 of a period apart: 1.125 periods in all
    f0, q = 4e9, 5e-15
    t_kicks = 1e-9 + np.arange(16) * (5 + 1.2 / 16) / f0 + 3e-12
    t = np.arange(0, t_kicks[-1] + 6 / f0, 0.25e-12)
    vp = 0.6 + 0.35 * np.sin(2 * np.pi * f0 * t)
    vn = 0.6 - 0.35 * np.sin(2 * np.pi * f0 * t)
    with pytest.raises(MeasureError, match="one period"):
        bnoise.kick_isf(t, vp, vn, t_kicks, q)
    ok = 1e-9 + np.arange(16) * (5 + 1 / 16) / f0 + 3e-12
    x, h, _ = bnoise.kick_isf(t, vp, vn, ok, q)
    assert x.size == 16 and np.allclose(h * q, 0.0, atol=1e-5)   # no step: 1e-5 rad of the fits
