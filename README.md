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
```

## Results

Every figure below is a **schematic** (transistor) figure from `signoff run signoff/pll.toml` on a clean clone
(`bash .ci/run`; the runs are named in docs/runs.md), at the three corners of the locked limits file: tt (1.2 V, 27 °C), ss_hot (ss, 1.14 V,
125 °C, wcs passives) and ff_cold (ff, 1.26 V, −40 °C, bcs passives). No block is drawn yet and the model is not
built yet, so no figure comes from an extracted layout or from the model. Rows not met or not built are listed in
`signoff/pending`, which CI prints.

| row (bench) | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|
| lowest band's lowest frequency (vco) | ≤ 3.9 GHz | 3.627 | 3.536 | 3.698 | met |
| highest band's highest frequency (vco) | ≥ 4.1 GHz | 4.388 | 4.330 | 4.432 | met |
| smallest overlap of adjacent bands (vco) | ≥ 0 MHz | 121.5 | 115.6 | 137.9 | met |
| reference spur (spur: PFD, pumps, filter; K_p, K_i measured at the corner) | ≤ −42 dBc | −49.6 | −46.4 | −51.9 | met |
| static phase error, no trim (pump) | ±50 ps | 9.0 | 14.5 | 6.5 | met |
| static phase error, mean ± 3σ of 30 fixed-seed samples (pump) | ±50 ps | about 44 | | | met (tt) |
| monitor: smallest error that flags (monitor) | ≥ 50 ps | 92 | 136 | 68 | met |
| monitor: largest error that does not flag (monitor) | ≤ 200 ps | 108 | 160 | 80 | met; stretch ≤ 150 missed at ss_hot |
| loop on transistors: start error (loop) | ≥ 200 ps | 230.06 | 230.07 | 229.98 | met |
| loop on transistors: hold error, last 8 of 40 cycles (loop) | ≤ 50 ps | 5.3 | **151.6** | 43.0 | met at tt and ff_cold; **not met at ss_hot** (pending) |
| loop on transistors: output frequency, last 8 cycles (loop) | 3.996–4.004 GHz | 3.99976 | 4.00056 | 3.99968 | met |
| power of the whole IP in lock, 200 fF load driven (loop) | ≤ 36 mW at tt | 11.79 | (10.66) | (13.08) | met |
| bias start-up from 0 V (startup; the project's row) | ≤ 1 µs | 0.40 | 0.46 | 0.33 | met |
| band code direction, frequency rising with b2 b1 b0 (vco; the project's row) | = 1 | 1 | 1 | 1 | met |
| divider range, CML ÷2 → converter → TSPC (divider; the project's rows) | 3.3–4.8 GHz | 3.3–4.8 | 3.3–4.8 | 3.3–4.8 | met |
| cold-start lock, bandwidth, peaking, jitter, model agreement (model) | | | | | not built yet |
| logic bench, reset test, flow (logic, flow) | | | | | not built yet |

Figures in parentheses are printed but not judged (power is a tt row).

![lock transient at tt](docs/plots/lock_tt.png)

The loop locks on transistors from a 230 ps phase error (fb lagging) after open-loop pre-runs on the same
deck trim vi to ±0.5 MHz of 4.0 GHz. At ss_hot it holds the frequency but not the phase: the oscillator there
keeps settling (about +4 MHz over 240 ns open loop) and the hold error ends at 151.6 ps against 50 ps; this row
is open in `signoff/pending`. The lock transient below is the tt loop run of the last CI run. Other measured figures (schematic, from the block benches named in
docs/runs.md): oscillator 2.98 mW with K_p 214 MHz/V and K_i 363/503/258 MHz/V at vi 0.35/0.6/0.85 V (tt,
code 4); I_p 278.7 µA and I_i 20.2 µA, I_p·R_p within −3.5/+5.4 % of tt over corners; PFD reset pulse
120–234 ps over corners; clock buffer edges 24/22 ps and duty 49.4 % at the 200 fF load (tt).

![tuning curves at tt](docs/plots/vco_tuning.png)

## Commands

    make loop     # the main job: the whole loop on transistors at tt; writes docs/plots/lock_tt.png
    make test     # what CI runs: pytest, then `signoff run` on each configuration, then signoff/pending

`make tables` rebuilds the gm/ID and inverter delay tables from the kit; `make bench-NAME CORNER=ss_hot` runs one
sign-off bench at one corner; `make loop-behavioural` runs the behavioural loop (a development aid that never
feeds a sign-off row).

## Tools the project needs

- `signoff`, the machine's sign-off command: `make test` runs `signoff run signoff/pll.toml`. Only a last line
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages
  of `requirements.txt` (`.ci/run` installs them).

## Layout of the repository

- `circuits/`: one block a file (hand-written SPICE subcircuits), `coil.sp` (the coil's pi model) and `pll.sp`
  (the top level, included by the decks).
- `benches/`: plain ngspice decks, and the sign-off command benches that run them.
- `pllbench/`: running a deck at a corner, and the measurements read from its output (with tests in `tests/`).
- `signoff/`: the configuration, the locked limits and the pending list.
- `docs/`: interfaces between blocks, the review table, design failures, tables and plots.
