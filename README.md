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

Every figure below is from `signoff run signoff/pll.toml` on a clean clone of commit 66339a0 (`bash .ci/run`; later
commits change docs, plots, the pending list's own rows and .ci/run's time report only; the
run is named in docs/runs.md), at the three corners of the locked limits file: tt (1.2 V, 27 °C), ss_hot (ss,
1.14 V, 125 °C, wcs passives) and ff_cold (ff, 1.26 V, −40 °C, bcs passives). **Schematic** figures come from
transistor benches of the kit's devices; **model** figures from the sampled z-domain loop model (model/), whose
gains, start times, band table and noise sources the model bench measures on transistors at the same corner;
jitter is an estimate (simulated sensitivities and .noise device noise). No block is drawn yet, so no figure
comes from an extracted layout. What is not met or not built is listed in `signoff/pending`, which CI prints.

| row (bench) | source | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| lowest band's lowest frequency (vco) | schematic | ≤ 3.9 GHz | 3.684 | 3.655 | 3.709 | met |
| highest band's highest frequency (vco) | schematic | ≥ 4.1 GHz | 4.305 | 4.292 | 4.289 | met |
| smallest overlap of adjacent bands (vco) | schematic | ≥ 0 MHz | 139.0 | 114.0 | 149.9 | met |
| cold-start lock, band search included (model: pll_ctrl RTL in Icarus around the model) | model | ≤ 30 µs | 14.46 | 13.73 | 14.45 | met |
| closed-loop bandwidth (model) | model | 2–5 MHz | 3.92 | 3.31 | 4.32 | met |
| peaking (model) | model | ≤ 2 dB | 0.72 | 0.63 | 0.74 | met |
| integrated rms jitter 10 kHz–62.5 MHz (model) | model, estimate | ≤ 1.5 ps (stretch 1.1) | 0.96 | 1.098 | 0.78 | met; stretch met by 0.002 ps at ss_hot |
| reference spur (spur: PFD, pumps, filter; K_p, K_i at the corner) | schematic | ≤ −42 dBc | −51.9 | −49.1 | −54.5 | met |
| static phase error, no trim (pump) | schematic | ±50 ps | 9.0 | 14.6 | 6.6 | met |
| static phase error, mean ± 3σ of 30 fixed-seed samples (pump) | schematic | ±50 ps | −40.6 to 44.1 | | | met (tt) |
| monitor: smallest error that flags (monitor) | schematic | ≥ 50 ps | 92 | 136 | 68 | met |
| monitor: largest error that does not flag (monitor) | schematic | ≤ 200 ps (stretch 150) | 108 | 160 | 80 | met; stretch missed at ss_hot |
| loop on transistors: start error (loop) | schematic | ≥ 200 ps | 230.23 | 230.23 | 230.17 | met |
| loop on transistors: hold error, last 8 of 40 cycles (loop) | schematic | ≤ 50 ps | 29.5 | 48.8 | 3.7 | met; 1.2 ps of margin at ss_hot |
| loop on transistors: output frequency, last 8 cycles (loop) | schematic | 3.996–4.004 GHz | 3.99981 | 3.99986 | 3.99983 | met |
| model against transistors on the 230 ps phase step (loop) | model and schematic | ≤ 20 % | 8.8 | 14.4 | 17.3 | met |
| power of the whole IP in lock, 200 fF load driven (loop) | schematic | ≤ 36 mW at tt | 11.83 | | | met |
| logic bench: failed cases / cases / unknown outputs after reset (logic) | RTL around the model | 0 / ≥ 5 / 0 | 0 / 15 / 0 | | | met (one corner) |
| logic through the stock OpenROAD flow (flow) | | no violation, no negative slack | | | | not built yet (pending) |
| bias start-up from 0 V (startup; the project's row) | schematic | ≤ 1 µs | 0.40 | 0.46 | 0.33 | met |
| band code direction, frequency rising with b2 b1 b0 (vco; the project's row) | schematic | = 1 | 1 | 1 | 1 | met |
| divider range, CML ÷2 → converter → TSPC (divider; the project's rows) | schematic | 3.3–4.8 GHz | 3.3–4.8 | 3.3–4.8 | 3.3–4.8 | met |
| cml2cmos duty over 1.65–2.4 GHz (divider; the project's rows) | schematic | 45–55 % | 50.03–50.45 | 50.07–50.53 | 49.92–50.81 | met |
| div4: first output edge after a release at 8 clock phases; runts over 16 releases (div4_release; the project's rows) | schematic | = 2; 0 | 2; 0 | 2; 0 | 2; 0 | met |

Power is a tt row; the loop bench also prints 10.95 mW at ss_hot and 13.17 mW at ff_cold. Jitter by source at tt
(model, estimate, ps rms): the varactor gate levels' frequency modulation 0.75, cp_int 0.35, the oscillator's tail
bias 0.30, cp_prop 0.28, the oscillator core 0.18, the pumps' bias 0.11 each, R_p 0.06, PFD edges 0.04, clkbuf
0.01; the reference is taken as noiseless.

![lock transient at tt](docs/plots/lock_tt.png)

The loop locks on transistors from a 230 ps phase error (fb lagging) after two or three 72 ns open-loop pre-runs
on the same deck trim vi to ±0.5 MHz of 4.0 GHz; the tank starts at a zero crossing of tp − tn and the loop closes
at 56 ns, after the oscillator's start transient. At ss_hot the error settles near −49 ps by cycle 28 and holds
there (docs/plots/lock_ss_hot.png): a static offset of the proportional path that the integral path removes only
over microseconds; the row is met with little margin (docs/attempts/lock_hold.md). Other measured figures
(schematic, from the block benches named in docs/runs.md): oscillator 3.09 mW with K_p 212.5 MHz/V and K_i
295/492/311 MHz/V at vi 0.35/0.6/0.85 V (tt, code 4); its drift with band and vi frozen is 43/53/89 MHz at
tt/ss_hot/ff_cold, over the plan's 40 MHz budget (pending DR-7); the pumps' charge gain through the real PFD near
zero offset is 471/397/574 µA (proportional) and 33/27/40 µA (integral) at tt/ss_hot/ff_cold (model bench), which
set the bandwidth with R_p 5.5 kΩ; PFD reset pulse 157/210/113 ps (model bench).

![tuning curves at tt](docs/plots/vco_tuning.png)

![phase noise by source at tt](docs/plots/phase_noise_tt.png)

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
