"""The converter clock's own noise and the edges' noise at the PFD (estimates, schematic): clock_sources().

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here joins a
simulated sensitivity of an edge to the devices' noise from .noise at bias points, as benches/noise.py does for
the oscillator.  Two kinds of node, two sensitivities:

Fast nodes (the stage outputs, whose state changes within a cycle).  Charge kicks: triangles of QK (5 ps rise and
fall) into one node at a time, the kicks of a node stepped through a window of its cycle by a kick spacing of one
period plus a step, in one transient; the shift of the reference edge that follows each kick, read against a
baseline run whose kick sources are present at zero amplitude (the same pulse timings, so the same time steps:
left out, they move the edges by tens of fs), is h(tau) q.  The window is the node's whole cycle where it swings
less than SHARP of the supply, else WIN_SHARP about its crossing that leads to the reference edge (the chain
walked back from the reference edge).  At each kick's time the chain is held at its baseline values (every
switching node and AC-coupled gate through a bench source, held.raw) and .noise gives the short-circuit noise
current into the kicked node, by device.  A white current of single-sided density S_i(tau) then gives each edge
an independent error of variance
    sigma^2 = 1/2 * integral over the window of h(tau)^2 S_i(tau) dtau
(the two-sided density S_i/2 of a white current, integrated against h^2).  A device's flicker current, of
density S_f(tau, f) at the point tau, moves every edge alike while it varies slowly:
    S_t(f) = ( integral of h(tau) sqrt(S_f(tau, f)) dtau )^2     (s^2/Hz, one-sided)
the flicker generator's modulation over the cycle taken with a fixed sign.  This flicker term is taken only where
the node is DC-coupled to the reference edge; behind an AC coupling a slow current is blocked, and the stage's
flicker reaches the edge through the coupling's self-biased gate (a slow node) instead.

Slow nodes (AC-coupled gates with their bias resistors, the tail's bias: time constants of many periods).  Delay
runs: after the kicks, current steps (0.3 ns ramps, staggered, one a node) into every slow node in one transient;
at each reference edge the edge's shift against the baseline and each slow node's DC shift (the mean over the
period about the node's own crossing of that edge) give one row of a least-squares fit
    dt_n = sum_j s_j dV_j(n),
s_j in s/V: a node's sensitivity with the others held, so that a device that reaches several slow nodes adds in
amplitude.  The devices' noise: .noise of v(st) = sum_j s_j v(j) (a B-source) with the circuit free at its DC
point, where the gates' RCs and the stages' self-bias loops shape it: S_t(f) directly, by device, each node's
voltage taken through a noiseless second-order low-pass at its coupling's corner (42 MHz at the pair's gates,
130 MHz elsewhere): above it a gate follows its driver through the coupling, which the kicks count.  The DC point
has the stages at their own thresholds, where their loops gain more than the cycle's average does at full swing:
the loop-suppressed part (the self-bias resistors' noise at their gates) is then low by that ratio.

Phase: a timing spectrum S_t(f) of edges at f_e is S_phi(f) = (2 pi f_e)^2 S_t(f) rad^2/Hz (one-sided); a white
error sigma on each edge is flat S_t = 2 sigma^2 / f_e to f_e/2, S_phi = benches/noise.py white_edge_psd(sigma,
f_e).  The test tests/test_noise_clock.py checks both by hand.

The converter clock (output-kind, additive at ckout, edge rate the output frequency): clkbuf driven from a
noiseless differential sine stand-in of the tank (f_hz, cm_v, the swing a side) through 150 ohm a side, ckout into
200 fF and its 20 fF of wire, the bias cell's ib_buf current as an ideal sink in the transients (the cell itself
in the noise runs), ckout's rising crossing of vdd/2 the reference edge.  Fast nodes op, o1-o4 (the CML pair and
the gain stages), oa (stage A) and t1, t2, t3, ckout (the taper); slow nodes gp, gn (the pair's gates, 40 kOhm),
the gain stages' gates g1n-g4n, g1p-g4p (15 kOhm to their outputs and to vbp), xa (stage A's input) and nb (the
tail's mirror gate; the ib pin, the bias cell, vbp and vb reach the edge through these).  Sources:
  clk_pair_gain  op, o1-o4 white, op's flicker (the pair, its tail and loads)
  clk_cmos       oa, t1-t3, ckout white, t1-t3 and ckout's flicker (stage A's edge and the taper)
  clk_gates      the slow nodes' .noise from the buffer's own devices
  clk_bias       the slow nodes' .noise from the bias cell
The same at the corner's smallest and largest swing go to info (not to the sum); there the kicks cover op and
o1-o4 and the steps the gates up to g3, the rest taken from the lock swing while stage A's edge and xa's swing stay
within 15 % of the lock swing's (else every node is run again).

The edges at the PFD (input-kind, timing error at the PFD input at f_ref): the reference receiver and fb's matched
stage (refrx, four stages each) and the PFD's input buffers behind them (benches/noise_rx.sp), driven by ideal
edges every 1 ns (each edge settles within 0.3 ns): the reference from a bench clock through 2 kOhm with 100 ps
10-90 % edges, fb as a ramp of div4's output edge at the matched stage's pin (FB_EDGE_2080, benches/div4.sp's
figures).  The kicks and the baseline share one transient as copies of the stages (copy 0 unkicked, copy k kicking
its k-th node on both sides), so that they share every time step; copy 0's state at the kicks' times is held for
.noise in benches/noise_rx_op.sp.  Every node is DC-coupled to the flop's clock, so each node's flicker is counted
by its kicks.  Sources: ref_path (the reference receiver and the ref-side buffers) and fb_rx (fb's matched stage
and the fb-side buffers), white and flicker, their stages added in power.
Not modelled here: the divider's own edges (div_cml's slave latch, cml2cmos, the two TSPC stages and div4's clock
buffers, flop 2's slave, NOR, d1 and output stage; fb's rising edge follows c500's rising edge through flop 2,
whose slave passes b2, set a clock period earlier, so all of them ripple their clock's jitter on to fb): fb_rx is
fb's path from its matched stage on, not from the tank.  The divider's slow nodes (the latch clocks' 10 kOhm gates)
would give about 7e-36 s^2/Hz (4kTR over the clock's slope at the gates, 0.22 V peak at 4 GHz), -177 dBc/Hz at
the output through N H.

Every run prints its CPU to ngspice.cpu in its folder; clock_sources() returns them in info['cpu'].
"""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from pllbench import measure, spice  # noqa: E402
from pllbench.spice import BenchError  # noqa: E402
from model import noise as nz  # noqa: E402
import vco_settle  # noqa: E402  (the tank's common mode and swing by corner, for the standalone run)
from noise import F_SRC, Spectrum, dbc_at, group_of, loglog, read_raw, white_edge_psd  # noqa: E402,F401

F_REF = 125e6
F_WHITE = 1e9              # the white density of a bias point: its total less its flicker, at 1 GHz
KA = 20e-6                 # kick peak current: 5 ps rise, 0.1 ps top, 5 ps fall
QK = KA * 5.1e-12          # 0.102 fC a kick
T_CENTROID = 5.05e-12      # the kick's centroid after its start
SHARP = 0.85               # a node swinging more than this share of vdd is kicked about its crossing only
WIN_SHARP = (-60e-12, 45e-12)   # the window about a sharp node's crossing
N_SHARP, N_FULL = 7, 10    # kicks a node: sharp window, whole cycle
RES_FLOOR = 0.2e-15        # the kicks' timing resolution: two runs' edges away from the kicks (5 ps ceiling)
T_WARM = 3e-9              # the couplings settle before the first kick
J_RAMP, J_FLAT, J_STAGGER = 0.2e-9, 0.4e-9, 0.8e-9
CLK_CELLS = ["clkbuf"]
CLK_OP_CELLS = ["bias", "clkbuf"]
BIAS_CELLS = ["bias", "clkbuf", "div_cml", "cml2cmos"]


# ---------------------------------------------------------------------------------------------------------------
# arithmetic of the method (tests/test_noise_clock.py checks it by hand)

def check_density(s, what):
    """A noise density (array or number) that is present, finite and not negative, as a float array."""
    if s is None:
        raise BenchError(f"{what}: missing noise density")
    a = np.asarray(s, dtype=float)
    if a.size == 0:
        raise BenchError(f"{what}: missing noise density")
    if not np.all(np.isfinite(a)):
        raise BenchError(f"{what}: noise density not finite")
    if np.any(a < 0):
        raise BenchError(f"{what}: negative noise density")
    return a


def white_sigma(h, s_w, dtau):
    """rms timing error (s) a white current gives each edge: sqrt(1/2 sum h^2 S_w dtau), h (s/C) and S_w (A^2/Hz,
    single-sided) at the kicks' phases, dtau (s) the kicks' phase step."""
    h = np.asarray(h, dtype=float)
    s_w = check_density(s_w, "white current density")
    if h.shape != s_w.shape or h.size == 0 or not np.all(np.isfinite(h)):
        raise BenchError("white jitter: one finite sensitivity a density")
    if not dtau > 0:
        raise BenchError("white jitter: the phase step must be positive")
    return math.sqrt(0.5 * float(np.sum(h ** 2 * s_w)) * dtau)


def flicker_timing(h, s_f, dtau):
    """Timing spectrum (s^2/Hz, one-sided) of a flicker current whose density at the kicks' phases is s_f (A^2/Hz,
    shape (points, frequencies)): (sum_k h_k sqrt(s_f[k]) dtau)^2."""
    h = np.asarray(h, dtype=float)
    s_f = check_density(s_f, "flicker current density")
    if s_f.ndim != 2 or s_f.shape[0] != h.size:
        raise BenchError("flicker timing: one density row a sensitivity")
    return (np.sum(h[:, None] * np.sqrt(s_f), axis=0) * dtau) ** 2


def timing_to_phase(s_t, f_edge):
    """Phase PSD (rad^2/Hz, one-sided) of a timing spectrum s_t (s^2/Hz, one-sided) of edges at f_edge."""
    s_t = check_density(s_t, "timing spectrum")
    if not f_edge > 0:
        raise BenchError("the edge rate must be positive")
    return (2 * math.pi * f_edge) ** 2 * s_t


def edge_shifts(base, pert, period):
    """Edge-by-edge shifts (s) of a perturbed run against its baseline (rising edges, the same count)."""
    base = np.asarray(base, dtype=float)
    pert = np.asarray(pert, dtype=float)
    if base.size < 2 or base.size != pert.size:
        raise measure.MeasureError(f"the perturbed run has {pert.size} reference edges, the baseline {base.size}")
    d = pert - base
    if np.any(np.abs(d) > period / 4):
        raise measure.MeasureError("an edge of the perturbed run moved by more than a quarter period: not a "
                                   "small perturbation")
    return d


def kick_sensitivity(base, pert, kicks, q, period, resolution=RES_FLOOR):
    """h (s/C) of each kick from the reference edges of the baseline and the kicked run.

    kicks: list of (time, edge time) pairs, the edge that the kick's shift is read at (the baseline's edge nearest
    it).  The kicks must all land inside one period of their node's cycle and each on its own edge; a run whose
    kicks give no shift above the resolution is an error."""
    d = edge_shifts(base, pert, period)
    base = np.asarray(base, dtype=float)
    times = np.array([k[0] for k in kicks], dtype=float)
    if times.size == 0:
        raise measure.MeasureError("no kicks")
    idx = []
    for tk, te in kicks:
        i = int(np.argmin(np.abs(base - te)))
        if abs(base[i] - te) > period / 4:
            raise measure.MeasureError(f"no reference edge near {te:.4e} s for the kick at {tk:.4e} s")
        idx.append(i)
    if len(set(idx)) != len(idx):
        raise measure.MeasureError("two kicks read at one edge")
    h = d[idx] / q
    if np.max(np.abs(d[idx])) < 10 * resolution:
        raise measure.MeasureError(f"the kicks moved no edge above the resolution ({resolution * 1e15:.2f} fs): "
                                   f"largest shift {np.max(np.abs(d[idx])) * 1e15:.3f} fs")
    return h


def kick_phases(offsets, period):
    """The kicks' phases about their node's crossing (s), checked to land inside one period, in order."""
    off = np.asarray(offsets, dtype=float)
    if off.size < 2:
        raise measure.MeasureError("fewer than two kicks on a node")
    if np.any(np.diff(off) <= 0) or off[-1] - off[0] >= period:
        raise measure.MeasureError(f"the kicks span {(off[-1] - off[0]) * 1e12:.1f} ps, not inside one period "
                                   f"({period * 1e12:.1f} ps) in order")
    return off


def slow_fit(dt, dv, names, resolution):
    """Least-squares sensitivities s_j (s/V) and their standard errors from dt (edges) and dv (edges x nodes).

    A run whose edges show no shift above the resolution, or a node whose DC shift stays below 0.5 mV (the step
    never reached it), is an error."""
    dt = np.asarray(dt, dtype=float)
    dv = np.asarray(dv, dtype=float)
    if dv.ndim != 2 or dv.shape != (dt.size, len(names)) or dt.size <= len(names):
        raise measure.MeasureError(f"slow fit: {dt.size} edges for {len(names)} nodes")
    if not (np.all(np.isfinite(dt)) and np.all(np.isfinite(dv))):
        raise measure.MeasureError("slow fit: non-finite shifts")
    if np.max(np.abs(dt)) < 10 * resolution:
        raise measure.MeasureError(f"the current steps moved no edge above the resolution "
                                   f"({resolution * 1e15:.2f} fs): largest shift {np.max(np.abs(dt)) * 1e15:.3f} fs")
    small = [n for n, col in zip(names, dv.T) if np.max(np.abs(col)) < 0.5e-3]
    if small:
        raise measure.MeasureError(f"the current steps did not move {', '.join(small)} by 0.5 mV")
    s, *_ = np.linalg.lstsq(dv, dt, rcond=None)
    resid = dt - dv @ s
    dof = dt.size - len(names)
    sig2 = max(float(resid @ resid) / dof, resolution ** 2)
    cov = np.linalg.pinv(dv.T @ dv) * sig2
    return s, np.sqrt(np.diag(cov)), math.sqrt(float(resid @ resid) / dt.size)


def raw_text(vectors):
    """An ASCII raw file of one real plot: {name: values} (one length), as ngspice's `load` reads it."""
    names = list(vectors)
    n = len(vectors[names[0]])
    if any(len(vectors[k]) != n for k in names) or n == 0:
        raise BenchError("held points: vectors of unequal or zero length")
    lines = ["Title: held bias points", "Date: -", "Plotname: held", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {n}", "Variables:", "\t0\tindex\tnotype"]
    lines += [f"\t{i + 1}\t{k}\tvoltage" for i, k in enumerate(names)]
    lines.append("Values:")
    for p in range(n):
        lines.append(f" {p}\t{p}")
        lines += [f"\t{float(vectors[k][p]):.9e}" for k in names]
    return "\n".join(lines) + "\n"


def window_mean(t, v, a, b):
    """Mean of v(t) over [a, b] (trapezoid on the samples, ends interpolated)."""
    ts = np.concatenate([[a], t[(t > a) & (t < b)], [b]])
    vs = np.interp(ts, t, v)
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2 / (b - a))


def crossing_level(t, v, t_end, period):
    """Mid-level of a node's swing over the last two periods before t_end."""
    sel = (t > t_end - 2 * period) & (t <= t_end)
    if sel.sum() < 4:
        raise measure.MeasureError("too few samples for a node's swing")
    return 0.5 * (float(v[sel].max()) + float(v[sel].min())), float(v[sel].max() - v[sel].min())


def walk_chain(t, waves, steps, edge_time, period, col):
    """Each node's crossing that leads to the reference edge at edge_time: {node: (time, swing)}."""
    out, prev = {}, edge_time
    for node, edge in steps:
        v = waves[col(node)]
        lvl, swing = crossing_level(t, v, edge_time, period)
        x = measure.crossings(t, v, lvl, edge)
        x = x[x <= prev + 5e-12]
        if x.size == 0:
            raise measure.MeasureError(f"no {edge} crossing of {node} before {prev:.4e} s")
        out[node] = (float(x[-1]), swing)
        prev = float(x[-1])
    return out


def cpu_of(folder):
    p = Path(folder) / spice.CPU_FILE
    if not p.is_file():
        raise BenchError(f"no CPU record in {folder}")
    vals = spice.parse_figures(p.read_text())
    return vals["user_s"] + vals["system_s"]


def run(deck, folder, params, cells, corner, needs, extra=None):
    """One ngspice run in its own folder (cleared of its outputs first); returns (figures, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for p in folder.iterdir():
        if p.is_file() and (p.name.startswith("nz") or p.suffix in (".dat", ".raw") or p.name == spice.CPU_FILE):
            p.unlink()
    figs = spice.run_deck(spice.ROOT / "benches" / deck, folder, params=params, cells=cells, corner=corner,
                          needs=needs, extra_files=extra)
    return figs, cpu_of(folder)


# ---------------------------------------------------------------------------------------------------------------
# the converter clock: clkbuf from the tank stand-in

CLK_FAST = ["op", "o1", "o2", "o3", "o4", "oa", "t1", "t2", "t3", "ckout"]
CLK_SLOW = ["gp", "gn", "g1n", "g1p", "g2n", "g2p", "g3n", "g3p", "g4n", "g4p", "xa", "nb"]
# the steps' peak currents (A): a few mV at each node in 0.6 ns (the self-biased gates g*n and xa held by their
# stages' loops, the pair's gates charging through 94 fF, nb held by its diode), edges moving by 0.1-1 ps
CLK_STEP = {"gp": 1e-6, "gn": 1e-6, "g1n": 2e-6, "g1p": 1e-6, "g2n": 2e-6, "g2p": 1e-6, "g3n": 2e-6, "g3p": 1e-6,
            "g4n": 2e-6, "g4p": 1e-6, "xa": 2e-6, "nb": 2e-6}
CLK_CHAIN = [("ckout", "rise"), ("t3", "fall"), ("t2", "rise"), ("t1", "fall"), ("oa", "rise"), ("xa", "fall"),
             ("o4", "fall"), ("g4n", "rise"), ("o3", "rise"), ("g3n", "fall"), ("o2", "fall"), ("g2n", "rise"),
             ("o1", "rise"), ("g1n", "fall"), ("op", "fall"), ("gp", "rise")]
# the crossing a slow node's DC shift is read about
CLK_SLOW_AT = {"gp": "gp", "gn": "gp", "g1n": "g1n", "g1p": "g1n", "g2n": "g2n", "g2p": "g2n", "g3n": "g3n",
               "g3p": "g3n", "g4n": "g4n", "g4p": "g4n", "xa": "xa", "nb": "op"}
CLK_HELD = ["gp", "gn", "op", "on", "g1n", "g1p", "o1", "h1n", "h1p", "o1d", "g2n", "g2p", "o2", "g3n", "g3p", "o3",
            "g4n", "g4p", "o4", "xa", "oa", "t1", "t2", "t3", "ckout"]
# fast nodes DC-coupled to ckout, whose devices' flicker is counted by the kicks
CLK_FLICKER = ("op", "t1", "t2", "t3", "ckout")
CLK_GROUP = {"op": "clk_pair_gain", "o1": "clk_pair_gain", "o2": "clk_pair_gain", "o3": "clk_pair_gain",
             "o4": "clk_pair_gain", "oa": "clk_cmos", "t1": "clk_cmos", "t2": "clk_cmos", "t3": "clk_cmos",
             "ckout": "clk_cmos"}
# the buffer's devices whose noise the fast nodes count: the stages, their loads and the tail (the bias lines,
# couplings and self-bias resistors are the slow nodes')
CLK_FAST_DEV = {"xnp", "xnn", "xnt", "xrlp", "xrln", "xg1n", "xg1p", "xg1d", "xh1n", "xh1p", "xh1d", "xg2n", "xg2p",
                "xg2d", "xg3n", "xg3p", "xg3d", "xg4n", "xg4p", "xg4d", "xsap", "xsan", "xi1p", "xi1n", "xi2p",
                "xi2n", "xi3p", "xi3n", "xi4p", "xi4n"}
CLK_GROUPS_SLOW = {"xbuf": "clk_gates", "xbias": "clk_bias"}


def clk_col(n):
    return "v(ckout)" if n == "ckout" else f"v({n})" if n in ("ip", "in") else f"v(xbuf.{n})"


def instance(dev, top):
    """The instance inside top of a device's noise name ('n.xbuf.xg1n.nsg13_lv_nmos' -> 'xg1n'), or None."""
    parts = dev.split(".")
    if len(parts) >= 3 and len(parts[0]) == 1 and parts[1] == top:
        return parts[2]
    return None


def plan_kicks(walk, edge_time, nodes, vdd, period, t_start):
    """Kick trains one node after another from t_start: {node: dict(td, kp, n, offsets, centroids, edges, step)},
    and the time after the last train."""
    plan, t = {}, t_start
    for node in nodes:
        c, swing = walk[node]
        if swing > SHARP * vdd:
            a, b, n = WIN_SHARP[0], WIN_SHARP[1], N_SHARP
            step = (b - a) / (n - 1)
        else:
            a, n = -period / 2, N_FULL
            step = period / n
        m = math.ceil((t - (c + a - T_CENTROID)) / period)
        td = c + a - T_CENTROID + m * period
        offsets = a + step * np.arange(n)
        kick_phases(offsets, period)
        centroids = td + T_CENTROID + np.arange(n) * (period + step)
        edges = edge_time + (m + np.arange(n)) * period
        plan[node] = {"td": td, "kp": period + step, "n": n, "offsets": offsets, "centroids": centroids,
                      "edges": edges, "step": step}
        t = td + n * (period + step) + period
    return plan, t



def clkbuf_params(tank, amp, ibuf, plan=None, steps=None, tstop=4e-9, on=False):
    p = {"fin": f"{tank['f_hz']:.6e}", "vcm": f"{tank['cm_v']:.5f}", "amp": f"{amp:.5f}", "ibuf": f"{ibuf:.5e}",
         "tstop": f"{tstop:.6e}", "ka": f"{KA if on else 0:.3e}"}
    plan, steps = plan or {}, steps or {}
    for node in CLK_FAST:
        k = plan.get(node, {"td": tstop + 1e-9, "kp": 1e-9, "n": 1})
        p.update({f"kd_{node}": f"{k['td']:.6e}", f"kp_{node}": f"{k['kp']:.6e}", f"kn_{node}": k["n"]})
    for node in CLK_SLOW:
        p.update({f"ja_{node}": f"{CLK_STEP[node] if on and node in steps else 0:.3e}",
                  f"jd_{node}": f"{steps.get(node, tstop + 1e-9):.6e}", f"jw_{node}": f"{J_FLAT:.3e}",
                  f"jp_{node}": "1e-6", f"jn_{node}": 1})
    return p


def clk_edges(w, vdd):
    return measure.crossings(w["time"], w["v(ckout)"], vdd / 2, "rise")


def read_clk(folder):
    w = measure.read_wrdata(Path(folder) / "clk.dat")
    need = ["time"] + [clk_col(n) for n in CLK_HELD + CLK_SLOW + ["ip", "in"]]
    missing = [c for c in need if c not in w]
    if missing:
        raise BenchError(f"{folder}/clk.dat has no column {', '.join(missing)}")
    return w


def rise_time(t, v, vdd, t_after):
    """20-80 % time (s) of v's first rising edge after t_after."""
    a = measure.crossings(t, v, 0.2 * vdd, "rise")
    b = measure.crossings(t, v, 0.8 * vdd, "rise")
    a = a[a > t_after]
    if a.size == 0:
        raise measure.MeasureError(f"no rising edge after {t_after:.3e} s")
    b = b[b > a[0]]
    if b.size == 0:
        raise measure.MeasureError(f"no 80 % crossing after {a[0]:.3e} s")
    return float(b[0] - a[0])


def fast_noise(dn, plan, nodes, hs, first):
    """White sigma (s) a node and flicker timing spectra (s^2/Hz) of the nodes in CLK_FLICKER from the held points'
    spectra nzh<k> (k from first, in the order of nodes and their kicks)."""
    white, flick, k0 = {}, {}, first
    for node in nodes:
        k = plan[node]
        sw, sf = [], []
        for j in range(k["n"]):
            sp = Spectrum(dn / f"nzh{k0 + j}")
            devs = [d for d in sp.device if instance(d, "xbuf") in CLK_FAST_DEV]
            if not devs:
                raise BenchError(f"{dn}/nzh{k0 + j}: no device of the buffer's stages in {node}'s noise")
            tot = sum(sp.at(d, F_WHITE) for d in devs)
            fl_hi = sum(sp.at(d, F_WHITE, "flicker") for d in devs if d in sp.flicker)
            sw.append(float(tot - fl_hi))
            sf.append({d: sp.at(d, F_SRC, "flicker") for d in devs if d in sp.flicker})
        k0 += k["n"]
        white[node] = white_sigma(hs[node], check_density(sw, f"{node}: white current"), k["step"])
        if node in CLK_FLICKER:
            st = np.zeros_like(F_SRC)
            for d in sorted(set().union(*[set(x) for x in sf])):
                rows = np.array([x.get(d, np.zeros_like(F_SRC)) for x in sf])
                st = st + flicker_timing(hs[node], rows, k["step"])
            flick[node] = st
    return white, flick


def clkbuf_swing(corner, folder, tank, amp, ibuf, cpu, lock=None):
    """Kicks, steps and held points at one swing (a side, V).  With lock (the lock swing's result), the taper's
    and stage A's figures and the sensitivities of xa, g4n, g4p and nb are taken from it where stage A's edge and
    xa's swing are within 15 % of the lock swing's; else every node is run."""
    folder = Path(folder)
    vdd = spice.corner_vdd(corner)
    period = 1.0 / tank["f_hz"]
    t_pre = T_WARM + 1e-9
    _, c = run("noise_clk_tran.sp", folder / "pre", clkbuf_params(tank, amp, ibuf, tstop=t_pre), CLK_CELLS, corner,
               ["clk_done"])
    cpu[f"{folder.name}/pre"] = c
    w0 = read_clk(folder / "pre")
    e0 = clk_edges(w0, vdd)
    e0 = e0[e0 < t_pre - 0.05e-9]
    if e0.size < 4:
        raise measure.MeasureError(f"{folder}/pre: ckout rises fewer than 4 times")
    ref = float(e0[-1])
    walk = walk_chain(w0["time"], w0, CLK_CHAIN, ref, period, clk_col)
    oa_rise = rise_time(w0["time"], w0[clk_col("oa")], vdd, ref - 2 * period)
    fast, slow, known = list(CLK_FAST), list(CLK_SLOW), {}
    reuse = False
    if lock is not None:
        close = (abs(oa_rise / lock["oa_rise"] - 1) < 0.15
                 and abs(walk["xa"][1] / lock["walk"]["xa"][1] - 1) < 0.15)
        if close:
            reuse = True
            fast = ["op", "o1", "o2", "o3", "o4"]
            slow = [n for n in CLK_SLOW if n not in ("xa", "g4n", "g4p", "nb")]
            known = {n: lock["sens"][n] for n in CLK_SLOW if n not in slow}
    plan, t_end_kicks = plan_kicks(walk, ref, fast, vdd, period, T_WARM)
    tj0 = t_end_kicks + 0.5e-9
    steps = {n: tj0 + i * J_STAGGER for i, n in enumerate(slow)}
    tstop = tj0 + (len(slow) - 1) * J_STAGGER + 2 * J_RAMP + J_FLAT + 1.0e-9
    jobs = {"base": clkbuf_params(tank, amp, ibuf, plan, steps, tstop, on=False),
            "kick": clkbuf_params(tank, amp, ibuf, plan, steps, tstop, on=True)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {k: pool.submit(run, "noise_clk_tran.sp", folder / k, p, CLK_CELLS, corner, ["clk_done"])
                for k, p in jobs.items()}
        for k, f in futs.items():
            cpu[f"{folder.name}/{k}"] = f.result()[1]
    wb, wk = read_clk(folder / "base"), read_clk(folder / "kick")
    eb, ek = clk_edges(wb, vdd), clk_edges(wk, vdd)
    hs = {node: kick_sensitivity(eb, ek, list(zip(plan[node]["centroids"], plan[node]["edges"])), QK, period)
          for node in fast}
    # slow nodes: the steps' fit over the edges after the first step
    sel = (eb > tj0) & (eb < tstop - 0.1e-9)
    dt = edge_shifts(eb, ek, period)[sel]
    tb = wb["time"]
    dv = {}
    for n in CLK_SLOW:
        lat = ref - walk[CLK_SLOW_AT[n]][0]
        diff = np.interp(tb, wk["time"], wk[clk_col(n)]) - wb[clk_col(n)]
        dv[n] = np.array([window_mean(tb, diff, e - lat - period / 2, e - lat + period / 2) for e in eb[sel]])
    dt_own = dt - sum(known[n] * dv[n] for n in known) if known else dt
    s, se, resid = slow_fit(dt_own, np.array([dv[n] for n in slow]).T, slow, RES_FLOOR)
    sens = dict(known, **dict(zip(slow, s)))
    # held points at the kicks
    held = {("ck" if n == "ckout" else n): [] for n in CLK_HELD}
    held.update({"ip": [], "in": [], "sel": []})
    for node in fast:
        for tk in plan[node]["centroids"]:
            for n in CLK_HELD:
                held["ck" if n == "ckout" else n].append(float(np.interp(tk, tb, wb[clk_col(n)])))
            held["ip"].append(float(np.interp(tk, tb, wb["v(ip)"])))
            held["in"].append(float(np.interp(tk, tb, wb["v(in)"])))
            held["sel"].append(float(CLK_FAST.index(node)))
    dn = folder / "op"
    figs, c = run("noise_clk_op.sp", dn, {"vcm": f"{tank['cm_v']:.5f}", "ibuf": f"{ibuf:.5e}"}, CLK_CELLS, corner,
                  ["points"], {"held.raw": raw_text(held)})
    cpu[f"{folder.name}/op"] = c
    npts = sum(plan[n]["n"] for n in fast)
    if int(figs["points"]) != npts:
        raise BenchError(f"{dn}: {int(figs['points'])} bias points run, {npts} planned")
    white, flick = fast_noise(dn, plan, fast, hs, 0)
    if reuse:
        white = dict(lock["white"], **white)
        flick = dict(lock["flick"], **flick)
    return {"amp": amp, "walk": walk, "oa_rise": oa_rise, "sens": sens, "sens_se": dict(zip(slow, se)),
            "fit_resid_fs": resid * 1e15, "fit_rms_fs": float(np.sqrt(np.mean(dt_own ** 2))) * 1e15,
            "white": white, "flick": flick, "reused": reuse,
            "h_peak": {n: float(np.max(np.abs(hs[n]))) for n in fast},
            "windows": {n: ("sharp" if plan[n]["n"] == N_SHARP else "cycle") for n in fast},
            "latency_ps": {n: (ref - walk[n][0]) * 1e12 for n in CLK_FAST}}


def clkbuf_assemble(res, slow_sp, fe):
    """The converter clock's sources at one swing from its kicks (res) and its slow nodes' spectrum."""
    out = []
    for name in ("clk_pair_gain", "clk_cmos"):
        nodes = [n for n in CLK_FAST if CLK_GROUP[n] == name]
        sig = math.sqrt(sum(res["white"][n] ** 2 for n in nodes))
        psd = np.full_like(F_SRC, white_edge_psd(sig, fe))
        for n in nodes:
            if n in res["flick"]:
                psd = psd + timing_to_phase(res["flick"][n], fe)
        out.append(nz.Source(name, "output", F_SRC, psd))
    slow = {}
    for d, dens in slow_sp.device.items():
        g = group_of(d, CLK_GROUPS_SLOW)
        if g == "bench":
            raise BenchError(f"bench device {d} in the slow nodes' noise")
        slow[g] = slow.get(g, 0.0) + loglog(slow_sp.f, dens, F_SRC)
    for name in ("clk_gates", "clk_bias"):
        if name not in slow:
            raise BenchError(f"no device of group {name} in the slow nodes' noise")
        out.append(nz.Source(name, "output", F_SRC, timing_to_phase(check_density(slow[name], name), fe)))
    for s_ in out:
        if not nz.integrate_phase(s_.f_hz, s_.s_rad2_hz, F_SRC[0], F_SRC[-1]) > 0:
            raise BenchError(f"source {s_.name} is zero")
    return out


def clock_buffer(corner, folder, tank, ibuf, cpu):
    """The converter clock's sources at the lock swing, and at the smallest and largest swing: (three lists of
    Sources, figures at the three swings)."""
    folder = Path(folder)
    lock = clkbuf_swing(corner, folder / "clk_lock", tank, tank["amp_se_v"], ibuf, cpu)
    res = {"lock": lock}
    for key, amp in (("min", tank["amp_se_min_v"]), ("max", tank["amp_se_max_v"])):
        res[key] = clkbuf_swing(corner, folder / f"clk_{key}", tank, amp, ibuf, cpu, lock=lock)
    p = {"vcm": f"{tank['cm_v']:.5f}"}
    for i, key in enumerate(("lock", "min", "max")):
        p.update({f"s{i + 1}_{n}": f"{res[key]['sens'][n]:.6e}" for n in CLK_SLOW})
    ds = folder / "clk_slow"
    _, c = run("noise_clk_slow.sp", ds, p, CLK_OP_CELLS, corner, ["slow_done"])
    cpu["clk_slow"] = c
    srcs = {key: clkbuf_assemble(res[key], Spectrum(ds / f"nzslow{i + 1}"), tank["f_hz"])
            for i, key in enumerate(("lock", "min", "max"))}
    return srcs, res


# ---------------------------------------------------------------------------------------------------------------
# the edges at the PFD: receivers and the PFD's input buffers (benches/noise_rx.sp)

RX_CELLS = ["refrx", "pfd"]
F_DRIVE = 1e9              # the receivers' ideal edges come every 1 ns (each settles within 0.3 ns)
N_EDGE = 6                 # kicks a node in the edge benches
# kicked node: (its column in copy k, the reference column of copy k, copy 0's reference column, its crossing's
# edge, the held name); the chain of each side walked back from the PFD's flop clock
RX_NODES = {
    "rm1": ("v(xrr0.m1)", "v(refr1)", "v(refr0)", "fall"), "rm2": ("v(xrr0.m2)", "v(refr2)", "v(refr0)", "rise"),
    "rm3": ("v(xrr0.m3)", "v(refr3)", "v(refr0)", "fall"), "rout": ("v(refr0)", "v(refr4)", "v(refr0)", "rise"),
    "fm1": ("v(xrf0.m1)", "v(fbr1)", "v(fbr0)", "fall"), "fm2": ("v(xrf0.m2)", "v(fbr2)", "v(fbr0)", "rise"),
    "fm3": ("v(xrf0.m3)", "v(fbr3)", "v(fbr0)", "fall"), "fout": ("v(fbr0)", "v(fbr4)", "v(fbr0)", "rise"),
    "r1": ("v(xp10.r1)", "v(xp11.cku)", "v(xp10.cku)", "fall"),
    "f1": ("v(xp10.f1)", "v(xp11.ckd)", "v(xp10.ckd)", "fall"),
    "cku": ("v(xp10.cku)", "v(xp12.cku)", "v(xp10.cku)", "rise"),
    "ckd": ("v(xp10.ckd)", "v(xp12.ckd)", "v(xp10.ckd)", "rise")}
RX_SEL = ["rm1", "rm2", "rm3", "rout", "fm1", "fm2", "fm3", "fout", "r1", "f1", "cku", "ckd"]
RX_HELD = {"rm1": "v(xrr0.m1)", "rm2": "v(xrr0.m2)", "rm3": "v(xrr0.m3)", "rout": "v(refr0)",
           "fm1": "v(xrf0.m1)", "fm2": "v(xrf0.m2)", "fm3": "v(xrf0.m3)", "fout": "v(fbr0)",
           "pref": "v(refr10)", "r1": "v(xp10.r1)", "cku": "v(xp10.cku)", "pfb": "v(fbr10)", "f1": "v(xp10.f1)",
           "ckd": "v(xp10.ckd)", "ref": "v(ref0)", "fb": "v(fbs)"}
RX_PATH = {"ref_path": ["rm1", "rm2", "rm3", "rout", "r1", "cku"],
           "fb_rx": ["fm1", "fm2", "fm3", "fout", "f1", "ckd"]}


def edge_window(t, v, c, vdd):
    """Kick window (s, about the crossing c) of a node's edge: from 1.5 transitions before to one after (10-90 %
    time of the edge through c), 20 ps wider each side."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    sel = (t > c - 0.5e-9) & (t < c + 0.5e-9)
    ts, vs = t[sel], v[sel]
    a = measure.crossings(ts, vs, lo, "both")
    b = measure.crossings(ts, vs, hi, "both")
    a, b = a[np.argmin(np.abs(a - c))], b[np.argmin(np.abs(b - c))]
    tr = abs(b - a)
    return -1.5 * tr - 20e-12, tr + 20e-12


def plan_copies(walk, nodes, edge_time, period, t_start, windows, n):
    """Kicks of every node from t_start at once (each node in its own copy): {node: plan}, the end time."""
    plan, t_end = {}, t_start
    for node in nodes:
        c = walk[node]
        a, b = windows[node]
        step = (b - a) / (n - 1)
        m = math.ceil((t_start - (c + a - T_CENTROID)) / period)
        td = c + a - T_CENTROID + m * period
        offsets = a + step * np.arange(n)
        kick_phases(offsets, period)
        plan[node] = {"td": td, "kp": period + step, "n": n, "offsets": offsets,
                      "centroids": td + T_CENTROID + np.arange(n) * (period + step),
                      "edges": edge_time[node] + (m + np.arange(n)) * period, "step": step}
        t_end = max(t_end, td + n * (period + step) + period)
    return plan, t_end


def copies_noise(folder, nodes, plan, sel_order, devices_ok, hs):
    """White sigma and flicker timing spectrum of each node from the held points nzh<k> (in the order of nodes)."""
    white, flick, k0 = {}, {}, 0
    for node in nodes:
        k = plan[node]
        sw, sf = [], []
        for j in range(k["n"]):
            sp = Spectrum(Path(folder) / f"nzh{k0 + j}")
            devs = [d for d in sp.device if devices_ok(d)]
            if not devs:
                raise BenchError(f"{folder}/nzh{k0 + j}: no device in {node}'s noise")
            tot = sum(sp.at(d, F_WHITE) for d in devs)
            fl_hi = sum(sp.at(d, F_WHITE, "flicker") for d in devs if d in sp.flicker)
            sw.append(float(tot - fl_hi))
            sf.append({d: sp.at(d, F_SRC, "flicker") for d in devs if d in sp.flicker})
        k0 += k["n"]
        white[node] = white_sigma(hs[node], check_density(sw, f"{node}: white current"), k["step"])
        st = np.zeros_like(F_SRC)
        for d in sorted(set().union(*[set(x) for x in sf])):
            rows = np.array([x.get(d, np.zeros_like(F_SRC)) for x in sf])
            st = st + flicker_timing(hs[node], rows, k["step"])
        flick[node] = st
    return white, flick


def receivers(corner, folder, trf, cpu):
    """The receivers' and the PFD buffers' white sigma (s) and flicker timing spectra by node."""
    folder = Path(folder)
    vdd = spice.corner_vdd(corner)
    period = 1.0 / F_DRIVE
    base = {"fdrv": f"{F_DRIVE:.4e}", "trf": f"{trf:.4e}", "ka": 0}
    off = {f"{x}_{n}": v for n in RX_SEL for x, v in (("kd", "1u"), ("kp", "1n"), ("kn", 1))}
    t_pre = 2.0e-9
    _, c = run("noise_rx.sp", folder / "pre", dict(base, tstop=f"{t_pre:.4e}", **off), RX_CELLS, corner,
               ["rx_done"])
    cpu["rx/pre"] = c
    w = measure.read_wrdata(folder / "pre" / "rx.dat")
    t = w["time"]
    walk, edge_time, windows = {}, {}, {}
    for node, (col, _, ref_col, edge) in RX_NODES.items():
        e = measure.crossings(t, w[ref_col], vdd / 2, "rise")
        e = e[e < t_pre - 0.1e-9]
        if e.size == 0:
            raise measure.MeasureError(f"{folder}/pre: {ref_col} never rises")
        x = measure.crossings(t, w[col], vdd / 2, edge)
        x = x[x <= e[-1] + 1e-12]
        if x.size == 0:
            raise measure.MeasureError(f"{folder}/pre: no {edge} crossing of {col}")
        walk[node], edge_time[node] = float(x[-1]), float(e[-1])
        windows[node] = edge_window(t, w[col], walk[node], vdd)
    plan, t_end = plan_copies(walk, RX_SEL, edge_time, period, 1.4e-9, windows, N_EDGE)
    p = dict(base, tstop=f"{t_end:.4e}", ka=f"{KA:.3e}")
    for n in RX_SEL:
        p.update({f"kd_{n}": f"{plan[n]['td']:.6e}", f"kp_{n}": f"{plan[n]['kp']:.6e}", f"kn_{n}": plan[n]["n"]})
    _, c = run("noise_rx.sp", folder / "tran", p, RX_CELLS, corner, ["rx_done"])
    cpu["rx/tran"] = c
    w = measure.read_wrdata(folder / "tran" / "rx.dat")
    t = w["time"]
    hs = {}
    for node, (col, kcol, ref_col, edge) in RX_NODES.items():
        eb = measure.crossings(t, w[ref_col], vdd / 2, "rise")
        ek = measure.crossings(t, w[kcol], vdd / 2, "rise")
        hs[node] = kick_sensitivity(eb, ek, list(zip(plan[node]["centroids"], plan[node]["edges"])), QK, period)
    held = {k: [] for k in RX_HELD}
    held["sel"] = []
    for node in RX_SEL:
        for tk in plan[node]["centroids"]:
            for k, col in RX_HELD.items():
                held[k].append(float(np.interp(tk, t, w[col])))
            held["sel"].append(float(RX_SEL.index(node)))
    figs, c = run("noise_rx_op.sp", folder / "op", {"fdrv": f"{F_DRIVE:.4e}", "trf": f"{trf:.4e}"}, RX_CELLS,
                  corner, ["points"], {"held.raw": raw_text(held)})
    cpu["rx/op"] = c
    if int(figs["points"]) != N_EDGE * len(RX_SEL):
        raise BenchError(f"{folder}/op: {int(figs['points'])} bias points run")
    white, flick = copies_noise(folder / "op", RX_SEL, plan, RX_SEL, lambda d: True, hs)
    return white, flick, {n: float(np.max(np.abs(hs[n]))) for n in RX_SEL}


# ---------------------------------------------------------------------------------------------------------------

# fb's edge at its matched stage's pin, 20-80 % (benches/div4.sp's figures, schematic); the ramp's 0-100 % time is
# that over 0.6
FB_EDGE_2080 = {"ff_cold": 58e-12, "tt": 79e-12, "ss_hot": 111e-12}


def check_tank(tank):
    for k in ("f_hz", "cm_v", "amp_se_v", "amp_se_min_v", "amp_se_max_v"):
        v = tank.get(k) if isinstance(tank, dict) else None
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise BenchError(f"tank: {k} is missing or not a positive number")
    if not tank["amp_se_min_v"] <= tank["amp_se_v"] <= tank["amp_se_max_v"]:
        raise BenchError("tank: the lock swing must lie between the smallest and the largest")


def edge_source(name, nodes, white, flick, f_edge):
    """An input-kind source of the nodes' white sigma (added in power) and flicker timing spectra."""
    sig = math.sqrt(sum(white[n] ** 2 for n in nodes))
    psd = np.full_like(F_SRC, white_edge_psd(sig, f_edge))
    for n in nodes:
        psd = psd + timing_to_phase(flick[n], f_edge)
    src = nz.Source(name, "input", F_SRC, psd)
    if not nz.integrate_phase(F_SRC, psd, F_SRC[0], F_SRC[-1]) > 0:
        raise BenchError(f"source {name} is zero")
    return src, sig


def clock_sources(corner, folder, tank):
    """The converter clock's own noise (output-kind) and the edges' noise at the PFD (input-kind) at a corner:
    (sources, info).  tank: {f_hz, cm_v, amp_se_v, amp_se_min_v, amp_se_max_v}.  Prints nothing; at most two
    ngspice runs at a time."""
    check_tank(tank)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    figs, c = run("noise_clk_bias.sp", folder / "bias", {"vcm": f"{tank['cm_v']:.5f}"}, BIAS_CELLS, corner,
                  ["ib_buf_a", "ib_div_a"])
    cpu["bias"] = c
    ibuf = -figs["ib_buf_a"]
    if not 10e-6 < ibuf < 200e-6:
        raise BenchError(f"the bias cell sinks {ibuf * 1e6:.1f} uA from the clock buffer")
    clk, res = clock_buffer(corner, folder, tank, ibuf, cpu)
    trf = FB_EDGE_2080.get(corner, FB_EDGE_2080["tt"]) / 0.6
    white, flick, hpk = receivers(corner, folder / "rx", trf, cpu)
    ref, s_ref = edge_source("ref_path", RX_PATH["ref_path"], white, flick, F_REF)
    fbr, s_fb = edge_source("fb_rx", RX_PATH["fb_rx"], white, flick, F_REF)
    info = {"clk_min": clk["min"], "clk_max": clk["max"], "ibuf_ua": ibuf * 1e6,
            "clk_white_fs": {k: {n: v * 1e15 for n, v in r["white"].items()} for k, r in res.items()},
            "clk_sens_s_per_v": {k: r["sens"] for k, r in res.items()},
            "clk_sens_se": {k: r["sens_se"] for k, r in res.items()},
            "clk_fit": {k: (r["fit_resid_fs"], r["fit_rms_fs"]) for k, r in res.items()},
            "clk_reused": {k: r["reused"] for k, r in res.items()},
            "edge_white_fs": {n: v * 1e15 for n, v in white.items()},
            "ref_rms_fs": s_ref * 1e15, "fb_rms_fs": s_fb * 1e15, "cpu": cpu}
    return clk["lock"] + [ref, fbr], info


def main(argv=None):
    ap = argparse.ArgumentParser(description="the converter clock's and the PFD edges' own noise at one corner")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--f", type=float, default=None, help="oscillator frequency, Hz (default 32 x 125 MHz)")
    ap.add_argument("--cm", type=float, default=None, help="tank common mode, V (default vco_settle.START)")
    ap.add_argument("--amp", type=float, default=None, help="lock swing a side, V (default vco_settle.START)")
    ap.add_argument("--amp-min", type=float, default=None, help="smallest swing a side, V (default: the least "
                    "of vco_settle.START)")
    ap.add_argument("--amp-max", type=float, default=None, help="largest swing a side, V (default: the most of "
                    "vco_settle.START)")
    a = ap.parse_args(argv)
    os.environ["CORNER"] = a.corner
    if a.corner not in vco_settle.START:
        raise BenchError(f"no tank state for corner {a.corner!r} in vco_settle.START")
    cm0, amp0 = vco_settle.START[a.corner]
    amps = [v[1] for v in vco_settle.START.values()]
    tank = {"f_hz": a.f or 32 * F_REF, "cm_v": a.cm or cm0, "amp_se_v": a.amp or amp0,
            "amp_se_min_v": a.amp_min or min(amps), "amp_se_max_v": a.amp_max or max(amps)}
    srcs, info = clock_sources(a.corner, spice.run_folder("noise_clock"), tank)
    fo = tank["f_hz"]
    print(f"clock and edge noise at {a.corner} (estimates: schematic kick and step sensitivities, .noise device "
          f"noise at held bias points and the DC point); tank {fo / 1e9:.3f} GHz, cm {tank['cm_v']:.3f} V, "
          f"{tank['amp_se_v']:.3f} V a side (smallest {tank['amp_se_min_v']:.3f}, largest "
          f"{tank['amp_se_max_v']:.3f}); ib_buf {info['ibuf_ua']:.1f} uA")
    for key in ("lock", "min", "max"):
        w = info["clk_white_fs"][key]
        print(f"  clkbuf white jitter per edge, {key} swing (fs): " +
              " ".join(f"{n} {w[n]:.1f}" for n in CLK_FAST) + (" (stage A and taper from the lock swing)"
                                                                 if info["clk_reused"][key] else ""))
    for key in ("lock", "min", "max"):
        s, se = info["clk_sens_s_per_v"][key], info["clk_sens_se"][key]
        print(f"  clkbuf slow sensitivities, {key} swing (ps/V, +-1 se): " +
              " ".join(f"{n} {s[n] * 1e12:.1f}" + (f"+-{se[n] * 1e12:.1f}" if n in se else "") for n in CLK_SLOW)
              + f"; fit residual {info['clk_fit'][key][0]:.1f} fs rms of {info['clk_fit'][key][1]:.0f}")
    print("  edges' white jitter per edge (fs): " +
          " ".join(f"{n} {v:.1f}" for n, v in info["edge_white_fs"].items()))
    print(f"  rms timing error per edge at the PFD, white: ref path {info['ref_rms_fs']:.1f} fs, fb's receiver and "
          f"buffers {info['fb_rms_fs']:.1f} fs")
    print(f"  {'source':14s} {'where':7s} {'10k-62.5M':>10s} {'10k-1G':>9s}  (rms jitter at {fo / 1e9:.1f} GHz, "
          "unshaped, fs; an input source as it stands at the PFD input, referred to the output's period)")
    for s in srcs:
        print(f"  {s.name:14s} {s.where:7s} {s.jitter_s(1e4, 62.5e6, fo) * 1e15:10.2f} "
              f"{s.jitter_s(1e4, 1e9, fo) * 1e15:9.2f}")
    for key, lst in (("lock", [s for s in srcs if s.where == "output"]), ("min", info["clk_min"]),
                     ("max", info["clk_max"])):
        tot = nz.Source("all", "output", F_SRC, sum(s.s_rad2_hz for s in lst))
        print(f"  L(100 MHz) clkbuf, {key} swing: "
              + " ".join(f"{s.name} {dbc_at(s.f_hz, s.s_rad2_hz, 1e8):.1f}" for s in lst) +
              f"; all {dbc_at(tot.f_hz, tot.s_rad2_hz, 1e8):.1f} dBc/Hz")
    print("  CPU (s): " + " ".join(f"{k} {v:.1f}" for k, v in info["cpu"].items()) +
          f"; all {sum(info['cpu'].values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, nz.NoiseError) as e:
        print(f"noise_clock bench: {e}", file=sys.stderr)
        sys.exit(1)
