"""Short tests of the spur bench's ripple reader and the noise bench's readers: known tones in a synthetic
waveform file recovered within a tight tolerance, the worst period or offset picked in both orders, and a
missing column, an empty window or a garbled file, which must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise as noise_bench  # noqa: E402
import spur  # noqa: E402
from pllbench import measure  # noqa: E402
from pllbench.spice import BenchError  # noqa: E402

F = 125e6
T = 1 / F


def write_wave(path, t, cols):
    """A waveform file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(cols)
    lines = [" ".join(names)]
    for k in range(t.size):
        lines.append(" ".join(f"{x:.15e}" for x in [t[k]] + [cols[n][k] for n in cols]))
    path.write_text("\n".join(lines) + "\n")


def grid(n=6001, span=3 * T, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, n - 1)
    t = np.concatenate(([0.0], np.cumsum(steps))) * span / steps.sum()
    t[-1] = span
    return t


def ripple_file(tmp_path, a_vp, a_vi, phase_vp=0.4, phase_vi=-1.1, name="rip.txt", extra=None):
    """vp and vi at 0.6 V with a 125 MHz tone each (peak amplitudes a_vp and a_vi, which may change at t = T)
    plus a 250 MHz harmonic and a slow ramp (a net charge) that the reader must ignore."""
    t = grid()
    amp_p = np.where(t < T, a_vp[0], a_vp[1])
    amp_i = np.where(t < T, a_vi[0], a_vi[1])
    vp = 0.6 + amp_p * np.cos(2 * np.pi * F * t + phase_vp) + 40e-6 * np.cos(4 * np.pi * F * t) + 2e-4 * t / T
    vi = 0.6 + amp_i * np.cos(2 * np.pi * F * t + phase_vi) + 1e-5 * t / T
    cols = {"v(vp)": vp, "v(vi)": vi}
    if extra:
        cols.update(extra)
    p = tmp_path / name
    write_wave(p, t, cols)
    return p


def test_read_ripple_known_tones(tmp_path):
    p = ripple_file(tmp_path, (120e-6, 120e-6), (15e-6, 15e-6))
    [(vp, vi)] = spur.read_ripple(p, [T])
    assert abs(abs(vp) - 120e-6) < 0.3e-6
    assert abs(abs(vi) - 15e-6) < 0.05e-6
    # the phase of a cosine started at t0 = T: phase + 2 pi f T = phase (mod 2 pi)
    assert abs(math.remainder(np.angle(vp) - 0.4, 2 * math.pi)) < 5e-3
    assert abs(math.remainder(np.angle(vi) + 1.1, 2 * math.pi)) < 5e-3


def test_read_ripple_factor_two(tmp_path):
    p1 = ripple_file(tmp_path, (100e-6, 100e-6), (10e-6, 10e-6), name="a.txt")
    p2 = ripple_file(tmp_path, (200e-6, 200e-6), (20e-6, 20e-6), name="b.txt")
    [(a, ai)] = spur.read_ripple(p1, [T])
    [(b, bi)] = spur.read_ripple(p2, [T])
    assert abs(abs(b) / abs(a) - 2) < 5e-3
    assert abs(abs(bi) / abs(ai) - 2) < 5e-3


def test_worst_period_both_orders(tmp_path):
    # first period 200 uV on vp, second 50 uV; then the other way round: the 200 uV period wins both times
    # (a sine, zero at the periods' ends, so that the change of amplitude at t = T leaves no step)
    for amps in ((200e-6, 50e-6), (50e-6, 200e-6)):
        p = ripple_file(tmp_path, amps, (0.0, 0.0), phase_vp=math.pi / 2, name=f"w{amps[0]:.0e}.txt")
        pairs = spur.read_ripple(p, [0.0, T])
        s, vp, vi = spur.worst_spur(200e6, 370e6, pairs, F)
        assert abs(abs(vp) - 200e-6) < 1e-6
        assert abs(s - 20 * math.log10(200e6 * 200e-6 / (2 * F))) < 0.02
        s_rev, vp_rev, _ = spur.worst_spur(200e6, 370e6, pairs[::-1], F)
        assert s_rev == s and vp_rev == vp


def test_read_ripple_missing_input_fails(tmp_path):
    t = grid()
    only_vp = tmp_path / "only_vp.txt"
    write_wave(only_vp, t, {"v(vp)": 0.6 + 1e-4 * np.cos(2 * np.pi * F * t)})
    with pytest.raises(measure.MeasureError):
        spur.read_ripple(only_vp, [T])                       # no v(vi) column
    p = ripple_file(tmp_path, (1e-4, 1e-4), (1e-5, 1e-5))
    with pytest.raises(measure.MeasureError):
        spur.read_ripple(p, [2.5 * T])                       # the window runs past the waveform
    with pytest.raises(measure.MeasureError):
        spur.read_ripple(p, [])                              # no window at all
    with pytest.raises(measure.MeasureError):
        spur.read_ripple(tmp_path / "none.txt", [T])         # no file
    with pytest.raises(measure.MeasureError):
        spur.worst_spur(200e6, 370e6, [], F)


# ---- the noise bench's readers ----------------------------------------------------------------------------------

def test_state_shares_known_pulses():
    # UP high 40 ps from 1 ns, DN high 15 ps after it for 25 ps: UP alone 15 ps, both 25 ps, DN alone 0
    t = np.linspace(0, 8e-9, 80001)
    up = np.where((t >= 1e-9) & (t < 1.04e-9), 1.2, 0.0)
    dn = np.where((t >= 1.015e-9) & (t < 1.04e-9), 1.2, 0.0)
    sh = noise_bench.state_shares(t, up, dn, 1.2, 0.0)
    assert abs(sh["up"] - 15e-12 / T) < 2e-5
    assert abs(sh["both"] - 25e-12 / T) < 2e-5
    assert sh["dn"] == 0.0
    # swapped inputs swap the shares
    sw = noise_bench.state_shares(t, dn, up, 1.2, 0.0)
    assert abs(sw["dn"] - sh["up"]) < 1e-12 and sw["up"] == 0.0
    with pytest.raises(measure.MeasureError):
        noise_bench.state_shares(t, up, dn, 1.2, 1e-9)       # the period runs past the waveform
    with pytest.raises(measure.MeasureError):
        noise_bench.state_shares(t, 0 * up, 0 * dn, 1.2, 0.0)  # no pulse at all


def test_kick_isf_known_steps():
    # a 4 GHz tone whose phase steps by a known amount at each kick: dphi = 1e-3 cos(x) rad for 5 fC
    f0, q = 4e9, 5e-15
    t_kicks = 1e-9 + np.arange(16) * (5 + 1 / 16) / f0 + 3e-12
    t = np.arange(0, t_kicks[-1] + 6 / f0, 0.25e-12)
    # the oscillation's phase at each kick counts the steps of the kicks before it
    x_true, steps, acc = [], [], 0.0
    for tk in t_kicks:
        x_true.append((2 * np.pi * f0 * tk + acc) % (2 * np.pi))
        steps.append(1e-3 * np.cos(x_true[-1]))
        acc += steps[-1]
    x_true, steps = np.array(x_true), np.array(steps)
    phase = 2 * np.pi * f0 * t + np.array([steps[t_kicks < tt].sum() for tt in t])
    vp = 0.6 + 0.35 * np.sin(phase)
    vn = 0.6 - 0.35 * np.sin(phase)
    x, h, tper = noise_bench.kick_isf(t, vp, vn, t_kicks, q)
    assert abs(tper * f0 - 1) < 1e-4
    assert np.allclose(h * q, steps, atol=2e-5)
    assert np.allclose(np.cos(x), np.cos(x_true), atol=2e-3)
    # a sign slip in the kicks' charge would turn every step round
    assert not np.allclose(-h * q, steps, atol=2e-5)
    a0, a, b, resid = noise_bench.fourier_fit(x, h, m=3)
    assert abs(a[0] * q - 1e-3) < 2e-5 and abs(a0 * q) < 2e-5


def test_raw_reader(tmp_path):
    p = tmp_path / "nz"
    p.write_text("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 4\n"
                 "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_spectrum\tvoltage-density\n"
                 "\t2\tonoise_r1\tvoltage-density\n\t3\tonoise_r2\tvoltage-density\nValues:\n"
                 " 0\t1.0e3\n\t5.0e-9\n\t3.0e-9\n\t4.0e-9\n\n 1\t1.0e4\n\t5.0e-9\n\t3.0e-9\n\t4.0e-9\n")
    sp = noise_bench.Spectrum(p)
    assert np.allclose(sp.total, 25e-18) and np.allclose(sp.device["r1"], 9e-18)
    bad = tmp_path / "bad"
    bad.write_text(p.read_text().replace("\t4.0e-9\n\n 1", "\t4.0e-9\n\n 1\t1.0e4\n\t5.0e-9\n 2"))
    with pytest.raises(BenchError):
        noise_bench.read_raw(bad)
    short = tmp_path / "short"
    short.write_text(p.read_text().replace("\t3.0e-9\n\t4.0e-9\n\n 1", "\t3.0e-9\n\t1.0e-9\n\n 1"))
    with pytest.raises(BenchError):
        noise_bench.Spectrum(short)                           # the devices do not add up to the total
    with pytest.raises(BenchError):
        noise_bench.read_raw(tmp_path / "none")


def test_lock_point_from_band_table():
    from types import SimpleNamespace

    def vi_for(k, f):
        # band k: 3.6 + 0.1 k GHz at vi 0.35, rising 0.4 GHz/V
        return 0.35 + (f - (3.6e9 + 0.1e9 * k)) / 0.4e9

    g = SimpleNamespace(f_ref=125e6, n_div=32, vi_min=0.35, vi_max=0.85, vpref=0.6, band_f=[0] * 8, vi_for=vi_for)
    pt = noise_bench.lock_point(g)
    # band 3 reaches 4.0 GHz at vi 0.6 (mid-range); band 2 at 0.85 and band 4 at 0.35 lose
    assert pt == {"vi": 0.6, "vp": 0.6, "code": 3}
    g.n_div = 40                                               # 5 GHz: no band reaches it inside the range
    with pytest.raises(BenchError):
        noise_bench.lock_point(g)


def test_white_edge_psd_integrates_to_the_edge_jitter():
    # 100 fs an edge at 125 MHz: the PSD over 0 .. f/2 holds (2 pi f sigma)^2
    s = noise_bench.white_edge_psd(100e-15, 125e6)
    assert abs(s * 62.5e6 - (2 * math.pi * 125e6 * 100e-15) ** 2) < 1e-12 * s * 62.5e6
    with pytest.raises(BenchError):
        noise_bench.white_edge_psd(float("nan"), 125e6)


def fake_spectrum(f, device, flicker=None):
    sp = object.__new__(noise_bench.Spectrum)
    sp.f = np.asarray(f, dtype=float)
    sp.device = {k: np.asarray(v, dtype=float) for k, v in device.items()}
    sp.flicker = {k: np.asarray(v, dtype=float) for k, v in (flicker or {}).items()}
    sp.total = sum(sp.device.values())
    return sp


def test_vco_phase_noise_white_and_flicker():
    f = np.logspace(3, 10, 29)
    f0 = 4e9
    x = 2 * np.pi * np.arange(8) / 8
    amp, a0 = 2e11, 5e10
    h_p = a0 + amp * np.cos(x)
    h_n = a0 + amp * np.cos(x + np.pi)
    white = np.full_like(f, 1e-22)
    kf = 1e-16 / f                                            # flicker, A^2/Hz
    dev = "n.xvco.xm.nsg13_lv_nmos"
    # a common-mode flicker source (equal and in phase on both nodes) and a white one on tp and tn alike,
    # uncorrelated between the nodes
    spp = [fake_spectrum(f, {dev: white + kf}, {dev: kf}) for _ in x]
    snn = [fake_spectrum(f, {dev: white + kf}, {dev: kf}) for _ in x]
    sss = [fake_spectrum(f, {dev: 2 * white + 4 * kf}, {dev: 4 * kf}) for _ in x]
    psd = noise_bench.vco_phase_noise(x, h_p, h_n, spp, snn, sss, f0)["vco"]
    w2 = (2 * np.pi * noise_bench.F_SRC) ** 2
    # white: < h_p^2 + h_n^2 > S = (2 a0^2 + amp^2) S; flicker through the DC term: (2 a0)^2 K/f
    want = ((2 * a0 ** 2 + amp ** 2) * 1e-22 + (2 * a0) ** 2 * 1e-16 / noise_bench.F_SRC) / w2
    assert np.allclose(psd, want, rtol=1e-6)
    # the same flicker in antiphase on the two nodes (a differential source) has no DC term
    sss_diff = [fake_spectrum(f, {dev: 2 * white}, {dev: 0 * kf}) for _ in x]
    psd_d = noise_bench.vco_phase_noise(x, h_p, h_n, spp, snn, sss_diff, f0)["vco"]
    assert np.allclose(psd_d, (2 * a0 ** 2 + amp ** 2) * 1e-22 / w2, rtol=1e-6)
