# PLL4G0-SG13: 4.0 GHz sampling-clock PLL, IHP SG13G2 — datasheet

Every figure here names its run and its source. "CI" is the clean-clone run of commit cb81ea3
(`HOME=$(mktemp -d) CI=true bash .ci/run`: `make test`, that is pytest, the layout and its extraction, then
`signoff run` on signoff/drawn.toml and signoff/pll.toml; recorded in docs/runs.md) at the three corners of the
locked limits; the section 5 table is generated from that run's values by `tools/datasheet_rows.py`. Figures of
other runs say which. Noise and jitter figures are estimates.

## 1. What it is

An integer-N charge-pump PLL that makes the 4.0 GHz sampling clock of a time-interleaved data converter from a
125 MHz reference (N = 32), in 1.2 V sg13_lv CMOS on IHP SG13G2, with a built-in self-test of frequency and
phase error. An LC oscillator with a 3-bit capacitor bank and two varactor pairs is steered by a dual-path loop:
a proportional pump (280 µA) into an RC node (R_p 7.0 kΩ, C_p 1.0 pF) on one pair, and an integral pump (20 µA)
onto C_i = 15 pF on the other, so the loop's zero comes from the ratio of the two paths and not from a large
series capacitor. A synthesisable controller (pll_ctrl) powers the analog up, picks the band by counting fb,
acquires, qualifies and watches lock, detects loss of the reference, and measures the frequency and phase error
through a register port.

| | |
|---|---|
| output | 4.0 GHz CMOS clock, 200 fF load (ckout) |
| reference | 125 MHz CMOS, N = 32 |
| supply, temperature | 1.2 V ± 5 %, −40 to 125 °C |
| corners judged | tt (tt, 1.2 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C, wcs passives), ff_cold (ff, 1.26 V, −40 °C, bcs passives) |
| oscillator range | 3.709 (highest lowest-band frequency, ff_cold) to 4.289 (lowest highest-band frequency, ff_cold) GHz over 8 bands (worst corners), overlap ≥ 113.8 MHz |
| loop | bandwidth 3.30–3.54 MHz, peaking 0.52–0.65 dB (model, the sampled loop) |
| jitter, 10 kHz–62.5 MHz | 0.719–0.857 ps rms (model, estimate; reference noiseless) |
| lock from cold | 13.5–14.8 µs, band search included (model with the RTL) |
| power | 11.65 mW at tt (transistors, whole analog IP in lock) |
| static phase error as the loop holds it | −2.8 to +7.7 ps at the three corners; −29.3 to +37.9 ps (mean ± 3σ of 30 mismatch samples at tt); the PFD's path skew with the loop's drives 0.6–2.8 ps (transistors, pfd and pumps extracted) |
| ckout at every corner with −40/125 °C and 1.14/1.26 V | duty 48.6–51.2 %, high ≥ 103.4 % and low ≤ −2.3 % of vdd, 20–80 % edges ≤ 33.1 ps into 200 fF (transistors, schematic) |

Block diagram: README.md (section one). Sources: **schematic** = transistor benches of the kit's devices;
**extracted** = the drawn blocks (pfd, cp_prop, cp_int) from their layouts through Magic's extraction, wiring
capacitance included; **model** = the sampled z-domain loop model, fed by block benches at the same corner.

## 2. Pins and levels

The IP is two parts: the analog macro (circuits/pll.sp, subcircuit `pll`) and the controller (rtl/, module
`pll_ctrl`), joined by the band, control and flag nets below.

| pin | part | dir | level | meaning |
|---|---|---|---|---|
| ref | pll | in | CMOS 0/vdd, 125 MHz; the benches drive it through 2 kΩ with 100 ps edges; into a receiver at the macro's edge (about 15 fF with the pin's stub), matched by an identical stage on fb, so the PFD's path skew with these drives is within ±5 ps at the three corners (row pfd_path_skew_loop) | reference |
| ckout | pll | out | CMOS 0/vdd, 4.0 GHz, into 200 fF (+ 20 fF wire): duty 48.9–50.3 / 48.6–51.2 / 49.1–49.9 %, lowest high level 103.8 / 104.0 / 103.4 % and highest low level −2.5 / −2.8 / −2.3 % of vdd (overshoot and undershoot of the last stage), slowest 20–80 % edge 27.9 / 33.1 / 23.6 ps at tt / ss_hot / ff_cold's process and passives over −40/125 °C and 1.14/1.26 V (ckout bench, CI, schematic); held at vss in pd | sampling clock |
| vdd, vss | pll | supply | 1.2 V ± 5 % | one supply for the analog macro |
| b2 b1 b0 | pll | in | CMOS | band code, code 0 the slowest band; a set bit switches its capacitor out |
| pre | pll | in | CMOS | 1: vi preset to mid-rail (search, before acquisition) |
| pfd_rst | pll | in | CMOS | 1: the PFD's outputs held low, pumps idle (vi holds on C_i) |
| div_rstb | pll | in | CMOS | 0: the last divider stage (div4) held in reset, fb stops |
| pd | pll | in | CMOS | 1: analog powered down |
| pe_flag | pll | out | CMOS | high for a reference cycle when the phase error passes the monitor window (100 ps nominal) |
| fb | pll (net) | out | CMOS, 125 MHz in lock, 103–154 MHz in the search | the divided clock; the controller counts it and the reference detector runs on it |
| refclk | pll_ctrl | in | the reference | controller clock |
| rst_n | pll_ctrl | in | asynchronous, active low | reset; release synchronised to refclk and to fb |
| force_acq, force_band[2:0] | pll_ctrl | in | straps | forced acquire with a forced band, sampled at reset release |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0], prdata[7:0] | pll_ctrl | in/out | on refclk | register port (APB-style, no wait states) |
| lock, ref_lost | pll_ctrl | out | flops | lock detected; reference lost |

Levels between blocks (tank swing and common mode, bias currents, control-voltage ranges) are in
docs/interfaces.md.

## 3. Modes and start-up sequence

After reset (docs/logic.md has the whole state table):

1. **OFF** (reset pattern: pd, pre, pfd_rst high, div_rstb low, band 0), to **BIAS** when CTRL.run is 1 (its
   reset value).
2. **BIAS**: pd low for 188 reference cycles (1.5 µs): the bias starts from 0 V in 0.33–0.46 µs (startup bench,
   schematic) and the oscillator after pd falls.
3. **SEARCH**: loop open (pfd_rst and pre high, vi at mid-rail), divider running. Successive approximation on
   the 3 band bits, each trial band held for the settling wait (SETTLE × 8 cycles, reset 1.024 µs) and counted
   over 256 reference cycles (one count is 15.6 MHz), then the neighbour comparison; the band nearest 4.0 GHz
   wins. Counts that do not rise with the code, or no band within 2 counts of the target, give search_fail:
   **FAIL**, loop open on the nearest band.
4. **ACQUIRE**: pre released; div_rstb low and pfd_rst high for 4 reference cycles, both released together on
   a falling reference edge, so that div4's first fb edge (2–4 ns after its release) falls near the next rising
   reference edge (the transistor loop run by the logic starts 306 ps from lock at tt, section 8).
5. **LOCKED** after 256 cycles in a row without pe_flag and a monitor window within ±1 count of its target.
   **LOST** on more than 8 flagged cycles in a window or a frequency error beyond ±1 count; a new search only
   when CTRL.relock allows it.
6. **Reference loss**: an fb-clocked detector sees no reference toggle for 4 fb cycles, raises ref_lost, forces
   pfd_rst high (vi holds on C_i) and clears lock; on the reference's return the controller goes to ACQUIRE with
   the band it had (or searches again if the band was never valid).
7. **Forced acquire** (force_acq strap): reset goes straight to ACQUIRE with pd and pre low and band =
   force_band; production test and the transistor loop run use it.

## 4. Register map

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | CTRL | RW | 0x01 | [0] run, [1] relock, [2] restart (write 1), [3] clear lost and wr_err (write 1) |
| 0x1 | FBAND | RW | force_band pins | [2:0] forced band (above 7 refused, wr_err) |
| 0x2 | WINK | RW | 8 | monitor window 2^k reference cycles, k 8–12 (saturates, wr_err) |
| 0x3 | SETTLE | RW | 16 | settling wait before each search window, × 8 reference cycles (0 saturates to 1) |
| 0x4 | STATUS | RO | 0x00 | [0] lock, [1] lost (sticky), [2] ref_lost, [3] search_fail, [6:4] band, [7] band_valid |
| 0x5 | FERR | RO | 0x00 | last window's frequency error in counts, two's complement (one count at k = 8 is 15.6 MHz) |
| 0x6 | PERR | RO | 0x00 | last window's flagged cycles (phase error beyond the monitor window) |
| 0x7 | STATE | RO | 0x00 | [2:0] state, [3] strap as sampled, [4] wr_err |
| 0x8, 0x9 | SCNTL, SCNTH | RO | 0x00 | last search window's count, 10 bits |
| 0xA–0xF | — | — | — | read 0; a write is refused and sets wr_err |

FERR and PERR are the built-in self-test: the frequency error against 2^k reference cycles, and the count of
cycles whose phase error passed the monitor's window (smallest error that flags 72 ps, largest that does
not 148 ps over the corners, transistors).

## 5. Performance by corner

Generated by `python3 tools/datasheet_rows.py signoff/pll.toml signoff/drawn.toml --values-root
build/signoff` from the CI run's values (build/signoff/NAME/spec/values.csv); "state" is against the locked
limit, stretch rows marked. The drawn rows (last three) are the blocks alone on their extracted layouts (signoff/
drawn.toml). Flow rows: the worse of the slow and fast corners (docs/flow.md).

| row | source | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| lowest frequency of the lowest band (transistors) | transistors, schematic | ≤ 3.9 GHz | 3.6841 | 3.6551 | 3.7089 | met |
| highest frequency of the highest band (transistors) | transistors, schematic | ≥ 4.1 GHz | 4.3049 | 4.2916 | 4.289 | met |
| smallest overlap of two adjacent bands; adjacent bands overlap (transistors) | transistors, schematic | ≥ 0 MHz | 138.82 | 113.85 | 149.7 | met |
| cold start to lock, band search included (model, running the logic's algorithm) | model; gains from transistor benches, pfd cp_prop cp_int extracted, rest schematic | ≤ 30 us | 14.782 | 13.526 | 14.694 | met |
| closed-loop -3 dB bandwidth (model) | model; gains from transistor benches, pfd cp_prop cp_int extracted, rest schematic | 2 to 5 MHz | 3.5289 | 3.301 | 3.5375 | met |
| closed-loop peaking (model) | model; gains from transistor benches, pfd cp_prop cp_int extracted, rest schematic | ≤ 2 dB | 0.647 | 0.516 | 0.618 | met |
| integrated rms jitter of the output clock, 10 kHz to 62.5 MHz (model, estimate) | model; gains from transistor benches, pfd cp_prop cp_int extracted, rest schematic | ≤ 1.5 ps | 0.806 | 0.857 | 0.719 | met |
| integrated rms jitter, stretch (model, estimate) | model; gains from transistor benches, pfd cp_prop cp_int extracted, rest schematic | ≤ 1.1 ps (stretch) | 0.806 | 0.857 | 0.719 | met |
| reference spur at the output: PFD, pumps and filter on transistors, with the oscillator's gains at that corner | transistors, pfd cp_prop cp_int extracted, rest schematic | ≤ -42 dBc | -76.223 | -74.722 | -61.939 | met |
| static phase error, no trim (transistors) | transistors, pfd cp_prop cp_int extracted, rest schematic | -50 to 50 ps | 7.6659 | 7.055 | -2.7673 | met |
| static phase error with mismatch, no trim, mean +- 3 sigma of 30 fixed-seed samples (transistors) | transistors, pfd cp_prop cp_int extracted, rest schematic | -50 to 50 ps | -29.281 to 37.887 |  |  | met |
| smallest phase error, of either sign, that raises the flag (transistors) | transistors, pfd extracted, rest schematic | ≥ 50 ps | 100 | 144 | 72 | met |
| largest phase error, of either sign, that raises no flag (transistors) | transistors, pfd extracted, rest schematic | ≤ 200 ps | 100 | 148 | 72 | met |
| largest phase error that raises no flag, stretch (transistors) | transistors, pfd extracted, rest schematic | ≤ 150 ps (stretch) | 100 | 148 | 72 | met |
| phase error at the start of the transistor run (transistors) | transistors, pfd cp_prop cp_int extracted, rest schematic | ≥ 200 ps | 230.25 |  |  | met |
| largest phase error over the last 8 reference cycles (transistors) | transistors, pfd cp_prop cp_int extracted, rest schematic | ≤ 50 ps | 22.981 |  |  | met |
| mean output frequency over the last 8 reference cycles (transistors) | transistors, pfd cp_prop cp_int extracted, rest schematic | 3.996 to 4.004 GHz | 4 |  |  | met |
| phase error at the start of the transistor run, every corner (transistors) | transistors, pfd cp_prop cp_int extracted, rest schematic | ≥ 200 ps | 230.25 | 230.22 | 230.34 | met |
| largest phase error over the last 8 reference cycles, every corner (transistors) | transistors, pfd cp_prop cp_int extracted, rest schematic | ≤ 50 ps | 22.981 | 38.358 | 13.998 | met |
| mean output frequency over the last 8 reference cycles, every corner (transistors) | transistors, pfd cp_prop cp_int extracted, rest schematic | 3.996 to 4.004 GHz | 4 | 4 | 4 | met |
| largest gap between model and transistors on the phase-error response to the starting phase step, as a share of the step | transistors, pfd cp_prop cp_int extracted, rest schematic | ≤ 20 % | 5.5478 | 12.08 | 1.3672 | met |
| supply power of the whole IP in lock, 200 fF clock load driven (transistors) | transistors, pfd cp_prop cp_int extracted, rest schematic | ≤ 36 mW | 11.655 |  |  | met |
| failed cases of the self-checking logic bench around the model | RTL in Icarus around the model | ≤ 0 | 0 |  |  | met |
| cases run by the logic bench | RTL in Icarus around the model | ≥ 5 | 16 |  |  | met |
| outputs unknown after reset in Icarus | RTL in Icarus around the model | ≤ 0 | 0 |  |  | met |
| violations after detailed routing in the kit's stock OpenROAD flow | stock OpenROAD flow (slow and fast Liberty) | ≤ 0 | 0 |  |  | met |
| worst setup slack at the slow and fast corners with a 5% derate | stock OpenROAD flow (slow and fast Liberty) | ≥ 0 ns | 0.782 |  |  | met |
| worst hold slack at the slow and fast corners with a 5% derate | stock OpenROAD flow (slow and fast Liberty) | ≥ 0 ns | 0.0638 |  |  | met |
| duty cycle of ckout at vdd/2 into 200 fF, mean over 8 periods (transistors) | transistors, schematic | 45 to 55 % | 48.933 to 50.26 | 48.587 to 51.166 | 49.09 to 49.873 | met |
| lowest high level of ckout over 8 periods, as a share of vdd (transistors) | transistors, schematic | ≥ 90 % | 103.79 to 105.93 | 104.01 to 106.73 | 103.42 to 105.16 | met |
| highest low level of ckout over 8 periods, as a share of vdd; below zero is undershoot (transistors) | transistors, schematic | -15 to 10 % | -4.2407 to -2.5063 | -4.9189 to -2.7928 | -3.6006 to -2.3321 | met |
| slowest 20-80 % edge of ckout over 8 periods into 200 fF (transistors) | transistors, schematic | ≤ 40 ps | 20.948 to 27.911 | 24.047 to 33.054 | 17.82 to 23.621 | met |
| PFD path skew with the loop's drives: reference receiver against fb's matched stage (transistors, pfd extracted) | model; gains from transistor benches, pfd cp_prop cp_int extracted, rest schematic | -5 to 5 ps | 2.808 | 0.641 | 1.422 | met |
| time from pd falling, supply ramped from 0 V, to every bias output within 5 % of its final value (transistors) | transistors, schematic | ≤ 1 us | 0.4 | 0.461 | 0.331 | met |
| lowest tested input from which the chain divides correctly up to the highest (transistors) | transistors, schematic | ≤ 3.3 GHz | 3.3 | 3.3 | 3.3 | met |
| highest tested input up to which the chain divides correctly (transistors) | transistors, schematic | ≥ 4.8 GHz | 4.8 | 4.8 | 4.8 | met |
| lowest duty of the converter's output over 1.65-2.4 GHz (transistors) | transistors, schematic | ≥ 45 % | 50.03 | 50.07 | 49.92 | met |
| highest duty of the converter's output over 1.65-2.4 GHz (transistors) | transistors, schematic | ≤ 55 % | 50.45 | 50.53 | 50.81 | met |
| 1 when frequency rises with band code b2 b1 b0 at vi 0.35 and 0.85 V (transistors) | transistors, schematic | ≥ 1 | 1 | 1 | 1 | met |
| least rising clock edge, counted after the release, on which o first rises, over 8 release phases 250 ps apart (transistors) | transistors, pfd extracted, rest schematic | ≥ 2 | 2 | 2 | 2 | met |
| greatest rising clock edge, counted after the release, on which o first rises, over 8 release phases 250 ps apart (transistors) | transistors, pfd extracted, rest schematic | ≤ 2 | 2 | 2 | 2 | met |
| o's pulses shorter than 3 ns or swings short of 10/90 % of vdd, over 16 releases, 8 of them within 60 ps of a clock edge (transistors) | transistors, pfd extracted, rest schematic | ≤ 0 | 0 | 0 | 0 | met |
| UP-to-DN output skew for coincident reference and feedback edges (extracted layout) | transistors, pfd extracted | -5 to 5 ps | 0.109 | 0.07 | 0.0282 | met |
| proportional pump UP/DN current mismatch over 0.4-0.8 V (extracted layout) | transistors, cp_prop extracted | -5 to 5 % | -1.1277 | 2.3599 | -1.865 | met |
| integral pump net charge per cycle with equal 150 ps UP and DN pulses, out 0.35-0.85 V (extracted layout) | transistors, cp_int extracted | -0.3 to 0.3 fC | 0.146 | -0.175 | 0.19 | met |
| lowest frequency of the lowest band, drawn oscillator alone (extracted layout) | not built: no bench vco_alone yet | ≤ 3.8 GHz |  |  |  | no figure |
| highest frequency of the highest band, drawn oscillator alone (extracted layout) | not built: no bench vco_alone yet | ≥ 4.2 GHz |  |  |  | no figure |
| smallest overlap of adjacent bands, drawn oscillator alone (extracted layout) | not built: no bench vco_alone yet | ≥ 20 MHz |  |  |  | no figure |
| highest input frequency up to which the drawn CML divider divides correctly (extracted layout) | not built: no bench div_cml_alone yet | ≥ 4.6 GHz |  |  |  | no figure |
| lowest input frequency from which the drawn CML divider divides correctly (extracted layout) | not built: no bench div_cml_alone yet | ≤ 3.5 GHz |  |  |  | no figure |

Other measured figures of the CI run: oscillator power 3.09 / 3.28 / 3.15 mW, K_p 214.5 MHz/V and K_i 500 MHz/V
at the lock point (tt, code 4, model bench); the pumps' charge gain near zero offset 353 µA (proportional) and
27.6 µA (integral) at tt against their DC currents, which with R_p 6.85 kΩ (the model bench's measured value)
set the bandwidth; PFD reset pulse 168 / 229 / 126 ps; the PFD's path skew with the loop's drives 2.81 / 0.64 /
1.42 ps (RC-6: the reference receiver and fb's matched stage; 19.4 / 9.1 / 24.3 ps before them); oscillator start after pd 60 / 73 / 44 ns and band-switch settling 75 / 100 / 55 ns
(model bench, transistors).

### The loop model's parameters by corner

Generated by `python3 tools/datasheet_rows.py --model build/signoff/pll` from the parameters that the model bench
saves in a sign-off run (spec/model/CORNER/model/params_CORNER.json; gains from transistor benches, pfd, cp_prop
and cp_int extracted, the rest schematic). I_p and I_i are the pumps' charge per second of phase offset through
the real PFD near zero offset, the loop's small-signal gains (the pumps' DC currents are 280 and 20 µA, pump
bench); K_det = I/2π refers each pump's noise to the PFD input (section 7). Run: the clean-clone CI of cb81ea3.

| parameter | unit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| I_p: proportional pump's charge per second of phase offset near zero offset, through the real PFD | µA | 353.28 | 324.18 | 403.54 |
| K_det,p = I_p/2π: its detector gain | µA/rad | 56.226 | 51.594 | 64.225 |
| I_i: integral pump's, likewise | µA | 27.581 | 24.279 | 27.074 |
| K_det,i = I_i/2π | µA/rad | 4.3897 | 3.8641 | 4.309 |
| R_p: proportional path's resistance (the vpref divider's included) | kΩ | 6.8509 | 7.6901 | 6.1186 |
| C_p: capacitance on vp, the varactor pair's included | pF | 1.4962 | 1.5398 | 1.4862 |
| C_i: capacitance on vi, the varactor pair's included | pF | 16.352 | 17.867 | 15.06 |
| K_p: oscillator gain from vp at the lock point | MHz/V | 214.5 | 197 | 215 |
| K_i: oscillator gain from vi at the lock point | MHz/V | 500.4 | 427.4 | 470.4 |
| doublet zero f_z on K_p (0: none) | MHz | 9.8147 | 8.2698 | 10.803 |
| doublet pole f_p on K_p (0: none) | MHz | 8.8195 | 7.5457 | 9.7606 |
| PFD path skew in the loop (ref → up less fb → dn) | ps | 2.808 | 0.641 | 1.422 |
| PFD reset pulse | ps | 168.28 | 228.59 | 126.11 |
| N |  | 32 | 32 | 32 |
| f_ref | MHz | 125 | 125 | 125 |

## 6. Power by block

| part | power | source and run |
|---|---|---|
| whole analog IP in lock, 200 fF load driven | **11.63 mW** at tt (10.67 at ss_hot, 13.01 at ff_cold) | loop bench, transistors, pfd cp_prop cp_int extracted, rest schematic (the CI run above) |
| clkbuf (tank buffer into 200 fF + 20 fF) | 6.08 mW (4.66–8.20 over the corners' process with −40/125 °C and 1.14/1.26 V, 0.3 V a side) | clkbuf deck (`python3 -m pllbench.run benches/clkbuf.sp --corner tt`), schematic, 4 GHz sine of 0.25 V a side, the buffer of 28a7d28 |
| vco: core, tail, gate levels | 3.09 mW | vco bench at tt (the CI run above), schematic |
| div_cml | 1.10 mW | divider bench at tt, 4.0 GHz in (the CI run above), schematic |
| cml2cmos | 0.29 mW | divider bench at tt (the CI run above), schematic |
| tspc ÷2 stages | 0.056 + 0.026 mW | tspc deck at tt, 2 GHz in, schematic, cells of 1866de1 |
| div4 | 0.022 mW | div4_release bench at tt (the CI run above), schematic |
| pfd | 0.12 mW | pfd deck at tt, schematic, cells of 1866de1 |
| bias cell's own branches | 0.07 mW | bias deck at tt, schematic, cells of 1866de1 (the currents it sinks are counted in their consumers) |
| pumps, filter, pemon and the pumps' references | about 0.8 mW | the loop's total less the blocks above (each block's figure is from its own bench's drive, so this share is approximate) |
| logic (pll_ctrl, 2,648 cells, slow corner) | about 4.0 mW | the stock flow's report_power on the routed block with its default switching activity, fb at 154 MHz (an estimate; not in the transistor figure); the plan's budget was 1 mW |

The specification's power row (≤ 36 mW at tt) is the analog IP's transistor figure; with the logic's estimate the
whole IP stays near 16 mW.


## 7. Phase noise and jitter by source

All noise figures are **estimates**: ngspice has no periodic noise analysis and its devices are silent in
transient, so each source is built from simulated sensitivities and the device noise of .noise at bias points
(benches/noise.py), and referred through the model's loop at the corner. The jitter row takes the reference as
noiseless.

Jitter by source, ps rms over 10 kHz–62.5 MHz at 4.0 GHz (model bench of the CI run: each source's PSD from
simulated sensitivities and .noise device noise at the corner, through the model's loop; pfd, cp_prop and cp_int
extracted, the rest schematic):

| source | tt | ss_hot | ff_cold |
|---|---|---|---|
| varactor gate levels (their frequency modulation) | 0.635 | 0.670 | 0.543 |
| cp_prop (proportional pump, through N·L_p/(1 + L)) | 0.292 | 0.331 | 0.247 |
| oscillator tail bias | 0.301 | 0.306 | 0.312 |
| oscillator core | 0.181 | 0.187 | 0.180 |
| cp_int (integral pump, through N·L_i/(1 + L)) | 0.130 | 0.141 | 0.125 |
| pumps' bias (cp_prop, cp_int) | 0.117, 0.042 | 0.126, 0.046 | 0.097, 0.039 |
| R_p (C_p read from the netlist) | 0.073 | 0.084 | 0.060 |
| reference receiver, fb's matched stage and the PFD's input buffers (edges) | 0.036 | 0.056 | 0.024 |
| clkbuf (its conversion stage alone: the four gain stages ahead of it are not counted) | 0.004 | 0.008 | 0.003 |
| **total (the jitter row)** | **0.806** | **0.857** | **0.719** |

The model samples the loop as the pumps act (model/loop.py: the impulse-invariant L(z), the charge of each cycle
an impulse at the reference edge) and refers each pump by its own K_det = I/2π through its own path, N·L_p/(1 + L)
or N·L_i/(1 + L) (DR-20, DR-21). The CI run of 597fe5c, with the earlier model (a half-period hold, and each
pump through the whole closed loop N·H), gave 0.942 / 1.026 / 0.850 ps, with cp_int 0.408 / 0.496 / 0.390 and
cp_prop 0.378 / 0.409 / 0.324 ps; on that run's own sources the new model gives this run's totals within 0.2 fs, so
the move is the model's, not the circuits'.

The reference is taken as noiseless in that row. Its own share, stated apart: for a 125 MHz crystal oscillator
of −130 dBc/Hz at 1 kHz, −145 at 10 kHz, −152 at 100 kHz and −155 from 1 MHz (an assumed profile, not a measured
part), the loop's |N·H|² gives 74.6 / 71.7 / 75.1 fs rms and an output floor of about −124.4 dBc/Hz at 1 MHz
(`python3 tools/reference_jitter.py` on the params_CORNER.json of the CI run of 4f8c2e1, the earlier model; 73.0 / 70.2 / 73.5 fs through the sampled loop on the model runs of the working tree; not re-run on this one, whose loop figures differ from it by under 0.5 %); added in power, 0.944 ps at tt. The
free-running oscillator stands near −94.6 dBc/Hz at 1 MHz at tt (noise bench, a design run with the vco of 1bc0272, estimate; the plan's budget of
−110 dBc/Hz is not met: section 10).

![phase noise by source at tt](plots/phase_noise_tt.png)

## 8. Tuning curves and lock transient

![tuning curves at tt](plots/vco_tuning.png)

Frequency against vi for the 8 band codes at tt (vco bench, schematic).

![lock transient at tt](plots/lock_tt.png)

Transistors, pfd, cp_prop and cp_int extracted, the rest schematic (CI run, loop bench): a 230 ps phase step
(fb lagging) after a 72 ns open-loop pre-run that trims vi to ±0.5 MHz of 4.0 GHz; the hold error over the last 8
of 40 reference cycles is 4.7 / 29.4 / 11.6 ps at tt / ss_hot / ff_cold (limit 50), output 3.99995 / 3.99995 /
4.00001 GHz (docs/plots/lock_ss_hot.png, lock_ff_cold.png; at ss_hot vp holds 33 mV below vpref at the run's end,
docs/attempts/lock_hold.md attempt 11). The loop model follows these runs within 5.3 / 12.1 / 1.1 % of the step (the sampled model, its first compared error made the step itself, gives 5.30 / 12.06 / 1.14 % on the same transistor runs; on the working tree's transistor runs with the reference receiver, loop bench by `signoff sim` in build/h_model2/loop_CORNER, 5.55 / 12.08 / 1.37 %).

The loop run by its own logic (`make loop-logic`, benches/loop_logic.py: pll_ctrl in ngspice's d_cosim, forced
acquire, tt, drawn blocks extracted; a run of the design runs, docs/attempts/DR-3.md): the first compared error is
−306 ps, the loop is within 50 ps 0.116 µs after the release and holds about +22 ps at 1.9 µs; pe_flag is clear
from 0.100 µs. The lock pin's 2.05 µs qualification was not reached in that run.

## 9. Layout and areas

![the drawn blocks](plots/layout.png)

Drawn blocks (layout script, DRC 0 errors and LVS matched by signoff in the CI run): pfd 926 µm², cp_prop
12 326 µm², cp_int 25 887 µm². The other analog blocks are schematics with estimated wire loads (no layout yet).

The logic through the kit's stock OpenROAD flow (CI run, flow bench): 2,648 cells, core 107 042 µm², 0 routing
violations, worst setup slack +0.782 ns and hold slack +0.064 ns over the slow and fast corners with a 5 % derate
(docs/flow.md; the routed block's image there is of an earlier flow run).

## 10. What is not met

Every row of the specification is met in the CI run (section 5), both stretch rows included. What stands open
is in signoff/pending, which CI prints; the project's own rows, each with its best figure and its attempts in
docs/attempts/:

| item | best figure | state |
|---|---|---|
| DR-7: drift with band and vi frozen (plan's budget 40 MHz) | 43.3 / 53.3 / 88.6 MHz at tt / ss_hot / ff_cold (vco bench --drift, schematic); the picked band's headroom covers the measured drift at each corner, but W ≥ S + 2(D + δ) is short by 12.1 MHz at ss_hot and 43.3 MHz at ff_cold | not met |
| vco_phase_noise (plan's budget −110 dBc/Hz at 1 MHz) | about −94.6 dBc/Hz at tt (noise bench, a design run with the vco of 1bc0272, estimate) | not met; the jitter row and its stretch are met with it |
| RC-6: the PFD's path skew with the loop's drives | 19.4 / 9.1 / 24.3 ps, which the pump bench's static phase error does not include; with its mismatch spread about −13 to +57 ps at tt (estimate) against ±50 | not met (estimate) |
| DR-3: the transistor loop run by the logic | within 50 ps 0.116 µs after the release at tt; the lock pin not yet reached in a run, ss_hot and ff_cold not run | shown in part |
| vco_ss_cold (DR-30): ss, −40 °C, 1.14 V (inside the range, outside the sign-off corners) | the tail out of saturation near 4.0 GHz, swing 0.13–0.16 V single-ended against the 0.25 V promised, slow settling (review runs and make crossings, schematic); the clock buffer meets the ckout rows from that swing | not met |
| the crossings (docs/crossings.md, `make crossings`, schematic with pfd, cp_prop and cp_int from make pex) | every row met at ss_cold, ff_hot_low, sf, fs, tt_wcs and tt_bcs except: cp_int's net charge +0.302 fC at ff_hot_low (limit ±0.3); the pfd_skew deck's operating point at ss_cold (fails on the merged extraction; 0.471 ps on signoff's own); the model bench at ss_cold (stops: the oscillator starts after 135 ns there) | not met / not run |
| the drawn oscillator and CML divider (five locked rows of signoff/drawn.toml) | not built | open |
| the fractional-N option (DR-23 to DR-25, DR-28, DR-29) | not built | open |
| the model's repairs (DR-20 to DR-22) | one sampled transfer for model/loop.py and the stepper (their step responses within 0.09 % of a 230 ps step), each pump's noise on its own path, the tests calling the code they check, C_p read from the netlist, the parameter table of section 5; model runs of the working tree: 3.30–3.54 MHz, 0.52–0.65 dB, 0.72–0.86 ps (estimate), agreement 1.4–12.1 % | built; the CI run not yet made again |

A release is cut only when none of these stands (`make release`; docs/runs.md records its verdicts).
