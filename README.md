# 4.0 GHz sampling-clock PLL on IHP SG13G2

An integer-N charge-pump PLL that makes the 4.0 GHz sampling clock of a time-interleaved data converter from a
125 MHz reference (N = 32), in 1.2 V sg13_lv CMOS on IHP SG13G2, with a built-in self-test of frequency and
phase error. The loop is dual-path: a proportional pump drives an RC node on one varactor pair, and a small
integral pump charges a cap_cmim on a second pair, so the zero comes from the ratio of the two paths rather than
from a large series capacitor. Supply 1.2 V ± 5 %, −40 to 125 °C.

```
 ref 125 MHz ─►┌───────┐ ┌─────┐ up,dn ┌─────────┐ vp ┌──────────────────┐ vp ┌─────────────┐ tp,tn ┌────────┐ ckout
 (2 kΩ,100 ps) │ refrx ├►│ pfd ├──┬───►│ cp_prop ├───►│ lf: Rp∥Cp to 0.6V ├───►│ vco (+coil) ├──┬───►│ clkbuf ├──► 200 fF
               └───────┘ │     │  │    └─────────┘    │     Ci, preset sw │ vi │ 3-bit bank  │  │    └────────┘ 4.0 GHz
        fb ───►┌───────┐ │     │  └───►┌─────────┐ vi │                   ├───►│ b2 b1 b0    │  │
   (matched    │ refrx ├►│     │       │ cp_int  ├───►└───────────────────┘    └─────────────┘  │
    stage)     └───────┘ └──┬──┘       └─────────┘                                              ▼
                         ┌──▼───┐                  fb ◄─ div4 ◄─ tspc ◄─ tspc ◄─ cml2cmos ◄─ div_cml ◄── 4 GHz
                         │pemon ├─► pe_flag      125 MHz  500 MHz  1 GHz   2 GHz (CMOS)  2 GHz (CML)
                         └──────┘
   refrx: the reference's receiver at the macro's edge, and the same cell as fb's matched stage beside the PFD
   bias (rppd beta multiplier; pump references by a V/R stage on an rppd matched to Rp)
        ─► ib_vco, ib_div, ib_buf, ib_cpp, ib_cpi
   pll_ctrl (SystemVerilog on refclk: sequencer, band search counting fb, lock and loss of lock, reference-activity
        detector on fb, frequency and phase monitor, APB registers) ─► b2 b1 b0, pre, pfd_rst, div_rstb, pd
        ◄─ fb, pe_flag;  lock, ref_lost
```

## Results

Every figure below is from `make test` on a clean clone of commit cb81ea3 (`bash .ci/run`; the run is named in
docs/runs.md), at the three corners of the locked limits files: tt (1.2 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C,
wcs passives) and ff_cold (ff, 1.26 V, −40 °C, bcs passives). Three blocks are drawn (pfd, cp_prop, cp_int;
layout/, docs/plots/layout.png): **extracted** figures come from their layouts as Magic extracts them through
signoff (DRC zero errors and LVS matched, wiring capacitance included; in signoff/pll.toml's benches with parallel
fingers merged by `make pex`), the other blocks (bias, lf, vco, dividers, clkbuf, pemon) from their schematics;
"transistors, drawn blocks extracted" marks a bench of the whole loop or of several blocks with those three
extracted. **Schematic** figures come from transistor benches of the kit's devices; **model** figures from the
sampled z-domain loop model (model/), whose gains, charge curves, start times, band table and noise sources the
model bench measures on transistors (drawn blocks extracted) at the same corner; jitter is an estimate (simulated
sensitivities and .noise device noise). The **flow** rows come from the logic through the kit's stock OpenROAD
flow. What is not met or not built is listed in `signoff/pending`, which CI prints. Sign-off verdicts of that run:
signoff/pll.toml SIGNOFF PASS (every specification row met, the converter clock's included); signoff/drawn.toml
SIGNOFF OPEN (the drawn blocks pass DRC, LVS and their rows; its five open items are the locked rows of the drawn
oscillator and CML divider, not built yet and listed in signoff/pending). The project's own open rows, below and
in signoff/pending, are review findings and budgets of the plan that signoff does not judge. That run took 43 min
57 s and 190.2 core-minutes against the 200 budget, beside three `make loop-logic` runs on the same machine
(docs/runs.md has CPU by bench). The rows that moved from the CI of 597fe5c: bandwidth, peaking and jitter with
the model's sampled loop and each pump through its own path (DR-20, DR-21); the static phase error, now with the
PFD driven as the loop drives it through the reference receiver (RC-6); the loop bench's hold error (its 40 cycles
end before the slow path has settled: the loop run by its logic holds 2.4–5.5 ps, docs/runs.md).
docs/datasheet.md has every row by corner with its source.

| row (bench) | source | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| lowest band's lowest frequency (vco) | schematic | ≤ 3.9 GHz | 3.684 | 3.655 | 3.709 | met |
| highest band's highest frequency (vco) | schematic | ≥ 4.1 GHz | 4.305 | 4.292 | 4.289 | met |
| smallest overlap of adjacent bands (vco) | schematic | ≥ 0 MHz | 138.8 | 113.8 | 149.7 | met |
| cold-start lock, band search included (model: pll_ctrl RTL in Icarus around the model) | model; gains from transistor decks, drawn blocks extracted | ≤ 30 µs | 14.78 | 13.53 | 14.69 | met |
| closed-loop bandwidth (model) | model; gains from transistor decks, drawn blocks extracted | 2–5 MHz | 3.53 | 3.30 | 3.54 | met |
| peaking (model) | model; gains from transistor decks, drawn blocks extracted | ≤ 2 dB | 0.65 | 0.52 | 0.62 | met |
| integrated rms jitter 10 kHz–62.5 MHz (model) | model; gains from transistor decks, drawn blocks extracted; estimate | ≤ 1.5 ps (stretch 1.1) | 0.806 | 0.857 | 0.719 | met; stretch met |
| reference spur (spur: PFD, pumps, filter; K_p, K_i at the corner) | transistors, drawn blocks extracted | ≤ −42 dBc | −76.2 | −74.7 | −61.9 | met |
| static phase error, no trim, the PFD driven as in the loop (pump) | transistors, drawn blocks extracted | ±50 ps | 7.7 | 7.1 | −2.8 | met |
| static phase error, mean ± 3σ of 30 fixed-seed samples (pump) | transistors, drawn blocks extracted | ±50 ps | −29.3 to 37.9 |  |  | met (tt) |
| PFD path skew with the loop's drives: reference receiver against fb's matched stage (model; the project's row) | transistors, pfd extracted | ±5 ps | 2.81 | 0.64 | 1.42 | met |
| monitor: smallest error that flags (monitor) | transistors, pfd extracted | ≥ 50 ps | 100 | 144 | 72 | met |
| monitor: largest error that does not flag (monitor) | transistors, pfd extracted | ≤ 200 ps (stretch 150) | 100 | 148 | 72 | met; stretch met |
| loop on transistors: start error (loop) | transistors, drawn blocks extracted | ≥ 200 ps | 230.25 | 230.22 | 230.17 | met |
| loop on transistors: hold error, last 8 of 40 cycles (loop) | transistors, drawn blocks extracted | ≤ 50 ps | 23.0 | 38.4 | 14.0 | met |
| loop on transistors: output frequency, last 8 cycles (loop) | transistors, drawn blocks extracted | 3.996–4.004 GHz | 3.99995 | 3.99995 | 4.00001 | met |
| model against transistors on the 230 ps phase step (loop) | model and transistors, drawn blocks extracted | ≤ 20 % | 5.5 | 12.1 | 1.4 | met |
| power of the whole IP in lock, 200 fF load driven (loop) | transistors, drawn blocks extracted | ≤ 36 mW at tt | 11.65 |  |  | met |
| ckout duty at vdd/2 into 200 fF, −40/125 °C × 1.14/1.26 V at each corner (ckout) | schematic | 45–55 % | 48.9–50.3 | 48.6–51.2 | 49.1–49.9 | met |
| ckout lowest high level, share of vdd, the same 12 runs (ckout) | schematic | ≥ 90 % | 103.8–105.9 | 104.0–106.7 | 103.4–105.2 | met |
| ckout highest low level, share of vdd, the same 12 runs (ckout) | schematic | −15 to 10 % | −4.2 to −2.5 | −4.9 to −2.8 | −3.6 to −2.3 | met |
| ckout slowest 20–80 % edge, the same 12 runs (ckout) | schematic | ≤ 40 ps | 20.9–27.9 | 24.0–33.1 | 17.8–23.6 | met |
| logic bench: failed cases / cases / unknown outputs after reset (logic) | RTL around the model | 0 / ≥ 5 / 0 | 0 / 16 / 0 |  |  | met (one corner) |
| logic through the stock OpenROAD flow: routing violations / worst setup / worst hold slack, slow and fast corners, 5 % derate (flow) | flow | 0 / ≥ 0 / ≥ 0 ns | 0 / +0.782 / +0.064 |  |  | met (2,648 cells, core 107 042 µm²) |
| PFD path skew, coincident ref and fb edges (pfd_skew; drawn.toml) | extracted pfd | ±5 ps | +0.11 | +0.07 | +0.03 | met |
| proportional pump UP/DN mismatch over 0.4–0.8 V (prop_mismatch; drawn.toml) | extracted cp_prop | ±5 % | −1.13 | +2.36 | −1.87 | met |
| integral pump net charge a cycle, equal 150 ps pulses (int_charge; drawn.toml) | extracted cp_int | ±0.3 fC | +0.146 | −0.175 | +0.190 | met |
| bias start-up from 0 V (startup; the project's row) | schematic | ≤ 1 µs | 0.40 | 0.46 | 0.33 | met |
| band code direction, frequency rising with b2 b1 b0 (vco; the project's row) | schematic | = 1 | 1 | 1 | 1 | met |
| divider range, CML ÷2 → converter → TSPC (divider; the project's rows) | schematic | 3.3–4.8 GHz | 3.3–4.8 | 3.3–4.8 | 3.3–4.8 | met |
| cml2cmos duty over 1.65–2.4 GHz (divider; the project's rows) | schematic | 45–55 % | 50.03–50.45 | 50.07–50.53 | 49.92–50.81 | met |
| div4: first output edge after a release at 8 clock phases; runts over 16 releases (div4_release; the project's rows) | schematic | = 2; 0 | 2; 0 | 2; 0 | 2; 0 | met |
| drawn area: pfd / cp_prop / cp_int (signoff lvs figure, µm²) | layout | | 926 / 12 326 / 25 887 | | | DRC 0, LVS match |

Open (signoff/pending, each with its attempts in docs/attempts/): the oscillator's drift with band and vi frozen,
43.3 / 53.3 / 88.6 MHz against the plan's 40 MHz budget (DR-7, schematic); its phase noise, about −94.6 dBc/Hz at
1 MHz against the plan's −110 (estimate); the PFD's path skew with the loop's drives, 19.4 / 9.1 / 24.3 ps on top of
the pump bench's static phase error (RC-6, model bench; with the mismatch spread about −13 to +57 ps at tt, an
estimate); the transistor loop run by its logic (DR-3) shown at tt up to settling, not yet to the lock pin; the
oscillator at ss, −40 °C, 1.14 V, where its tail leaves saturation and its swing falls to 0.13–0.16 V a side
(vco_ss_cold; the clock buffer meets the ckout rows from it); the
drawn oscillator and CML divider and the fractional-N option (not built yet). The crossings (`make crossings`,
docs/crossings.md) run each block's shortest bench at ss, −40 °C, 1.14 V, at ff, 125 °C, 1.14 V, at the sf and fs
devices and with wcs and bcs passives at tt: every row met there except cp_int's net charge at ff, 125 °C, 1.14 V
(+0.302 fC against ±0.3), the pfd_skew deck at ss, −40 °C (its operating point fails on the merged extraction;
signoff's own extraction converges and meets it) and the model bench at ss, −40 °C (the oscillator starts after
135 ns there), each in signoff/pending.

Power is a tt row; the loop bench also prints 10.67 mW at ss_hot and 13.01 mW at ff_cold; the logic adds about
4.0 mW (the flow's power report at the slow corner, an estimate; docs/datasheet.md has power by block). Jitter
by source at tt (model, estimate, ps rms): the varactor gate levels' frequency modulation 0.64, cp_int 0.41,
cp_prop 0.38, the oscillator's tail bias 0.30, the oscillator core 0.18, the pumps' bias 0.13 and 0.11, R_p 0.07,
PFD edges 0.04, clkbuf 0.004 (its conversion stage only; the four gain stages ahead of it are not counted); the reference is taken as noiseless (an assumed crystal-oscillator profile adds
75 fs: docs/datasheet.md).

![lock transient at tt](docs/plots/lock_tt.png)

The loop locks on transistors from a 230 ps phase error (fb lagging) after one 72 ns open-loop pre-run from the
corner's preset trims vi to ±0.5 MHz of 4.0 GHz; the tank starts at a zero crossing of tp − tn and the loop closes
at 56 ns, after the oscillator's start transient. The hold error is 4.7 / 29.4 / 11.6 ps at tt / ss_hot / ff_cold
(docs/plots/lock_ss_hot.png, lock_ff_cold.png): at ss_hot vp holds 33 mV below vpref at the run's end, the
follower-gate capacitors that met the jitter stretch having slowed the gate levels' settling (docs/attempts/
lock_hold.md, attempt 11). Other measured figures (from the block benches named in docs/runs.md): oscillator
3.09 mW with K_p 214.5 MHz/V and K_i 500 MHz/V at the lock point (tt, code 4; model bench, schematic); the pumps'
charge gain through the real PFD near zero offset is 353 µA (proportional) and 27.6 µA (integral) at tt against
DC currents of 280 and 20.1 µA, which set the bandwidth with R_p 7.0 kΩ; the loop model follows the pumps'
measured charge per cycle at every error and the PFD's path skew in the loop (ref → up minus fb → dn with fb from
div4: 19.4 / 9.1 / 24.3 ps at tt / ss_hot / ff_cold, model bench); PFD reset pulse 168 / 229 / 126 ps (model
bench; the pfd_skew bench on the extracted pfd alone: 172 / 237 / 128 ps).

![tuning curves at tt](docs/plots/vco_tuning.png)

![phase noise by source at tt](docs/plots/phase_noise_tt.png)

![the drawn blocks](docs/plots/layout.png)

## Commands

    make loop     # the main job: the whole loop on transistors at tt, as CI's loop bench has it (below)
    make test     # what CI runs: pytest, make layout, then `signoff run` on each configuration, then signoff/pending
    make plots    # the committed plots of docs/plots from one finished sign-off run: make plots RUN=DIR

`make loop` runs `make pex` (layout and extraction), then benches/loop.py at tt with pfd, cp_prop and cp_int read
from their extracted netlists in build/pex/ (the ones signoff/pll.toml gives CI's loop bench) and every other cell
from its schematic in circuits/; it prints which netlist each drawn block came from, and draws
build/plots/lock_tt.png (never docs/); about 11 CPU-minutes, one ngspice run at a time. `make plots RUN=DIR` (DIR
the output folder of `signoff run signoff/pll.toml`, build/signoff/pll by default) draws docs/plots/lock_tt.png,
lock_ss_hot.png and lock_ff_cold.png from that run's lock.csv files, phase_noise_tt.png from the model bench on
that run's netlist, and vco_tuning.png as `make vco-plot` does, and writes docs/plots/captions.md naming the run;
it stops when the folder lacks a file or a replot's figures differ from the run's.

`make flow` takes the logic through the kit's stock OpenROAD flow (flow/run.sh, docs/flow.md); `make release`
runs `signoff run --release` on each configuration (the release bars: nothing may be open); `make loop-logic
CORNER=tt` runs the transistor loop with pll_ctrl in ngspice's d_cosim in forced-acquire mode until its lock pin
rises and holds (about 65-70 CPU-minutes a corner; `make loop-logic-all` runs tt, ss_hot and ff_cold side by
side). `make layout` draws the three drawn blocks (pfd, cp_prop, cp_int) into build/gds/ with the gdstk script in
layout/ (the GDS is built, never committed); `signoff run signoff/drawn.toml` checks them (DRC, LVS, extraction,
and each block's own rows on its extracted netlist), and every bench of signoff/pll.toml simulates them
extracted. `make bench-NAME CORNER=ss_hot` runs one sign-off bench at one corner (model, loop, vco, pump, spur, monitor,
divider, div4_release, startup, ckout, logic; ckout runs its four supply and temperature combinations at that
corner); `make crossings` runs each block's shortest bench at the six crossings outside CI (about 6 CPU-hours;
`BENCHES=` and `CROSSINGS=` rerun a subset) and writes docs/crossings.md; `make logic` runs the logic bench; `make noise CORNER=C` prints the noise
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
- OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME` (its ihp-sg13g2 platform): the logic's flow
  (flow/run.sh stops with a message when one is missing).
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
- `pllbench/`: running a deck at a corner, the store of finished runs (`runstore.py`: under `make test`, `make
  signoff` and `make release` a run whose every input equals one made earlier in the same sign-off, as the loop
  bench's gain runs and a fault's runs that the patch does not reach are, is copied from it, not simulated again;
  the store, build/runstore, is emptied before each sign-off), and the measurements read from its output (with
  tests in `tests/`).
- `model/`: the sampled z-domain loop model (parameters, loop transfer, per-cycle stepper, noise referral).
- `rtl/`: pll_ctrl in SystemVerilog, one module a file; its cocotb bench is in `benches/logic/`.
- `flow/`: the logic's run of the stock OpenROAD flow (run.sh, config.mk, the SDC, the per-corner re-timing).
- `tools/`: the kit's gm/ID and delay tables, the layout plot, the datasheet's table of rows
  (datasheet_rows.py) and the reference's jitter contribution (reference_jitter.py).
- `tests/`: pytest of the project's own measurements and model; `tests/cases/` the model parameter sets of the
  logic's cases; `tests/faults/` the deliberate test bugs that signoff's fault check plants.
- `signoff/`: the configurations (pll.toml: the IP; drawn.toml: the drawn blocks alone), the locked limits and the
  pending list.
- `docs/`: the datasheet (datasheet.md), interfaces between blocks, the flow, the logic's description, the review table, design failures, attempts at
  rows, runs, tables and plots.
