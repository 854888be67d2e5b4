# Runs and their wall times

What was run to make the figures in README.md and the docs, with wall times. Machine: 8 cores, shared by the
design runs of several blocks at once (load about 8 to 15), so the times are upper figures for an idle machine.
All figures are schematic (transistor) figures unless marked; no layout is drawn yet and no model exists yet.

## The transistor loop bench (`signoff sim signoff/pll.toml loop --corner C`)

Each run: up to 8 open-loop pre-runs of 40 ns on the whole transistor deck (pfd_rst high) that trim vi by
secant to ±0.5 MHz of 4.0 GHz, then 40 reference cycles closed (trap, 5 ps maximum step, one thread).

| corner | pre-runs | closed run wall time | whole bench wall time | start_err_ps | hold_err_ps | f_out_ghz | power_mw | trim_err_mhz |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 1361 s | 39 min 12 s | 230.05 | 11.33 | 3.99972 | 11.72 | −0.374 |
| ss_hot | 6 | 1025 s | about 33 min | 230.07 | **108.8** (limit 50) | 4.00024 | 10.63 | +0.302 |
| ff_cold | 7 | 1188 s | 39 min 24 s | 230.00 | 15.41 | 3.99972 | 13.04 | +0.365 |

No corner took over 30 minutes of closed-loop simulation, so the specification's two-run form is not used. These
runs used the first cp_int; the cp_int that followed (larger switches and sources, two-stage dump buffer) is
what CI runs: its figures are in the CI section below.

The behavioural loop (`make loop-behavioural`, stand-ins with the plan's loop numbers, a development aid that
feeds no sign-off row): start 230.35 ps, hold 14.64 ps over cycles 33–40, f_out 4.00003 GHz, 12 s in all; the
architecture's own arithmetic gives a 14 ps tail over cycles 33–40.

## Block dev decks cited in README.md (schematic, `python3 -m pllbench.run benches/DECK.sp --corner C --cells ...`)

| deck | corner | figures |
|---|---|---|
| benches/vco.py (also the sign-off bench) | tt | vco 2.98 mW; K_p 214 MHz/V at vp 0.55/0.65 V; K_i 363/503/258 MHz/V at vi 0.35/0.6/0.85 V (code 4); tank common mode 0.522 V, 0.364 V single-ended; drift with band and vi frozen (`--drift`) 60.7 MHz |
| benches/pump.py (also the sign-off bench) | tt / ss_hot / ff_cold | I_p 278.7/240.0/328.8 µA; I_i 20.16/17.53/23.76 µA; I_p·R_p 2.217/2.138/2.337 V |
| benches/pfd.sp (cells bias, pfd, pemon, cp_prop, cp_int) | tt / ss_hot / ff_cold | reset pulse 169/234/120 ps; ref-to-fb path skew −0.5/−0.3/0.0 ps; net UP−DN width at +100 ps 122/130/117 ps (about 20 % above the offset: open); 0.054 mW at tt |
| benches/clkbuf.sp (cells bias, clkbuf; 200 fF + 20 fF load, 0.25 V peak input) | tt / ss_hot / ff_cold | 20–80 % rise 23.8/32.8/17.3 ps, fall 21.8/30.7/16.1 ps; duty 49.4/49.7/49.3 %; 6.34 mW at tt |
| benches/bias.sp (cell bias) | tt / ss_hot / ff_cold | ib_vco 100.7/120.7/93.7 µA; ib_cpp 40.0/34.9/46.9 µA; own power 0.067 mW at tt |
| benches/div_cml.sp, benches/cml2cmos.sp | tt | div_cml 1.10 mW, 569 mV swing; cml2cmos duty 50.4 % over 1.65–2.4 GHz, 0.29 mW |
| benches/tspc.sp, benches/div4.sp | ss_hot | tspc divides 2.6 GHz; div4 first output edge on the 2nd clock edge after rstb, 23.6 µW at tt |

## Open-loop drift run at ss_hot (diagnosis of the ss_hot hold error)

The last trimmed ss_hot pre-run's deck, run open loop for 300 ns (pfd_rst high) from the same start: the tank's
frequency rises from 4.0004 GHz (20–40 ns) to 4.0044 GHz (260–280 ns) with vp steady and vi falling 1 mV; see
docs/failures.md (loop). This run is not a bench of the project; it was made once from a copy of the bench's run
folder with the stop time raised.

## Sign-off runs on a clean clone (`git clone`, then `HOME=$(mktemp -d) CI=true bash .ci/run`)

| commit | wall time | verdict | what it showed |
|---|---|---|---|
| d8efb56 | 47 min 22 s | SIGNOFF FAIL | every block row met as in README; the tt loop stopped in its trim ('frequency does not rise with vi'): the trim was mended |
| a05457f | 36 min 4 s | SIGNOFF FAIL | tt loop: start 230.06 ps, hold 5.26 ps, 3.99976 GHz, 11.79 mW, trim −0.008 MHz, 5 pre-runs, closed run 734 s; ff_cold loop: 229.98 ps, hold 43.03 ps, 3.99968 GHz, 13.08 mW, trim +0.151 MHz, 4 pre-runs, closed run 807 s; ss_hot: ngspice could not start a pre-run from the carried oscillator state, so the loop gave no figure there: the bench was mended |
| edc1191 | started at the end of the session; its verdict is not recorded here | | the commit whose loop bench, at ss_hot alone (`signoff sim signoff/pll.toml loop --corner ss_hot`), gave start 230.07 ps, hold **151.56 ps**, 4.00056 GHz, 10.66 mW, trim −0.109 MHz, 3 pre-runs (one run again from the earlier state), closed run 677 s |

The block benches did not change between these commits, and every run is deterministic (fixed seeds, one
thread), so the block figures of README.md are those of the first run and the loop figures those of the second
and of the ss_hot run of the third commit's bench. The closed loop took 11 to 14 minutes a corner in these runs
(well under the 30 minutes past which the specification's two-run form would replace it).
