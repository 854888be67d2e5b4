# Review table

Each finding of the plan's design review, and each case of the second review, with the test or run that shows it
handled. "Not yet" rows stand in signoff/pending under their ID.

## Findings of the design review of the plan (DR)

| ID | finding | test or run that shows it | state |
|---|---|---|---|
| DR-1 | divider held in reset during the band search | cocotb: counts non-zero in SEARCH; a held fb must fail | not yet: logic not built |
| DR-2 | varactors DC-coupled to the tank | vco bench prints K_p at vpref and K_i at vi 0.35/0.6/0.85 | being built |
| DR-3 | transistor run can't close with the logic from reset | loop bench in forced-acquire mode; cocotb strap case | not yet: logic not built |
| DR-4 | integral tail outlasts the run; peaking and bandwidth at corners | model bench at three corners; loop bench hold_err | being built (tt) |
| DR-5 | start error and preset frequency not controlled | loop bench prints start_err_ps and trim_err_mhz | being built |
| DR-6 | band search too coarse | cocotb with a nonlinear off-centre table; model lock_us | not yet: logic not built |
| DR-7 | drift after lock with the band frozen | vco bench drift_mhz | not yet |
| DR-8 | CML divider narrower than the oscillator | divider bench (rows divider_range_low/high, cml2cmos_duty_low/high): div_cml → cml2cmos → tspc divide 3.3–4.8 GHz at tt, ss_hot and ff_cold; self-oscillation 2.7–3.0 GHz at the CML output, outside the 1.65–2.4 GHz divided range | shown (schematic) |
| DR-9 | reference loss undetected | cocotb: reference stopped 5 µs in lock | not yet: logic not built |
| DR-10 | benches feeding the model had no bias cell | pump bench prints I_p·R_p; bias in every bench's cell list | being built |
| DR-11 | switch charge sets the static phase error | pump bench spe at vi 0.35/0.6/0.85, worst printed | being built |

## Cases of the second review (RC), found by reading the plan

| ID | case, in brief | test or run that shows it | state |
|---|---|---|---|
| RC-1 | a reference pause in SEARCH sends the sequencer to ACQUIRE on an unfinished trial band | rule in docs/logic.md (band_valid); cocotb case to come | not built yet |
| RC-2 | the reference-activity detector samples the ref toggle at the aligned edge and can trip in lock | rule in docs/logic.md (sample on fb's falling edge, constrained delays) | not built yet |
| RC-3 | no bench shows that the bias and oscillator start from 0 V | startup bench (row bias_starts): supply ramp from 0 V, pd falling, no .ic, at three corners; a netlist without the start-up injector stays dead at ff_cold and the bench fails | bias shown; oscillator start and lock_us not yet |
| RC-4 | band-code direction undefined; search and bank may run opposite ways | direction stated in docs/interfaces.md; vco bench prints bands by code | being built |
