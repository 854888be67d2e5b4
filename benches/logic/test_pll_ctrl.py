"""Self-checking cases of pll_ctrl, its loops closed through model.stepper (see harness.py).

Each case names the rule of docs/logic.md or the review finding that it shows.  cases.CASES lists them in
order; benches/logic.py checks that cocotb ran exactly these.
"""
import math
from dataclasses import replace

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

from harness import ADDR, STATES, T_PS, LoopBench, case_params, count_for, lock_time, nearest_bands

US = 125                 # reference cycles a microsecond
MAX_COLD = 40 * US       # a cold start that has not locked by 40 us has failed (limit 30 us)
HOLD = 5 * US            # lock held this long at the end of a run: two monitor windows of 2^8 cycles in LOCKED


def states_seen(recs):
    out = []
    for r in recs:
        if not out or out[-1] != r.state:
            out.append(r.state)
    return out


async def bring_up(dut, params, **reset):
    b = LoopBench(dut, params)
    await b.start()
    await b.reset(**reset)
    return b


async def run_to_lock(b, max_cycles=MAX_COLD):
    """Run until lock has been high for HOLD cycles; returns lock_us (from reset release) or fails."""
    held = 0

    def done(r):
        nonlocal held
        held = held + 1 if r.lock else 0
        return held >= HOLD

    await b.cycles(max_cycles, until=done)
    assert held >= HOLD, f"no lock within {max_cycles / US:.0f} us; states {states_seen(b.recs)}"
    recs = [r for r in b.recs if r.t_s >= b.release_s]
    t = lock_time(recs, b.release_s)
    assert t is not None, "lock is low at the end"
    return t * 1e6


def check_no_false_ref_lost(b):
    """RC-2: the detector never trips while the reference runs (search, acquisition and lock)."""
    bad = [r.t_s for r in b.recs if r.ref_on and r.ref_lost and r.rst_n]
    assert not bad, f"ref_lost raised with the reference running at {bad[0] * 1e6:.3f} us"


def check_search_outputs(b):
    """DR-1: in SEARCH the divider runs (div_rstb high), the loop is open (pfd_rst, pre high) and fb toggles."""
    srch = [r for r in b.recs if r.state == "SEARCH"]
    assert srch, "no SEARCH state"
    assert all(r.div_rstb and r.pfd_rst and r.pre and not r.pd for r in srch), "SEARCH outputs wrong"
    late = srch[len(srch) // 2:]
    assert sum(r.n_fb for r in late) > 0.9 * len(late), "fb does not toggle in SEARCH"


# transitions of docs/logic.md's state table, restart and run low apart
LEGAL = {("OFF", "BIAS"), ("OFF", "ACQUIRE"), ("BIAS", "SEARCH"), ("SEARCH", "ACQUIRE"), ("SEARCH", "FAIL"),
         ("ACQUIRE", "LOCKED"), ("ACQUIRE", "LOST"), ("LOCKED", "LOST"), ("LOST", "SEARCH"), ("LOST", "ACQUIRE"),
         ("REFWAIT", "ACQUIRE"), ("REFWAIT", "SEARCH")} | \
        {(s, "REFWAIT") for s in ("SEARCH", "ACQUIRE", "LOCKED", "LOST")}


class LossWatch:
    """What the reference-loss cases check beyond the per-period records, from coroutines on the RTL (started
    after the reset release): refclk's rising edges; every change of the sequencer's ref_lost input and of
    STATUS's inputs (RC-5: on a refclk edge only); the detector's trips and clears; fb's falling edges; at each
    refclk edge the sequencer's, search's and window's states (never x, the window's code 3 never, transitions
    those of the state table); and the counting windows that were open over a reference gap (an interval between
    refclk edges longer than a period), none of which may deliver a count (RC-1)."""

    def __init__(self, dut):
        self.dut = dut
        self.rises, self.falls, self.lost = [], [], []      # ps; lost: (ps, level)
        self.changes = {"u_seq.ref_lost": [], "u_regs.status": []}
        self.transitions = []                              # (ps, from, to)
        self.tainted = 0                                   # windows open over a gap
        self.tainted_done = []                             # edges where one of them delivered its count
        self.bad = []
        for c in (self._edges(), self._falls(), self._lost(), self._change(dut.u_seq.ref_lost, "u_seq.ref_lost"),
                  self._change(dut.u_regs.status, "u_regs.status")):
            cocotb.start_soon(c)

    async def _edges(self):
        d = self.dut
        en, taint, state = 0, False, None
        while True:
            await RisingEdge(d.refclk)
            t = get_sim_time("ps")
            await ReadOnly()
            if self.rises and t - self.rises[-1] > T_PS and en:
                self.tainted += not taint
                taint = True
            self.rises.append(t)
            sigs = (d.u_seq.state, d.u_search.st, d.u_win.st, d.u_win.en, d.u_win.done, d.u_win.started)
            if not all(x.value.is_resolvable for x in sigs):
                self.bad.append(f"x in the sequencer, search or window at {t} ps")
                continue
            st = STATES[int(d.u_seq.state.value)]
            if state is not None and st != state:
                self.transitions.append((t, state, st))
                if (state, st) not in LEGAL:
                    self.bad.append(f"{state} -> {st} at {t} ps")
            state = st
            if int(d.u_win.st.value) == 3:
                self.bad.append(f"window state 3 at {t} ps")
            if int(d.u_win.done.value) and taint:
                self.tainted_done.append(t)
            if int(d.u_win.started.value):
                taint = False
            en = int(d.u_win.en.value)

    async def _falls(self):
        while True:
            await FallingEdge(self.dut.fb)
            self.falls = self.falls[-15:] + [get_sim_time("ps")]

    async def _lost(self):
        sig = self.dut.u_refdet.lost
        while True:
            await sig.value_change
            self.lost.append((get_sim_time("ps"), int(sig.value)))

    async def _change(self, sig, name):
        while True:
            await sig.value_change
            self.changes[name].append(get_sim_time("ps"))

    def edges_in(self, t_a, t_b):
        """refclk rising edges in (t_a, t_b]."""
        return sum(1 for t in self.rises if t_a < t <= t_b)

    def nearest_edge(self, t):
        """Signed time (ps) from the refclk rising edge nearest t to t."""
        return min((t - r for r in self.rises), key=abs)

    def fb_period(self):
        assert len(self.falls) >= 9, "fb does not run"
        return (self.falls[-1] - self.falls[-9]) / 8

    def check_edges(self):
        """RC-5: the sequencer's ref_lost input and STATUS's inputs have changed on refclk edges only."""
        rises = set(self.rises)
        for name, ts in self.changes.items():
            off = [t for t in ts if t not in rises]
            assert not off, f"{name} changed at {off[0]} ps, not on a refclk edge (RC-5)"

    def check(self, exercised=True):
        self.check_edges()
        assert not self.bad, self.bad[0]
        assert not self.tainted_done, f"a window open over a reference gap ended with a count at " \
                                      f"{self.tainted_done[0]} ps (RC-1)"
        if exercised:
            assert self.changes["u_seq.ref_lost"], "the sequencer never saw ref_lost"
            assert self.tainted, "no window was open over a reference gap: RC-1 not exercised"


async def cold_start(dut, name):
    p = case_params(name)
    b = await bring_up(dut, p)
    lock_us = await run_to_lock(b)
    seq = states_seen([r for r in b.recs if r.t_s >= b.release_s])
    dut._log.info("%s: lock_us = %.3f, band %d, states %s", name, lock_us, b.recs[-1].band, seq)
    if seq[0] == "OFF":
        seq = seq[1:]
    assert seq[:4] == ["BIAS", "SEARCH", "ACQUIRE", "LOCKED"], seq
    assert "FAIL" not in seq and "REFWAIT" not in seq and "LOST" not in seq, seq
    assert b.recs[-1].band in nearest_bands(p), f"band {b.recs[-1].band}, expected one of {nearest_bands(p)}"
    assert lock_us <= 30.0, f"lock_us {lock_us:.2f} over the 30 us limit"
    check_search_outputs(b)
    check_no_false_ref_lost(b)
    # the monitor in lock: within the +-1 count that LOST treats as zero (DR-6), no flags
    ferr = await b.read(ADDR["FERR"])
    ferr = ferr - 256 if ferr >= 128 else ferr
    perr = await b.read(ADDR["PERR"])
    dut._log.info("%s in lock: FERR %d, PERR %d", name, ferr, perr)
    assert abs(ferr) <= 1 and perr == 0, f"monitor in lock: FERR {ferr}, PERR {perr}"
    assert b.recs[-1].lock and b.recs[-1].state == "LOCKED"
    return b, lock_us


@cocotb.test()
async def cold_start_tt(dut):
    """Cold start to lock at the tt-like set: sequence, band, lock time, phase error after lock, lock held over
    two monitor windows with FERR within +-1 and PERR 0."""
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_start_slow(dut):
    """Cold start to lock at the slow-like set (ss_hot band table, 1 us band settling)."""
    await cold_start(dut, "slow")


@cocotb.test()
async def cold_start_fast(dut):
    """Cold start to lock at the fast-like set (ff_cold band table)."""
    await cold_start(dut, "fast")


async def run_to_state(b, state, max_cycles):
    await b.cycles(max_cycles, until=lambda r: r.state == state)
    assert b.recs[-1].state == state, f"{state} not reached; states {states_seen(b.recs)}"


async def check_fail_open(dut, b, cycles=2 * US):
    """search_fail reported and the loop left open: FAIL, pfd_rst and pre high, no lock, for `cycles` more."""
    st = await b.read(ADDR["STATUS"])
    assert st & 0x08, f"search_fail not set in STATUS {st:#04x}"
    assert not st & 0x80, f"band_valid set after search_fail, STATUS {st:#04x}"
    await b.cycles(cycles)
    tail = [r for r in b.recs if r.t_s >= b.release_s and r.state == "FAIL"]
    assert len(tail) >= cycles, "FAIL not held"
    assert all(r.pfd_rst and r.pre and r.div_rstb and not r.lock for r in tail), "loop not left open in FAIL"
    assert not any(r.lock for r in b.recs), "lock rose"
    return st


@cocotb.test()
async def search_cannot_succeed(dut):
    """No band reaches 4.0 GHz (every band 500 MHz low): search_fail, loop left open, nearest band (7)."""
    p = case_params("noreach")
    b = await bring_up(dut, p)
    await run_to_state(b, "FAIL", 20 * US)
    st = await check_fail_open(dut, b)
    assert (st >> 4) & 7 == 7, f"band {(st >> 4) & 7}, the nearest is 7"
    check_no_false_ref_lost(b)


@cocotb.test()
async def fb_held_must_fail(dut):
    """DR-1, planted: fb held low by the bench (a divider that never leaves reset).  Every count is 0, so the
    logic must report search_fail and never lock."""
    b = await bring_up(dut, case_params("tt"))
    b.fb_hold = True
    await run_to_state(b, "FAIL", 20 * US)
    await check_fail_open(dut, b)


@cocotb.test()
async def search_counts_nonzero(dut):
    """DR-1: the divider runs in SEARCH; the count of each of the search's windows (three, or four when the
    result is band 0), read through SCNTL/SCNTH, is within 1.5 counts of the table's count for its band."""
    p = case_params("tt")
    b = await bring_up(dut, p)
    counts = []
    while True:
        await b.cycles(20 * US, until=lambda r: (int(dut.u_search.st.value) == 2 and int(dut.u_win.done.value) == 1)
                       or r.state not in ("OFF", "BIAS", "SEARCH"))
        if b.recs[-1].state not in ("OFF", "BIAS", "SEARCH"):
            break
        trial = b.recs[-1].band
        await b.cycles(2)
        n = await b.read(ADDR["SCNTL"]) | (await b.read(ADDR["SCNTH"])) << 8
        want = count_for(p, p.band_freq(trial, p.vi_preset))
        dut._log.info("window on band %d: count %d (table %.1f)", trial, n, want)
        counts.append(n)
        assert abs(n - want) <= 1.5, f"band {trial}: count {n}, table gives {want:.1f}"
    assert len(counts) in (3, 4), f"{len(counts)} windows"
    assert all(c > 0 for c in counts)
    check_search_outputs(b)


@cocotb.test()
async def search_counts_not_rising(dut):
    """DR-8: counts that do not rise with the band code (band 6 counts 243, below band 4's 254, as a divider past
    its range would) make the search fail, with the loop left open, rather than lock on a band the count chose."""
    p = case_params("nonmono")
    b = await bring_up(dut, p)
    await run_to_state(b, "FAIL", 20 * US)
    st = await check_fail_open(dut, b)
    dut._log.info("not rising: search_fail, band %d left", (st >> 4) & 7)


@cocotb.test()
async def ref_loss_in_lock_5us(dut):
    """DR-9: the reference stops for 5 us in lock.  ref_lost rises within 8 fb cycles, pfd_rst goes high and lock
    low at once, vi holds; on return the sequencer enters REFWAIT on the third refclk edge (ref_lost through two
    refclk flops, RC-5; the pins stay forced on the two before), then ACQUIRE with the same band (no search) and
    relocks."""
    p = case_params("tt")
    band = min(nearest_bands(p))
    b = await bring_up(dut, p, force_acq=1, force_band=band)
    w = LossWatch(dut)
    await run_to_lock(b)
    t_stop = b.recs[-1].t_s + 8e-9
    b.ref_on = False
    await b.cycles(5 * US)
    lost = b.since(t_stop)
    first = next((k for k, r in enumerate(lost) if r.ref_lost), None)
    assert first is not None and first <= 8, f"ref_lost after {first} cycles"
    assert all(r.ref_lost and r.pfd_rst and not r.lock for r in lost[first:]), "ref_lost, pfd_rst or lock wrong"
    dvi = max(r.vi for r in lost[first:]) - min(r.vi for r in lost[first:])
    dut._log.info("ref_lost after %d cycles; vi moved %.2f mV while lost", first, dvi * 1e3)
    assert dvi < 2e-3, f"vi moved {dvi * 1e3:.2f} mV with the reference lost"
    t_back = b.recs[-1].t_s + 8e-9
    b.ref_on = True
    await run_to_lock(b, max_cycles=15 * US)
    seq = states_seen(b.since(t_back))
    dut._log.info("after return: %s", seq)
    assert seq[:4] == ["LOCKED", "REFWAIT", "ACQUIRE", "LOCKED"], seq
    back = b.since(t_back)
    assert [r.state for r in back[:3]] == ["LOCKED", "LOCKED", "REFWAIT"], [r.state for r in back[:3]]
    assert all(r.pfd_rst and not r.lock for r in back[:3]), "pins not forced on the edges after the return"
    assert all(r.band == band for r in b.since(t_stop)), "band changed"
    assert not b.recs[-1].ref_lost
    w.check()


@cocotb.test()
async def ref_loss_in_search(dut):
    """RC-1: the reference stops for 1 us during the last window of the search (its third).  On return the
    sequencer enters REFWAIT on the third refclk edge (ref_lost through two refclk flops, RC-5), restarts SEARCH
    (no band is valid), never ACQUIRE on the unfinished trial, and locks; the window open over the stop ends with
    no count."""
    p = case_params("tt")
    b = await bring_up(dut, p)
    w = LossWatch(dut)
    await b.cycles(20 * US, until=lambda r: int(dut.u_search.bitidx.value) == 0 and int(dut.u_search.st.value) == 2)
    await b.cycles(100)
    t_stop = b.recs[-1].t_s + 8e-9
    b.ref_on = False
    await b.cycles(1 * US)
    t_back = b.t0_ps
    b.ref_on = True
    lock_us = await run_to_lock(b)
    seq = states_seen(b.since(t_stop))
    dut._log.info("after the stop: %s; lock_us %.2f", seq, lock_us)
    assert seq[:3] == ["SEARCH", "REFWAIT", "SEARCH"], seq
    assert "ACQUIRE" in seq and seq.index("ACQUIRE") > 2, seq
    assert b.recs[-1].band in nearest_bands(p)
    enter = next(t for t, _, z in w.transitions if z == "REFWAIT")
    assert w.edges_in(t_back - 1, enter) == 3, f"REFWAIT on edge {w.edges_in(t_back - 1, enter)} after the return"
    w.check()


@cocotb.test()
async def forced_acquire_strap(dut):
    """DR-3: with the strap, reset goes straight to ACQUIRE with pd and pre low and the forced band; div_rstb is
    low for >= 2 reference cycles with pfd_rst high and released with pfd_rst on one edge; the loop locks."""
    p = case_params("tt")
    band = min(nearest_bands(p))
    b = await bring_up(dut, p, force_acq=1, force_band=band)
    in_reset = [r for r in b.recs if not r.rst_n]
    assert all(not r.pd and not r.pre and r.band == band and r.pfd_rst and not r.div_rstb for r in in_reset[1:]), \
        "reset pattern with the strap"
    lock_us = await run_to_lock(b, max_cycles=15 * US)
    dut._log.info("strap: lock_us = %.3f (the model's oscillator starts %.2f us after pd falls)", lock_us,
                  (p.bias_start_s + p.osc_start_s) * 1e6)
    after = b.since(b.release_s)
    seq = states_seen(after)
    assert seq[-2:] == ["ACQUIRE", "LOCKED"] and set(seq) <= {"OFF", "ACQUIRE", "LOCKED"}, seq
    assert all(not r.pd and not r.pre for r in after), "pd or pre high after release"
    k = next(i for i, r in enumerate(after) if r.div_rstb)
    low = [r for r in after[:k] if r.state == "ACQUIRE"]
    assert len(low) >= 2 and all(r.pfd_rst for r in low), f"div_rstb low {len(low)} ACQUIRE cycles"
    assert not after[k].pfd_rst, "pfd_rst and div_rstb not released on one edge"
    assert all(r.band == band for r in after)
    st = await b.read(ADDR["STATE"])
    assert st & 0x08, "strap not reported"


RESET_OSC = 150     # reset held 1.2 us with the strap (pd low): the model's oscillator runs 0.9 us after pd falls
FIRST_LOCK = 256 + 32   # lock on the first monitor window: its 256 cycles, 8 drain cycles and the wait after the
                        # release, with room to spare; the second window would end near 2 x 256


@cocotb.test()
async def first_window_after_release(dut):
    """DR-37: the strap's first acquisition after reset, with the oscillator already running when ACQUIRE releases
    div_rstb (reset held 1.2 us with pd low) and no pe_flag after the release (the bench holds it low, as where the
    loop's first compared edge falls within the monitor's threshold).  fb has not run since reset, so its first two
    edges release the fb-domain reset, and the window enable's two fb flops take two more: a window opened at the
    release counts 254 and reads as a frequency error.  The first monitor window must open after fb's second edge,
    count 256 +- 1, and lock must rise on its result, within one window (and its drain) of the release, and hold."""
    p = case_params("tt")
    band = min(nearest_bands(p))
    b = LoopBench(dut, p)
    b.pe_hold = True
    await b.start()
    opened, ended, fb_rises, rel = [], [], [], []

    async def watch():
        while True:
            await RisingEdge(dut.refclk)
            t = get_sim_time("ps")
            await ReadOnly()
            if int(dut.owner_search.value):
                continue
            if int(dut.u_win.started.value):
                opened.append(t)
            if int(dut.u_win.done.value):
                ended.append((t, int(dut.u_win.count.value)))

    async def fb_edges():
        while True:
            await RisingEdge(dut.fb)
            fb_rises.append(get_sim_time("ps"))

    async def release():
        while True:
            await RisingEdge(dut.div_rstb)
            rel.append(get_sim_time("ps"))

    for c in (watch(), fb_edges(), release()):
        cocotb.start_soon(c)
    await b.reset(cycles=RESET_OSC, force_acq=1, force_band=band)
    await b.cycles(3 * 256, until=lambda r: r.lock)
    assert rel, "div_rstb never released"
    t_rel = rel[-1]
    assert b.recs[-1].lock, f"no lock within {3 * 256} cycles of the reset release; states {states_seen(b.recs)}"
    t_lock = b.recs[-1].t_s * 1e12
    n_lock = (t_lock - t_rel) / T_PS
    wins = [t for t in opened if t > t_rel]
    fb_before = sum(1 for t in fb_rises if t_rel < t < wins[0]) if wins else 0
    counts = [n for t, n in ended if t > t_rel and t <= t_lock]
    dut._log.info("release %.3f us after the reset release; first monitor window opens %.1f cycles after it, "
                  "after %d fb edges; window counts before lock %s; lock %.3f us (%.1f cycles) after the release, "
                  "phase error %.1f ps", (t_rel * 1e-12 - b.release_s) * 1e6,
                  (wins[0] - t_rel) / T_PS if wins else math.nan, fb_before, counts, n_lock * T_PS * 1e-6, n_lock,
                  b.recs[-1].phase_err_s * 1e12)
    assert fb_rises and fb_rises[0] > t_rel, "fb ran before the release"
    assert n_lock <= FIRST_LOCK, \
        f"lock {n_lock:.0f} cycles after the release, not on the first window (within {FIRST_LOCK}); counts {counts}"
    assert fb_before >= 2, f"first monitor window opened after {fb_before} fb edges of the release"
    assert len(counts) == 1 and abs(counts[0] - 256) <= 1, f"window counts before lock {counts}"
    await b.cycles(HOLD, until=lambda r: not r.lock)
    assert b.recs[-1].lock and b.recs[-1].state == "LOCKED", "lock not held"


@cocotb.test()
async def offcentre_nonlinear_table(dut):
    """DR-6: a nonlinear band table with uneven steps (55 to 198 MHz) and 4.0 GHz in band 6, near its
    neighbour: the search picks the band nearest 4.0 GHz at vi_preset and the loop locks."""
    p = case_params("offcentre")
    assert nearest_bands(p) == {6}
    await cold_start(dut, "offcentre")


@cocotb.test()
async def reset_mid_search(dut):
    """Reset in the middle of a search: the outputs take the reset pattern at once, and after release the
    sequence starts again from OFF and the search picks the right band."""
    p = case_params("tt")
    b = await bring_up(dut, p)
    await b.cycles(20 * US, until=lambda r: r.state == "SEARCH")
    await b.cycles(500)
    b.rst_n = 0
    t_rst = b.recs[-1].t_s + 8e-9
    await b.cycles(10)
    b.rst_n = 1
    during = [r for r in b.since(t_rst) if not r.rst_n]
    assert during and all(r.pd and r.pre and r.pfd_rst and not r.div_rstb and not r.lock and r.band == 0
                          for r in during), "reset pattern"
    await b.cycles(30 * US, until=lambda r: r.state == "ACQUIRE")
    seq = states_seen(b.since(b.release_s))
    assert seq == ["OFF", "BIAS", "SEARCH", "ACQUIRE"] or seq == ["BIAS", "SEARCH", "ACQUIRE"], seq
    assert b.recs[-1].band in nearest_bands(p)


@cocotb.test()
async def registers(dut):
    """Register block: reset values, writes and reads, refused and saturated writes (wr_err), read-only and
    unmapped addresses, run low powering down."""
    b = await bring_up(dut, case_params("tt"), force_band=5)
    await b.cycles(2)
    got = {k: await b.read(a) for k, a in ADDR.items()}
    assert got["CTRL"] == 0x01 and got["FBAND"] == 5 and got["WINK"] == 8 and got["SETTLE"] == 16, got
    assert got["STATE"] & 0x07 == 1 and not got["STATE"] & 0x18, got
    await b.write(ADDR["FBAND"], 3)
    assert await b.read(ADDR["FBAND"]) == 3
    await b.write(ADDR["FBAND"], 9)                      # out of range: refused
    assert await b.read(ADDR["FBAND"]) == 3
    assert await b.read(ADDR["STATE"]) & 0x10, "wr_err not set by a refused write"
    await b.write(ADDR["CTRL"], 0x09)                    # clear
    assert not await b.read(ADDR["STATE"]) & 0x10, "wr_err not cleared"
    await b.write(ADDR["WINK"], 3)                       # saturates to 8
    assert await b.read(ADDR["WINK"]) == 8
    await b.write(ADDR["WINK"], 200)                     # saturates to 12
    assert await b.read(ADDR["WINK"]) == 12
    await b.write(ADDR["WINK"], 10)
    assert await b.read(ADDR["WINK"]) == 10
    await b.write(ADDR["SETTLE"], 0)                     # saturates to 1
    assert await b.read(ADDR["SETTLE"]) == 1
    assert await b.read(ADDR["STATE"]) & 0x10
    await b.write(ADDR["CTRL"], 0x09)
    await b.write(ADDR["STATUS"], 0xFF)                  # read-only: refused
    assert await b.read(ADDR["STATE"]) & 0x10
    await b.write(0xC, 0x55)                             # unmapped: refused, reads 0
    assert await b.read(0xC) == 0
    await b.write(ADDR["CTRL"], 0x0E)                    # run low, relock, restart and clear
    assert await b.read(ADDR["CTRL"]) == 0x02, "restart and clear must read 0"
    assert b.recs[-1].pd == 1 and b.recs[-1].state == "OFF", "run low must power down"
    await b.write(ADDR["CTRL"], 0x01)
    await b.cycles(3)
    assert b.recs[-1].state == "BIAS" and b.recs[-1].pd == 0


@cocotb.test()
async def freq_monitor_known_offset(dut):
    """Frequency monitor against a known offset: after search_fail (loop open, vi at vi_preset, vp at vpref) the
    oscillator runs at the table's frequency of the left band; FERR must equal its count error over 2^k cycles
    (k = 8 and 10) within one count, and PERR must be 0."""
    p = case_params("noreach")
    b = await bring_up(dut, p)
    await run_to_state(b, "FAIL", 20 * US)
    for k in (8, 10):
        await b.write(ADDR["WINK"], k)
        await b.cycles(2 * (1 << k) + 40)                # a whole window opened after the write
        st = await b.read(ADDR["STATUS"])
        band = (st >> 4) & 7
        ferr = await b.read(ADDR["FERR"])
        ferr = ferr - 256 if ferr >= 128 else ferr
        want = count_for(p, p.band_freq(band, p.vi_preset), 1 << k) - (1 << k)
        want = max(-128, min(127, want))
        dut._log.info("k %d band %d: FERR %d, table %.2f", k, band, ferr, want)
        assert abs(ferr - want) <= 1.0, f"k {k}: FERR {ferr}, expected {want:.2f}"
        assert await b.read(ADDR["PERR"]) == 0


@cocotb.test()
async def lost_after_freq_step(dut):
    """Loss of lock after a frequency step: in lock after a cold start, every band's frequency steps up by
    300 MHz (beyond what vi can pull back); lock falls and lost is set; with relock low the sequencer stays in
    LOST; with relock high it searches again, picks the band nearest 4.0 GHz of the stepped table and locks."""
    p = case_params("tt")
    b = await bring_up(dut, p)
    await run_to_lock(b)
    band0 = b.recs[-1].band
    t_step = b.recs[-1].t_s + 8e-9
    stepped = replace(p, band_f=tuple(tuple(f + 300e6 for f in row) for row in p.band_f))
    b.model.p = stepped
    await b.cycles(6 * US, until=lambda r: r.state == "LOST")
    after = b.since(t_step)
    assert after[-1].state == "LOST" and not after[-1].lock, f"lock not lost: {states_seen(after)}"
    dut._log.info("lost %.2f us after the step", (after[-1].t_s - t_step) * 1e6)
    assert await b.read(ADDR["STATUS"]) & 0x02, "lost not set"
    await b.cycles(300)
    assert b.recs[-1].state == "LOST", "left LOST with relock low"
    t_relock = b.recs[-1].t_s + 8e-9
    await b.write(ADDR["CTRL"], 0x03)                    # run, relock
    await run_to_lock(b)
    seq = states_seen(b.since(t_relock))
    dut._log.info("relock: %s, band %d -> %d", seq, band0, b.recs[-1].band)
    assert seq[:4] == ["LOST", "SEARCH", "ACQUIRE", "LOCKED"], seq
    assert b.recs[-1].band in nearest_bands(stepped) and b.recs[-1].band < band0


SLOW = 6          # a slow reference: one edge in SLOW periods (48 ns), a gap in which the detector trips
SLOW_EDGES = 8    # edges of one slow spell
TRIP_FALLS = 6    # the detector trips on the 6th fb fall after the last edge it sees (two flops, MISS_LIMIT 4)
TRIP_AT_PS = (-100, 100, 1000, 3000, 5000, 7000)   # the search spells' trips against the spell's second edge


async def slow_spell(b):
    """The reference at one edge in SLOW periods for SLOW_EDGES edges, then at speed; returns the time (ps) of the
    spell's first edge."""
    t_first = b.t0_ps
    for k in range(SLOW * SLOW_EDGES):
        b.ref_on = k % SLOW == 0
        await b.cycles(1)
    b.ref_on = True
    await b.cycles(100, until=lambda r: r.state != "REFWAIT")
    return t_first


def check_spell(w, b, t_first, want):
    """A slow spell from t_first: the sequencer's ref_lost input changed on refclk edges only; one trip, in its
    first gap; REFWAIT entered on the 3rd or 4th refclk edge after the trip and left on the 3rd or 4th after the
    detector clears; pfd_rst high and lock low at the pins from the trip until REFWAIT is left; the states from
    t_first begin with `want`.  Returns the trip's signed time (ps) from the nearest refclk edge."""
    w.check_edges()
    trips = [t for t, v in w.lost if v and t >= t_first]
    clears = [t for t, v in w.lost if not v and t >= t_first]
    assert len(trips) == 1 and trips[0] < t_first + (SLOW + 1) * T_PS, f"trips at {trips} ps, spell at {t_first}"
    t_trip = trips[0]
    enter = [t for t, _, z in w.transitions if t > t_trip and z == "REFWAIT"]
    leave = [t for t, a, _ in w.transitions if t > t_trip and a == "REFWAIT"]
    assert enter and leave and clears, f"REFWAIT entered {enter[:1]}, left {leave[:1]}, ref_lost cleared {clears}"
    n_in, n_out = w.edges_in(t_trip, enter[0]), w.edges_in(clears[0], leave[0])
    assert n_in in (3, 4) and n_out in (3, 4), f"REFWAIT on edge {n_in} after the trip, left on {n_out} after"
    held = [r for r in b.recs if t_trip < r.t_s * 1e12 < leave[0]]
    assert held and all(r.pfd_rst and not r.lock for r in held), "pfd_rst or lock not forced while ref_lost"
    seq = states_seen([r for r in b.recs if r.t_s * 1e12 >= t_first])
    assert seq[:len(want)] == want, seq
    return w.nearest_edge(t_trip)


@cocotb.test()
async def ref_slow_phases(dut):
    """RC-5: the reference runs slow (one edge in 6 periods, 48 ns, for 8 edges), so that the fb-clocked detector
    trips while refclk still toggles: six times in the search, the fb phase chosen so that the trip falls 100 ps
    before a refclk edge, 100 ps after one, and 1, 3, 5 and 7 ns after it; then once in lock.  The sequencer's
    ref_lost input and STATUS's inputs change only on refclk edges; REFWAIT comes on the 3rd or 4th edge after the
    trip, pfd_rst is high and lock low from the trip; then SEARCH again with no band valid, or from lock ACQUIRE
    with the same band (RC-1), and lock.  No x, no illegal state or transition, and no window open over a gap
    ends with a count."""
    p = case_params("tt")
    b = await bring_up(dut, p)
    w = LossWatch(dut)
    await b.cycles(20 * US, until=lambda r: r.state == "SEARCH" and int(dut.u_win.started.value) == 1)
    offsets = []
    for want_ps in TRIP_AT_PS:
        for _ in range(2 * SLOW * US):
            t_fb = w.fb_period()
            f_a = (w.falls[-1] - b.t0_ps) % t_fb        # the first fb fall after the next period's edge
            if abs(f_a + TRIP_FALLS * t_fb - SLOW * T_PS - want_ps) <= 40:
                break
            await b.cycles(1)
        else:
            raise AssertionError(f"no fb phase puts the trip at {want_ps} ps (fb period {t_fb:.0f} ps)")
        assert b.recs[-1].state == "SEARCH", f"the search ended before the spell at {want_ps} ps"
        t_first = await slow_spell(b)
        off = check_spell(w, b, t_first, ["SEARCH", "REFWAIT", "SEARCH"])
        st = await b.read(ADDR["STATUS"])
        assert not st & 0x84, f"STATUS {st:#04x} after the spell: band_valid or ref_lost set"
        dut._log.info("slow spell in SEARCH: trip %+d ps from a refclk edge (aimed %+d)", off, want_ps)
        offsets.append(off)
    assert any(-250 <= o < 0 for o in offsets) and any(0 < o <= 250 for o in offsets), offsets
    assert max(offsets) - min(offsets) >= 6000, offsets
    await run_to_lock(b)
    band = b.recs[-1].band
    assert band in nearest_bands(p)
    t_first = await slow_spell(b)
    off = check_spell(w, b, t_first, ["LOCKED", "REFWAIT", "ACQUIRE"])
    dut._log.info("slow spell in lock: trip %+d ps from a refclk edge", off)
    await run_to_lock(b, max_cycles=15 * US)
    after = [r for r in b.recs if r.t_s * 1e12 >= t_first]
    assert states_seen(after)[:4] == ["LOCKED", "REFWAIT", "ACQUIRE", "LOCKED"], states_seen(after)
    assert all(r.band == band for r in after), "band changed"
    w.check()
