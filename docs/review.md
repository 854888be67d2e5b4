# Review table

Each finding of the plan's design review, and each case of the second review, with the test or run that shows it
handled. "Not yet" rows stand in signoff/pending under their ID.

## Findings of the design review of the plan (DR)

| ID | finding | test or run that shows it | state |
|---|---|---|---|
| DR-1 | divider held in reset during the band search | cocotb: counts non-zero in SEARCH; a held fb must fail | not yet: logic not built |
| DR-2 | varactors DC-coupled to the tank | vco bench: both varactor pairs AC-coupled by cap_cmim, gates biased through rppd from threshold-tracking replicas; prints kp_mhz_v at vpref, ki035/ki060/ki085_mhz_v at code 4, and each band's mean K_i (ki_avg_cK_mhz_v) over vi 0.35–0.85 V; at tt K_p 214, K_i 363/503/258 MHz/V, every band spans 184–242 MHz | shown (schematic); K_i/K_p varies by about ±33 % over vi, beyond the ±25 % budget |
| DR-3 | transistor run can't close with the logic from reset | loop bench in forced-acquire mode; cocotb strap case | not yet: logic not built |
| DR-4 | integral tail outlasts the run; peaking and bandwidth at corners | model bench at three corners; loop bench hold_err | tt shown by the loop bench (hold 5.3 ps from a 230 ps start, schematic); corners need the model bench |
| DR-5 | start error and preset frequency not controlled | loop bench: every divider latch and the tank started by .ic, open-loop pre-runs on the same transistor deck trim vi by secant to ±0.5 MHz, reference delayed to a 230 ps start; prints start_err_ps and trim_err_mhz | shown (schematic): 230.0–230.1 ps, trim −0.11 to +0.15 MHz at three corners |
| DR-6 | band search too coarse | cocotb with a nonlinear off-centre table; model lock_us | not yet: logic not built |
| DR-7 | drift after lock with the band frozen | vco bench drift_mhz | not yet |
| DR-8 | CML divider narrower than the oscillator | divider bench (rows divider_range_low/high, cml2cmos_duty_low/high): div_cml → cml2cmos → tspc divide 3.3–4.8 GHz at tt, ss_hot and ff_cold; self-oscillation 2.7–3.0 GHz at the CML output, outside the 1.65–2.4 GHz divided range | shown (schematic) |
| DR-9 | reference loss undetected | cocotb: reference stopped 5 µs in lock | not yet: logic not built |
| DR-10 | benches feeding the model had no bias cell | pump bench prints iprp_v; bias is in the cell list of the vco, pump, spur, divider, startup and loop benches, each block fed from its own ib_* output | shown (schematic): I_p·R_p −3.5 % at ss_hot, +5.4 % at ff_cold against tt (budget ±12 %) |
| DR-11 | switch charge sets the static phase error | pump bench: spe at vi 0.35/0.6/0.85, worst printed, and net switch charge qsw_fc at each | shown (schematic): cp_int current-steering with buffered dump node and half-size dummies; net switch charge within ±0.14 fC, spe 9.1/14.5/6.5 ps at tt/ss_hot/ff_cold |

## Cases of the second review (RC), found by reading the plan

| ID | case, in brief | test or run that shows it | state |
|---|---|---|---|
| RC-1 | a reference pause in SEARCH sends the sequencer to ACQUIRE on an unfinished trial band | rule in docs/logic.md (band_valid); cocotb case to come | not built yet |
| RC-2 | the reference-activity detector samples the ref toggle at the aligned edge and can trip in lock | rule in docs/logic.md (sample on fb's falling edge, constrained delays) | not built yet |
| RC-3 | no bench shows that the bias and oscillator start from 0 V | startup bench (row bias_starts): supply ramp from 0 V, pd falling, no .ic, at three corners; a netlist without the start-up injector stays dead at ff_cold and the bench fails | bias shown; oscillator start and lock_us not yet |
| RC-4 | band-code direction undefined; search and bank may run opposite ways | direction stated in docs/interfaces.md and docs/logic.md (code 0 slowest, a set bit switches its capacitor out); vco bench prints band<code>_lo/hi_ghz by code, and the row vco_band_code_direction holds codes_monotonic = 1 at every corner | vco part shown (schematic, monotonic at three corners); the model's table by code not built yet |
