"""Loop with its logic (DR-3): the whole transistor PLL run by pll_ctrl through ngspice's d_cosim, forced acquire.

    python3 benches/loop_logic.py --corner tt --cycles 440          compile the logic, run benches/loop_logic.sp
    python3 benches/loop_logic.py --measure build/run/tt/loop_logic   measure a finished run again, no simulation

The deck (benches/loop_logic.sp) holds the whole PLL of circuits/pll.sp with the cells of circuits/, or with the
drawn blocks (pfd, cp_prop, cp_int) from the extracted netlists of a folder given by --pex (make pex's build/pex);
pll_ctrl (rtl/*.sv) is compiled by Icarus into the run folder and runs in d_cosim with force_acq = 1 and
force_band = the loop bench's band at the corner.  Every node starts as the loop bench starts it: the tank at a
zero crossing of tp - tn, the divider latches in their reset state, vi at the loop bench's trimmed vi for the
corner (benches/loop.py PRESET), the rest at the operating point (bias settled, pd low under the strap).  rst_n is
released at T_RST; the logic releases pfd_rst and div_rstb on the 7th reference edge after that (two synchroniser
edges, the strap's first edge into ACQUIRE, four cycles in reset), and the run goes on until the lock pin rises,
within a budget of --cycles reference cycles from rst_n's release (a count, never a time limit; the deck stops
itself on the pin), and HOLD_LOCK reference cycles after that, past the budget if need be (the pin must stay
high).  The logic's APB port reads the STATE register at every reference edge, so the sequencer's state is on three
observation nodes.

Bad input: the run stops with a message when d_cosim's library (ivlng.so and ivlng.vpi in ngspice's library
folder), the RTL or Icarus (iverilog, vvp) is missing; a run whose lock pin did not rise within the budget and stay
high for HOLD_LOCK reference cycles stops with exit 2, printing the last phase error, the sequencer's state, the
pins and the cycles held.

Measured from the waveforms (logic.txt):
    release_ns     pfd_rst's fall through mid-supply (the logic's release edge plus its output delay)
    first_err_ps   fb edge minus reference edge at the first edge the PFD compares (negative: fb leads)
    slips          edges lost by the PFD's pairing (|error| beyond a reference period)
    max_err_ps     largest |error| after the first compared edge
    settle_us      from the release to the first reference edge after which every |error| stays within 50 ps
                   (at least SETTLE_TAIL edges before the run's end)
    lock_us        from the release to the lock pin's last rise, the pin high from there to the end through at
                   least HOLD_LOCK (32) reference edges; fewer held in the record is not a lock (not reached)
    lock_held_cycles  reference edges after that rise with the pin high to the end (present once it rose)
    flag_clear_us  from the release to pe_flag's last fall, the flag low from there to the end (0 when it was
                   never high after the release; missing while it is high at the end)
    hold_err_ps    largest |error| over the last 8 reference cycles
    f_out_ghz      the tank's mean frequency over the last 8 reference cycles
    state_end      the sequencer's state at the end (docs/logic.md: 3 ACQUIRE, 4 LOCKED)
    cpu_s          user + system time of the ngspice run (run mode only)
The per-cycle error with vp and vi goes to logic.csv in the run folder.  Exit status: 0 when the loop settled
within 50 ps and the lock pin rose and stayed high; 2 when the run was measured but did not (the figures it
reached are printed, the missing one named); 1 when something could not run or could not be read (a missing
tool, file or column, an unparsed line, a run that ended early): never a pass.
"""
import argparse
import csv
import importlib.util
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllbench import measure as m  # noqa: E402
from pllbench import spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

T_REF = 8e-9
T_REF_SRC = 2e-9  # the reference source's first rising edge
# rst_n released half a period after the second reference edge, so that the synchroniser's edges are unambiguous;
# the release of pfd_rst and div_rstb then falls on the 7th edge after it (66 ns), after the oscillator's start
# transient (about 50 ns, the loop bench closes at 56 ns) and the band pins' step at the first reference edge
T_RST = 14e-9
SETTLE_PS = 50.0
SETTLE_TAIL = 16  # a settled loop stays within SETTLE_PS for at least this many edges before the run's end
HOLD = 8
DRAWN = ("pfd", "cp_prop", "cp_int")
HOLD_LOCK = 32  # reference cycles run after the lock pin's rise; the pin must stay high through them, and a record
                # holding fewer is not a lock
COLUMNS = ("time", "v(ref)", "v(xpll.fb)", "v(xpll.tp)", "v(xpll.tn)", "v(xpll.vp)", "v(xpll.vi)", "v(pfd_rst)",
           "v(div_rstb)", "v(pe_flag)", "v(lock)", "i(vdd)", "v(st2)", "v(st1)", "v(st0)")
STATES = ("OFF", "BIAS", "SEARCH", "ACQUIRE", "LOCKED", "LOST", "FAIL", "REFWAIT")
RTL = ROOT / "rtl"
TIMESCALE = ROOT / "benches" / "loop_logic_timescale.sv"


class LogicLoopError(spice.BenchError):
    pass


# ---------------------------------------------------------------------------------------------------------
# Measurement (tests/test_loop_logic.py)

def falls(t, v, level):
    return m.crossings(t, v, level, "fall")


def release_time(t, pfd_rst, vdd):
    """pfd_rst's last fall through mid-supply: the logic's release.  pfd_rst must have risen first (the reset
    pattern) and stay low from the release to the end."""
    r = m.crossings(t, pfd_rst, vdd / 2, "rise")
    f = falls(t, pfd_rst, vdd / 2)
    if r.size == 0:
        raise LogicLoopError("pfd_rst never rose: the logic's reset pattern did not reach the pins")
    f = f[f > r[0]]
    if f.size == 0:
        raise LogicLoopError("pfd_rst never fell: the logic did not release the loop")
    if r[-1] > f[-1]:
        raise LogicLoopError(f"pfd_rst rose again at {r[-1] * 1e9:.2f} ns and stayed high")
    if f.size > 1:
        raise LogicLoopError(f"pfd_rst released {f.size} times (last at {f[-1] * 1e9:.2f} ns)")
    return float(f[-1])


def paired_errors(ref_edges, fb_edges, period=T_REF):
    """Phase error (fb minus ref, s; positive when fb lags) at each reference edge, pairing the edges in order as
    the tri-state PFD does from its release: the k-th fb edge with the k-th reference edge.  An fb edge more than
    a period ahead of its reference edge (or a reference edge a period ahead of its fb edge) is one the PFD loses:
    it is dropped and counted as a slip.  Returns (ref edge times, errors, slips)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise LogicLoopError("no edges to compare")
    i = j = slips = 0
    r_out, e_out = [], []
    while i < ref.size and j < fb.size:
        d = fb[j] - ref[i]
        if d <= -period:
            j += 1
            slips += 1
            continue
        if d >= period:
            i += 1
            slips += 1
            continue
        r_out.append(ref[i])
        e_out.append(d)
        i += 1
        j += 1
    return np.array(r_out), np.array(e_out), slips


def settle_index(err, tol=SETTLE_PS * 1e-12, tail=SETTLE_TAIL):
    """Index of the first error from which every later |error| stays within tol, or None when the run's last
    `tail` errors are not all within it."""
    e = np.abs(np.asarray(err, dtype=float))
    if e.size < tail:
        return None
    out = np.nonzero(e > tol)[0]
    k = 0 if out.size == 0 else int(out[-1]) + 1
    if e.size - k < tail:
        return None
    return k


def lock_time(t, lock, vdd):
    """The lock pin's last rise through mid-supply, if it stays high to the end; else None."""
    r = m.crossings(t, lock, vdd / 2, "rise")
    if r.size == 0 or np.asarray(lock)[-1] < vdd / 2:
        return None
    f = falls(t, lock, vdd / 2)
    if f.size and f[-1] > r[-1]:
        return None
    return float(r[-1])


def held_cycles(t_rise, ref_edges):
    """Reference cycles the lock pin was held high after its rise at t_rise, the pin high to the record's end
    (lock_time): the reference's rising edges after the rise, each one the logic would see the pin high on."""
    return int(np.count_nonzero(np.asarray(ref_edges, dtype=float) > t_rise))


def state_at_end(w, vdd):
    """The sequencer's state code at the run's end, from the three state nodes (prdata[2:0]); a node between the
    levels fails."""
    code = 0
    for k, name in ((2, "v(st2)"), (1, "v(st1)"), (0, "v(st0)")):
        v = float(np.asarray(w[name])[-1])
        if abs(v - vdd / 2) < vdd / 4:
            raise LogicLoopError(f"state node {name} at {v:.3f} V at the end: neither level")
        code |= (v > vdd / 2) << k
    return code


def measure(w, vdd, hold=HOLD, period=T_REF):
    """Figures and the per-cycle table of a run from its waveform columns (read_wrdata)."""
    for k in COLUMNS:
        if k not in w:
            raise LogicLoopError(f"no column {k} in the run's waveforms")
    t = w["time"]
    t_rel = release_time(t, w["v(pfd_rst)"], vdd)
    ref_all = m.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb = m.crossings(t, w["v(xpll.fb)"], vdd / 2, "rise")
    early = fb[fb < t_rel - period]
    if early.size:
        raise LogicLoopError(f"fb rose at {early[0] * 1e9:.2f} ns, before the release: the divider was not held")
    # compared edges: those with a whole cycle of the run after them
    ref, fb = ref_all[(ref_all > t_rel) & (ref_all <= t[-1] - period)], fb[fb > t_rel]
    if ref.size < hold + 2:
        raise LogicLoopError(f"{ref.size} reference edges after the release, at least {hold + 2} needed")
    if np.max(np.abs(np.diff(ref) - period)) > period / 100:
        raise LogicLoopError("reference edges are not one period apart")
    r, err, slips = paired_errors(ref, fb, period)
    if r.size < hold + 2:
        raise LogicLoopError(f"{r.size} compared edges, at least {hold + 2} needed")
    t0, t1 = r[-hold], r[-1] + period
    figs = {
        "release_ns": t_rel * 1e9,
        "first_err_ps": err[0] * 1e12,
        "slips": slips,
        "max_err_ps": float(np.max(np.abs(err))) * 1e12,
        "hold_err_ps": float(np.max(np.abs(err[-hold:]))) * 1e12,
        "f_out_ghz": m.differential_frequency(t, w["v(xpll.tp)"], w["v(xpll.tn)"], t0, t1) / 1e9,
        "cycles": r.size,
    }
    k = settle_index(err)
    if k is not None:
        figs["settle_us"] = (r[k] - t_rel) * 1e6
        figs["settle_cycle"] = k + 1
    figs["state_end"] = state_at_end(w, vdd)
    tl = lock_time(t, w["v(lock)"], vdd)
    if tl is not None:
        figs["lock_held_cycles"] = held_cycles(tl, ref_all)
        if figs["lock_held_cycles"] >= HOLD_LOCK:
            figs["lock_us"] = (tl - t_rel) * 1e6
    pe, after = np.asarray(w["v(pe_flag)"]), t > t_rel
    if pe[-1] < vdd / 2:
        fl = falls(t, pe, vdd / 2)
        fl = fl[fl > t_rel]
        figs["flag_clear_us"] = (fl[-1] - t_rel) * 1e6 if fl.size else 0.0
        if not fl.size and np.max(pe[after]) > vdd / 2:
            raise LogicLoopError("pe_flag high after the release with no fall")
    per = {"t_ref": r, "err": err, "vp": np.interp(r, t, w["v(xpll.vp)"]), "vi": np.interp(r, t, w["v(xpll.vi)"])}
    return figs, per


def write_table(path, per):
    with open(path, "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(["cycle", "t_ref_ns", "err_ps", "vp_v", "vi_v"])
        for k in range(per["err"].size):
            out.writerow([k + 1, f"{per['t_ref'][k] * 1e9:.4f}", f"{per['err'][k] * 1e12:.3f}",
                          f"{per['vp'][k]:.5f}", f"{per['vi'][k]:.5f}"])


# ---------------------------------------------------------------------------------------------------------
# Run

def cells_netlist(pex):
    """circuits/CELL.sp for every cell, the drawn blocks from pex/CELL.spice when a folder is given."""
    out = []
    for cell in spice.CELLS:
        p = (Path(pex) / f"{cell}.spice") if (pex and cell in DRAWN) else ROOT / "circuits" / f"{cell}.sp"
        if not p.is_file():
            raise LogicLoopError(f"cell {cell}: missing {p}")
        text = p.read_text()
        if pex and cell in DRAWN and "extracted by" not in text:
            raise LogicLoopError(f"{p} is not an extracted netlist")
        out.append(text)
    return "\n".join(out)


def cosim_library():
    """ngspice's d_cosim library for Icarus (ivlng.so and ivlng.vpi beside ngspice's code models); a missing one
    stops the run."""
    ng = shutil.which("ngspice")
    if ng is None:
        raise LogicLoopError("ngspice is not on PATH")
    lib = Path(os.environ.get("PLL_NGSPICE_LIB", Path(ng).resolve().parent.parent / "lib" / "ngspice"))
    missing = [n for n in ("ivlng.so", "ivlng.vpi") if not (lib / n).is_file()]
    if missing:
        raise LogicLoopError(f"d_cosim's Icarus library is missing: no {', '.join(missing)} in {lib}")
    return lib


def compile_logic(folder, rtl=RTL):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicLoopError(f"{tool} is not on PATH")
    src = sorted(Path(rtl).glob("*.sv"))
    if not src:
        raise LogicLoopError(f"no RTL: no .sv file in {rtl}")
    if not TIMESCALE.is_file():
        raise LogicLoopError(f"missing the timescale file {TIMESCALE}")
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "pll_ctrl", "-o", str(folder / "pll_ctrl.vvp"),
           str(TIMESCALE)] + [str(p) for p in src]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not (folder / "pll_ctrl.vvp").is_file():
        raise LogicLoopError(f"iverilog failed; see {folder / 'iverilog.log'}")


def run(corner, cycles, pex, folder, rtl=RTL):
    code, vi = loop.PRESET[corner]
    vdd = spice.corner_vdd(corner)
    folder.mkdir(parents=True, exist_ok=True)
    cosim_library()
    compile_logic(folder, rtl)
    params = {"tstop": T_RST + cycles * T_REF, "thold": HOLD_LOCK * T_REF, "tref": T_REF_SRC, "trst": T_RST}
    params.update({f"vfb{k}": (vdd if (code >> k) & 1 else 0) for k in range(3)})
    files = {"pll.spice": (ROOT / "circuits" / "pll.sp").read_text(),
             "cells.spice": cells_netlist(pex),
             "ic.spice": loop.ic_text(vi, vdd, (), loop.TANK.get(corner, loop.TANK_DEFAULT))}
    print(f"loop with logic at {corner}: band {code}, vi {vi:.6f} V, budget {cycles} reference cycles from "
          f"rst_n's release (stops {HOLD_LOCK} cycles after the lock pin rises), drawn blocks {'extracted from ' + str(pex) if pex else 'schematic'}, logic from {rtl}",
          flush=True)
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run_deck(ROOT / "benches" / "loop_logic.sp", folder, params=params, cells=[], corner=corner,
                   extra_files=files, needs=["logic_done"])
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)


ORDER = ("release_ns", "first_err_ps", "slips", "max_err_ps", "settle_us", "settle_cycle", "lock_us",
         "lock_held_cycles", "flag_clear_us", "hold_err_ps", "f_out_ghz", "cycles", "state_end", "cpu_s")


def report(folder, vdd, cpu=None):
    w = m.read_wrdata(folder / "logic.txt")
    figs, per = measure(w, vdd)
    write_table(folder / "logic.csv", per)
    if cpu is not None:
        figs["cpu_s"] = cpu
    for k in range(per["err"].size):
        print(f"cycle {k + 1:3d}: {per['t_ref'][k] * 1e9:9.3f} ns  error {per['err'][k] * 1e12:9.2f} ps  "
              f"vp {per['vp'][k]:.4f} V  vi {per['vi'][k]:.4f} V")
    for k in ORDER:
        if k in figs:
            print(f"{k} = {figs[k]:.6g}")
    print(f"per-cycle errors: {folder / 'logic.csv'}")
    missing = [k for k in ("settle_us", "lock_us") if k not in figs]
    held = figs.get("lock_held_cycles")
    why = {"settle_us": "no settling within 50 ps",
           "lock_us": "lock pin not high at the end" if held is None
           else f"lock pin held {held} of {HOLD_LOCK} reference cycles after its last rise"}
    for k in missing:
        print(f"not reached: {k} ({why[k]} by the run's end)")
    if "lock_us" not in figs:
        st = figs["state_end"]
        pins = {k: float(np.asarray(w[f"v({k})"])[-1]) > vdd / 2 for k in ("lock", "pe_flag", "ref_lost")
                if f"v({k})" in w}
        print(f"the lock pin did not rise and stay high for {HOLD_LOCK} reference cycles (its rise within the run's "
              f"budget): last phase error {per['err'][-1] * 1e12:.2f} ps at cycle {per['err'].size}, "
              f"state {STATES[st]} ({st}), " + ", ".join(f"{k} {'high' if v else 'low'}" for k, v in pins.items())
              + f", vp {per['vp'][-1]:.4f} V, vi {per['vi'][-1]:.4f} V"
              + (f", lock pin held {held} of {HOLD_LOCK} cycles" if held is not None else ""), file=sys.stderr)
    return 2 if missing else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cycles", type=int, default=600,
                    help="budget of reference cycles from rst_n's release (the run stops earlier on lock)")
    ap.add_argument("--pex", default=None, help="folder of the drawn blocks' extracted netlists (CELL.spice)")
    ap.add_argument("--rtl", default=str(RTL), help="folder of pll_ctrl's sources (default rtl/)")
    ap.add_argument("--out", default=None, help="run folder (default build/run/CORNER/loop_logic)")
    ap.add_argument("--measure", default=None, metavar="FOLDER", help="measure a finished run, no simulation")
    a = ap.parse_args(argv)
    try:
        if a.measure:
            return report(Path(a.measure), spice.corner_vdd(a.corner))
        if a.corner not in loop.PRESET:
            raise LogicLoopError(f"no band preset for corner {a.corner}")
        if a.cycles < 16:
            raise LogicLoopError("at least 16 cycles (the release alone takes 7)")
        folder = Path(a.out) if a.out else ROOT / "build" / "run" / a.corner / "loop_logic"
        os.environ["CORNER"] = a.corner
        cpu = run(a.corner, a.cycles, a.pex, folder, Path(a.rtl))
        return report(folder, spice.corner_vdd(a.corner), cpu)
    except (spice.BenchError, m.MeasureError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
