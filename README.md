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

Each figure names the run that made it and whether it comes from the schematic (transistors), an extracted
layout or the model. Rows not met or not built yet are listed in `signoff/pending`, which CI prints.

| row | limit | figure | run |
|---|---|---|---|
| (being measured) | | | |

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
