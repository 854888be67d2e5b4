# 4.0 GHz sampling-clock PLL on IHP SG13G2

An integer-N charge-pump PLL that makes the 4.0 GHz sampling clock of a time-interleaved data converter from a
125 MHz reference (N = 32), in 1.2 V sg13_lv CMOS on IHP SG13G2, with a built-in self-test of frequency and
phase error. The loop is dual-path: a proportional pump drives an RC node on one varactor pair, and a small
integral pump charges a cap_cmim on a second pair, so the zero comes from the ratio of the two paths rather than
from a large series capacitor. An LC oscillator with a 3-bit bank, a CML ÷2, two TSPC ÷2 and a static ÷4 close
the loop; a synthesisable controller (pll_ctrl) starts it, searches the band, watches lock and the reference, and
reads the frequency and phase error through a register port. Supply 1.2 V ± 5 %, −40 to 125 °C. The datasheet
is docs/datasheet.md.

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
        ◄─ fbo (div4's second output stage: the PFD's fb carries only its matched stage), pe_flag;  lock, ref_lost
```

## Results

From the {run:name} (`make test` on a clean clone of {run:commit}; docs/runs.md), at the three corners of the
locked limits: tt (1.2 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C, wcs passives) and ff_cold (ff, 1.26 V, −40 °C, bcs
passives). Sources: **schematic**, transistor benches of the kit's devices; **extracted**, the three drawn blocks
(pfd, cp_prop, cp_int) from their layouts through signoff's DRC, LVS and extraction, the rest schematic;
**model**, the sampled z-domain loop model (model/) with the gains, charge curves, start times, band table and
noise sources that the model bench measures on transistors at the same corner (jitter an estimate); **RTL**, the
logic in Icarus around the model; **flow**, the logic through the kit's stock OpenROAD flow. The table is
generated from the run's values (tools/docs.py); docs/datasheet.md has each row's source in full.

{{verdicts}}

{{results}}

Drawn areas (signoff's LVS figure): pfd {fig:drawn.pfd.area_um2:,.0f} µm², cp_prop {fig:drawn.cp_prop.area_um2:,.0f} µm², cp_int
{fig:drawn.cp_int.area_um2:,.0f} µm².

![lock transient at tt](docs/plots/lock_tt.png)

{{plots}}

## Commands

    make loop     # the main job: the whole loop on transistors at tt, as CI's loop bench runs it
    make test     # what CI runs: pytest, the layout and its extraction, then `signoff run` on each configuration

`make loop` extracts the drawn blocks (`make pex`), runs benches/loop.py at tt with pfd, cp_prop and cp_int from
their extracted netlists and every other cell from circuits/, prints which netlist each block came from and its
figures (the run above: hold {pll:loop.hold_err_ps@tt:.1f} ps, {pll:loop.power_mw@tt:.2f} mW at tt), and draws build/plots/lock_tt.png.
`make test` ends by printing signoff/pending. Other targets (one bench at one corner, the loop run by its logic,
the crossings, the flow, the plots, the docs) are listed in the Makefile; docs/runs.md records what they gave.

## Tools the project needs

- `signoff`, the machine's sign-off command: `make test` runs `signoff run` on signoff/drawn.toml and
  signoff/pll.toml. Only a last line **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
  failed is on the pending list.
- KLayout, Magic and Netgen (signoff's DRC, extraction and LVS of the drawn blocks) and the gdstk package (the
  layout script).
- OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME` (its ihp-sg13g2 platform): the logic's flow.
- ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages
  of `requirements.txt`, and Icarus Verilog for the logic's cocotb bench.

## What stands open

The rows of signoff/pending, each key with the first clause of its reason (the whole reason is in the file and in
docs/datasheet.md; attempts in docs/attempts/):

{{open}}

## Layout of the repository

- `circuits/`: one block a file (hand-written SPICE subcircuits), `coil.sp` and `pll.sp` (the top level).
- `benches/`: plain ngspice decks and the sign-off command benches that run them.
- `layout/`: the gdstk layout script of the drawn blocks and the merge of their extraction (`make pex`).
- `pllbench/`: running a deck at a corner, and the measurements read from its output.
- `model/`: the sampled z-domain loop model (parameters, loop transfer, per-cycle stepper, noise referral).
- `rtl/`: pll_ctrl in SystemVerilog; its cocotb bench is in `benches/logic/`.
- `flow/`: the logic's run of the stock OpenROAD flow.
- `tools/`: the gm/ID and delay tables, the plots, the datasheet's tables and these documents (`docs.py`).
- `tests/`: pytest of the project's measurements, model and tools; `tests/faults/` the deliberate test bugs.
- `signoff/`: the configurations, the locked limits and the pending list.
- `docs/`: the datasheet, interfaces, logic, flow, review, failures, attempts, runs, the record of the cited run
  (`docs/run/`) and the templates of the generated documents (`docs/src/`).
