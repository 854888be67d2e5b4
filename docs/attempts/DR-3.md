# DR-3: the transistor loop run by its logic in forced-acquire mode

The bench is `benches/loop_logic.py` with the deck `benches/loop_logic.sp`: the whole PLL of circuits/pll.sp on
transistors, with pll_ctrl (rtl/) compiled by Icarus Verilog 13 and run inside ngspice 45 by d_cosim, force_acq
= 1 and force_band = 4 (the loop bench's band at tt). The reference comes through 2 kΩ with 100 ps edges and
clocks the logic from the same pin; the logic's inputs pass a mid-supply threshold with 10 ps of delay, its
outputs change 150 ps after their clock edge (an estimate of a flop and an output buffer) with 100 ps edges
through 1 kΩ into the pins. Every node starts as the loop bench starts it (the tank at a zero crossing of
tp − tn, the divider latches in their reset state, vi at the loop bench's trimmed 0.581325 V), the rest at the
operating point with pd low (bias settled); rst_n is released at 14 ns, and the logic releases the loop on the
7th reference edge after it (66.1 ns). Trap, 5 ps maximum step, trtol kept at 7 (`set xtrtol=7`), one thread.

Every figure below is at tt, **transistors, drawn blocks extracted**: pfd, cp_prop and cp_int from make pex's
merged extraction (the netlists of the clean-clone CI's pfd with the 0.7 µm complement NMOS, copied to
build/h_dr3/pex before the runs), the other cells from circuits/ at commit 72a73f6. The phase error is fb's
edge minus the reference edge at the PFD's inputs, paired in order from the release as the PFD pairs them
(negative: fb leads).

| # | run (build/h_dr3/) | logic | first error | zero crossing | largest overshoot | error at 1.70 µs | within 50 ps | pe_flag clear | lock pin | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | short_tt (24 cycles) | rtl/ of 72a73f6 | −4307 ps | | | | | | | 337 s for 206 ns |
| 1 | base_tt (220 cycles, 1.77 µs) | rtl/ of 72a73f6 | −4307 ps | after cycle 31, 0.25 µs | +784 ps at 0.48 µs | +90.7 ps | not by the run's end | 1.61 µs | low at the end | 2889 s |
| 2 | neg_tt (250 cycles, 2.01 µs) | 72a73f6 with the falling-edge release (f6a1719 on 7e0e328) | −306 ps | after cycle 20 | +32 ps | +22.7 ps | cycle 15, 0.116 µs | 0.100 µs | low at the end (run ends 1.94 µs after the release) | 3199 s |

Times are from the release (pfd_rst's fall at the pin, 66.36 ns).

## Attempt 0: the deck, and the CPU a microsecond

Changed: the new deck and bench, 24 reference cycles from rst_n's release (206 ns). Gave: the d_cosim ports
map as the module declares them (vectors most significant bit first: band 4 on b2 alone); the pins take the
reset pattern at the first reference edge (2.36 ns at the pins) because d_cosim starts its outputs at 0 at the
operating point, so the operating point sees band 0 and pfd_rst low and needed source stepping (dynamic and
true gmin stepping failed, one singular-matrix warning at a varactor replica's node, then source stepping
converged); the open-loop frequency from that start was 3.9927 GHz over 10–26 ns and 3.9969 GHz over 42–66 ns
(the band step at 2.4 ns and the oscillator's start transient). fb's first edge came 3.69 ns after the
release edge (66.11 ns at the PFD), 4.31 ns ahead of the next reference edge, so the first compared error was
−4307 ps, as the review's 4–6 ns said. The run took 337 CPU-s for 206 ns: 1.64 CPU-s a nanosecond, about
27 CPU-minutes a microsecond, so 90 CPU-minutes hold about 3.3 µs. Why: to size the long run.

## Attempt 1: the logic as it is, 1.77 µs

Changed: 220 reference cycles from rst_n's release (`python3 benches/loop_logic.py --corner tt --cycles 220
--pex build/h_dr3/pex`). Gave: the loop acquires without a cycle slip, but slowly. With fb 4.3 ns ahead, the
PFD's DN pulses hold vp between 0.06 and 0.15 V for the first 16 cycles and the error shrinks by 80–160 ps a
cycle; the integral pump winds vi down by 84 mV in that time (0.5813 → 0.4975 V at cycle 33), some 25–40 MHz
through the oscillator's K_i (295–492 MHz/V over vi at tt, schematic), so the error overshoots through zero at cycle 31 (0.25 µs) to +784 ps at cycle
60 (0.48 µs); from there the integral path recovers over microseconds: +463 ps at 0.80 µs, +192 ps at 1.20 µs,
+103 ps at 1.60 µs, +90.7 ps at cycle 212 (1.70 µs), vi 0.5737 V, falling about 10 % every 10 cycles. pe_flag,
high without a break from 0.27 µs, fell for good at 1.61 µs. Final frequency over the last 8 cycles 4.00051 GHz
(still pulling the phase in). Within 50 ps: not by the run's end (about 2.2 µs by the last cycles' rate, an
extrapolation). The lock pin stays low: the logic qualifies lock 256 cycles after the last flag and after a
monitor window opened behind it, so it would rise near 1.61 + 2.1 ≈ 3.7 µs (from the RTL's counts, not run).
Why it is slow: the start is a phase error of more than half a reference period, and the proportional path
cannot slew it away before the integral path has wound up; the hold that the loop bench measures (230 ps) is
never in this regime.

## Attempt 2: ACQUIRE's release on the falling reference edge

Changed: rtl/pll_ctrl.sv and rtl/ctrl_seq.sv (commit f6a1719): in ACQUIRE, pfd_rst and div_rstb are released
together on the falling reference edge half a period after the state's rising edge (a falling-edge copy of each
pin's flop; div_rstb's releases in SEARCH and REFWAIT stay on the rising edge); run neg_tt, 250 cycles
(`--rtl` pointing at the RTL of 72a73f6 with the change; the commit sits on 7e0e328, whose change concerns only
how ref_lost reaches the sequencer). Logic bench with the change on 7e0e328: 16 of 16 cases, x_outputs 0, cold
starts 14.886 / 14.054 / 15.014 µs (14.862 / 14.022 / 15.006 before), strap case 5.342 µs; the planted logic
fault still fails 10 cases. Gave: release at 70.36 ns, fb's first edge 306 ps ahead of the next reference
edge; the error −91.6 ps at cycle 11, within 50 ps from cycle 15 (0.116 µs) on, through zero after cycle 20, +32 ps
at cycle 41 and then +22.7 ps at 1.70 µs, +22.1 ps at the last cycles (the static error the proportional and
integral paths leave; the loop bench's hold at tt is 5.4 ps over its 40 cycles), vi 0.5844 → 0.5806 V, no slip;
pe_flag clear from 0.100 µs; final frequency 4.00001 GHz over the last 8 cycles; 3199 CPU-s. The lock pin was
still low when the run ended, 1.94 µs after the release: the logic qualifies lock 256 cycles (2.05 µs) after
the last flag with a monitor window opened behind it, so it would rise near 0.10 + 2.1 ≈ 2.2 µs (from the RTL's
counts, not run). Why it works: fb's first edge now falls a fraction of a nanosecond from the reference edge,
a phase step the proportional path removes in a few cycles without winding the integral path up.

State: the transistor loop runs the logic through d_cosim in forced-acquire mode, and with the falling-edge
release it settles within 50 ps 0.116 µs after the release (tt, drawn blocks extracted); the lock pin was not
reached in the run (needs about 2.3 µs after the release, about 320 cycles from rst_n and 75 CPU-minutes at
this deck's 27 CPU-minutes a microsecond). Not run: ss_hot, ff_cold, and the schematic netlist.

## Attempt 3: until the lock pin, with the reference receiver, at three corners

Changed: the deck stops itself 32 reference cycles after the lock pin rises (ngspice's stop when), within a budget
of 480 reference cycles from rst_n's release; the logic's APB port reads the STATE register at every edge, so the
sequencer's state is on three observation nodes; the loop now has the reference receiver and fb's matched stage
(circuits/refrx.sp, RC-6). Runs: build/h_dr3b/CORNER, three side by side, one thread each, drawn blocks extracted
(make pex of the working tree). Gave, at ss_hot (5464 CPU-s for 3.85 us): first error +629 ps, no slip, within
50 ps from cycle 49 (0.39 us after the release), pe_flag clear from 0.14 us, hold error 3.6 ps over the last 8
cycles, 4.0000 GHz; the lock pin still low at the budget's end, the state ACQUIRE. tt and ff_cold were stopped at
3.3-3.8 us with no lock either. Why: the deck held rst_n low from t = 0; the RTL's flops reset on negedge rst_n,
so with no edge the fb-domain counter (which fb cannot clock until div_rstb's release) was never reset and every
monitor window's count was unknown, so freq_ok, which lock waits for, never rose. An Icarus run of pll_ctrl alone
(a bench clock as fb, 300 ps behind the reference, no pe_flag) gave window counts of x with that reset, and with a
reset edge 254, then 256, and lock 4.27 us after the release (the first window opens at the release and counts the
divider's start; a window restarted by a late pe_flag would end about 2.1 us after the flag).

## Attempt 4: a reset edge

Changed: benches/loop_logic.sp drives rst_n high at the operating point, low at 1 ns and high again at 14 ns (as
the cocotb bench resets the logic); budget 600 reference cycles (4.8 us, the lock at 4.27 us after the release
with no flag, plus the hold); the three corners side by side (build/run/CORNER/loop_logic; make loop-logic-all
runs them so). Gave: tt and ss_hot lock 2.260 and 2.300 us after the release and hold the pin 32 cycles (hold
error 5.5 and 2.4 ps, 68.1 and 64.9 CPU-minutes; docs/runs.md); ff_cold had not locked by 2.7 us of simulated
time when this landing was made. Why tt and ss_hot lock near 2.3 us: a pe_flag early after the release (cleared at
0.09 and 0.13 us) restarts the monitor's window, and the window that follows counts 256. Where no flag comes, the
first window opens with the release and counts 254 (the Icarus run above), so lock waits for the next window
(signoff/pending logic_first_window_short).

## The first window mended (DR-37)

Changed: rtl/ctrl_seq.sv opens ACQUIRE's first monitor window 4 cycles after div_rstb's release (MON_WAIT: on the
rising edge 36 ns after the pins' release), past fb's second edge. Why it was short: with the strap, fb has not run
since reset when div_rstb is released, and its first two edges release the fb-domain reset, which holds the window
enable's two fb flops, so a window opened at the release missed two edges. Gave (logic bench, the RTL in Icarus
around the model, case first_window_after_release: strap, reset held 1.2 µs so the model's oscillator runs at the
release, pe_flag held low by the bench): the first window opens after 4 fb edges, counts 255 (the loop still
taking in fb's 5 ns lead; ±1 is accepted) and lock rises on its result 2.172 µs after the release; on the RTL
before the change the same case counts 253, locks on the second window at 4.268 µs and fails. The other 16 cases
pass with the cold starts unchanged (14.886 / 14.054 / 15.014 µs). Not run: the transistor loop (make
loop-logic) with the change.

## The lock's hold counted (DR-36)

Changed: benches/loop_logic.py counts the reference edges after the lock pin's last rise with the pin high to the
record's end (lock_held_cycles) and gives lock_us only when they are at least 32; fewer is "not reached" (exit 2).
The deck runs the 32 cycles past its budget when the pin rises near the budget's end, so a lock that rose within
the budget is held in full, and a run whose pin has not risen by the budget still ends there. Shown by
tests/test_loop_logic.py (a pin rising 2 and 31 cycles before the record's end: not reached; 32: the lock time)
and by the deck's stop logic run on a small deck (a pin rising at 50 and 95 ns of a 100 ns budget: stopped 20 ns
after the rise, at 70 and 115 ns; no rise: stopped at 100 ns). Not run: the transistor loop with the change.
