# Review table

Each finding of the plan's design review, and each case of the second review, with the test or run that shows it
handled. "Not yet" rows stand in signoff/pending under their ID.

## Findings of the design review of the plan (DR)

| ID | finding | test or run that shows it | state |
|---|---|---|---|
| DR-1 | divider held in reset during the band search | logic bench (`python3 benches/logic.py`, pll_ctrl in Icarus around the model's stepper): the cold-start cases check div_rstb high and fb toggling in SEARCH; search_counts_nonzero reads 256/267/263 against the band table's 256.8/267.9/262.2; the planted case fb_held_must_fail ends in search_fail; the fault logic_divider_held_in_search (div_rstb held low through SEARCH) fails the logic bench | shown (RTL around the model) |
| DR-2 | varactors DC-coupled to the tank | vco bench: both varactor pairs AC-coupled by cap_cmim, gates biased through rppd from threshold-tracking replicas; prints kp_mhz_v at vpref, ki035/ki060/ki085_mhz_v at code 4, and each band's mean K_i (ki_avg_cK_mhz_v) over vi 0.35–0.85 V; on the repaired cell at tt K_p 212.5 MHz/V at vpref and K_i 295/492/311 MHz/V at vi 0.35/0.6/0.85 V (code 4), bands spanning at least 2.61 band steps at every corner | shown (schematic); K_i still varies from 295 to 492 MHz/V over vi at tt (about ±25 % about its mean at 0.35–0.85 V is the budget; the mid-range peak exceeds it), beyond the ±25 % budget |
| DR-3 | transistor run can't close with the logic from reset | cocotb forced_acquire_strap: pd and pre low in reset with the forced band, ACQUIRE right after release, div_rstb low 4 cycles and released with pfd_rst on one falling reference edge (f6a1719), lock at 5.34 µs (model); transistors: make loop-logic (benches/loop_logic.py) runs the whole transistor loop with pll_ctrl in d_cosim (Icarus), forced acquire, drawn blocks extracted, until the lock pin rises and 32 cycles more: tt (f02f61f) and ss_hot (cb81ea3) settle within 50 ps 0.108 / 0.164 µs after the release and lock 2.252 / 2.300 µs after it, holding 8.6 / 2.4 ps (docs/runs.md; docs/attempts/DR-3.md) | shown: ff_cold locks 2.852 µs after the release, holding 0.2 ps (docs/runs.md) |
| DR-4 | integral tail outlasts the run; peaking and bandwidth at corners | model bench (`benches/pll_model.py model`, gains measured at each corner through the real PFD, pfd, cp_prop and cp_int extracted): bandwidth 3.82/3.57/3.87 MHz, peaking 0.65/0.49/0.69 dB at tt/ss_hot/ff_cold (model); loop bench hold over cycles 33–40 from a 230 ps start 5.4/8.5/11.3 ps (transistors, drawn blocks extracted); both from the CI run of 00e2b82 (docs/runs.md). Behind the PFD's earlier runt pulses the pumps' charge near zero offset rose 1.7 times faster than the offset and R_p went from 8 to 5.5 kΩ; with full-swing pulses the factor is 1.25–1.35 and R_p is 7.0 kΩ (docs/failures.md; docs/attempts/lock_hold.md, attempts 8–10) | shown (model, and transistors with the drawn blocks extracted) |
| DR-5 | start error and preset frequency not controlled | loop bench: every divider latch and the tank started by .ic (the tank at a zero crossing of tp − tn, DR-12), one open-loop pre-run of 72 ns from the corner's preset (two or three from a vi off it) on the same transistor deck trims vi to ±0.5 MHz over 56–72 ns, reference delayed to a 230 ps start at the first compared edge (56 ns); prints start_err_ps and trim_err_mhz | shown (transistors, drawn blocks extracted; CI of 00e2b82): 230.17–230.23 ps at three corners, trim +0.31/−0.49/−0.02 MHz |
| DR-6 | band search too coarse | cocotb offcentre_nonlinear_table (steps 55–198 MHz, curved in vi, 4.0 GHz in band 6) picks band 6 and locks; ±1 count treated as zero (cold starts hold lock over two monitor windows with frequency error 0); model bench lock_us at three corners | cocotb part shown; lock_us: see the model row |
| DR-7 | drift after lock with the band frozen | vco bench --drift (`make vco-drift CORNER=C`): band and vi frozen at the search's lock point, −40/125 °C and 1.14/1.26 V each alone, read from the settled state | not met: 43.3/53.3/88.6 MHz at tt/ss_hot/ff_cold against the 40 MHz budget (schematic, vp's bench source 7.0 kΩ); the picked band's headroom covers the measured drift at each corner, but W ≥ S + 2(D + δ) is short by 12.1 MHz at ss_hot and 43.3 MHz at ff_cold; the ladder following vdd gives 35.6 of ss_hot's 53.3 MHz, the tail current rising with temperature nearly all of ff_cold's 88.6 (docs/attempts/DR-7.md) |
| DR-8 | CML divider narrower than the oscillator | divider bench (rows divider_range_low/high, cml2cmos_duty_low/high): div_cml → cml2cmos → tspc divide 3.3–4.8 GHz at tt, ss_hot and ff_cold; self-oscillation 2.7–3.0 GHz at the CML output, outside the 1.65–2.4 GHz divided range | shown (schematic) |
| DR-9 | reference loss undetected | cocotb ref_loss_in_lock_5us: ref_lost within 6 reference cycles, pfd_rst high and lock low throughout, vi moved 0.00 mV over 5 µs (model); on return ACQUIRE with the same band, relock | shown (RTL around the model) |
| DR-10 | benches feeding the model had no bias cell | pump bench prints iprp_v; bias is in the cell list of the vco, pump, spur, divider, startup and loop benches, each block fed from its own ib_* output | shown (bias schematic, pumps extracted; CI of 00e2b82): I_p·R_p 1.939/1.879/2.041 V at tt/ss_hot/ff_cold, −3.1 % and +5.2 % against tt (budget ±12 %) |
| DR-11 | switch charge sets the static phase error | pump bench: spe at vi 0.35/0.6/0.85, worst printed, and net switch charge qsw_fc at each; the drawn block alone: int_charge (drawn.toml, equal 150 ps pulses) | shown (pfd and pumps extracted; CI of 4f8c2e1): cp_int current-steering with buffered dump node, make-before-break drivers and half-size dummies, its steering pairs at half the gm and twice the area (ed21eca); spe 4.7/−5.7/−3.1 ps at tt/ss_hot/ff_cold, −32.8 to 37.2 ps over 30 mismatch samples at tt; int_charge +0.146/−0.175/+0.190 fC; the PFD's path skew with the loop's drives is not in these figures (RC-6) |

## Cases of the second review (RC), found by reading the plan

| ID | case, in brief | test or run that shows it | state |
|---|---|---|---|
| RC-1 | a reference pause in SEARCH sends the sequencer to ACQUIRE on an unfinished trial band | cocotb ref_loss_in_search: reference stopped 1 µs in the search's third window → SEARCH again, never ACQUIRE; lock on the right band; since RC-5 REFWAIT comes on the third edge after the return and the window open over the stop ends with no count | shown (RTL around the model) |
| RC-2 | the reference-activity detector samples the ref toggle at the aligned edge and can trip in lock | rtl/ctrl_ref_detect.sv samples the reference toggle on fb's falling edge through two fb flops; in all 15 cocotb cases ref_lost never rises while the reference runs (search fb 114–135 MHz included) and trips within 6 cycles when it stops | RTL shown; the crossing bounded in the flow (flow/pll_ctrl.sdc: 2 ns from the toggle flop to the first fb flop with both clock trees in the path; slack +1.13/+1.58 ns at slow/fast, flow run of cebb919) |
| RC-3 | no bench shows that the bias and oscillator start from 0 V | startup bench (row bias_starts): supply ramp from 0 V, pd falling, no .ic, at three corners; the model bench measures the oscillator's start after pd falls (osc_start_s, 60/75/44 ns) and the band-switch settling (75/95/55 ns) at each corner, and lock_us (RTL around the model) takes both with the bias start: 14.5/13.7/14.5 µs | shown (schematic start times, model lock time) |
| RC-4 | band-code direction undefined; search and bank may run opposite ways | direction stated in docs/interfaces.md and docs/logic.md (code 0 slowest, a set bit switches its capacitor out); vco bench prints band<code>_lo/hi_ghz by code and the row vco_band_code_direction holds codes_monotonic = 1 at every corner; the model bench's band table is indexed by code (benches/model_vco.sp, band<k>_lo/hi_ghz) and the stepper reads band_f[code] (test_search_counts_frequency) | shown (schematic table, model) |
| RC-5 | ref_lost_r, set asynchronously from the fb domain, sampled as data by the sequencer and STATUS: a slow or glitching reference, or a false trip, can make the state flops metastable (found while constraining the flow) | cocotb ref_slow_phases: reference slow (48 ns) so the detector trips while refclk toggles, trips 68 ps before, 132 ps after and 1–7 ns after a refclk edge in the search, and once in lock: the sequencer's ref_lost input and STATUS change on refclk edges only (two plain refclk flops, rtl/ctrl_ref_detect.sv; the asynchronously set copy gates only the pins), REFWAIT on the 3rd/4th edge, then SEARCH or ACQUIRE with the same band, no x, no illegal state, no window open over a gap ends with a count; the case fails on the RTL before the fix (input changes 68 ps before an edge) | shown (RTL around the model), 7e0e328 |
| RC-6 | the static phase error in the loop includes the PFD's path skew with unequal drives (reference through its 2 kΩ source with a slow edge, fb from div4 with a fast one), which the pump bench, driving both inputs alike, does not see (found while fitting the model to the transistor loop) | circuits/refrx.sp: the reference's receiver at the macro's edge and the same cell as fb's matched stage beside the PFD, both into equal wire; project row pfd_path_skew_loop (model bench, benches/model_pfd_fb.sp: ref → up less fb → dn with the loop's drives, less the same with both inputs alike), ±5 ps at three corners; the pump bench drives the PFD as the loop does (ref from its 2 kΩ, 100 ps source into the receiver, fb from div4 over its wire into the matched stage, offsets measured at the receivers' inputs), so static_phase_error and its 30-sample row measure what the loop holds (CI run in docs/runs.md); the skew at −40/125 °C × 1.14/1.26 V and the crossings by hand (docs/attempts/RC-6.md) | shown at the three corners; at ff, 125 °C, 1.26 V the skew is −6.8 ps (signoff/pending crossing_pfd_skew_loop_ff_hot_high) |

## Findings of the review of the first landing (DR-12 to DR-17)

| ID | finding | test or run that shows it | state |
|---|---|---|---|
| DR-12 | the loop bench started the coil with about 0.24 A in it | loop bench: the tank starts at a zero crossing of tp − tn (tp − tn = I_L·R_s, about 64 mV, at the corner's oscillating common mode); every run prints coil_i0_ratio, the coil's current at t = 0 against its steady peak, and stops outside 0.5–2; carried snapshots and retries removed; `make loop-drift CORNER=ss_hot`: 1 µs open loop from that start on vco f918697, 3.9962 GHz over 0–50 ns, within 0.35 MHz over 100–1000 ns (the first cell's drift came from the gate levels vb1–vb3 recovering from an off-common-mode start) | shown (schematic): ratio 1.01–1.02 in the closed runs, 0.92–1.19 over every run |
| DR-13 | the varactor gate-bias levels are a slow mode that turns tank common mode into frequency | benches/vco_settle.py --case start (`make vco-settle CORNER=ss_hot`), code 4, vi = vp = 0.6 V, 1 µs from the oscillating start: 3.98124 GHz over 0–50 ns, 3.98371 GHz final, +0.34 MHz from final at 100 ns, within 2 MHz from 25 ns; the levels moved −1.9 mV over the run. Each gate level (vb1–vb3) now comes from a PMOS flipped voltage follower through 2 kΩ into 5 pF (τ 10 ns), the per-gate 26 kΩ kept. The old cell's 9.0 MHz over 1 µs came from the varactor gates and gate levels recovering from the start on one 250–300 ns time constant (docs/failures.md, vco); since 1bc0272 each follower's gate s_k carries 3.0 pF (xcs1–3): within 2 MHz from 35 ns, +0.11 MHz at 100 ns, the levels moving −3.6 to −4.2 mV over the run (`make vco-settle CORNER=ss_hot`, a design run), and they settle in 1.1–1.2 µs after pd; the loop bench's ss_hot hold rose to 29.5 ps with it (docs/attempts/lock_hold.md, attempt 11) | shown (schematic) |
| DR-14 | a switched-out bank branch recovers slowly and its off switch sees about 1.5 V | benches/vco_settle.py --case switch (`make vco-switch CORNER=ss_hot`): band 4 → 6 at 20 ns, within 2 MHz 30 ns after the switch, +0.20 MHz at 100 ns; band_switch_settle_s (the search's slowest step, code 3 → 4, run by the model bench) 75/95/55 ns at tt/ss_hot/ff_cold; off branches on 40 kΩ rppd to a 0.75 V bank bias; the bank switches' largest gate-to-terminal voltage 1.210/1.154/1.268 V (vco bench, bank_vg_max_v) against the kit's 1.65 V rating for sg13_lv devices (SG13G2 Process Specification, sections 2.1 and 2.2); with the follower-gate capacitors (1bc0272): within 2 MHz 40 ns after the switch, +0.04 MHz at 100 ns (`make vco-switch CORNER=ss_hot`, a design run); band_switch_settle_s 75/100/55 ns (model bench, CI of 4f8c2e1) | shown (schematic) |
| DR-15 | div4 released while its clock is high makes fb rise at once | bench div4_release (rows div4_first_edge_min/max, div4_no_runt): 8 releases 125–1875 ps after a rising clk edge and 8 within 60 ps of clk's edges, at each corner; every latch now resets to 0 and flop 1's master is the retiming latch; the fault div4_master2_reset_to_one (flop 2's master reset to 1, as the first landing's masters were) gives first edge 0 and fails div4_first_edge_min | shown (schematic): first edge on the 2nd rising clock edge at every grid phase, no runt, at tt, ss_hot and ff_cold |
| DR-16 | the oscillator's tail may be in triode at ss_hot | vco bench prints the tail's VSD against its Vdsat: 0.347/0.144, 0.228/0.182, 0.456/0.119 V at tt/ss_hot/ff_cold (least margin 0.033 V at ss_hot, tail_margin_min_v), and the supply pushing −472/−445/−503 MHz/V; tail now 1.25 µA/µm with a lower-VSG core | tail saturated at every corner (schematic); the pushing is set by the gate-level ladder following vdd and stays open under DR-7 |
| DR-17 | CI time will not fit a two-core machine | docs/runs.md records CI's wall and CPU time at each landing (`.ci/run` prints both at its end) | shown on this machine: the clean-clone run of e66308e took 45 min 49 s of wall and 186.9 core-minutes on 8 cores (signoff -j 4; budget 200); the run of 4f8c2e1, with a release run and a plot run sharing the machine, read 205.5; on two cores the wall would be about 95 min (CPU over two, an estimate: no run was made on a two-core machine) |
| p-well | the varactors' isolated p-well junctions belong in the schematic | circuits/vco.sp: the kit's isolbox junction model (the device its LVS extracts for an isolated NMOS) on each varactor pair's and replica's well, sized from the wells a designer would draw (29.8 × 20.1 µm integral, 19.7 × 15.1 µm proportional, 9.1 × 6.1 µm a replica); each n-isolation tied to its own p-well, since with the isolation on vdd the junction model gave a spurious operating point at ss_hot (vi at −5.84 V); about 0.05 pF on vp and 0.09 pF on vi | shown (schematic, operating point correct at three corners) |

## Findings of the review of the flow and datasheet landing (DR-18 to DR-31)

| ID | finding | test or run that shows it | state |
|---|---|---|---|
| DR-18 | the clock buffer gives no usable ckout on slow silicon at 27 °C and below with 1.14 V | the ckout rows (ckout_duty, ckout_high, ckout_low, ckout_edges) at every corner's process and passives with −40/125 °C and 1.14/1.26 V (bench ckout, benches/ckout.py); the buffer of d636e2b at ss, −40 °C, 1.14 V: ckout never crosses vdd/2 (tank 0.133 V a side), at ss, 27 °C, 1.14 V duty 27.9 % (docs/failures.md); circuits/clkbuf.sp now has four split-gate gain stages (PMOS current sources from an ib mirror) ahead of an unfooted self-biased inverter; the fault clkbuf_stage_a_coupling is caught by ckout_duty at ss, 1.14 V | shown (schematic; CI of 67a1af7): over the 12 runs duty 48.6–51.2 %, high ≥ 103.4 % and low ≤ −2.3 % of vdd, edges ≤ 33.1 ps (ss_hot's process at 125 °C, 1.14 V); at the crossings (make crossings, docs/crossings.md) duty 48.7–51.2 %, edges ≤ 29.2 ps; the fault caught in that CI |
| DR-19 | no sign-off figure judges ckout | bench ckout: bias, oscillator with its coil in code 4 at vi = vp = 0.6 V, div_cml with cml2cmos, clkbuf into 200 fF plus 20 fF of wire, the tank started at a zero crossing of tp − tn, ckout read over 8 periods from 60 ns (the slowest case, ss at −40 °C and 1.14 V, is within 3.9 % of its settled tank swing there); measurement pllbench.measure.clock_levels with tests (tests/test_ckout_bench.py) | shown (CI of 67a1af7): the four rows met at every corner and combination |
| DR-20 | loop.py and the stepper describe different loops | tests/test_model_loop.py: model/loop.py's impulse-invariant L(z) (the pumps' charge an impulse at each reference edge, closed form for both paths and the doublet) against T·Σ l(nT) z⁻ⁿ summed directly and against the continuous loop summed over its images; its step_error held to model.stepper.step_response within 0.2 % of the step for ± steps at 2.9 and 3.5 MHz (gap 0.04–0.08 %; 5 % more I_p is caught); the model bench's bandwidth, peaking and jitter at three corners with the sampled loop (CI run in docs/runs.md; old → new in datasheet section 7) | shown |
| DR-21 | each pump's noise shaped by the whole closed loop | tests/test_noise_paths.py: white, 1/f and mixed current densities on each pump alone through model.noise.refer_pump (K_det = I/2π of that pump) and model.loop.shape at its own place, against a hand-written N·L_p/(1 + L) and N·L_i/(1 + L) within 1e-6 | shown |
| DR-22 | tests that exercise no code, an untested source list, a stale constant | tests/test_noise.py: the factor-of-2 and in-band N² checks call refer_pump and loop.shape; tests/test_noise_paths.py: benches/noise.py's pump_sources against hand arithmetic (swapping i_p and i_i fails), drawn_cp() reading C_p from circuits/lf.sp and the kit's cmim at three corners; tests/test_model_stepper.py: the first sample equals the starting error (fb_lag); the datasheet's table of the model's parameters by corner, generated by tools/datasheet_rows.py --model from the CI run it names | shown |
| DR-23 | in FRAC mode the loop would never show lock | — (the fractional-N option is not built) | not yet (signoff/pending) |
| DR-24 | FRAC jitter does not close with halved pump currents | — (not built) | not yet (signoff/pending) |
| DR-25 | the flow's fb constraint too loose for the modulator | — (not built) | not yet (signoff/pending) |
| DR-26 | the drawn oscillator's rows leave no room at the FRAC words | the locked rows vco_alone_band_low/high (≤ 3.80, ≥ 4.20 GHz) stand in signoff/drawn.limits.toml; the drawn oscillator is not built | not yet (signoff/pending, drawn:spec:vco_alone_*) |
| DR-27 | section 8's benches overrun CI's CPU budget | docs/runs.md: CPU minutes by bench (tools/ci_cpu.py sums each ngspice run's own CPU) and CI's total; the clean-clone CI of 9e616d1 took 148.7 core-minutes with a store of finished runs that copied runs repeated within a sign-off | superseded: the store is removed (DR-32), and the budget without it is DR-39's |
| DR-28 | replacing div4 drops three rows, a fault and DR-15's retiming | — (the fractional-N divider is not built) | not yet (signoff/pending) |
| DR-29 | integer mode is not ÷4 every cycle if the dither runs | — (not built) | not yet (signoff/pending) |
| DR-30 | at ss, −40 °C, 1.14 V the oscillator's tail leaves saturation and its levels settle slowly | the crossings (make crossings, docs/crossings.md) run the vco bench at ss_cold from a settled window; the ckout rows judge the clock buffer on that swing | not met (signoff/pending vco_ss_cold): the vco bench at ss_cold from a window 140 ns after the start (make crossings, schematic): every band row met (3.594–4.370 GHz, overlap 218.5 MHz) but the tail's VSD − Vdsat −0.068 V and the swing 0.140 V a side; the oscillator starts about 135 ns after pd there (the model bench stops: signoff/pending crossing_model_ss_cold); mended in the oscillator work that follows |
| DR-31 | the main job does not reproduce the README's figures | `make loop` now depends on make pex and reads pfd, cp_prop and cp_int from build/pex (PLL_PEX), prints each block's netlist, and draws build/plots/lock_tt.png; on a clean clone of cccbf0f (with those files) it printed hold 6.87 ps at tt where README (CI of 4f8c2e1) gave 6.9; `make plots RUN=DIR` draws the committed plots from one sign-off run and names it (docs/plots/captions.md) | shown: `make loop` on a clean clone of 67a1af7 printed hold_err_ps 4.70691 at tt, the CI run's loop bench figure to the last digit (docs/runs.md) |

## Findings of the review of the loop-logic and store landing (DR-32 to DR-40)

| ID | finding | test or run that shows it | state |
|---|---|---|---|
| DR-32 | a store of finished runs shared results between benches and between a fault's copy and the sign-off | pllbench/runstore.py and PLL_RUN_STORE removed: every bench makes every run it reads; the clean-clone CI without it within 200 core-minutes (docs/runs.md) | shown in the tree; the CI figure with DR-39 |
| DR-33 | ckout_high and ckout_low judged the last inverter's switching spike, not the level | tests/test_ckout_bench.py: a clock with an 85 % high level and a 7 % kick reads 85 % and fails the row; the ckout bench at tt | shown by the test; the CI of b7cb3a7's ckout bench (schematic) reads ckout_high 99.74–101.05 % and ckout_low −0.96 to +0.15 % at the three corners, each at both ends of supply and temperature |
| DR-34 | the converter clock's own jitter is not estimated (the buffer's gain stages, the divider's and receivers' edges) | tests/test_noise_clock.py: a known stage noise referred through the chain to the phase at ckout and at the PFD, failing on a factor of 2; the model bench's clock sources at the three corners (benches/noise_clock.py: the CML pair, g1–g4, stage A, the taper, the gates and bias lines, the receivers' four stages and the PFD's buffers) | shown in part: the CI of 40d137a reads the clock buffer's four sources at 0.081 / 0.100 / 0.065 ps (root sum) and the two edge paths at 0.083 / 0.139 / 0.049 ps in the jitter row at tt / ss_hot / ff_cold, ckout's floor at 100 MHz −144.1 / −138.0 / −146.3 dBc/Hz and its jitter 10 kHz–1 GHz 1.105 / 1.089 / 1.125 ps (model, estimate); the CML divider's, cml2cmos's, the TSPC stages' and div4's own edges are not built yet (signoff/pending) |
| DR-35 | fb leaves the macro in no netlist, so the controller's load on fb is in no bench | the model bench's pfd_path_skew_loop at tt, ss_hot and ff_cold, and at ff, 125 °C, 1.26 V, with fb's tap to the controller loaded | shown: the CI of b7cb3a7 reads 2.63 / −0.36 / 2.45 ps at tt / ss_hot / ff_cold (schematic), and the run by hand at ff, 125 °C, 1.26 V on f7d344f reads −2.96 ps |
| DR-36 | the logic-loop bench passed a lock held for fewer cycles than it asks | tests/test_loop_logic.py: a lock rising 2 cycles before the record ends fails; benches/loop_logic.py reports the cycles held | shown by the test |
| DR-37 | the monitor's first window in ACQUIRE is short by two edges, so lock waits for the second window | the logic bench's cocotb case first_window_after_release: lock within one window of the release (2.172 µs against 4.268 before); `make loop-logic` at tt (docs/runs.md) | shown by the logic bench |
| DR-38 | the README and the datasheet contradicted the run they cite | tests/test_docs.py: README.md, docs/datasheet.md and docs/runs.md's CI part equal their render from the cited run's record (docs/run/, tools/docs.py), the open lists equal signoff/pending's rows, no template holds a figure outside a placeholder, and the reference's root sum is computed | shown by the test |
| DR-39 | CI is over its CPU time without the store | docs/runs.md: CPU by bench (tools/ci_cpu.py) of a clean-clone CI without the store, within 200 core-minutes, wall recorded; what changed by bench with its before and after (section "CPU without the store") | shown with the latest CI's record |
| DR-40 | the oscillator's noise estimate misses the bias chain's noise into the tail and mislabels the core | tests/test_noise_vco.py: one source feeding the tail and the gate paths adds in amplitude (against the power sum and the swapped sign); the model bench's oscillator by source at the three corners, from gain runs at the lock point (K_tail, each sub-pair's own gain) | shown: the CI of 40d137a reads the free-running oscillator at 1 MHz −89.9 / −91.5 / −89.6 dBc/Hz at tt / ss_hot / ff_cold, the bias chain −90.8 / −92.8 / −90.3, the core −114.6 / −114.1 / −115.5 (model, estimate, schematic oscillator) |
