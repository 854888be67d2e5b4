"""Short tests of the measurement of the loop run by its logic (benches/loop_logic.py): the release, the PFD's
pairing of edges with its slips, the settling, the lock pin and the final frequency.  Known answers tight enough
to catch a factor of 2, a swapped sign or edge; missing and garbled input must fail."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("loop_logic", ROOT / "benches" / "loop_logic.py")
ll = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ll)

VDD = 1.2
T = 8e-9


def square(t, edges, high=4e-9):
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + high)] = VDD
    return v


def waves(errs, t_rel=66.2e-9, f_tank=4.0005e9, lock_at=None, flags=(), dt=2e-12):
    """A run: reference edges every 8 ns from 2 ns, pfd_rst high from 2.2 ns to t_rel, fb edges at the given
    errors against the reference edges after the release (and none before it), lock rising at lock_at."""
    n = len(errs)
    ref_edges = 2e-9 + T * np.arange(int((t_rel - 2e-9) / T) + n + 2)
    after = ref_edges[ref_edges > t_rel][:n]
    t = np.arange(0, after[-1] + 9e-9, dt)
    fb_edges = after + np.asarray(errs)
    ph = 2 * np.pi * f_tank * t
    pfd = np.where((t >= 2.2e-9) & (t < t_rel), VDD, 0.0)
    lock = np.where(t >= lock_at, VDD, 0.0) if lock_at is not None else np.zeros_like(t)
    pe = square(t, list(flags), 1e-9)
    return {
        "time": t, "v(ref)": square(t, ref_edges), "v(xpll.fb)": square(t, fb_edges, 3e-9),
        "v(xpll.tp)": 0.5 + 0.3 * np.sin(ph), "v(xpll.tn)": 0.5 - 0.3 * np.sin(ph),
        "v(xpll.vp)": np.full_like(t, 0.57), "v(xpll.vi)": np.full_like(t, 0.58),
        "v(pfd_rst)": pfd, "v(div_rstb)": VDD - pfd, "v(pe_flag)": pe, "v(lock)": lock,
        "i(vdd)": np.full_like(t, -10e-3),
        # the sequencer's state on prdata[2:0]: ACQUIRE (3), LOCKED (4) from the lock pin's rise
        "v(st2)": lock.copy(), "v(st1)": VDD - lock, "v(st0)": VDD - lock,
    }


def settling(n=60, first=-5e-9, tau=6.0):
    """An error decaying from `first` by exp(-k/tau), fb leading."""
    return first * np.exp(-np.arange(n) / tau)


def test_acquisition_known_answers():
    errs = settling()
    w = waves(errs, lock_at=300e-9, flags=[100e-9, 130e-9])
    figs, per = ll.measure(w, VDD)
    assert abs(figs["release_ns"] - 66.2) < 0.01
    assert abs(figs["first_err_ps"] - (-5000.0)) < 2           # sign: fb leads, negative
    assert figs["slips"] == 0
    # |5 ns e^(-k/6)| <= 50 ps from k = ceil(6 ln 100) = 28: the 29th compared edge
    assert figs["settle_cycle"] == 29
    assert abs(figs["settle_us"] - (per["t_ref"][28] - 66.2e-9) * 1e6) < 1e-5
    assert abs(figs["lock_us"] - (300e-9 - 66.2e-9) * 1e6) < 1e-3
    # pe_flag high 100-101 ns and 130-131 ns: clear from its last fall
    assert abs(figs["flag_clear_us"] - (131e-9 - 66.2e-9) * 1e6) < 1e-3
    assert abs(figs["f_out_ghz"] - 4.0005) < 2e-5
    assert abs(figs["hold_err_ps"] - abs(errs[-8]) * 1e12) < 2
    assert figs["cycles"] == 60


def test_lagging_start_positive_and_symmetric():
    figs, _ = ll.measure(waves(-settling()), VDD)
    assert abs(figs["first_err_ps"] - 5000.0) < 2
    assert figs["settle_cycle"] == 29
    assert "lock_us" not in figs                                  # lock never rose
    assert figs["flag_clear_us"] == 0.0                           # the flag never rose


def test_flag_high_at_the_end_is_not_clear():
    w = waves(settling())
    t = w["time"]
    w["v(pe_flag)"] = np.where(t > 300e-9, VDD, 0.0)
    figs, _ = ll.measure(w, VDD)
    assert "flag_clear_us" not in figs


def test_pairing_counts_a_slip_and_drops_the_lost_edge():
    ref = 10e-9 + T * np.arange(6)
    # fb: a pair of edges ahead of the first reference edge (the first a period and more ahead), then lagging 1 ns
    fb = np.array([1.5e-9, 6e-9]) + 0
    fb = np.concatenate([fb, ref[1:] + 1e-9])
    r, e, slips = ll.paired_errors(ref, fb)
    assert slips == 1
    assert abs(e[0] - (-4e-9)) < 1e-15 and np.allclose(e[1:], 1e-9)
    # the other way: a reference edge a period and more ahead of every fb edge is lost
    r, e, slips = ll.paired_errors(ref, ref + 0.5e-9)
    assert slips == 0 and np.allclose(e, 0.5e-9) and r.size == ref.size
    r, e, slips = ll.paired_errors(ref, ref + 9e-9)
    assert slips == 1 and np.allclose(e, 1e-9)


def test_settle_index_needs_a_tail():
    e = np.r_[np.full(10, 200e-12), np.full(20, 10e-12)]
    assert ll.settle_index(e) == 10
    assert ll.settle_index(e[:20]) is None                        # only 10 settled edges before the end
    assert ll.settle_index(np.r_[e, 60e-12]) is None               # the last edge is out again


def test_lock_must_stay_high():
    t = np.linspace(0, 100e-9, 1001)
    lk = np.where((t > 20e-9) & (t < 60e-9), VDD, 0.0)
    assert ll.lock_time(t, lk, VDD) is None
    lk = np.where(t > 70e-9, VDD, 0.0)
    assert abs(ll.lock_time(t, lk, VDD) - 70e-9) < 0.2e-9


def lock_before_end(n_held, n=60):
    """A settled run whose lock pin rises 0.3 ns after the reference edge that comes n_held + 1 edges before the
    record's last, so that n_held reference edges follow the rise."""
    w = waves(settling(n))
    ref = ll.m.crossings(w["time"], w["v(ref)"], VDD / 2, "rise")
    return waves(settling(n), lock_at=ref[-1 - n_held] + 0.3e-9)


def test_lock_held_fewer_than_32_cycles_is_not_reached(tmp_path, capsys):
    """DR-36: a pin that rises 2 reference cycles before the record ends is high at the end, but no lock."""
    figs, _ = ll.measure(lock_before_end(2), VDD)
    assert figs["lock_held_cycles"] == 2 and "lock_us" not in figs
    figs, _ = ll.measure(lock_before_end(31), VDD)
    assert figs["lock_held_cycles"] == 31 and "lock_us" not in figs
    folder = tmp_path / "short"
    folder.mkdir()
    w = lock_before_end(2)
    with open(folder / "logic.txt", "w") as fh:
        fh.write(" ".join(w) + "\n")
        np.savetxt(fh, np.column_stack([w[k] for k in w]), fmt="%.12e")
    assert ll.report(folder, VDD) == 2
    out = capsys.readouterr()
    assert "not reached: lock_us (lock pin held 2 of 32 reference cycles" in out.out
    assert "lock_us =" not in out.out and "held 2 of 32 cycles" in out.err


def test_lock_held_32_cycles_reports_the_lock_time():
    w = lock_before_end(32)
    figs, _ = ll.measure(w, VDD)
    t_rise = ll.lock_time(w["time"], w["v(lock)"], VDD)
    assert figs["lock_held_cycles"] == 32
    assert abs(figs["lock_us"] - (t_rise - 66.2e-9) * 1e6) < 1e-5
    assert abs(t_rise - (w["time"][-1] - 9e-9 - 31 * T + 0.3e-9)) < 0.01e-9    # the rise, 32 edges before the end


def test_release_must_happen_once():
    w = waves(settling())
    w["v(pfd_rst)"] = np.where(w["time"] > 2.2e-9, VDD, 0.0)      # never released
    with pytest.raises(ll.LogicLoopError):
        ll.measure(w, VDD)
    w = waves(settling())
    w["v(pfd_rst)"] = np.zeros_like(w["time"])                    # no reset pattern at all
    with pytest.raises(ll.LogicLoopError):
        ll.measure(w, VDD)
    w = waves(settling())
    t = w["time"]
    w["v(pfd_rst)"] = np.where((t > 2.2e-9) & (t < 66.2e-9) | (t > 200e-9), VDD, 0.0)  # set again and held
    with pytest.raises(ll.LogicLoopError):
        ll.measure(w, VDD)


def test_fb_before_release_fails():
    w = waves(settling())
    t = w["time"]
    w["v(xpll.fb)"] = w["v(xpll.fb)"] + np.where((t > 20e-9) & (t < 22e-9), VDD, 0.0)
    with pytest.raises(ll.LogicLoopError):
        ll.measure(w, VDD)


def test_missing_column_and_short_run_fail():
    w = waves(settling())
    del w["v(lock)"]
    with pytest.raises(ll.LogicLoopError):
        ll.measure(w, VDD)
    with pytest.raises(ll.LogicLoopError):
        ll.measure(waves(settling(n=6)), VDD)


def test_garbled_file_fails(tmp_path):
    p = tmp_path / "logic.txt"
    p.write_text("time v(ref)\n0 0\n1e-9 abc\n2e-9 1.2\n")
    with pytest.raises(ll.m.MeasureError):
        ll.m.read_wrdata(p)
    # the script itself: a folder without its waveform file is an error (exit 1), never a pass
    assert ll.main(["--measure", str(tmp_path / "none")]) == 1
    (tmp_path / "logic.txt").write_text("time v(ref)\n0 0\n1e-9 0.5\n2e-9 1.2\n")
    assert ll.main(["--measure", str(tmp_path)]) == 1


def test_report_exit_status(tmp_path):
    """A measured run that settled and locked gives 0; one that did not lock gives 2 (not a pass)."""
    def write(w, folder):
        folder.mkdir()
        names = list(w)
        rows = np.column_stack([w[n] for n in names])
        with open(folder / "logic.txt", "w") as fh:
            fh.write(" ".join(names) + "\n")
            np.savetxt(fh, rows, fmt="%.9e")
    write(waves(settling(), lock_at=300e-9, dt=5e-12), tmp_path / "a")
    assert ll.report(tmp_path / "a", VDD) == 0
    write(waves(settling(), dt=5e-12), tmp_path / "b")
    assert ll.report(tmp_path / "b", VDD) == 2


def test_state_at_end_decodes_and_fails_between_levels():
    w = waves(settling(), lock_at=300e-9)
    assert ll.state_at_end(w, VDD) == 4 and ll.STATES[4] == "LOCKED"
    w = waves(settling())
    assert ll.state_at_end(w, VDD) == 3
    w["v(st1)"][-1] = VDD / 2
    with pytest.raises(ll.LogicLoopError):
        ll.state_at_end(w, VDD)


def test_no_lock_prints_last_error_and_state(tmp_path, capsys):
    folder = tmp_path / "b"
    folder.mkdir()
    w = waves(settling(), dt=5e-12)
    names = list(w)
    with open(folder / "logic.txt", "w") as fh:
        fh.write(" ".join(names) + "\n")
        np.savetxt(fh, np.column_stack([w[n] for n in names]), fmt="%.9e")
    assert ll.report(folder, VDD) == 2
    err = capsys.readouterr().err
    assert "did not rise and stay high" in err and "state ACQUIRE (3)" in err and "last phase error" in err


def test_missing_cosim_library_rtl_or_icarus_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PLL_NGSPICE_LIB", str(tmp_path))
    with pytest.raises(ll.LogicLoopError, match="ivlng"):
        ll.cosim_library()
    (tmp_path / "ivlng.so").write_text("")
    with pytest.raises(ll.LogicLoopError, match="ivlng.vpi"):
        ll.cosim_library()
    empty = tmp_path / "rtl"
    empty.mkdir()
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(ll.LogicLoopError, match="no RTL"):
        ll.compile_logic(run, empty)
    monkeypatch.setenv("PATH", str(tmp_path / "nobin"))
    with pytest.raises(ll.LogicLoopError, match="not on PATH"):
        ll.compile_logic(run, ll.RTL)
    # the command line: a missing library is an error (exit 1), never a pass
    monkeypatch.setenv("PATH", str(tmp_path / "nobin"))
    assert ll.main(["--corner", "tt", "--cycles", "20", "--out", str(tmp_path / "o")]) == 1
