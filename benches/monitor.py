"""Window detector bench (monitor): the PFD and pemon on transistors at one corner; schematic figures.

The deck is benches/monitor.sp; this script writes each direction's ref and fb sources (monitor_pwl.spice) and
the cycle count and step ceiling (params.spice) into the run's folder, runs it, and reads the flag.
The reference and feedback clocks come from PWL sources through 2 kOhm (the reference port's source impedance)
with 100 ps edges at 125 MHz.  The phase error (fb edge minus ref edge, positive when fb lags) is ramped 4 ps a
cycle from 0 to +260 ps in one run and from 0 to -260 ps in another (the two runs go side by side), after
three cycles at zero error that let the flops settle and are not judged.  Each cycle's error is measured at the
PFD's own ref and fb pins, and the flag is read half a period after that cycle's reference edge (it is set on
the lagging edge and held until the next).  Prints, in ps:
  flag_min_ps       smallest |error|, of either sign, that raised the flag
  clear_max_ps      largest |error|, of either sign, that raised no flag
  threshold_pos_ps  smallest positive error that raised the flag
  threshold_neg_ps  negative error of smallest magnitude that raised the flag
A flag that never rises (on either side), that rises at zero error, or that is never clear stops the bench
with an error: none of these gives a figure.

Loads: up, upb, dn and dnb carry the switch gates of both pumps (cells not in this bench) as kit devices of the
pumps' sizes (PMOS 15 and 14 um on up and upb, NMOS 5 and 5.5 um on dn and dnb) with sources and drains on the
pump output held at 0.6 V, plus a 50 um wire each (cw_*, 0.2 fF/um); flag carries a 100 um wire to the logic and
2 fF of its input.
Trap, at most 10 ps a step, one thread a run.  Every corner of the sources' PWL is a breakpoint, so each edge
starts on a simulator point, and the step near the edges is set by the truncation error.  Against a 2 ps ceiling
(four times the CPU), 10 ps gave the same flag in every cycle of the negative ramp at ff_cold and the same errors
at the pins within 0.03 ps; 20 ps matched at tt and ss_hot but missed the flag at -68 ps at ff_cold, whose
threshold lies closest to a ramp step.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllbench import spice  # noqa: E402
from pllbench import measure  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402

PERIOD = 8e-9          # 125 MHz reference
EDGE = 100e-12         # 0-100 % edge of the bench's sources
T_FIRST = 2e-9         # first reference edge
STEP = 4e-12           # error added each cycle
N_RAMP = 66            # 0, 4, ..., 260 ps
WARMUP = 3             # cycles at zero error, not judged
RSRC = "2k"
ZERO_TOL = 2e-12       # an error this small counts as zero: a flag there is a failure
TMAX = "10p"          # step ceiling; each PWL corner is a breakpoint (see the docstring)
DECK = ROOT / "benches" / "monitor.sp"


def ramp(sign):
    """Applied error of every cycle (warm-up first), in s."""
    return [0.0] * WARMUP + [sign * k * STEP for k in range(N_RAMP)]


def pwl(edges, vdd):
    """PWL text of a 50 % clock whose rising edges start at the given times."""
    pts = ["0 0"]
    for t in edges:
        pts += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd:g}",
                f"{t + PERIOD / 2:.6e} {vdd:g}", f"{t + PERIOD / 2 + EDGE:.6e} 0"]
    return "\n+ ".join(pts)


def pwl_file_text(errors, vdd):
    """monitor_pwl.spice: the ref and fb sources of benches/monitor.sp for one ramp (an error a cycle, in s)."""
    ref = [T_FIRST + k * PERIOD for k in range(len(errors))]
    fb = [r + e for r, e in zip(ref, errors)]
    return (f"* ref and fb of the monitor bench: {len(errors)} cycles, fb - ref from {errors[0] * 1e12:g} to "
            f"{errors[-1] * 1e12:g} ps\nvr sref 0 pwl(\n+ {pwl(ref, vdd)} )\nvf sfb 0 pwl(\n+ {pwl(fb, vdd)} )\n")


def cycle_decisions(t, v_ref, v_fb, v_flag, vdd, period=PERIOD, skip=WARMUP):
    """Each judged cycle's applied error (s) and whether the flag was raised in it, as [(error, flagged)].

    The error is the fb rising edge minus the ref rising edge at vdd/2, paired within half a period; the flag is
    read half a period after the reference edge and must then be a clean logic level (below 20 % or above 80 %
    of vdd), else the cycle is garbled and the bench fails.
    """
    t = np.asarray(t, dtype=float)
    ref = measure.crossings(t, v_ref, vdd / 2, "rise")
    fb = measure.crossings(t, v_fb, vdd / 2, "rise")
    if ref.size <= skip:
        raise MeasureError(f"{ref.size} reference edges: none left after {skip} warm-up cycles")
    errors = measure.phase_errors(ref, fb, period)
    out = []
    for r, e in list(zip(ref, errors))[skip:]:
        ts = r + period / 2
        if ts > t[-1]:
            raise MeasureError(f"the run ends before the flag of the cycle at {r:.4e} s can be read")
        level = float(np.interp(ts, t, v_flag))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"flag at {level:.3f} V, not a logic level, at {ts:.4e} s")
        out.append((float(e), level > vdd / 2))
    return out


def judge(cycles):
    """Figures in ps from [(error in s, flagged)] of both ramps, in any order."""
    cycles = list(cycles)
    if not cycles:
        raise MeasureError("no cycles to judge")
    for e, f in cycles:
        if not np.isfinite(e) or not isinstance(f, (bool, np.bool_)):
            raise MeasureError(f"garbled cycle ({e!r}, {f!r})")
    at_zero = [e for e, f in cycles if f and abs(e) < ZERO_TOL]
    if at_zero:
        raise MeasureError(f"the flag rises at zero error ({at_zero[0] * 1e12:.1f} ps)")
    pos = [e for e, f in cycles if f and e > 0]
    neg = [e for e, f in cycles if f and e < 0]
    if not pos and not neg:
        raise MeasureError("the flag never rises")
    if not pos:
        raise MeasureError("the flag never rises for a positive error (fb lagging)")
    if not neg:
        raise MeasureError("the flag never rises for a negative error (fb leading)")
    clear = [abs(e) for e, f in cycles if not f]
    if not clear:
        raise MeasureError("the flag is never clear")
    return {
        "flag_min_ps": min(min(pos), -max(neg)) * 1e12,
        "clear_max_ps": max(clear) * 1e12,
        "threshold_pos_ps": min(pos) * 1e12,
        "threshold_neg_ps": max(neg) * 1e12,
    }


def run_direction(sign, vdd):
    tag = "pos" if sign > 0 else "neg"
    errors = ramp(sign)
    folder = spice.run_folder("monitor", tag)
    (folder / "monitor.txt").unlink(missing_ok=True)
    spice.run_deck(DECK, folder, params={"ncyc": len(errors), "tmax": TMAX}, cells=["pfd", "pemon"],
                   extra_files={"monitor_pwl.spice": pwl_file_text(errors, vdd)}, needs=("stop_ns",))
    d = measure.read_wrdata(folder / "monitor.txt")
    for name in ("time", "v(ref)", "v(fb)", "v(flag)"):
        if name not in d:
            raise MeasureError(f"{folder}/monitor.txt has no column {name}")
    cycles = cycle_decisions(d["time"], d["v(ref)"], d["v(fb)"], d["v(flag)"], vdd)
    if len(cycles) != N_RAMP:
        raise MeasureError(f"{tag}: {len(cycles)} cycles judged where the ramp has {N_RAMP}")
    applied = np.array([c[0] for c in cycles])
    want = np.array(errors[WARMUP:])
    if np.max(np.abs(applied - want)) > 3e-12:
        raise MeasureError(f"{tag}: error at the pins differs from the ramp by "
                           f"{np.max(np.abs(applied - want)) * 1e12:.1f} ps")
    return cycles


def main(argv=None):
    ap = argparse.ArgumentParser(description="window detector bench at one corner")
    ap.add_argument("--corner", default=None, help="corner of the limits file (default $SIGNOFF_CORNER, else tt)")
    a = ap.parse_args(argv)
    try:
        if a.corner:
            if os.environ.get("SIGNOFF_CORNER") and os.environ["SIGNOFF_CORNER"] != a.corner:
                raise spice.BenchError("--corner differs from $SIGNOFF_CORNER")
            os.environ["CORNER"] = a.corner
        vdd = spice.corner_vdd()
        with ThreadPoolExecutor(max_workers=2) as ex:
            runs = list(ex.map(lambda s: run_direction(s, vdd), (+1, -1)))
        for tag, cycles in zip(("pos", "neg"), runs):
            flagged = [f"{e * 1e12:.0f}" for e, f in cycles if f]
            print(f"# {tag}: flagged at {', '.join(flagged) or 'none'} ps", file=sys.stderr)
        figs = judge(runs[0] + runs[1])
    except (spice.BenchError, MeasureError) as e:
        print(f"error: monitor: {e}", file=sys.stderr)
        return 1
    print(f"# corner {spice.corner_name()}, schematic (transistors)")
    for k, v in figs.items():
        print(f"{k} = {v:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
