# Runs and their wall times

What was run to make the figures in README.md and the docs, with wall and CPU times. Machine: 8 cores, shared by
the design runs of several blocks at once (load about 8 to 16), so wall times are upper figures for an idle
machine; CPU times (user + system) are the budget's measure. Schematic figures come from transistor benches,
model figures from the loop model with gains measured at the same corner; since the landing of 00e2b82 the
benches of signoff/pll.toml simulate pfd, cp_prop and cp_int from their extracted layouts (the rest schematic).

## Second clean-clone CI of cb81ea3, beside only the ff_cold loop run: exit 0, pll SIGNOFF PASS, drawn OPEN on its five not-built rows, pytest 408 passed, wall 42 min 8 s, CPU 196.4 core-minutes

## Clean-clone CI of cb81ea3 (the reference receiver, the model's repairs, the loop run by its logic)

`d=$(mktemp -d) && git clone -q . $d/p && cd $d/p && HOME=$(mktemp -d) bash .ci/run` on cb81ea3, nothing beside
the clone (signoff's lock check N/A), while three `make loop-logic` runs (below) used three threads of the
machine: exit 0; pytest 408 passed; signoff/drawn.toml SIGNOFF OPEN on its five not-built rows; signoff/pll.toml
SIGNOFF PASS (spec 40 of 40 in 1960 s, the new row pfd_path_skew_loop among them; faults 4 of 4 in 563 s); wall
43 min 57 s, CPU 190.2 core-minutes against the 200 budget (a figure made beside the three loop runs; CPU by bench
below). tools/ci_cpu.py on build/signoff/pll: 176.1 CPU-minutes of ngspice, 100 runs taken from the store.

Rows that moved from the CI of 597fe5c (tt / ss_hot / ff_cold):

| row | 597fe5c | cb81ea3 | why |
|---|---|---|---|
| bandwidth (model) | 3.81 / 3.56 / 3.82 MHz | 3.53 / 3.30 / 3.54 MHz | the sampled loop (DR-20) |
| peaking (model) | 0.67 / 0.53 / 0.64 dB | 0.65 / 0.52 / 0.62 dB | the sampled loop |
| jitter (model, estimate) | 0.942 / 1.026 / 0.850 ps | 0.806 / 0.857 / 0.719 ps | each pump through its own path (DR-21) |
| model agreement | 5.3 / 12.1 / 1.1 % | 5.5 / 12.1 / 1.4 % | the transistor loop with the receiver (the model change alone moves it under 0.01 of a point) |
| static phase error | 4.7 / -5.7 / -3.1 ps | 7.7 / 7.1 / -2.8 ps | the PFD driven as the loop drives it (RC-6) |
| static phase error, mean +- 3 sigma of 30 | -32.8 to 37.2 ps | -29.3 to 37.9 ps | the same |
| PFD path skew with the loop's drives (new row) | 19.4 / 9.1 / 24.3 ps (no row) | 2.81 / 0.64 / 1.42 ps | the reference receiver and fb's matched stage |
| loop bench hold error, last 8 of 40 cycles | 4.7 / 29.4 / 11.6 ps | 23.0 / 38.4 / 14.0 ps | the 40-cycle run ends before the slow path settles; the loop run by its logic holds 5.5 / 2.4 ps after lock |
| reference spur | -76.5 / -74.9 / -61.3 dBc | -76.2 / -74.7 / -61.9 dBc | the new PFD drive |
| power | 11.63 mW | 11.65 mW | the two receivers and div4's output stage |

CPU by bench (ngspice, minutes, all corners and samples): pump 43.7 (23.0 in 9e616d1: div4 now drives fb in each of
its runs), loop 39.3, model 29.4 (+2.4 under its fault), vco 22.5, ckout 8.7 (+9.2 fault), monitor 6.7, spur 5.1,
divider 4.4, div4_release 2.4 (+2.2 fault).

## The loop run by its logic at three corners (make loop-logic, DR-3)

`make loop-logic CORNER=C` for tt, ss_hot and ff_cold side by side, one thread each, on the working tree of
cb81ea3 (drawn blocks from make pex, the rest schematic), budget 600 reference cycles, the run stopping 32 cycles
after the lock pin rises. Times are from the release (pfd_rst's fall at the pin, 70.33 ns).

| corner | first error | slips | within 50 ps | pe_flag clear | lock pin | hold, last 8 cycles | f_out | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | -285.9 ps | 0 | 0.116 us (cycle 15) | 0.093 us | 2.260 us, held 32 cycles | 5.5 ps | 4.00000 GHz | 68.1 min |
| ss_hot | +567.6 ps | 0 | 0.164 us (cycle 21) | 0.133 us | 2.300 us, held 32 cycles | 2.4 ps | 3.99999 GHz | 64.9 min |
| ff_cold | -1005.5 ps | 0 | 0.788 us | 0.684 us | 2.852 us, held 32 cycles | 0.2 ps | 4.0000 GHz | 95.5 min |

ff_cold locks later because its first error is a whole nanosecond and pe_flag clears only at 0.68 us.

## Clean-clone CI of 597fe5c, with nothing beside the clone

`d=$(mktemp -d) && git clone -q . $d/p && cd $d/p && HOME=$(mktemp -d) bash .ci/run` on 597fe5c (9e616d1 plus
docs, one shared name for the run folders' CPU and reuse files, and a ci_cpu test), with no copy of the locked
files beside it (signoff's lock check N/A) and nothing else running: **exit 0**; pytest 371 passed;
signoff/pll.toml **SIGNOFF PASS** (spec 39 of 39 in 1504 s, faults 4 of 4 in 468 s); signoff/drawn.toml SIGNOFF
OPEN on its five not-built rows. `.ci/run`'s own line: **wall 34 min 36 s; CPU (user + system) 157.6
core-minutes**; ngspice 143.6 minutes (tools/ci_cpu.py), 100 runs from the store as in the run below, and
spec/values.csv the same as that run's to the digit.

## Clean-clone CI of 9e616d1 (the store of finished runs), alone on the machine

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of 9e616d1 with a read-only copy of the locked files
beside it, nothing else running: **exit 0**; pytest 370 passed; signoff/pll.toml **SIGNOFF PASS** (spec 39 of 39
in 1378 s, faults 4 of 4 in 466 s); signoff/drawn.toml SIGNOFF OPEN on its five not-built rows. `.ci/run`'s own
line: **wall 32 min 30 s; CPU (user + system) 148.7 core-minutes** against the 200 budget (DR-27 shown).

What changed: `make test` gives signoff a store of finished ngspice runs (pllbench/runstore.py, build/runstore,
emptied first), and a run whose every input (deck, parameters, header, the cells it reaches, the files it
includes, the kit's files and ngspice) equals one made earlier in the sign-off is copied from it. tools/ci_cpu.py
counts 100 runs so taken: 9 or 10 a corner in the loop bench (its gain runs: the model bench's K steps, bands,
pumps through the PFD, filter and rails at the same corner), 23 of 27 a corner in the model bench under the fault
lf_rp_decimal_slip (the four that reach the patched filter, lf, pfd_fb, pump and noise/lf, were simulated), and
the startup bench's one run a corner (the model bench's). The circuits, decks and benches are those of fc986d0,
and build/signoff/pll/spec/values.csv (every figure of every row at every corner, sample and combination) is the
same as that of the CI runs of fc986d0 and 67a1af7 to the last digit, as is each fault's failing figure
(ckout_duty 65.2682 % at ss_hot, −40 °C, 1.14 V; div4_first_edge_min 0; peaking 5.26692 dB at tt; logic_bench 10).

ngspice's CPU by bench (tools/ci_cpu.py, 136.0 minutes in all): loop 31.9, model 26.7 and 2.1 under
lf_rp_decimal_slip, pump 23.0 (20.9 of it the 30 samples), vco 20.1, ckout 7.5 and 7.6 under
clkbuf_stage_a_coupling, monitor 5.9, divider 4.1, spur 3.5, div4_release 1.8 and 1.8 under its fault. The
benches that took nothing from the store also read 13-22 % less than in the run of fc986d0 (vco 25.9 → 20.1,
the loop's own transistor runs 710/791/803 → 598/655/659 CPU-s at tt/ss_hot/ff_cold, for the same figures):
with fewer runs at once the machine's cores (8 logical, signoff -j 4) share less, so a run's CPU time depends on
what runs beside it; the saving of the store itself is about 36 CPU-minutes (the reused runs' CPU in the run of
fc986d0: 25.7 under the fault, 10.4 in the loop bench, 0.3 in startup).

## Clean-clone CI of fc986d0, alone on the machine

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of fc986d0 (67a1af7 plus tools, tests, docs, plots and
pending rows; no circuit, bench or configuration changed), with nothing else running: **exit 0**; pytest 355
passed; signoff/pll.toml **SIGNOFF PASS** (spec 39 of 39 in 1757 s, faults 4 of 4 in 1002 s); signoff/drawn.toml
SIGNOFF OPEN on its five not-built rows. `.ci/run`'s own line: **wall 48 min 11 s; CPU (user + system) 211.9
core-minutes**, 11.9 over the 200 budget (DR-27 stays open).

## Clean-clone CI of 67a1af7 (the converter clock, the crossings, make loop)

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of 67a1af7 with a read-only copy of the locked files
beside it: **exit 0**; pytest 350 passed; signoff/drawn.toml **SIGNOFF OPEN** (drc, lvs, pex, lock and faults
passed; spec 4 of 9, the five open items the drawn oscillator's and CML divider's locked rows, not built yet and
listed in signoff/pending); signoff/pll.toml **SIGNOFF PASS** (spec 39 of 39 in 2450 s, the four ckout rows
included; faults 4 of 4 caught in 1133 s: clkbuf_stage_a_coupling by ckout_duty, div4_master2_reset_to_one,
lf_rp_decimal_slip, logic_divider_held_in_search). `.ci/run`'s own line: **wall 61 min 40 s; CPU (user + system)
238.3 core-minutes, over the 200 budget** (8 cores, signoff -j 4). The machine was shared through the run: two
or three ngspice runs of make crossings throughout, and for its last 13 minutes a clean-clone `make loop` (below);
the run of 4f8c2e1 read 205.5 with a similar load where the same code alone read 186.9, so this run alone would
read about 215-220 (an estimate), still over the budget. Per bench (tools/ci_cpu.py, ngspice's own CPU: 222.7 of
the 238.3 minutes): loop 57.5, model 33.7 and again 31.6 under lf_rp_decimal_slip, pump 28.8 (26.5 of it the 30
samples), vco 27.8, ckout 10.0 and again 9.9 under clkbuf_stage_a_coupling, monitor 7.8, divider 5.4, spur 4.4,
div4_release 3.1 and 2.3 under its fault. Against the run of 4f8c2e1 the loop bench rose from 47.4 to 57.5
minutes and its closed transistor runs from 681/765/724 to 828/928/977 CPU-s: the mended clock buffer's five
rail-to-rail gain stages cost the whole-loop deck about 20 %; the savings taken for the ckout bench (the model,
pump, spur and noise decks: about 20 CPU-minutes in side-by-side pairs) did not cover that as well. The budget
stands open in signoff/pending (DR-27).

Figures (transistors with pfd, cp_prop and cp_int extracted, the rest schematic; model where said; tt / ss_hot /
ff_cold): ckout over the four combinations of each corner (−40/125 °C, 1.14/1.26 V): duty 48.93–50.26 /
48.59–51.17 / 49.09–49.87 %, high 103.8–105.9 / 104.0–106.7 / 103.4–105.2 % of vdd, low −4.24 to −2.51 / −4.92 to
−2.79 / −3.60 to −2.33 %, slowest 20–80 % edge 20.9–27.9 / 24.0–33.1 / 17.8–23.6 ps (tank 0.13–0.39 V a side,
3.92–4.07 GHz); loop hold 4.71 / 29.44 / 11.60 ps, agree 5.30 / 12.06 / 1.14 %, power 11.63 / 10.67 / 13.01 mW,
trim −0.10 / +0.21 / −0.14 MHz (2 pre-runs at ss_hot); model bandwidth 3.808 / 3.555 / 3.819 MHz, peaking 0.672 /
0.533 / 0.641 dB, jitter 0.942 / 1.026 / 0.850 ps (estimate), lock 14.78 / 13.53 / 14.69 µs; vco f_min 3.684 /
3.655 / 3.709, f_max 4.305 / 4.292 / 4.289 GHz, overlap 138.8 / 113.8 / 149.7 MHz, 3.09 / 3.28 / 3.15 mW;
spur −76.5 / −74.9 / −61.3 dBc; spe 4.68 / −5.72 / −3.10 ps, 30 samples at tt −32.8 to 37.2 ps; monitor, divider,
div4_release, startup and the drawn blocks' rows as in the run of 4f8c2e1. Against that run: lock_us 14.78 / 13.53 /
14.69 against 14.80 / 13.53 / 14.73 µs (the cold start steps with the oscillator's start time, which the shorter
start run moved by 0.3-0.8 ns: benches/pll_model.py), hold at tt 4.71 against 6.87 ps and power at tt 11.63
against 11.91 mW (the buffer).

Plots of this landing: docs/plots/lock_{tt,ss_hot,ff_cold}.png, phase_noise_tt.png and vco_tuning.png by `make
plots RUN=…/build/signoff/pll` on that run (docs/plots/captions.md).

## make loop on a clean clone of 67a1af7

`git clone`, checkout 67a1af7, `HOME=$(mktemp -d) make loop` (beside the CI run above): it built the layout and
extraction, printed pfd, cp_prop and cp_int from build/pex/CELL.spice (extracted layout) and the other nine cells
from circuits/ (schematic), and **hold_err_ps 4.70691** at tt, the figure of the CI run's loop bench at tt to the
last digit (start 230.23 ps, 3.99995 GHz, 11.6273 mW). Wall 12 min 59 s, user + system 780 s.

## CPU minutes by bench at each landing

From a finished sign-off run, `python3 tools/ci_cpu.py build/signoff/pll` prints the CPU minutes of each bench
at each corner: every ngspice run that pllbench.spice starts leaves ngspice.cpu in its run folder, that one
process's user + system seconds as the kernel counts them (wait4) and its wall seconds, and the script sums
them by signoff's folder of the bench at the corner (spec/BENCH/CORNER). It measures CPU, not wall, and only
ngspice's: the benches' Python work, the logic bench's Icarus, the flow's OpenROAD, signoff/drawn.toml's decks
(signoff runs them itself) are not in it; the runs of signoff's faults check (in a copy of the project) are, under
faults/NAME/run/; a run taken from the store of finished runs (pllbench/runstore.py) is counted apart, with no CPU. The
model and loop benches' own totals (model_cpu_s, the bench's process with its children) are printed beside
theirs. Runs before this record give only what the benches printed, from their command.log; the rest is marked.

CPU minutes, tt / ss_hot / ff_cold (each landing's clean-clone CI, unless said):

| bench | 66339a0 | 00e2b82 | 4f8c2e1 | 67a1af7 | fc986d0 (alone) | 9e616d1 (alone) | what the figure is |
|---|---|---|---|---|---|---|---|
| model | 13.1 / 12.5 / 13.9 | 10.5 / 9.6 / 10.4 | 10.8 / 10.7 / 12.1 | 11.6 / 10.3 / 11.8 (ngspice; the bench 11.7 / 10.4 / 11.9); again under the fault lf_rp_decimal_slip 10.0 / 10.9 / 10.7 | 10.7 / 9.6 / 11.0 (the bench 10.8 / 9.7 / 11.1); under lf_rp_decimal_slip 9.0 / 8.7 / 10.3 | 8.8 / 8.4 / 9.5 (8.9 / 8.5 / 9.6); under lf_rp_decimal_slip 0.7 / 0.7 / 0.7, 23 of its 27 runs a corner from the store | model_cpu_s: the bench's process with its children |
| loop (pll_model.py loop: gains, then the transistor loop) | 19.6 / 18.7 / 23.4 | 13.1 / 12.7 / 14.1 | 14.9 / 16.6 / 15.9 | 17.5 / 19.5 / 20.6 | 15.2 / 16.5 / 16.9 | 10.0 / 10.9 / 11.0 (its 9 / 10 / 9 gain runs from the store) | model_cpu_s, as above |
| of which the transistor loop's ngspice runs | 14.6 / 14.0 / 18.1 | 10.5 / 10.0 / 11.3 | 11.4 / 12.8 / 12.1 | 13.8 / 15.5 / 16.3 | 11.8 / 13.2 / 13.4 | 10.0 / 10.9 / 11.0 | the loop's cpu_s |
| vco | 7.1 / – / 7.2 (by hand) | not recorded | not recorded | 9.2 / 8.6 / 10.0 (ngspice) | 8.5 / 7.9 / 9.4 | 6.6 / 6.2 / 7.3 | `/usr/bin/time`, the whole bench |
| pump (one run; 30 samples at tt not timed) | 0.9 / 1.0 / 0.9 (by hand) | not recorded | not recorded | 0.7 / 0.8 / 0.8; the 30 samples at tt 26.5 (ngspice) | 0.8 / 0.9 / 0.9; the 30 samples 23.5 | 0.7 / 0.7 / 0.7; the 30 samples 20.9 | as above |
| monitor | 2.1 / 2.2 / 2.3 (by hand) | not recorded | not recorded | 2.7 / 2.6 / 2.5 (ngspice) | 2.3 / 2.2 / 2.3 | 2.0 / 2.0 / 1.9 | as above |
| divider | 1.7 / 1.7 / 1.8 (by hand) | not recorded | not recorded | 1.9 / 1.8 / 1.8 (ngspice) | 1.7 / 1.6 / 1.8 | 1.4 / 1.4 / 1.4 | as above |
| div4_release | 0.7 a corner (by hand) | not recorded | not recorded | 0.9 / 1.2 / 1.0; again under the fault div4_master2_reset_to_one 0.8 / 0.7 / 0.8 (ngspice) | 0.8 / 0.8 / 0.8; under its fault 0.7 / 0.7 / 0.6 | 0.6 / 0.6 / 0.6; under its fault 0.6 / 0.7 / 0.6 | as above |
| logic (one run) | 0.3 (by hand) | not recorded | not recorded | not recorded (Icarus) | not recorded (Icarus) | not recorded (Icarus) | as above |
| spur, startup, flow | not recorded | not recorded | not recorded (the flow 5.1 to 6.4 by hand) | spur 1.5 / 1.5 / 1.4, startup 0.1 a corner (ngspice); the flow not recorded | spur 1.2 / 1.3 / 1.3, startup 0.1 a corner | spur 1.1 / 1.1 / 1.3, startup 0 (its run from the store) | |
| ckout (12 runs: each corner with −40/125 °C and 1.14/1.26 V) | – | – | – | 10.0; again under the fault clkbuf_stage_a_coupling 9.9 (ngspice) | 9.0; under clkbuf_stage_a_coupling 8.1 | 7.5; under clkbuf_stage_a_coupling 7.6 | new bench |
| CI in all (.ci/run's line, core-minutes) | about 214 (an estimate) | 179.2 | 205.5 on a shared machine; e66308e alone 186.9 | **238.3** on a shared machine (ngspice alone 222.7) | **211.9** (ngspice 197.1) | **148.7** (ngspice 136.0) | |

The by-hand figures of 66339a0 are those of "Bench costs measured by hand while cutting CI time" below, on that
landing's code. From the next CI run on, every bench that runs ngspice has its column from tools/ci_cpu.py.

## make loop on a clean clone (working tree on cccbf0f)

`git clone /work/main`, at cccbf0f, with the working tree's Makefile, benches/loop.py and pllbench/spice.py copied
in (make loop now runs make pex and reads the drawn blocks from build/pex), then `HOME=$(mktemp -d) make loop` on a
machine shared with other runs: the clone had no build/; make layout and make pex took about 2 s, then one pre-run
and the closed run, one ngspice process at a time. It printed that pfd, cp_prop and cp_int came from
build/pex/CELL.spice (extracted layout) and the other nine cells from circuits/ (schematic), and the figures of
CI's loop bench at tt (transistors, drawn blocks extracted): start 230.22 ps, **hold 6.87 ps** (README: 6.9, from
the CI run of 4f8c2e1), 3.99994 GHz, 11.91 mW, trim +0.025 MHz in one pre-run, coil current at t = 0 1.02 of its
steady peak. Wall 11 min 9 s; CPU (user + system) 11.1 minutes, of which ngspice 664 s (pre-run 107 s, closed run
557 s; the loop's cpu_s and the runs' ngspice.cpu agree to the second). Its plot went to build/plots/lock_tt.png;
docs/plots was not written. Before this change make loop simulated the drawn blocks' schematics: a clean-clone run
of HEAD then printed hold 2.02 ps at tt in 9.9 CPU-minutes (not repeated here). `make plots RUN=DIR` now draws the
committed plots from a sign-off run's folder (tools/plots.py, with docs/plots/captions.md naming the run); it has
not yet been run on a whole sign-off run.

## Clean-clone CI of e66308e, the landing's last code commit

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of e66308e (4f8c2e1 plus docs, plots and `make
release`'s pending check), alone on the machine: exit 0; signoff/drawn.toml SIGNOFF PASS, signoff/pll.toml SIGNOFF
PASS (spec 35 of 35, faults 3 of 3); every figure of both values.csv files equal to the run of 4f8c2e1 below.
`.ci/run`'s own line: **wall 45 min 49 s; CPU (user + system) 186.9 core-minutes** (8 cores, signoff -j 4; budget
200). On two cores the wall would be about 95 min (CPU over two, an estimate). The commit after it only records
this run here.

## Sign-off runs of the landing of the flow, the datasheet and the attempts (clean clone of 4f8c2e1)

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of 4f8c2e1: exit 0. Verdicts: signoff/drawn.toml
**SIGNOFF PASS**; signoff/pll.toml **SIGNOFF PASS** (spec 35 of 35 items in 1836 s, the flow rows included;
faults 3 of 3 caught in 1051 s: logic_divider_held_in_search by logic_bench with 10 failures,
div4_master2_reset_to_one by div4_first_edge_min, lf_rp_decimal_slip by peaking, 4.48 to 5.26 dB); pytest passed.
`.ci/run`'s own line: **wall 50 min 12 s; CPU (user + system) 205.5 core-minutes**, over the 200 budget; for most
of the run a `make release` of two threads (below) and, for its last minutes, one model-bench run for the phase
noise plot shared the 8 cores. The uncontended run of the landing's last commit is the next section's.

Per bench and corner, from the run's own logs (extracted: pfd, cp_prop, cp_int from their layouts, the rest
schematic):

| bench | tt | ss_hot | ff_cold | what it printed |
|---|---|---|---|---|
| model (CPU s) | 649 | 641 | 724 | bandwidth 3.81/3.56/3.82 MHz, peaking 0.67/0.53/0.64 dB, jitter 0.941/1.025/0.849 ps (estimate), lock_us 14.80/13.53/14.73; charge gain near zero 353 µA and 27.6 µA at tt; PFD skew with the loop's drives 19.4/9.1/24.3 ps; reset pulse 168/229/126 ps; reference's share 74.6/71.7/75.1 fs (tools/reference_jitter.py on the run's params, an assumed profile) |
| loop (CPU s, of which the transistor run) | 893 (681) | 994 (765) | 956 (724) | start 230.22/230.22/230.17 ps, hold 6.9/29.5/10.6 ps, 3.99994/3.99996/4.00001 GHz, 11.91/11.02/13.26 mW, agree_pct 6.3/12.0/1.6 %, trim +0.03/+0.17/−0.08 MHz |
| pump | | | | spe 4.7/−5.7/−3.1 ps, spp 1.4 ps at tt, 30 samples at tt −32.8 to 37.2 ps, I_p 280 µA, I_i 20.1 µA, I_p·R_p 1.939 V at tt |
| spur | | | | −76.5/−74.9/−61.3 dBc |
| monitor | | | | 2.7 / 2.6 / 2.5 (ngspice) | 2.3 / 2.2 / 2.3 | 2.0 / 2.0 / 1.9 | flag_min 100/144/72 ps, clear_max 100/148/72 ps |
| vco | | | | 9.2 / 8.6 / 10.0 (ngspice) | 8.5 / 7.9 / 9.4 | 6.6 / 6.2 / 7.3 | f_min 3.684/3.655/3.709 GHz, f_max 4.305/4.292/4.289 GHz, overlap 139.0/114.0/149.9 MHz, 3.09/3.28/3.15 mW |
| divider, div4_release | | | | as before; div_cml 1.10/1.02/1.20 mW, cml2cmos 0.29/0.27/0.32 mW, div4 22.3/20.0/24.6 µW |
| logic | | | | failures 0, tests 16, x_outputs 0 |
| flow | | | | route_violations 0, setup +0.782 ns (slow), hold +0.064 ns (fast), 2,648 cells, core 107,042 µm² |
| drawn (signoff/drawn.toml) | | | | pfd_skew +0.11/+0.07/+0.03 ps, prop_mismatch −1.13/+2.36/−1.87 %, int_charge +0.146/−0.175/+0.190 fC; areas 926 / 12 326 / 25 887 µm² |

Plots of this landing: docs/plots/lock_{tt,ss_hot,ff_cold}.png from that run's lock.csv files (`python3
benches/loop.py --corner C --plot-csv …/lock.csv`); docs/plots/phase_noise_tt.png from `python3 benches/pll_model.py
model --corner tt --netlist …/model/tt/cells.spice --plot docs/plots/phase_noise_tt.png` with the run's own netlist
(jitter 0.941 ps at tt, as the run; 622 CPU-s); docs/plots/layout.png from the layout script of ed21eca
(`python3 layout/draw.py --out DIR`, `python3 tools/plot_layout.py --gds DIR`).

### make release (clean clone of 4eaa594, `make release JOBS=1`, beside the design runs)

signoff/drawn.toml: SIGNOFF PASS; signoff/pll.toml: SIGNOFF PASS (spec 35 of 35, faults 3 of 3); 2 h 10 min of
wall, 199 CPU-minutes (one bench at a time on a loaded machine). 4eaa594 is the commit that added the flow bench,
before cp_int's, the vco's, the model's and the logic's changes of this landing. signoff's release bars judge its
own items only: the project's own rows of signoff/pending (DR-3, DR-7, vco_phase_noise, RC-6, vco_ss_cold) still
stand, and by the project's rule no release is cut while one does.

### Design runs of this landing (by hand, one bench at one corner; run folders build/h_*)

| run | corner | figures |
|---|---|---|
| `python3 benches/flow.py` (cebb919; 7e0e328; 4f8c2e1) | slow, fast | 0 violations each; setup +0.892, +0.920, +0.782 ns; hold +0.057, +0.054, +0.064 ns; 5.1, 5.8, 6.4 CPU-minutes; with the falling-edge release and the rising-edge budget, setup −0.751 ns (f6a1719's RTL, before 4f8c2e1's SDC) |
| `python3 benches/logic.py` (7e0e328, f6a1719) | one | failures 0, tests 16, x_outputs 0; cold start 14.862/14.022/15.006 and 14.886/14.054/15.014 µs |
| pump bench and drawn.toml on cp_int of ed21eca (`signoff sim … pump`, `signoff run signoff/drawn.toml`) | tt / ss_hot / ff_cold | spe 4.7/−5.7/−3.1 ps, 30 samples −32.8 to 37.2 ps; int_charge +0.146/−0.175/+0.190 fC; loop at ss_hot hold 8.85 ps (vco before 1bc0272) (docs/attempts/static_phase_error_mismatch.md, cp_int_net_charge.md) |
| `python3 benches/vco.py --drift` (f918697) | tt / ss_hot / ff_cold | drift 43.3/53.3/88.6 MHz, 428/454/505 CPU-s (docs/attempts/DR-7.md) |
| model bench with the vco of 1bc0272 | tt / ss_hot / ff_cold | jitter 0.948/1.055/0.828 ps (estimate), 629/675/661 CPU-s (docs/attempts/jitter_stretch.md) |
| `make vco-settle`, `make vco-switch` with the vco of 1bc0272 | ss_hot | within 2 MHz from 35 ns; 40 ns after the band switch; 628 and 1337 CPU-s |
| loop bench at three corners, model against it (cells of 1866de1; docs/attempts/model_agreement.md) | tt / ss_hot / ff_cold | agree_pct with the pumps' charge curve and the PFD skew 5.82/2.78/1.27 % |
| `python3 benches/loop_logic.py` (tt; docs/attempts/DR-3.md) | tt | 206 ns in 337 CPU-s; 220 cycles in 2889 CPU-s (rising-edge release, not settled within 50 ps in 1.7 µs); 250 cycles in 3199 CPU-s (falling-edge release: within 50 ps at 0.116 µs) |
| `python3 -m pllbench.run benches/X.sp --corner tt` for X = clkbuf, tspc, pfd, bias (cells of 1866de1) | tt | clkbuf 6.34 mW, tspc 56.5 + 25.7 µW, pfd 0.116 mW, bias cell 0.067 mW (the datasheet's power by block) |
| `signoff sim signoff/pll.toml spur --corner tt` after the spur bench's decks became plain files (2057bf2) | tt | −77.078 dBc (the CI of 00e2b82: −77.1), 88 CPU-s |

## Sign-off run of this landing (clean clone of 00e2b82, `HOME=$(mktemp -d) CI=true bash .ci/run`)

Verdicts: signoff/drawn.toml **SIGNOFF PASS** (drc, lvs, pex 3 of 3; spec 4 of 4 items, 91 s; fault
cp_prop_drain_uncontacted caught by lvs); signoff/pll.toml **SIGNOFF OPEN** (spec 32 of 35 items passed in
1566 s, the three open ones the flow rows on the pending list; faults 3 of 3 caught in 1015 s:
div4_master2_reset_to_one, lf_rp_decimal_slip, logic_divider_held_in_search); pytest 257 passed. `.ci/run`'s
own line: **wall 44 min 49 s; CPU (user + system) 179.2 core-minutes** (8 cores, signoff -j 4; budget 200).
The landing's last code commit, 3ddf36b (docs, plots and outside-signoff options after 00e2b82), was run the
same way: exit 0, the same verdicts and every figure of values.csv equal, wall 46 min 5 s, CPU 182.9
core-minutes. The run before 00e2b82's, of 3a1e6e5 (the same circuits but the PFD's complement inverters at 0.75u, a warm-up cycle
in the pump bench's first round, and signoff's default -j 8), passed with 44 min 21 s and 200.3 core-minutes.

Per bench and corner, from the run's own logs (build/signoff/pll/spec/BENCH/CORNER/command.log); "extracted"
is pfd, cp_prop and cp_int from their layouts, the other cells schematic:

| bench | tt | ss_hot | ff_cold | what it printed |
|---|---|---|---|---|
| model (CPU s) | 629 | 573 | 625 | bandwidth 3.82/3.57/3.87 MHz, peaking 0.65/0.49/0.69 dB, jitter 1.062/1.172/0.907 ps (estimate), lock_us 14.69/13.45/14.65 (model; gains from transistor decks, extracted); charge gain near zero offset 354/325/404 µA (proportional), 27/22/30 µA (integral); PFD reset 168/229/126 ps |
| loop (CPU s, of which the transistor run) | 784 (631) | 761 (599) | 845 (676) | start 230.23/230.22/230.17 ps, hold 5.4/8.5/11.3 ps, 3.99996/4.00000/4.00003 GHz, 11.91/11.02/13.26 mW, agree_pct 10.9/12.0/16.6 %, trim +0.31/−0.49/−0.02 MHz, one pre-run each, closed run 522/493/561 s wall, coil current at t = 0 1.02/1.02/1.01 of its steady peak (extracted) |
| pump | | | | spe 4.3/4.1/−3.3 ps, spp 1.6/−0.1/5.4 ps, 30 samples at tt −41.0 to 43.6 ps (mean ± 3σ), I_p 280/242/330 µA, I_i 20.2/17.5/23.8 µA, I_p·R_p 1.939/1.879/2.041 V (extracted) |
| spur | | | | −77.1/−76.3/−61.5 dBc (extracted) |
| monitor | | | | 2.7 / 2.6 / 2.5 (ngspice) | 2.3 / 2.2 / 2.3 | 2.0 / 2.0 / 1.9 | flag_min 100/144/72 ps, clear_max 100/148/72 ps (pfd extracted, pemon schematic) |
| drawn (signoff/drawn.toml) | | | | pfd_skew +0.05/−0.00/−0.01 ps (reset 172/237/128 ps), prop_mismatch −1.13/+2.36/−1.87 %, int_charge +0.249/+0.103/+0.251 fC (Magic's extraction, finger by finger); areas 926 / 12 326 / 25 887 µm² |

Plots of this landing: docs/plots/lock_{tt,ss_hot,ff_cold}.png drawn from that run's lock.csv files
(`python3 benches/loop.py --corner C --plot-csv …/lock.csv`); docs/plots/phase_noise_tt.png from
`python3 benches/pll_model.py model --corner tt --netlist …/model/tt/cells.spice --plot docs/plots/phase_noise_tt.png`
with the run's own netlist (jitter 1.062 ps at tt, as the run; 631 CPU-s); docs/plots/layout.png from
`make layout` and `python3 tools/plot_layout.py`.

## Design runs of this landing (by hand, `signoff sim`, one bench at one corner)

| run | corner | figures |
|---|---|---|
| `signoff sim signoff/pll.toml pump` at 13c48b5 (pfd with 4x drivers, extracted) | ss_hot | spp −60.3 ps, qprop0 +32.5 fC, spe −3.5 ps; up peaks 0.83 V, dn 0.74 V of 1.14 V (docs/failures.md) |
| `signoff sim signoff/pll.toml loop` at 2b7bd5c (the same) | ss_hot | hold 60.5 ps, agree 21.3 %, 1105 CPU-s (docs/attempts/lock_hold.md, attempt 8) |
| the same at 13d1b45 (full-swing PFD, R_p 5.5 kΩ) | ss_hot | hold 15.7 ps, agree 9.4 %, 1239 CPU-s (attempt 9) |
| `signoff sim signoff/pll.toml model` at a69fefd (R_p 5.5 kΩ) | tt / ss_hot / ff_cold | bandwidth 2.88/2.65/2.96 MHz, jitter 1.18/1.28/1.00 ps (estimate) |
| `/usr/bin/time signoff sim signoff/pll.toml pump --corner tt --samples 0` | tt | Magic's netlists finger by finger: 187 CPU-s; fingers merged (make pex): 75 CPU-s, spe 8.2177 against 8.2206 ps; no round-1 warm-up: 57 against 63 CPU-s (a quieter machine) |

## Earlier landings

### Sign-off run of the landing of 66339a0 (no block drawn: every figure schematic or model)

Verdict **SIGNOFF OPEN** (spec 32 of 35 items passed, the three open ones the flow rows on the pending list; faults 3 of 3 caught: div4_master2_reset_to_one, lf_rp_decimal_slip, logic_divider_held_in_search); pytest 217 passed. Wall time 50 min 45 s (spec check 2223 s, faults 810 s). CPU time: this run's own line printed 0.0 core-minutes, because .ci/run read bash's `times` through a pipe (a subshell's zero); the script is mended and prints it from the next run on. Summed from the parts that print their own CPU, or were timed alone on the same code (table below), the run took about 214 core-minutes (an estimate: model 2365 s at three corners and about 2400 s again for the fault lf_rp_decimal_slip, loop 3694 s, vco about 1290 s, pump about 1850 s for 3 corners and 30 samples, monitor about 400 s, divider about 313 s, spur about 200 s, the rest under 350 s), over the 200 core-minute budget (pending DR-17).

Per bench and corner, from the run's own logs (build/signoff/pll/spec/BENCH/CORNER/command.log):

| bench | tt | ss_hot | ff_cold | what it printed (schematic unless said) |
|---|---|---|---|---|
| model (CPU s) | 783 | 748 | 834 | bandwidth 3.92/3.31/4.32 MHz, peaking 0.72/0.63/0.74 dB, jitter 0.96/1.098/0.78 ps (estimate), lock_us 14.46/13.73/14.45 (model; gains from schematic decks) |
| loop (CPU s, of which the transistor run) | 1173 (875) | 1120 (840) | 1401 (1086) | start 230.23/230.23/230.17 ps, hold 29.5/48.8/3.7 ps, 3.99981/3.99986/3.99983 GHz, 11.83 mW at tt, agree_pct 8.8/14.4/17.3 %, trim +0.32/−0.49/−0.02 MHz, 2/2/3 pre-runs, closed run 600/600/681 s wall, coil current at t = 0 1.02/1.02/1.01 of its steady peak |

The closed loop took 10 to 11.5 minutes of wall a corner (under the 30 minutes past which the specification's
two-run form would replace it).

### Bench costs measured by hand while cutting CI time (landing of 66339a0) (`/usr/bin/time -v python3 benches/X.py --corner C`)

| bench | CPU s a corner before | after | what changed |
|---|---|---|---|
| monitor | 500 / 609 / about 607 | 128 / 132 / 139 | 2.7 / 2.6 / 2.5 (ngspice) | 2.3 / 2.2 / 2.3 | 2.0 / 2.0 / 1.9 | deck in benches/monitor.sp, step ceiling 2 → 10 ps with every PWL corner a breakpoint; every cycle's flag as at 2 ps |
| pump (one run; 30 more samples at tt) | 76 / 71 / 82 | 53 / 62 / 54 | 0.8 / 0.9 / 0.9; the 30 samples 23.5 | 0.7 / 0.7 / 0.7; the 30 samples 20.9 | decks in benches/pump_dc.sp and pump_tran.sp, step ceiling 5 → 7 ps, no warm-up in round 2; spe within 0.08 ps |
| divider | 158–174 / 202 / 190 | 102 / 104 / 107 | 1.9 / 1.8 / 1.8 (ngspice) | 1.7 / 1.6 / 1.8 | 1.4 / 1.4 / 1.4 | deck in benches/divider.sp, step ceiling 2 → 4 ps (52 steps a cycle at 4.8 GHz) |
| model | 811 / 665 / 920 | 675 / 632 / 706 (by hand, one run at a time) | 11.6 / 10.3 / 11.8 (ngspice; the bench 11.7 / 10.4 / 11.9); again under the fault lf_rp_decimal_slip 10.0 / 10.9 / 10.7 | 10.7 / 9.6 / 11.0 (the bench 10.8 / 9.7 / 11.1); under lf_rp_decimal_slip 9.0 / 8.7 / 10.3 | 8.8 / 8.4 / 9.5 (8.9 / 8.5 / 9.6); under lf_rp_decimal_slip 0.7 / 0.7 / 0.7, 23 of its 27 runs a corner from the store | monitor deck 10 ps ceiling, gain steps 6 ns after the shared start, oscillator start deck 7 ps ceiling; figures within 1 % |
| vco (sign-off form) | | 427 (tt), 430 (ff_cold) | |
| div4_release | | 39–45 | 0.9 / 1.2 / 1.0; again under the fault div4_master2_reset_to_one 0.8 / 0.7 / 0.8 (ngspice) | 0.8 / 0.8 / 0.8; under its fault 0.7 / 0.7 / 0.6 | 0.6 / 0.6 / 0.6; under its fault 0.6 / 0.7 / 0.6 | new bench (DR-15) |
| logic | | 18 (one corner) | new bench |

### Design runs of the landing of 66339a0 (schematic unless said; the vco rows are still cited in README.md)

| run | corner | figures |
|---|---|---|
| `python3 benches/vco.py --drift` (vco f918697) | tt / ss_hot / ff_cold | f_min 3.684/3.655/3.709 GHz, f_max 4.306/4.292/4.290 GHz; K_p 212.5/188.5/208.4 MHz/V; K_i at 0.35/0.6/0.85 V 295/492/311 (tt); 3.09 mW at tt; tail VSD/Vdsat 0.347/0.144, 0.228/0.182, 0.456/0.119 V; pushing −472/−445/−503 MHz/V; drift 43.3/53.4/88.6 MHz |
| `make vco-settle CORNER=ss_hot` (benches/vco_settle.py --case start, 1 µs, old cell and f918697) | ss_hot | old cell 3.9392 → 3.9302 GHz over 1 µs; new cell 3.98124 GHz over 0–50 ns, 3.98371 GHz final, within 2 MHz from 25 ns; 669 s CPU |
| `make vco-switch CORNER=ss_hot` (band 4 → 6 at 20 ns, 2 µs) | ss_hot | within 2 MHz 30 ns after the switch, +0.20 MHz at 100 ns; 1383 s CPU |
| `make loop-drift CORNER=ss_hot` (1 µs open loop, vco f918697) | ss_hot | 3.9962 GHz over 0–50 ns, within 0.35 MHz of 3.99995 GHz over 100–1000 ns; 1477 s CPU |
| `python3 benches/noise.py --corner C` (the plan's loop, vco f918697) | tt / ss_hot / ff_cold | sum 1.37/1.44/1.29 ps through the plan's loop numbers (estimate); the model bench's figures with the measured gains are in the table above |
| `python3 benches/pll_model.py loop` by hand with the same netlist (run folders build/lead/loop_C) | tt / ss_hot / ff_cold | the same figures as the sign-off run above (the runs are deterministic) |
| `python3 benches/logic.py` | one corner | failures 0, tests 15, x_outputs 0; cold start 14.86/14.02/15.01 µs at the cases' tt/slow/fast sets |

### Sign-off runs of the first landing

| commit | wall time | verdict | what it showed |
|---|---|---|---|
| d8efb56 | 47 min 22 s | SIGNOFF FAIL | every block row met as in README; the tt loop stopped in its trim ('frequency does not rise with vi'): the trim was mended |
| a05457f | 36 min 4 s | SIGNOFF FAIL | tt loop: start 230.06 ps, hold 5.26 ps, 3.99976 GHz, 11.79 mW, trim −0.008 MHz, 5 pre-runs, closed run 734 s; ff_cold loop: 229.98 ps, hold 43.03 ps, 3.99968 GHz, 13.08 mW, trim +0.151 MHz, 4 pre-runs, closed run 807 s; ss_hot: ngspice could not start a pre-run from the carried oscillator state, so the loop gave no figure there: the bench was mended |
| edc1191 | started at the end of the session; its verdict is not recorded here | | the commit whose loop bench, at ss_hot alone (`signoff sim signoff/pll.toml loop --corner ss_hot`), gave start 230.07 ps, hold **151.56 ps**, 4.00056 GHz, 10.66 mW, trim −0.109 MHz, 3 pre-runs (one run again from the earlier state), closed run 677 s |

The block benches did not change between these commits, and every run is deterministic (fixed seeds, one
thread), so the block figures of README.md are those of the first run and the loop figures those of the second
and of the ss_hot run of the third commit's bench. The closed loop took 11 to 14 minutes a corner in these runs
(well under the 30 minutes past which the specification's two-run form would replace it).
