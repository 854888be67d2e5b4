# pll_ctrl through the stock OpenROAD flow

The logic (rtl/, top `pll_ctrl`) is taken from SystemVerilog to a routed, filled layout by OpenROAD-flow-scripts'
own Makefile on IHP SG13G2, with nothing in the flow changed: every setting lives in flow/.

    bash flow/run.sh            the flow, outputs in build/flow (emptied first)
    python3 benches/flow.py     runs flow/run.sh, then prints the figures (name = value lines)

## What the script does

flow/run.sh checks its inputs first and stops with a message (exit 1) when FLOW_HOME is unset or holds no flow
Makefile, when the platform folder is missing, or when a Liberty file named in flow/config.mk is missing; then
it runs `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow finish` (synthesis to 6_final)
with two threads. It stops again when the flow ends without 6_final.odb, 6_final.spef, 6_finish.rpt or the
final metrics (6_report.json). Last, flow/corner_slack.tcl re-times 6_final.odb with the slow and the fast
Liberty as two corners, the flow's extracted parasitics and the project's SDC, and writes the worst setup and
hold slack of each corner (6_corner_slack.rpt): the flow's own final report gives one figure merged over its
corners. The flow's `make lvs` is not used.

benches/flow.py prints `route_violations` (detailed routing's metric after its last pass), `setup_slack_ns` and
`hold_slack_ns` (the minimum over the two corners, from 6_corner_slack.rpt), and `cells` and `core_area_um2`
(the final metrics). A missing, empty or unparsed report or metric is an error, never a zero.

## Settings (flow/config.mk) and why

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | rtl/ is SystemVerilog; this Yosys has read_slang built in, and this flow version offers slang as its SystemVerilog front end |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast; sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the stock flow repairs one corner unless given both: setup binds at slow, hold at fast |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | margin for the flow's timing against a flat re-timing with fresh parasitics |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the port budgets count from the registers' mean clock arrival once the tree exists: the SDC is read again with the tree built (`::clock_tree_built`), then repair_timing and legalisation |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks on the cells' grid, 0.48 µm in x and 0.42 µm in y on Metal1–Metal5 |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2–Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| CORE_UTILIZATION, PLACE_DENSITY, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 35 %, 0.50, 1 | detailed routing ends clean in 5 passes and stays inside CI's time (the flow's attempt record) |
| PLACE_PINS_ARGS | -exclude left:* -exclude right:* | the core ring's via stacks to every Metal1 rail stand at the left and right edges; a Metal3 pin beside one cost 15 routing passes |
| NUM_CORES | 2 | CI's budget |

## Constraints (flow/pll_ctrl.sdc) and why

Clocks: refclk 8 ns; fbclk on port fb 6.5 ns (the divider's output reaches 154 MHz in the band search).
Uncertainty 0.1 ns setup, 0.05 ns hold. A 5 % derate on cells and nets (`set_timing_derate -early 0.95 -late
1.05`). Inputs driven by sg13g2_buf_4, outputs loaded by 10 fF. Port budgets count from the registers' mean
refclk arrival (at_mean_arrival, a -reference_pin once the tree is built).

| ports | budget | why |
|---|---|---|
| psel, penable, pwrite, paddr, pwdata (in); prdata (out) | 3.2 ns max (40 % of the period), 0 min | an APB master on refclk in the same chip: its registers and wiring take 40 % of the period, and its outputs may change right at the edge |
| force_acq, force_band | 2.0 ns max, 0 min | straps set long before the reset is released; force_band also reaches band through the reset pattern's multiplexer (2 + 4 ns of 8) |
| band, pre, pd, lock, ref_lost | 4.0 ns max (half the period), 0 min | levels to the analog blocks, settled within half a period |
| pfd_rst, div_rstb | 2.0 ns max, 0 min | released together on refclk's falling edge in ACQUIRE (DR-3): settled 2 ns before the next rising edge, which the PFD compares |
| pe_flag, rst_n | 0 ns, bounded below | asynchronous: only the bound to their synchronisers counts |

Crossings, each by set_max_delay with its hold check removed (set_false_path -hold); -ignore_clock_latency
(OpenSTA's data-path-only bound) except where the trees' latencies are part of the margin:

| crossing | bound | why |
|---|---|---|
| Gray fb count, u_fbcnt.gray → u_gsync.s1 (fb → refclk) | 6.5 ns, data path | within one fb period, so at most one bit is in flight when refclk samples |
| window enable, u_win.en → u_fbcnt.en1 (refclk → fb) | 6.5 ns, data path | within one fb period, so the window opens and closes on a known fb edge, give or take the synchroniser's own one |
| reference toggle, u_refdet.ref_tog → u_refdet.s1 (refclk → fb's fall) | 2.0 ns, with both trees' latencies | in lock fb falls 4 ns after the aligned edges (3.25 ns at 154 MHz): the toggle settles 2 ns clear of that fall in lock, 1.25 ns at 154 MHz, at every corner |
| ref_lost, u_refdet.lost → c1, ref_lost_r set pins (fb → refclk) | 4.0 ns, data path | asynchronous set within half a reference period; the release is resynchronised by the two refclk flops |
| ref_lost, u_refdet.lost → u_refdet.u_lost_sync.s1 (fb → refclk), the same bound | 4.0 ns, data path | the logic's two-flop synchroniser (RC-5): its first flop keeps half a period to resolve; slack +3.39 / +3.76 ns at slow / fast on the routed layout of the run below (report_checks on 6_final.odb with its parasitics) |
| pe_flag → u_flag.s1 | 2.0 ns, data path | a quarter period, so the flag's delay to the monitor's count is the synchroniser's alone |
| rst_n → the four reset-synchroniser flops | 2.0 ns, data path | both domains enter reset within a quarter period; the release is resynchronised |

OpenSTA leaves the set-to-output arcs of c1 and ref_lost_r untimed; from those flops pfd_rst and lock are one gate
away and are timed as refclk paths to the pins. check_setup is clean on the routed block (no unconstrained
endpoint, no unclocked register).

## Figures (the flow bench in the clean-clone CI of 29e492d, routed layout with the flow's extraction)

| figure | value |
|---|---|
| route_violations | 0 |
| setup slack, slow / fast | +0.919 / +1.557 ns |
| hold slack, slow / fast | +0.210 / +0.059 ns |
| setup_slack_ns, hold_slack_ns (worst of both) | +0.919, +0.059 ns |
| cells | 2,657 |
| core_area_um2 | 108,918 µm² |
| CPU (user + system), wall | 394 s (6.6 CPU-minutes), 4 min 6 s: `/usr/bin/time python3 benches/flow.py` of the same RTL (f08d8f2) by hand on the shared machine, two threads |

The RTL is that of 1429f7a (ACQUIRE's first monitor window 4 cycles after the release, DR-37); earlier runs'
figures are in git's history of this file. The same run's power report on the routed block (slow corner, the
flow's default switching activity, fb at 154 MHz) gives 4.14 mW: 2.15 sequential, 1.41 clock, 0.59 combinational
(an estimate).

![routed pll_ctrl](plots/flow_layout.png)

The layout plot is the flow's own final image of the run of cebb919, scaled down.
