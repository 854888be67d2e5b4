# 4.0 GHz sampling-clock PLL on IHP SG13G2

An integer-N charge-pump PLL that makes the 4.0 GHz sampling clock of a time-interleaved data converter from a
125 MHz reference (N = 32), in 1.2 V sg13_lv CMOS on IHP SG13G2, with a built-in self-test of frequency and
phase error. The loop is dual-path: a proportional pump drives an RC node on one varactor pair, and a small
integral pump charges a cap_cmim on a second pair, so the zero comes from the ratio of the two paths rather than
from a large series capacitor. Supply 1.2 V ± 5 %, −40 to 125 °C.

```
 ref 125 MHz ─►┌─────┐ up,dn ┌─────────┐ vp ┌──────────────────┐ vp ┌─────────────┐ tp,tn ┌────────┐ ckout
 (2 kΩ,100 ps) │ pfd ├──┬───►│ cp_prop ├───►│ lf: Rp∥Cp to 0.6V ├───►│ vco (+coil) ├──┬───►│ clkbuf ├──► 200 fF
      fb ─────►│     │  │    └─────────┘    │     Ci, preset sw │ vi │ 3-bit bank  │  │    └────────┘ 4.0 GHz
               └─────┘  └───►┌─────────┐ vi │                   ├───►│ b2 b1 b0    │  │
                   │         │ cp_int  ├───►└───────────────────┘    └─────────────┘  │
                ┌──▼───┐     └─────────┘                                              ▼
                │pemon ├─► pe_flag     fb ◄─ div4 ◄─ tspc ◄─ tspc ◄─ cml2cmos ◄─ div_cml ◄── 4 GHz
                └──────┘            125 MHz  500 MHz  1 GHz   2 GHz (CMOS)  2 GHz (CML)
   bias (rppd beta multiplier; pump references by a V/R stage on an rppd matched to Rp)
        ─► ib_vco, ib_div, ib_buf, ib_cpp, ib_cpi
   pll_ctrl (SystemVerilog on refclk: sequencer, band search counting fb, lock and loss of lock, reference-activity
        detector on fb, frequency and phase monitor, APB registers) ─► b2 b1 b0, pre, pfd_rst, div_rstb, pd
        ◄─ fb, pe_flag;  lock, ref_lost
```

## Results

Every figure below is from `make test` on a clean clone of commit 00e2b82 (`bash .ci/run`; later commits change
docs, plots, the pending list's own rows, an option of the model bench for runs outside signoff and the loop
plot's title only; the run is named in docs/runs.md), at the three corners of the locked limits files: tt
(1.2 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C, wcs passives) and ff_cold (ff, 1.26 V, −40 °C, bcs passives). Three blocks are drawn (pfd, cp_prop,
cp_int; layout/, docs/plots/layout.png): **extracted** figures come from their layouts as Magic extracts them
through signoff (DRC zero errors and LVS matched, wiring capacitance included; in signoff/pll.toml's benches
with parallel fingers merged by `make pex`), the other blocks (bias, lf, vco, dividers, clkbuf, pemon) from
their schematics; "transistors, drawn blocks extracted" marks a bench of the whole loop or of several blocks
with those three extracted. **Schematic** figures come from transistor benches of the kit's devices; **model**
figures from the sampled z-domain loop model (model/), whose gains, start times, band table and noise sources
the model bench measures on transistors (drawn blocks extracted) at the same corner; jitter is an estimate
(simulated sensitivities and .noise device noise). What is not met or not built is listed in `signoff/pending`,
which CI prints. Sign-off verdicts of that run: signoff/drawn.toml SIGNOFF PASS; signoff/pll.toml SIGNOFF OPEN
(the three flow rows, not built yet, are its only open items).

| row (bench) | source | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| lowest band's lowest frequency (vco) | schematic | ≤ 3.9 GHz | 3.684 | 3.655 | 3.709 | met |
| highest band's highest frequency (vco) | schematic | ≥ 4.1 GHz | 4.305 | 4.292 | 4.290 | met |
| smallest overlap of adjacent bands (vco) | schematic | ≥ 0 MHz | 139.0 | 114.0 | 149.9 | met |
| cold-start lock, band search included (model: pll_ctrl RTL in Icarus around the model) | model; gains from transistor decks, drawn blocks extracted | ≤ 30 µs | 14.69 | 13.45 | 14.65 | met |
| closed-loop bandwidth (model) | model; gains from transistor decks, drawn blocks extracted | 2–5 MHz | 3.82 | 3.57 | 3.87 | met |
| peaking (model) | model; gains from transistor decks, drawn blocks extracted | ≤ 2 dB | 0.65 | 0.49 | 0.69 | met |
| integrated rms jitter 10 kHz–62.5 MHz (model) | model; gains from transistor decks, drawn blocks extracted; estimate | ≤ 1.5 ps (stretch 1.1) | 1.062 | 1.172 | 0.907 | met; stretch met at tt and ff_cold, missed at ss_hot by 0.07 ps |
| reference spur (spur: PFD, pumps, filter; K_p, K_i at the corner) | transistors, drawn blocks extracted | ≤ −42 dBc | −77.1 | −76.3 | −61.5 | met |
| static phase error, no trim (pump) | transistors, drawn blocks extracted | ±50 ps | 4.3 | 4.1 | −3.3 | met |
| static phase error, mean ± 3σ of 30 fixed-seed samples (pump) | transistors, drawn blocks extracted | ±50 ps | −41.0 to 43.6 |  |  | met (tt) |
| monitor: smallest error that flags (monitor) | transistors, pfd extracted | ≥ 50 ps | 100 | 144 | 72 | met |
| monitor: largest error that does not flag (monitor) | transistors, pfd extracted | ≤ 200 ps (stretch 150) | 100 | 148 | 72 | met; stretch met (148 at ss_hot) |
| loop on transistors: start error (loop) | transistors, drawn blocks extracted | ≥ 200 ps | 230.23 | 230.22 | 230.17 | met |
| loop on transistors: hold error, last 8 of 40 cycles (loop) | transistors, drawn blocks extracted | ≤ 50 ps | 5.4 | 8.5 | 11.3 | met |
| loop on transistors: output frequency, last 8 cycles (loop) | transistors, drawn blocks extracted | 3.996–4.004 GHz | 3.99996 | 4.00000 | 4.00003 | met |
| model against transistors on the 230 ps phase step (loop) | model and transistors, drawn blocks extracted | ≤ 20 % | 10.9 | 12.0 | 16.6 | met |
| power of the whole IP in lock, 200 fF load driven (loop) | transistors, drawn blocks extracted | ≤ 36 mW at tt | 11.91 |  |  | met |
| logic bench: failed cases / cases / unknown outputs after reset (logic) | RTL around the model | 0 / ≥ 5 / 0 | 0 / 15 / 0 |  |  | met (one corner) |
| logic through the stock OpenROAD flow (flow) |  | no violation, no negative slack |  |  |  | not built yet (pending) |
| PFD path skew, coincident ref and fb edges (pfd_skew; drawn.toml) | extracted pfd | ±5 ps | +0.05 | −0.00 | −0.01 | met |
| proportional pump UP/DN mismatch over 0.4–0.8 V (prop_mismatch; drawn.toml) | extracted cp_prop | ±5 % | −1.13 | +2.36 | −1.87 | met |
| integral pump net charge a cycle, equal 150 ps pulses (int_charge; drawn.toml) | extracted cp_int | ±0.3 fC | +0.249 | +0.103 | +0.251 | met |
| bias start-up from 0 V (startup; the project's row) | schematic | ≤ 1 µs | 0.40 | 0.46 | 0.33 | met |
| band code direction, frequency rising with b2 b1 b0 (vco; the project's row) | schematic | = 1 | 1 | 1 | 1 | met |
| static phase error with mismatch, no trim, mean +- 3 sigma of 30 fixed-seed samples (transistors) | at least -50, at most 50 | 43.552 | ps | tt, 3sigma of 30 samples | -41.042 | 43.552 | met on the schematic |
| divider range, CML ÷2 → converter → TSPC (divider; the project's rows) | schematic | 3.3–4.8 GHz | 3.3–4.8 | 3.3–4.8 | 3.3–4.8 | met |
| cml2cmos duty over 1.65–2.4 GHz (divider; the project's rows) | schematic | 45–55 % | 50.03–50.45 | 50.07–50.53 | 49.92–50.81 | met |
| div4: first output edge after a release at 8 clock phases; runts over 16 releases (div4_release; the project's rows) | schematic | = 2; 0 | 2; 0 | 2; 0 | 2; 0 | met |
| drawn area: pfd / cp_prop / cp_int (signoff lvs figure, µm²) | layout | | 926 / 12 326 / 25 887 | | | DRC 0, LVS match |

Power is a tt row; the loop bench also prints 11.02 mW at ss_hot and 13.26 mW at ff_cold. Jitter by source at tt
(model, estimate, ps rms): the varactor gate levels' frequency modulation 0.80, cp_int 0.42, cp_prop 0.38, the
oscillator's tail bias 0.32, the oscillator core 0.19, the pumps' bias 0.13 and 0.12, R_p 0.07, PFD edges 0.04,
clkbuf 0.01; the reference is taken as noiseless.

![lock transient at tt](docs/plots/lock_tt.png)

The loop locks on transistors from a 230 ps phase error (fb lagging) after one 72 ns open-loop pre-run from the
corner's preset trims vi to ±0.5 MHz of 4.0 GHz (a vi off the preset takes two or three); the tank starts at a
zero crossing of tp − tn and the loop closes at 56 ns, after the oscillator's start transient. The hold error
is 5.4 / 8.5 / 11.3 ps at tt / ss_hot / ff_cold (docs/plots/lock_ss_hot.png, lock_ff_cold.png): with the PFD's
outputs at full swing the proportional pump's own zero lies within 6 ps of zero offset (pump bench, spp_ps
+1.6 / −0.1 / +5.4 ps), where behind the earlier runt pulses it lay at −60 ps at ss_hot and held the loop near
−50 ps (docs/attempts/lock_hold.md, attempts 8–10). Other measured figures (from the block benches named in
docs/runs.md): oscillator 3.09 mW with K_p 212.2 MHz/V and K_i 295/492/312 MHz/V at vi 0.35/0.6/0.85 V (tt, code
4; schematic); its drift with band and vi frozen is 43/53/89 MHz at tt/ss_hot/ff_cold, over the plan's 40 MHz
budget (schematic, run with vp's bench source at 5.5 kΩ before R_p became 7.0 kΩ; pending DR-7); the pumps' charge gain through the real PFD near zero offset is 354/325/404 µA
(proportional) and 27/22/30 µA (integral) at tt/ss_hot/ff_cold against DC currents of 280/242/330 and
20.2/17.5/23.8 µA (model and pump benches, drawn blocks extracted), which set the bandwidth with R_p 7.0 kΩ; PFD
reset pulse 168/229/126 ps (model bench; the pfd_skew bench on the extracted pfd alone: 172/237/128 ps).

![tuning curves at tt](docs/plots/vco_tuning.png)

![phase noise by source at tt](docs/plots/phase_noise_tt.png)

![the drawn blocks](docs/plots/layout.png)

## Commands

    make loop     # the main job: the whole loop on transistors at tt; writes docs/plots/lock_tt.png
    make test     # what CI runs: pytest, make layout, then `signoff run` on each configuration, then signoff/pending

`make layout` draws the three drawn blocks (pfd, cp_prop, cp_int) into build/gds/ with the gdstk script in
layout/ (the GDS is built, never committed); `signoff run signoff/drawn.toml` checks them (DRC, LVS, extraction,
and each block's own rows on its extracted netlist), and every bench of signoff/pll.toml simulates them
extracted. `make bench-NAME CORNER=ss_hot` runs one sign-off bench at one corner (model, loop, vco, pump, spur, monitor,
divider, div4_release, startup, logic); `make logic` runs the logic bench; `make noise CORNER=C` prints the noise
sources at a corner; `make loop-drift`, `make vco-settle`, `make vco-switch` and `make vco-drift` (with
`CORNER=C`) are the long settling and drift runs whose results docs/runs.md records; `make tables` rebuilds the
gm/ID and inverter delay tables from the kit; `make loop-behavioural` runs the behavioural loop (a development aid
that never feeds a sign-off row).

## Tools the project needs

- `signoff`, the machine's sign-off command: `make test` runs `signoff run` on signoff/drawn.toml and
  signoff/pll.toml. Only a last line **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
  failed is on the pending list.
- KLayout, Magic and Netgen (signoff's DRC, extraction and LVS of the drawn blocks) and the gdstk package (the
  layout script; in `requirements.txt`).
- ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages
  of `requirements.txt` (`.ci/run` installs them), Icarus Verilog for the logic's cocotb bench (`.ci/run`
  installs it by apt when it is missing).

## Layout of the repository

- `circuits/`: one block a file (hand-written SPICE subcircuits), `coil.sp` (the coil's pi model) and `pll.sp`
  (the top level, included by the decks).
- `benches/`: plain ngspice decks, and the sign-off command benches that run them.
- `layout/`: the layout script (`draw.py`, one file a block: `pfd.py`, `cp_prop.py`, `cp_int.py`), with the kit's
  layers and rules read in `devices.py` and the resistor, capacitor and via stacks in `passives.py`;
  `pex_merge.py` merges the parallel fingers of their extraction for the loop's benches (`make pex`);
  `tools/plot_layout.py` draws docs/plots/layout.png from the built GDS.
- `pllbench/`: running a deck at a corner, and the measurements read from its output (with tests in `tests/`).
- `model/`: the sampled z-domain loop model (parameters, loop transfer, per-cycle stepper, noise referral).
- `rtl/`: pll_ctrl in SystemVerilog, one module a file; its cocotb bench is in `benches/logic/`.
- `tests/`: pytest of the project's own measurements and model; `tests/cases/` the model parameter sets of the
  logic's cases; `tests/faults/` the deliberate test bugs that signoff's fault check plants.
- `signoff/`: the configurations (pll.toml: the IP; drawn.toml: the drawn blocks alone), the locked limits and the
  pending list.
- `docs/`: interfaces between blocks, the logic's description, the review table, design failures, attempts at
  rows, runs, tables and plots.
