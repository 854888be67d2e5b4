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
