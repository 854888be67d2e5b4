# pll_ctrl: the logic's description

The sequencer, band search, lock detection, register block, frequency and phase monitor and the reference-activity
detector, in synthesisable SystemVerilog on the 125 MHz reference (rtl/, one module a file, top `pll_ctrl`).
Its bench is `python3 benches/logic.py` (`make logic`): every cocotb case below, with the logic's loops closed
through the model's per-cycle stepper (model/stepper.py), and the Icarus reset test. Figures on this page come
from that bench (the RTL in Icarus 13 under cocotb 2.1, around the model at the parameter sets of
tests/cases/logic_*.json); none comes from transistors.

## Pins

| pin | dir | meaning |
|---|---|---|
| refclk | in | 125 MHz reference |
| rst_n | in | asynchronous reset, active low; released in step with refclk (two flops), and with fb in the fb domain |
| fb | in | divider output, 103–154 MHz (the oscillator's 3.3–4.8 GHz range over 32) |
| pe_flag | in | pemon's flag, synchronised by two refclk flops |
| force_acq, force_band[2:0] | in | forced-acquire strap and forced band, sampled on the first refclk edge after the synchronised release |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0] / prdata[7:0] | in / out | APB-style register port on refclk |
| band[2:0] | out | oscillator band, code 0 the slowest |
| pre | out | 1: vi preset to mid-rail |
| pfd_rst | out | 1: the PFD's outputs held low (pumps idle) |
| div_rstb | out | 0: div4 held in reset (fb stops) |
| pd | out | 1: powered down |
| lock, ref_lost | out | lock detected; reference lost |

Every output is a flop, or a flop gated by reset or by ref_lost, so none glitches (pfd_rst and div_rstb each join
a rising-edge flop and its falling-edge copy, which never change on one edge in opposite directions). From reset
until the first
refclk edge after the synchronised release the pins hold the reset pattern: pd, pre, pfd_rst high, div_rstb
low, band 0; with the strap, pd and pre low and band = force_band (DR-3).

## States and transitions (rtl/ctrl_seq.sv)

| state (code) | pd | pre | pfd_rst | div_rstb | lock | leaves to |
|---|---|---|---|---|---|---|
| OFF (0) | 1 | 1 | 1 | 0 | 0 | BIAS when CTRL.run (reset value 1); with the strap ACQUIRE, band = forced band |
| BIAS (1) | 0 | 1 | 1 | 0 | 0 | SEARCH after 188 cycles (1.5 µs: bias 1 µs and oscillator 0.5 µs of the cold-start budget) |
| SEARCH (2) | 0 | 1 | 1 | **1** | 0 | ACQUIRE with the search's band (band_valid set); FAIL on search_fail |
| ACQUIRE (3) | 0 | 0 | 1, then 0 | 0, then 1 | 0 | LOCKED (below); LOST after 8000 cycles (64 µs) without |
| LOCKED (4) | 0 | 0 | 0 | 1 | 1 | LOST (below) |
| LOST (5) | 0 | 0 | 0 | 1 | 0 | with CTRL.relock a new search (with the strap ACQUIRE with the forced band); else stays, loop closed |
| FAIL (6) | 0 | 1 | 1 | 1 | 0 | CTRL.restart or reset only: the loop stays open on the nearest band |
| REFWAIT (7) | 0 | held | 1 | 1 | 0 | when the reference is back: ACQUIRE if band_valid, else SEARCH (RC-1) |

- **ACQUIRE**: pre is released on entry; div_rstb is low and pfd_rst high for 4 reference cycles (≥ 2), then both
  are released on one edge: the falling reference edge half a period after the state's rising edge (DR-3).
  div4's first output edge comes 2–4 ns (its second 500 MHz clock edge) after its release, so a release on the
  rising edge put fb's first edge 4–6 ns ahead of the next reference edge (4.3 ns at tt on transistors, drawn
  blocks extracted, in the loop run by the logic, run base_tt of the DR-3 attempts, attempt 1: not settled to
  50 ps 1.7 µs later), and the falling edge puts it within about 2 ns of that edge (attempt 2). div_rstb's other releases (SEARCH, REFWAIT) stay on the rising edge. LOCKED once
  256 cycles in a row (2.05 µs) pass with no pe_flag **and** the last monitor window, opened after the release
  and after the last flag, counts within ±1 of its target. The window keeps an oscillator that has not started
  (no fb, so no flag) from qualifying.
- **ACQUIRE's first monitor window** (DR-37) opens 4 cycles after div_rstb's release (MON_WAIT in
  rtl/ctrl_seq.sv: on the rising edge 4.5 periods, 36 ns, after the pins' release on the falling edge). fb's first
  edge comes 2–4 ns after the release, and when fb has not run since reset (the strap's first acquisition) its
  first two edges release the fb-domain reset, which holds the enable's two fb flops: a window opened at the
  release counted 254 of 256, read as a frequency error, and lock waited for the second window (4.27 µs after the
  release). Opened after fb's second edge (about 14 ns after the release at 103 MHz), the window finds the counter
  following its enable, and with no flag lock comes on the first window, 2.17 µs after the release
  (first_window_after_release).
- **LOCKED → LOST**: a monitor window opened in LOCKED ends with more than 8 pe_flag cycles, or with a frequency
  error beyond ±1 count (±1 is the window's own uncertainty, DR-6). LOST clears lock and sets the sticky
  STATUS.lost.
- **Reference lost**: ref_lost sends SEARCH, ACQUIRE, LOCKED and LOST to REFWAIT; it forces pfd_rst high and lock
  low at the pins at once, whether or not refclk runs (DR-9), so the pumps stop and vi holds on C_i. OFF, BIAS
  (no fb yet) and FAIL (loop already open) ignore it. The sequencer takes it through two refclk flops (RC-5): it
  enters REFWAIT on the third refclk edge after a stopped reference returns, or on the third or fourth after the
  detector trips while refclk still toggles, and leaves it on the third or fourth after the detector clears.
- CTRL.restart starts a new acquisition (SEARCH, or with the strap ACQUIRE) from any state but OFF; CTRL.run low
  goes to OFF from any state.
- band_valid is set only by a search that succeeds or by the forced band, and cleared on entering SEARCH (RC-1).

## Rules the RTL keeps

- **Divider released in SEARCH** (DR-1): div_rstb is released on entry to SEARCH so that fb toggles while the
  bands are counted; ACQUIRE pulses it low for at least 2 reference cycles (4) and releases it with pfd_rst on one
  falling reference edge (DR-3).
- **Band code direction** (RC-4): band[2:0] = 0 is the slowest band and 7 the fastest; a set bit switches its
  capacitor out. The search raises a bit when the count is too low. The model's band table is indexed by this
  code, from the oscillator bench's figures band<code>_lo_ghz and band<code>_hi_ghz, never by frequency order.
- **Reference loss during a search** (RC-1): a band_valid bit is set only by a successful search or a forced band
  and cleared on entering SEARCH. When the reference returns after ref_lost, the sequencer goes to ACQUIRE if
  band_valid is set, and restarts SEARCH otherwise; after search_fail the loop stays open. No count taken over the
  loss reaches a decision: a window whose enable was high while the reference was stopped or slow ends no sooner
  than its 8 drain cycles after the enable falls (the ninth refclk edge after the return at the earliest), and
  the REFWAIT entry (the third or fourth edge, RC-5) kills it first, so it ends with no count. A decision on the
  edges before REFWAIT uses only counts completed before the loss: a search whose last window had ended before
  it may still finish, and its band is then valid; an unfinished trial never is.
- **ref_lost sampled only through a synchroniser** (RC-5, rtl/ctrl_ref_detect.sv): the detector's ref_lost is
  an fb-domain flop, and a reference that runs slow or glitches while refclk still toggles, or a false trip,
  raises it with no timing relation to refclk. The sequencer and STATUS take it through two plain refclk flops
  (ref_lost_s). The pins' gating (pfd_rst high, lock low, the ref_lost pin) takes a second copy, two refclk flops
  set asynchronously by ref_lost and released in step with refclk (ref_lost_r), which reaches no D input.
- **Reference-activity detector** (RC-2, rtl/ctrl_ref_detect.sv): a ref-clocked toggle flop is sampled on fb's
  falling edge, half a reference period from the edges the loop aligns, through two fb flops, and a third shows
  a toggle; the clock-tree and data delays of that crossing are to be constrained in the flow so that the
  half-period margin holds at every corner. 4 fb cycles in a row with no toggle raise ref_lost; 4 in a row with
  a toggle clear it; misses count once the detector has seen its first toggle after reset (its synchroniser
  fills on the first fb edges). For fb between about 0.6 and 4 times f_ref (the search's 103–154 MHz) no two fb
  cycles in a row see no toggle while the reference runs, so it cannot trip in the search either.

## Band search (rtl/ctrl_search.sv, rtl/ctrl_window.sv)

Successive approximation on the three bits, then the comparison with the neighbour band: three windows, or four
when the result is band 0.

- Each trial band is held for the settling wait SETTLE × 8 reference cycles (reset value 16: 1.024 µs), then
  counted over one window of 256 reference cycles. At 4.0 GHz / 32 against 125 MHz the **target count is 256**;
  one count is 15.6 MHz.
- The SETTLE reset value is no shorter than the oscillator's band-switch settling: 1 µs is taken until the vco
  bench measures it (DR-14's estimate is 0.7–1 µs at ss_hot; the block target is 100 ns). At 1.024 µs a
  three-window search takes 9.5 µs (12.6 µs with a fourth window); at SETTLE = 2 (128 ns) 6.8 µs.
- Trial 4 first; a count at or below 256 keeps the trial bit (the band is too slow), a count above clears it.
  The three windows leave C, the last code whose count did not exceed the target. The pair to compare is
  (C, C + 1), or (6, 7) when C = 7. The SAR has already counted both bands of the pair for every result but
  C = 0 (trials 4, 2, 1 never count band 0), which takes a fourth window on band 0; counting a band again would
  only repeat a count already taken, so no other result takes one.
- The nearer of the pair's counts to 256 wins (a tie goes to the lower code). **search_fail** when the counts
  taken do not rise with the band code (any band counted at or below a slower band counted: a held divider
  counts 0 everywhere, a divider past its range counts low, DR-8), or when the pair does not bracket the target
  and the nearer count is more than 2 counts (31 MHz) from it (no band reaches 4.0 GHz); the search then leaves
  that nearest band, and the sequencer stays in FAIL with the loop open. An end band within 2 counts of the
  target at vi_preset is accepted: each band spans about ±90 MHz (±6 counts) about it over vi.
- The window engine reads the fb counter's synchronised value when the window opens, holds the enable high for
  the window, then low for 8 drain cycles, and takes end − start: both reads are of a still counter. A window
  never opens on the cycle of the previous window's done pulse (docs/failures.md, logic).

## Frequency and phase monitor (rtl/ctrl_monitor.sv)

In ACQUIRE (from 4 cycles after the release), LOCKED, LOST and FAIL the window engine runs windows of 2^k reference
cycles (k = WINK, 8–12) back to back. FERR is the signed count error against the target 2^k (fb edges in the window
minus 2^k, saturated to −128…127); PERR the pe_flag cycles in the same window (saturated at 255). A state change
abandons the window in progress (it drains with no result).

## Register map (rtl/ctrl_regs.sv)

APB-style, no wait states: a write takes effect on the edge of the access phase; read data is taken in the setup
phase and held through the access phase.

| addr | name | access | reset | bits | out-of-range write |
|---|---|---|---|---|---|
| 0x0 | CTRL | RW | 0x01 | [0] run, [1] relock, [2] restart (write 1, reads 0), [3] clear (write 1: clears lost and wr_err; reads 0) | bits 7:4 ignored |
| 0x1 | FBAND | RW | force_band pins | [2:0] forced band, taken at ACQUIRE entry with the strap | above 7: **refused** (value kept), wr_err set |
| 0x2 | WINK | RW | 8 | monitor window 2^k, k 8–12, taken when the next window opens (a window in progress keeps its k) | below 8: **saturates** to 8; above 12: to 12; wr_err set |
| 0x3 | SETTLE | RW | 16 | settling wait before each search window, × 8 reference cycles | 0: **saturates** to 1; wr_err set |
| 0x4 | STATUS | RO | 0x00 | [0] lock, [1] lost (sticky), [2] ref_lost, [3] search_fail, [6:4] band, [7] band_valid; lock and ref_lost from the synchronised ref_lost (RC-5), so a read whose setup phase ends on one of the first two refclk edges after the detector trips still shows the state before | refused, wr_err set |
| 0x5 | FERR | RO | 0x00 | last monitor window's frequency error, counts, two's complement | refused, wr_err set |
| 0x6 | PERR | RO | 0x00 | last monitor window's pe_flag cycles | refused, wr_err set |
| 0x7 | STATE | RO | 0x00 | [2:0] state code, [3] strap as sampled, [4] wr_err | refused, wr_err set |
| 0x8 | SCNTL | RO | 0x00 | last search window's count, bits 7:0 | refused, wr_err set |
| 0x9 | SCNTH | RO | 0x00 | last search window's count, bits 9:8 in [1:0] | refused, wr_err set |
| 0xA–0xF | — | — | — | read 0 | refused, wr_err set |

No register ever holds or returns x: every flop has a reset, and a refused write leaves the value it had.

## Clock crossings

| from → to | signal | scheme |
|---|---|---|
| refclk → fb | window enable | two fb flops (rtl/ctrl_fb_count.sv) |
| fb → refclk | fb edge count (14 bits) | registered Gray code, two refclk flops, then binary (rtl/ctrl_gray_sync.sv); read only while still |
| refclk → fb (falling edge) | reference toggle | two fb flops, a third for the toggle (rtl/ctrl_ref_detect.sv) |
| fb → refclk | ref_lost, to the sequencer and STATUS | two refclk flops (rtl/ctrl_sync2.sv in rtl/ctrl_ref_detect.sv) |
| fb → refclk | ref_lost, to the pins' gating only | two refclk flops set asynchronously by ref_lost, released in step with refclk; no D input takes them |
| pemon → refclk | pe_flag | two refclk flops (rtl/ctrl_sync2.sv) |
| rst_n → refclk, fb | reset | asynchronous assertion, release through two flops of each clock (rtl/ctrl_rst_sync.sv) |

The flow constrains refclk at 8 ns and fbclk at 6.5 ns, with the crossings bounded by set_max_delay.

## The bench's cases and what each shows

benches/logic/test_pll_ctrl.py, listed in benches/logic/cases.py; the harness (benches/logic/harness.py) reads
the outputs just after each reference edge, steps the model one period with them, drives fb's edges at the
returned times (falling half an fb period later) and pe_flag from mid-period (a case may hold fb or pe_flag low
instead), and stops refclk while the reference is lost (the model then steps with ref_on = False).

| case | parameter set | shows |
|---|---|---|
| cold_start_tt, cold_start_slow, cold_start_fast | logic_tt, logic_slow, logic_fast | OFF → BIAS → SEARCH → ACQUIRE → LOCKED, the band nearest 4.0 GHz at vi_preset, lock within 30 µs with the phase error ≤ 50 ps after it, lock held 5 µs (two monitor windows) with FERR within ±1 and PERR 0 (DR-6's ±1 count); DR-1 (div_rstb high and fb toggling in SEARCH); RC-2 (ref_lost never raised while the reference runs, the search's fb included) |
| search_cannot_succeed | logic_noreach (every band 500 MHz low) | search_fail, band_valid low, the nearest band (7) left, FAIL with pfd_rst and pre high, no lock |
| fb_held_must_fail | logic_tt, fb held low by the bench | DR-1's failing case (a divider that never leaves reset): the logic reports search_fail and never locks |
| search_counts_nonzero | logic_tt | DR-1: each window's count (256, 267, 263 on bands 4, 6, 5), read through SCNTL/SCNTH, within 1.5 counts of the table's (256.8, 267.9, 262.2) |
| search_counts_not_rising | logic_nonmono (band 6 at 3.80 GHz, below band 4) | DR-8: counts that do not rise with the code (band 6 counts 243 after band 4's 254) give search_fail with the loop open, not a lock on band 6 |
| ref_loss_in_lock_5us | logic_tt, strap | DR-9: reference stopped 5 µs in lock: ref_lost within 8 fb cycles, pfd_rst high and lock low throughout, vi held; on return LOCKED for two edges with the pins still forced, REFWAIT on the third (RC-5), ACQUIRE with the same band and relock; the checks of ref_slow_phases' watcher |
| ref_loss_in_search | logic_tt | RC-1: reference stopped 1 µs in the search's last (third) window: REFWAIT on the third edge after the return, SEARCH again, never ACQUIRE on the unfinished trial, and the window open over the stop ends with no count; locks on the right band |
| forced_acquire_strap | logic_tt, strap | DR-3: reset pattern with pd and pre low and the forced band; ACQUIRE straight after release; div_rstb low ≥ 2 cycles with pfd_rst high, both released on one edge; lock (5.34 µs from release, the model's oscillator starting 0.9 µs after pd falls) |
| first_window_after_release | logic_tt, strap, reset held 1.2 µs, pe_flag held low by the bench | DR-37: the oscillator runs when div_rstb is released and fb has not run since reset; no flag comes after the release (as where the loop's first compared edge falls within the monitor's threshold): the first monitor window opens after fb's second edge (after 4 fb edges), counts 255 (±1 allowed; the loop is still pulling fb's 5 ns lead in), and lock rises on its result, 2.17 µs (271.5 cycles) after the release, within the case's 288 cycles, and holds 5 µs. On the RTL before the mend the first window counts 253 and lock waits for the second: 4.268 µs (533.5 cycles), and the case fails |
| offcentre_nonlinear_table | logic_offcentre | DR-6: uneven band steps (55–198 MHz), curved in vi, 4.0 GHz in band 6: the search picks band 6 and locks |
| reset_mid_search | logic_tt | reset in a search: the reset pattern at once, then OFF → BIAS → SEARCH → ACQUIRE on the right band |
| registers | logic_tt | reset values, writes and reads, refused and saturated writes, read-only and unmapped addresses, run low to OFF |
| freq_monitor_known_offset | logic_noreach | FERR against the table's offset of the band left open: −14 at k = 8 (table −14.21), −56 at k = 10 (table −56.83); PERR 0 |
| lost_after_freq_step | logic_tt | every band stepped +300 MHz in lock: LOST (1.46 µs later, at the end of the monitor window), stays LOST while relock is low, then searches again (four windows: the result is band 0), picks band 0 and relocks |
| ref_slow_phases | logic_tt | RC-5: the reference slow (one edge in 6 periods, 48 ns, for 8 edges), so the detector trips while refclk still toggles: six times in the search, at fb phases chosen so that the trip falls 68 ps before a refclk edge, then 132, 1025, 3019, 5037 and 7031 ps after one (aimed −100, +100, +1000 … +7000 ps); then once in lock (5580 ps after an edge; logic bench at commit 7e0e328). Each time: the sequencer's ref_lost input and STATUS's inputs change on refclk edges only; REFWAIT on the 3rd or 4th edge after the trip, left on the 3rd or 4th after the detector clears; pfd_rst high and lock low from the trip; then SEARCH with band_valid and STATUS.ref_lost low, or from lock ACQUIRE with the same band and relock (RC-1); at every edge no x and no illegal state or transition of the sequencer, search or window; no window open over a gap of the reference ends with a count |

The Icarus reset test (benches/logic/tb_reset.sv) checks every output bit for x or z in reset, at the release,
after the synchronised release and 20 cycles later, without and with the strap; x_outputs counts the bits that
were unknown at any check (a copy of the RTL whose prdata resets to x gives 8).

On the RTL before RC-5's fix (ref_lost_r into the sequencer and STATUS; the cases of 7e0e328 around the rtl/ of
4eaa594, logic bench in a copy), ref_slow_phases fails at its first spell: the sequencer's ref_lost input changes
68 ps before a refclk edge, not on one; ref_loss_in_search and ref_loss_in_lock_5us fail too, REFWAIT coming on
the first edge after the return.

## Parameter sets of the cases (tests/cases/logic_*.json)

Written for these cases from the schematic figures of README.md and docs/runs.md (commit 9bac69d); they feed
the model only in this bench. logic_tt: the band table of tests/cases/model_tt_plan.json, I_p 278.7 µA, I_i
20.16 µA, R_p 7955 Ω (I_p·R_p 2.217 V), K_p 214 MHz/V, K_i 363 MHz/V, monitor threshold 100 ps, PFD reset 169 ps,
bias start 0.40 µs. logic_slow and logic_fast: that table mapped linearly onto the ss_hot and ff_cold ends
(3.536–4.330 and 3.698–4.432 GHz) with those corners' pump figures (I_p·R_p 2.138 and 2.337 V), K_p and K_i
scaled −15 % and +15 %, thresholds 148 and 74 ps, PFD reset 234 and 120 ps, bias start 0.46 and 0.33 µs.
Band settling 0.7, 1.0 and 0.5 µs: DR-14's estimate, until the vco bench measures it. logic_noreach: logic_tt
with every band 500 MHz lower. logic_nonmono: logic_tt with band 4 32 MHz lower and band 6 at 3.78–3.82 GHz. logic_offcentre: logic_tt with band centres 3.580, 3.660, 3.730, 3.840, 3.900,
3.955, 4.012, 4.210 GHz and f = centre + 380 MHz/V·(vi − 0.6) − 320 MHz/V²·(vi − 0.6)².

## Figures (logic bench, RTL in Icarus around the model)

Cold start, from reset release to lock rising for good with |phase error| ≤ 50 ps from then on
(`python3 benches/logic.py --cold-start tests/cases/logic_C.json --workdir DIR`, and the same in the cases
cold_start_C): 14.86 µs (tt), 14.02 µs (slow), 15.01 µs (fast), of which BIAS 1.5 µs and the three-window search
9.5 µs with the 1 µs settling wait; the rest is acquisition and the 2.05 µs qualification. Limit 30 µs,
budget 16 µs. The whole bench (15 cases and the reset test) took 13 s of wall time and 18 s of CPU time on the
shared 8-core machine. These figures are from the runs of `make logic` and of the cold-start runner at commit
053e06d; the model's stepper is that of model/stepper.py at that commit. At commit 7e0e328 (RC-5's synchroniser,
16 cases; `python3 benches/logic.py` in a copy of that commit) the cases cold_start_C give the same three lock
times (14.862, 14.022, 15.006 µs), 16 of 16 cases pass and x_outputs is 0; the bench took 19.5 s of wall time
and 32.3 s of CPU time on the shared 8-core machine, 4.5 s of it in ref_slow_phases. With ACQUIRE's release on the falling
reference edge (DR-3; `python3 benches/logic.py` in a copy of 7e0e328 with that change): 16 of 16 cases pass,
x_outputs 0, cold starts 14.886, 14.054, 15.014 µs, the strap case 5.342 µs, and the planted logic fault
(divider held in SEARCH) fails 10 cases. With ACQUIRE's first monitor window opened 4 cycles after the release (DR-37;
`python3 benches/logic.py` on the tree of commit 56d162b with that change and the case first_window_after_release):
17 of 17 cases pass, x_outputs 0, cold starts 14.886, 14.054, 15.014 µs (unchanged: fb runs through the search,
and the window that qualifies lock follows the acquisition's last flag), the strap case 5.342 µs, the new case's
lock 2.172 µs after the release (4.268 µs before the change, on which the case fails); the bench took 32.5 s of
wall time and 56.6 s of CPU time on the shared machine, and the planted logic fault fails 10 of the 17 cases.
