# vco_phase_noise: the oscillator's phase noise at 1 MHz (plan's budget −110 dBc/Hz)

Every figure is an estimate: ngspice has no periodic noise analysis, so the oscillator's noise comes from the noise
bench's method (`benches/noise.py`: a kicked transient for the impulse sensitivity, .noise at bias points of the
cycle, and for the varactors' gate levels the noise of the twelve gates weighted by −K/6 of their path, deck
benches/noise_vco_op.sp). All of it is schematic (bias, vco, coil, the tank's receivers). The gate levels' part was
also run alone in a development copy of that deck that keeps only its last analysis (v(fm) at the first bias
point), with the tank held at its common mode; it reads the same spectrum as the full deck (tt, −94.9 dBc/Hz at 1
MHz both ways).

| # | cell | run | gate levels: L(1 MHz) / L(4 MHz), tt | same, ss_hot at the model's lock point | gate levels' jitter at ss_hot (model loop) |
|---|---|---|---|---|---|
| 0 | vco f918697 | noise_tt, fm_base_tt, fm_base_ss | −94.9 / −112.9 | −92.9 / −111.7 | 0.848 ps |
| 1 | + 3.0 pF on each follower gate s_k (xcs1–3) | fm_cs3p_tt, fm_cs3p_ss | −96.4 / −117.1 | −94.8 / −116.6 | 0.682 ps (the model bench with the cell: 0.683 ps, run cand_model_ss) |
| 2 | + 5.0 pF on each s_k | fm_cs5p_tt, fm_cs5p_ss | −96.8 / −117.2 | −95.1 / −116.7 | 0.655 ps |
| 3 | level shifter at 4 µA (xmd 4u, xsd 1.6u, xmr 5.6u) and 3.0 pF on each s_k | fm_sh4cs3_tt, fm_sh4cs3_ss | −95.7 / −116.7 | −94.2 / −116.2 | 0.716 ps |
| 4 | 50 kΩ and 2 pF on the sinks' gate line nb alone | fm_nbf50k2p_ss | | −92.5 / −111.6 | 0.876 ps |
| 5 | 1 and 100 kΩ with 4 pF on nb | fm_cs3nbf100k4p_ss | | −96.8 / −122.2 | 0.606 ps |

tt: code 4, vi = vp = 0.6 V, the plan's K_p 200 and K_i 370 MHz/V (as `python3 benches/noise.py --corner tt`).
ss_hot: the model bench's lock point and gains at ss_hot (code 5, vi 0.5066 V, vp 0.57 V, K_p 198 and K_i 428.8
MHz/V; run model_ss). The jitter column shapes each spectrum by |1 − H|² of the model's loop at ss_hot (the
corner's parameters from run model_ss) and integrates 10 kHz–62.5 MHz; the model bench itself gave 0.850 ps for the
same source.

## Attempt 0: which source sets the 1 MHz figure

Run: `python3 benches/noise.py --corner tt` (run folder build/h_vco/noise_tt, 150 CPU-s). The free-running
oscillator at 3.9995 GHz: core and coil with the tail's bias (ISF × device noise) −99.9 dBc/Hz at 1 MHz, the gate
levels' frequency modulation −94.9 dBc/Hz, together −93.7 dBc/Hz. Through the plan's loop: gate levels 0.726 ps,
tail bias 0.384 ps, core 0.214 ps, the sum of every source 1.100 ps.

Of the gate levels' spectrum at tt (share of the power, by device family over the three levels):

| device | 1 MHz | 4 MHz |
|---|---|---|
| xmd1–3, the level shifter's PMOS diodes (1u/0.5u at 1 µA) | 35.7 % | 41.1 % |
| xsd1–3, their 1 µA sinks (0.4u/1u) | 23.8 % | 28.7 % |
| xmr1–3, the replicas' 4 µA mirrors | 13.7 % | 11.2 % |
| xrep1–3, the replicas | 2.5 % | 3.0 % |
| the bias cell (beta multiplier and its filter), through the tail gate tg | 15.0 % | 3.7 % |
| the tg line in the cell (xpsw, xmpn, xmnb, xmib) | 4.1 % | 4.5 % |
| the rest: followers, their sinks, the 2 kΩ filters, the gate resistors, the ladder | 5.3 % | 7.8 % |

Flicker is 43 % of xmd's part at 1 MHz, 36 % of xsd's and 63 % of xmr's; the rest is white. Why they dominate: the
shifter runs at 1 µA, so s_k, the follower's gate, is a node of some tens of kΩ with no capacitance, and the
follower copies s_k to its level with gain 1; the 2 kΩ / 5 pF filter after it cuts only above 16 MHz, and the
gates' 26 kΩ with their 2 pF only above about 3 MHz.

## Attempt 1: 3.0 pF on each follower gate s_k (the candidate)

Changed: cap_cmim 44.7 × 44.7 µm from s_k to vss at each level. Gave: 1.5 dB less at 1 MHz and 4.2 dB less at 4 MHz
at tt (table); at ss_hot the gate levels' jitter 0.848 → 0.682 ps. Why it stops there: the pole at s_k lies below 1
MHz, but the loop takes the gate levels' noise mostly from 0.1–2 MHz (at ss_hot 13 % of their jitter power from
0.1–0.3 MHz, 36 % from 0.3–1 MHz and 26 % from 1–2 MHz before the change), and after it the bias cell's noise and
the tg line (which feeds nb, the gate line of the followers' sinks) lead at 1 MHz: at ss_hot 36.2 % and 30.9 %,
against xmd 12.4 %, xsd 7.3 % and xmr 4.4 %. The cost is the start: the levels come within 3 mV of final 1.1–1.2 µs
after pd with the bias running at ss_hot, against 0.15–0.28 µs before (development deck of the level chain after
pd, tank not kicked, 50 ps step ceiling; runs st_cs3p_ss, st_base_ss), because xsd's 1 µA must pull s_k about 80 mV
down onto 3 pF. The controller's first count window opens 2.5 µs after pd (BIAS 1.5 µs, then SETTLE 1.024 µs), and
DR-13's response of the levels to the tank is still that of the follower's output (the runs below).

### The cell's other rows with attempt 1 (landed in circuits/vco.sp)

Runs on the candidate cell, schematic, against the same benches on the cell before it (f918697):

| row or figure | run | tt | ss_hot | ff_cold | before |
|---|---|---|---|---|---|
| lowest frequency (≤ 3.9 GHz) | cand_vco_C (`signoff sim ... vco`) | 3.684 | 3.655 | 3.709 | 3.684 / 3.655 / 3.709 |
| highest frequency (≥ 4.1 GHz) | cand_vco_C | 4.305 | 4.292 | 4.289 | 4.305 / 4.292 / 4.290 |
| least overlap (≥ 0 MHz) | cand_vco_C | 139.0 | 114.0 | 149.9 | 139.0 / 114.0 / 149.9 |
| band code direction | cand_vco_C | 1 | 1 | 1 | 1 / 1 / 1 |
| tail margin, V | cand_vco_C | 0.184 | 0.033 | 0.320 | 0.184 / 0.033 / 0.320 |
| K_p, MHz/V | cand_vco_C | 212.1 | 188.4 | 207.9 | 212.2 / 188.5 / 208.1 |
| DR-13: start at code 4, within 2 MHz from; error at 100 ns | cand_settle_ss / base_settle_ss | | 35 ns; +0.11 MHz | | 25 ns; +0.35 MHz |
| DR-13: the levels' move over the 1 µs run | cand_settle_ss / base_settle_ss | | −3.6 to −4.2 mV | | −1.7 to −1.9 mV |
| DR-14: band 4 → 6, within 2 MHz after the switch; error at 100 ns | cand_switch_ss / base_switch_ss | | 40 ns; +0.04 MHz | | 30 ns; +0.20 MHz |
| band switch 3 → 4 (model bench) | cand_model_ss / model_ss | | 100 ns | | 95 ns |

The "before" column of the vco rows is the drift runs (Attempts at DR-7, attempt 1); base_settle_ss and
base_switch_ss re-ran `make vco-settle` and `make vco-switch` at ss_hot on the cell before the change with today's
benches (vp's source 7.0 kΩ: the same 25 ns and 30 ns as with 5.5 kΩ). Both settling figures stay far inside
DR-13's and DR-14's 100 ns; both settle 10 ns later (and nearer their final value at 100 ns) because the levels
move 2 mV more over the run and on s_k's time constant rather than at once (most likely the bias lines tg and nb
moving a little when the tank starts; not traced here). CPU: 428, 454 and 505 s for the vco bench, 628 s (start)
and 1337 s (switch) for the settling runs, 675 s for the model bench at ss_hot.

## Attempts 2–5

- 5.0 pF (attempt 2): 0.3 dB more at 1 MHz and 0.655 ps; the start 1.55–1.61 µs to 3 mV (run st_cs5p_ss). Not kept:
  the start, for 0.03 ps.
- The shifter at 4 µA (attempt 3): its own noise falls by the current ratio, but the mirror xmr, now 7 µA, feeds
  more noise into the replica node a_k, and the replica's share of a larger mirror current is less certain over
  corners. Worse than attempt 1 at 3 pF.
- A filter on nb alone (attempt 4) does nothing while the shifter leads; with 3 pF on s_k, 100 kΩ and 4 pF on nb
  (attempt 5) reach −96.8 dBc/Hz at 1 MHz at ss_hot and 0.606 ps, but the followers' and shifters' sinks would then
  start on a 0.4 µs time constant after pd. Not run further here.

## Where this leaves the budget

Open. With attempt 1 the gate levels give about −96 dBc/Hz at 1 MHz at tt and the core −100 dBc/Hz (noise bench,
estimate), so the oscillator stands near −94.6 dBc/Hz against the plan's −110. The gate levels would need the bias
cell's and nb's noise filtered too (attempt 5) and a shifter and mirror of larger area; the core's own −100 dBc/Hz
(tail bias and the core devices through the ISF) needs the tail's noise filtered and more swing or Q, which is a
new core. The integrated jitter row does not need it (Attempts at jitter_stretch).

## The whole estimate (the figures to design against)

The figures above came from a bench that read the bias chain's noise only at 4 GHz, lumped the core with the
coil, the bank and the levels' devices, and weighted the gates by the plan's K/6. The noise bench now takes every
source at its own offset (benches/noise.py's docstring; DR-40): gain runs at the lock point give K_tail and each
varactor sub-pair's own gain, and the bias chain reaches the frequency through the tail current and through the
gate levels at once, added in amplitude with their signs per device. The model bench at tt by hand on the working
tree that landed as 40d137a (schematic, estimate; lock point code 4, vi 0.6126 V; the same figures as the CI of
40d137a at tt, whose pfd and pumps are extracted):

| source | L(1 MHz), dBc/Hz |
|---|---|
| bias chain (tail current through K_tail −26.0 MHz/mA and the gate levels, correlation +0.98) | −90.8 |
| gate levels (references, shifters, followers, gate resistors) | −97.4 |
| core (cross-coupled pairs) | −114.6 |
| tail device | −119.7 |
| tank's loss (coil, bank, varactors, receivers) | −120.2 |
| **the oscillator** | **−89.9** |

The sub-pairs' own gains sum to 469 MHz/V on the integral path and 208 on the proportional one (the model's K_i
500.4 and K_p 214.5 MHz/V from its K steps). Of the bias chain at 1 MHz (the designer's run `python3 benches/noise.py --corner tt` on
the same tree, schematic, code 4 at vi = vp = 0.6 V): the bias cell's PMOS mirror 37.7 %, its 50 kΩ filter resistor 22.8 %, its NMOS 17.4 %, R_s 9.2 %, the
tail-gate switch and the pd inverter 9.2 %, the tail diode 3.7 %. The oscillator stands 20 dB from the plan's
−110; the core alone is within 5 dB of it, so the work is in the bias chain's noise into the tail gate and the
level references (the oscillator work that follows). The jitter row reads 0.955 ps at tt in that run (schematic pfd and pumps) and 1.089 ps in the CI.
