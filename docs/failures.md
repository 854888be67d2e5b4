# Design failures

Each failure met while designing: what failed, its cause and its fix, one heading a failure, grouped by the block
where it was met. "Open" names a failure not yet mended; its row stands in signoff/pending. The runs and
attempts behind them are in git's history of this file and in docs/attempts/.

## bias: first DC iteration singular
Cause: the V/R divider as 15 rppd segments and 2 R_x as two rppd in series; each rppd's internal node is held by
1 pS. Fix: the divider as two long rppd (11:4) and 2 R_x as one rppd of twice R_p's body.

## bias: V/R stage offset of 9 mV (I_cpp 3 % low)
Cause: the OTA's plain NMOS mirror load at unequal VDS (0.39 and 0.65 V) and a low-gain L = 1 µm pair. Fix:
the load cascoded from the output mirrors' cascode bias, pair L = 2 µm (−1.5 mV at tt).

## bias: V/R loop rang on start-up (ib_cpp 40 % overshoot)
Cause: the OTA's output pole near the load mirror's pole. Fix: 0.5 pF cap_cmim at each OTA output (1 %).

## bias: core does not start by itself at ff_cold
Cause: without the injector the core rests at leakage (ib_vco 0.0003 µA at ff_cold). Fix: the weak-PMOS start-up
kept; the startup bench fails on a netlist without it.

## cp_int: dump buffer cannot hold the dump node in a one-sided state
Cause: the unswitched source's current flows into the shared dump node, which balances only while both pumps
dump. Fix: none needed in lock (one-sided states last tens of ps, taken by the 0.3 pF dump capacitor).

## cp_int: DN current moved 7 % over 0.35–0.85 V
Cause: an NMOS source alone at L = 4 µm (gds/ID 0.14–0.22 /V). Fix: a self-biased cascode on the NMOS side.

## cp_int: net switch charge −0.5 fC a cycle
Cause: the PFD's 100 ps edges drove the steering switches directly, so both switches of a pair were off for
about 50 ps at each edge and the source's current went to the dump. Fix: local make-before-break drivers,
switches 0.5 µm, dummies 0.3 µm.

## cp_int: a node named gnd
Cause: ngspice takes `gnd` as ground, so the DN dump switch never turned on (28 fC a cycle). Fix: the node is gnx;
no node in a cell is called gnd.

## cp_int: dump buffer error −29 mV at out = 0.85 V
Cause: the OTA's diode-side input device had its drain below its source there. Fix: wider PMOS loads put that
drain at 0.75 V (+11 to −3 mV over 0.35–0.85 V).

## cp_int: UP/DN mismatch −8.6 % at out = 0.85 V at ss_hot
Cause: the UP source left about 0.25 V beside the switch's drop, and the DN cascode's own gds at L = 0.5 µm. Fix:
UP source, reference and copy 120u/4u, DN cascode 24u/1u, DN mains 24u/4u (−2.7 % at ss_hot).

## cp_int: static phase error 3σ 54 ps with mismatch
Cause: each steering node sat at a different voltage in its two states (switch VT spread and the buffer's
error) and handed C·dV to out at each pulse. Fix: switches of 0.3–0.5 µm² and a two-stage dump buffer whose pair
drains sit alike (within 1.1 mV).

## cp_int: PMOS switches' channel charge (−0.55 fC a cycle at vi = 0.85 V)
Cause: channel charge drawn from out at turn-on and only partly returned. Fix: 1.5u/0.2u switches (−0.11 fC).

## cp_prop: 6–12 % mismatch from the reference's VDS
Cause: a plain diode reference at a 7× mirror ratio left reference and output 0.3 V apart in VDS. Fix:
self-biased cascodes in both reference branches.

## lf: the vpref divider in series with R_p
Cause: a 10 pF decoupling cap cannot make the divider an AC ground at the loop's frequencies. Fix: R_p drawn at
7 kΩ with a 1 kΩ Thevenin divider, the proportional path counted as 8 kΩ of tracking rppd.

## pump bench: 1 ps step ceiling too slow
Cause: five reference cycles took 4 min 50 s. Fix: a 5 ps ceiling (later 7 ps), two vi levels a run.

## pump bench: DC mismatch read 20 %
Cause: the held vp source also carried R_p's current to vpref. Fix: subtract a sweep with both pumps dumping.

## pump bench: widths and overlap read on the simulator's points
Cause: a 0/1 signal integrated on 5 ps points (tovl exactly 170.000 ps). Fix: interpolated crossings, and the
switch charge net of the widths seen at the pump's inputs.

## spur bench: borrowed runner read a node the vco no longer has
Fix: the spur bench runs its own four short oscillator runs.

## pump bench: a 20 ps step ceiling moved the static phase error by 1.1 ps
Cause: the cycle's charge is read on the pulses, which a coarse step cuts. Fix: a 7 ps ceiling kept.

## pump and monitor benches: --corner ignored
Cause: the script read the corner from the environment only. Fix: --corner, checked against $SIGNOFF_CORNER.

## pfd: complement output stuck
Cause: the output transmission gates netlisted with the signal on the gate pin. Fix: gates on vdd/vss.

## pfd: reset pulse 480 ps at tt
Cause: qu drove the output drivers through an always-on gate, and four long inverters in the reset chain. Fix:
drivers 2× unit, outputs isolated from qu, chain removed (155 ps).

## pfd: lagging edge 16 ps late
Cause: the reset NAND's falling output coupled back into qu. Fix: outputs taken from ybu (4 ps).

## pfd: fb path 20 ps faster than the ref path with the real pumps
Cause: the pumps hang more gate on up/upb than on dn/dnb. Fix: each output carries the other side's gates as
dummies, drivers 3× unit (−0.5 ps at tt).

## pfd: net width 15–18 % above the offset with the pumps attached
Cause: the pumps' switch loads change while one side conducts alone. Fix: none in the PFD; the loop model takes
the pumps' measured charge against the offset (model: bandwidth above 5 MHz).

## pemon: window about 210 ps at tt
Cause: four long inverters after a slow NOR, and a flop set-up of about 30 ps. Fix: two unit inverters.

## pemon: window 120–132 ps at tt and 172–192 ps at ss_hot
Cause: the NOR's series PMOS shared charge for one sign, a four-stage D path, and a rising D into the closing
master. Fix: NOR and NAND split into two stacks with the inputs in both orders, NOR pull-down 2×, a three-stage
D path falling at the leading edge.

## pemon: three unit stages made the window 46–61 ps
Fix: the two delay inverters at L 0.22 µm.

## pemon: stretch row missed at ss_hot (clear_max 160 ps)
Cause: the PFD's dn rose 10–14 ps before up under the bench's pump stand-in gates. Fix: not made apart; with the
PFD's later output stage and balancing loads (pfd entries below) the stretch row is met.

## clkbuf: CML pair starved its tail
Cause: sizes guessed before the gm/ID tables. Fix: 12 µm pair, input common mode 3/4 vdd, 4u/0.26u tail units.

## clkbuf: a self-biased NOR stage never toggled ckout
Cause: gain about 2 at 4 GHz and mismatched thresholds drifting the swing off centre. Fix: self-biased inverters
with an NMOS footer and a second AC-coupled self-biased stage.

## clkbuf: duty 53.5 % at tt
Cause: taper stages driving large loads fall slower than they rise. Fix: NMOS of i2 and i4 widened by 14 %.

## clkbuf: ckout did not toggle at ss_hot
Cause: linear-region stages with a gain of 1.2–1.6 at 4 GHz and a threshold mismatch into the taper. Fix: a
second CML stage, one AC-coupled self-biased stage and a DC-coupled replica into the taper (since replaced:
clkbuf at ss with 1.14 V).

## clkbuf: the added stage flipped the chain's parity (duty 46.5 % at ss_hot)
Cause: each taper stage's tphl − tplh adds to the duty with one sign. Fix: NMOS 7.5 and 39 µm.

## div_cml: balanced state stable, no division
Cause: hold-loop gain gm·R near 1. Fix: 6 µm pairs and 1.6 kΩ loads (gm·R 1.5–2); self-oscillation moved
above the divided range.

## vco: tank common mode 0.38 V
Cause: 160 µm NMOS needed only 0.4 V of VGS. Fix: NMOS pair 32 µm, PMOS pair 240 µm (0.52 V).

## vco: first cut at 5.0 GHz in the middle band
Cause: less capacitance than the hand estimate. Fix: a fixed cap_cmim across the tank.

## vco: bank branch Q of 1.4 when switched out
Cause: a 1 µm PMOS held the off branch at vdd through about 2 kΩ. Fix: 0.3/3 µm pull-ups (Q about 80).

## vco: K_i peaked mid-range (152 / 714 / 202 MHz/V)
Cause: one gate bias gives a C-V step about 0.3 V wide. Fix: each pair split in three sub-pairs at three
replica-tracked levels.

## vco: 9.7 MHz drift over the first microsecond at ss_hot (DR-13)
Cause: the start left the AC-coupled gates about 50 mV off their levels, recovering through 22–41 kΩ with
5.5–7 pF. Fix: each level from a PMOS flipped voltage follower through 2 kΩ into 5 pF; the benches start the
tank at its oscillating common mode.

## vco: operating point with vi at −5.8 V
Cause: the kit's p-well junction model has a spurious root when the n-isolation is on vdd. Fix: each
n-isolation tied to its own p-well.

## vco: tail in triode at ss_hot
Cause: the tail node sits at the tank common mode plus the PMOS pair's VSG. Fix: tail at 1.25 µA/µm, 20× mirror,
PMOS pair 360 µm, NMOS pair 40 µm.

## vco: a start off the oscillating common mode is a 60 ns transient
Cause: the varactor gates return through their own 26 kΩ. Fix: benches/vco.py measures the common mode and
amplitude in a first run and starts every other run from them.

## vco: gate-level ladder rising with temperature (DR-7)
Cause: the replicas' currents, following ib_vco, lifted a 25 µA ladder's taps. Fix: the ladder at 200 µA.
Open: the taps follow vdd (pushing about −470 MHz/V); DR-7 in signoff/pending.

## vco_settle: start read from a tank that never started
Cause: a 2 fF imbalance as the only seed; the envelope reader read the noise floor. Fix: a 0.1 fC kick every ns,
and a final amplitude under 0.1 V fails the measurement.

## loop: runaway with the first transistor PFD and pumps
Cause: a reset pulse of about 470 ps in the loop, over which both pumps netted DN charge. Fix: the PFD's reset
path resized (about 190 ps).

## loop: pre-run frequency drifting through the trim window
Cause: the tank and the AC-coupled gates started off their oscillating state. Fix: then a carried state; since
DR-12 every run starts at the tank's own zero crossing.

## loop: hold error 108.8 ps at ss_hot
Cause: the oscillator still settling (a 100–200 ns mode) after the trim. Fix: the gate levels' followers
(vco: 9.7 MHz drift) and the start at the tank's own common mode.

## loop: trim stopped, 'frequency does not rise with vi'
Cause: a drifting first pre-run gave a wrong secant slope. Fix: Newton steps with the secant slope only within
150–900 MHz/V; the first pre-run gives a step but no slope.

## loop: trim chasing 1–2 MHz of scatter
Cause: each pre-run started from the previous one's end state. Fix: one start state for every later run.

## loop: ngspice could not start an ss_hot pre-run
Cause: the carried oscillator state. Fix: then a retry from the earlier state; since DR-12 no state is carried.

## loop: the tank started with 0.24 A in its coil (DR-12)
Cause: `.ic` without uic is a DC condition, so the coil was a DC short across 0.7 V. Fix: the tank starts at a
zero crossing of tp − tn; every run prints the coil's current at t = 0 against its steady peak and stops
outside 0.5–2.

## loop: open-loop drift of 14.5 MHz over 1 µs from a start off the common mode
Cause: the AC-coupled gates start as far off their levels as the start is off the oscillating common mode.
Fix: each corner starts at the tank's own common mode.

## loop: hold error 92.3 ps at ss_hot with the new vco
Cause: the trim window read the oscillator's 50 ns start transient. Fix: the loop closes at 56 ns, the trim
reads 56–72 ns.

## loop: hold error 51.0 ps at ss_hot with the trim centred
Cause: the proportional path netting current at zero error, which the slow integral path takes over late; the
PFD's runt pulses behind it. Fix: the PFD's full-swing output stage and R_p 7.0 kΩ (pfd output stage;
docs/attempts/lock_hold.md).

## logic: the search counted during its band switch
Cause: a window opened on the cycle of the previous done pulse. Fix: never on that cycle (rtl/ctrl_window.sv).

## logic: ref_lost raised at the start of the search
Cause: the detector's synchroniser filling on fb's first edges read as missing toggles. Fix: misses count only
after the first toggle seen since reset.

## logic: cold start 17.56 µs against 16 µs
Cause: a fourth search window that repeated a count. Fix: the comparison uses the SAR's counts; a fourth window
only for band 0.

## div4: o rose at the release while clk was high (DR-15)
Cause: the masters reset to 1, so the release let both flops' outputs rise at once. Fix: every latch resets to 0.

## div4: a release latch on clk's falling edge missed releases 76 ps before a rising edge
Cause: three gates between rstb and flop 1's master. Fix: flop 1's master, reset through one NAND, is the
retiming latch.

## noise bench: a kick set to zero width by alter stayed on
Fix: 0.1 ps at the top of each pulse.

## noise bench: .noise lost every MOSFET's flicker
Cause: without the per-device count only totals are written; with it, PSP lists two flicker generators under
one name. Fix: every copy counted, and the parts checked to add up to the total within 2 %.

## noise bench: a stage held at its crossing by DC read a gain-inflated noise
Cause: the following stages railed. Fix: each stage's own noise current integrated on its node over its edge, at
that stage's crossing point.

## noise bench: the PFD's DC point did not converge at ff_cold
Cause: flops with D high and no clock are bistable at DC. Fix: DC points with rst = 1.

## noise bench: pumps pulsing stopped with 'Timestep too small'
Fix: a 5 ps print step and no maximum step.

## noise bench: over the plan's jitter budget by source
Cause: each pump's noise referred through the whole closed loop; ib_vco's flicker into the tail unfiltered.
Fix: each pump through its own path (loop model: the pumps' jitter); the tail's share stands under
vco_phase_noise.

## noise bench: the varactors' gate levels are the largest source
Cause: the replicas' and followers' flicker and the bias core's noise move each level. Open: vco_phase_noise in
signoff/pending.

## noise bench: the kicks' phase steps scattered by 40 % at ff_cold
Cause: the tank's amplitude still falling during the run. Fix: the tank starts at its oscillating state by corner.

## model: bandwidth above 5 MHz in lock
Cause: through the real PFD the pumps' charge rose 1.7 times faster than the offset near zero. Fix: R_p lowered
with the filter's change, then the PFD's full-swing outputs (a factor 1.25–1.35) and R_p 7.0 kΩ.

## model: the oscillator gains read 3–4 times off on the start transient
Cause: the oscillator's own drift over the step's span. Fix: the step and no-step runs share one start, so the
drift cancels.

## model: scipy's expm took 10 ms a call on the loaded machine
Fix: the stepper's own scaling-and-squaring exponential on numpy products.

## model: a 10 ps step ceiling moved the oscillator start by 11 %
Cause: the start is read where a slow envelope enters its band. Fix: 7 ps.

## model: a 7 ps step ceiling moved the band switch's settling
Cause: the trapezoidal rule's frequency error against a 2 MHz window. Fix: 5 ps kept.

## monitor bench: a 20 ps step ceiling left a flagged cycle clear at ff_cold
Fix: a 10 ps ceiling, whose flags equal the 2 ps run's.

## CI: CPU time read as 0.0 core-minutes
Cause: bash's `times` piped into its parser ran in a subshell. Fix: `times` written to a file in the script's
own shell.

## pfd layout: reset pulse 286 ps at tt on the first extracted pfd
Cause: the flops in the middle of each half, so rsti and qu ran long. Fix: the flops beside the reset logic.

## pfd layout: path skew −5.9 ps at tt extracted
Cause: Magic writes devices with pre_layout = 0, dropping the fringe estimate on which the balancing loads were
tuned. Fix: the loads re-sized on the extracted cell (pfd reset delay and path skew).

## cp_prop layout: pSD.b between the source islands
Fix: islands 0.7 µm apart (layout/cp_prop.py ISL_GAP).

## cp_prop layout: Cnt.b at guard ring corners
Cause: each strip's contacts centred on its own length. Fix: the ring's top raised by grid steps.

## cp_prop: mismatch 5.33 % at ss_hot
Cause: the DN switch's 0.155 V drop left the DN cascode out of saturation at out = 0.4 V. Fix: cp_prop steering
switches.

## cp_int layout: the pins' pulses lost
Cause: 23–27 fF of wiring on each pin, complementary pins side by side. Fix: ports labelled where their columns
end, drivers' nets on short columns grouped by phase.

## cp_int layout: −1.0 fC a cycle from the switch-gate wiring
Cause: the four switch-gate nets ran across both small rows. Fix: the rows face each other, each steering pair
beside its drivers.

## cp_int layout: net charge missed at tt and ss_hot
Cause: the layout moves the net charge by −0.05 to −0.42 fC of one sign. Fix: cp_int net charge on the
extracted cell.

## cp_prop: both cascodes short of headroom at ss_hot
Cause: each out switch is in triode only near its own end of out's range. Fix: three fingers a switch (NMOS
3 × 2.5u, PMOS 3 × 5u).

## pfd: reset pulse 306 ps at ss_hot, extracted
Cause: five gates whose delay changes 2.07× over the corners. Fix: fast gates and an rppd in series into rsti
(about 1.2× over the corners).

## pfd: outputs short of the rail within the shorter pulse
Cause: 3u/1.5u drivers. Fix: 4u/2u (later the three-stage output, pfd output stage).

## pfd: path skew −5.9 ps at tt extracted, with the grown pumps
Fix: the dummies re-sized on the extracted cell (−0.39 / −0.84 / −0.50 ps).

## pfd: the schematic no longer stands for the drawn pfd
Cause: the reset RC takes half its capacitance from rsti's wire. Fix: every bench simulates the drawn pfd
extracted.

## cp_int: the DN out switch steered some 60 ps longer at ss_hot
Cause: gno pulled down by a quarter-strength device (134 ps fall). Fix: gno's pull-down 1.2u/0.13u.

## cp_int layout: gpd's column beside gpo's
Cause: columns ordered by their tracks' mean x. Fix: a fixed order, gpo, gno, gpd, gnx.

## pfd: singular first DC iteration between two rppd halves
Fix: one rppd instance.

## pfd: runt pulses at ss_hot
Cause: a unit stage straight into a 4× driver into about 55 fF. Fix: three stages a branch (12u/6u final).

## pfd: upb rose 36 ps before up fell
Cause: the complement inverter's weak pull-down behind the fast reset. Fix: its NMOS 0.75u.

## cp_int: make-before-break drivers sized on slow edges
Cause: the PFD's new fast edges. Fix: int_charge's trial widths raised, gno's pull-down 0.5u/0.3u.

## noise bench: the PFD's input buffers not found on the extracted netlist
Cause: named by schematic instance. Fix: found by their connections.

## noise bench: KLU's first DC iteration singular in noise_pump.sp
Fix: that deck on the default solver.

## benches: finger by finger the extracted pumps cost three times the CPU
Cause: Magic writes each finger as a device. Fix: make pex merges parallel fingers (layout/pex_merge.py).

## cp_int: a comment edit dropped a PMOS
Cause: an edit of the schematic; the benches ran on the layout. Fix: the device back; LVS catches it.

## flow: a pin beside the core ring's via stack held detailed routing
Cause: the stock grid's via stacks at the left and right edges, where the pins were. Fix: pins on the top and
bottom edges, 35 % utilisation.

## logic: ref_lost sampled as data (RC-5)
Cause: an asynchronously set flop fed the sequencer. Fix: two plain refclk flops; the asynchronous pair gates
only the pins.

## model: the loop's PFD sees fb 17–24 ps early
Cause: the reference's slow edge through its source against div4's fast one. Fix: benches/model_pfd_fb.sp
measures the skew and the model applies it.

## loop: the static phase error plus the PFD's path skew
Cause: the pump bench drove both inputs alike. Fix: refrx and the pump bench driving the PFD as the loop does
(RC-6).

## vco: the tail leaves saturation at ss, −40 °C, 1.14 V
Cause: the tank's common mode high and the PMOS pair's VSG largest there. Open: vco_ss_cold in signoff/pending.

## logic: the loop run by its logic started 4.3 ns out of phase
Cause: release on the rising reference edge, div4's first edge 2–4 ns later. Fix: the release waits for the
falling edge.

## flow: setup −0.751 ns after the falling-edge release
Cause: the pins' output delay written for the rising edge. Fix: 2 ns before the next rising edge.

## clkbuf: ckout stopped at ss, −40 °C, 1.14 V
Cause: an inverter at its own threshold with VTn + |VTp| near the supply. Fix: four split-gate gain stages ahead
of one unfooted self-biased inverter.

## clkbuf: three gain stages left the duty near 54 %
Fix: a fourth stage.

## clkbuf: the dev deck read ckout before the AC couplings settled
Fix: 15 kΩ couplings and the window from 14 ns.

## CI: 238.3 core-minutes against 200 with the mended clock buffer
Cause: the buffer's rail-to-rail stages in every deck that holds it, and runs made twice in a sign-off. Fix:
then a store of finished runs, since removed (DR-32); the budget without it is DR-39's.

## refrx: a two-stage receiver moved the skew, not away
Cause: the pin's own edge against div4's slow fb edge. Fix: stage 1 nearly blind to the edge, div4's output
stage doubled.

## pump bench: first rounds with fb from div4 far from the zero
Cause: one guess of div4's delay for every corner. Fix: a delay by corner, offsets measured at the receivers.

## model: bandwidth 8 % high, phase margin 3° low
Cause: the PFD's sampling as a half-period hold. Fix: one sampled transfer L(z) for model and stepper.

## model: the pumps' jitter too high
Cause: each pump through the whole closed loop. Fix: each through its own path.

## noise bench: the R_p source's C_p a stale copy
Fix: drawn_cp() reads C_p from the netlist.

## model: the stepper's first sample not the step asked for
Fix: fb_lag() finds the lag at which fb arrives err0 after the edge.

## tests: tests that exercised no code
Fix: each calls refer_pump, model.loop.shape or pump_sources.

## loop_logic: the lock pin never rose
Cause: the deck held rst_n low from t = 0, so the fb-domain counter never saw a reset edge. Fix: rst_n high at
the operating point, asserted at 1 ns and released at 14 ns.

## loop_logic: three runs rebuilt build/pex under each other
Fix: extract only when build/pex lacks a drawn block; loop-logic-all runs from one extraction.

## logic: ACQUIRE's first monitor window short by two fb edges (DR-37)
Cause: with the strap, fb has not run since reset when div_rstb is released; its first two edges release the
fb-domain reset synchroniser that holds the window enable's two fb flops, so a window opened at the release
counted 254 of 256 and lock waited for the second window (4.27 µs after the release). Fix: the first window
opens 4 reference cycles (36 ns) after the release, past fb's second edge (MON_WAIT in rtl/ctrl_seq.sv); the
logic bench's case first_window_after_release (lock 2.17 µs after the release).

## loop_logic: a lock held for fewer cycles than asked was reported (DR-36)
Cause: the deck stopped at its budget even when the lock pin had just risen, and the measurement checked only
that the pin was high at the end. Fix: the measurement counts the reference edges held after the rise
(lock_held_cycles) and reports not reached under 32; the deck runs the 32 cycles past its budget when needed.

## ckout: the level rows judged the last stage's Miller kick (DR-33)
Cause: each period's maximum and minimum were read as ckout's high and low levels; at tt the maximum (104.9 % of
vdd) is the kick 29 ps before the fall while the plateau sits at 99.9 %, so an 85 % level with a 7 % kick read
92 % and passed. Fix: a phase's level is the time-weighted median of its middle half (pllbench.measure
phase_level); the row takes the least high and the greatest low level, the peak and trough printed apart.

## cp_int: net charge +0.302 fC a cycle at ff, 125 °C, 1.14 V
Cause: not the off switches' leakage (0.0005 fC a cycle in series-source runs): the out switches' slow
turn-off edges end each pulse where gpo crosses su − VT or gno crosses sd + VT, and su and sd follow out, so
UP lasts longer and DN ends sooner at high out (0.43 fC over out 0.35–0.85 V). Fix: gpo's pull-up 1.3u/0.18u
and gno's pull-down 0.84u/0.19u, each about 1.8 times as strong at the same gate area; within ±0.14 fC at the
three corners and the six crossings (extracted).

## pfd_skew deck: no operating point at ss, −40 °C (trouble with node ref)
Cause: ngspice's plain Newton start from 0 V reaches NaN there (with a plain resistor in place of the rppd too),
and gmin and source stepping fail from that state. Fix: `.options noopiter` in the deck (straight to stepping);
the three corners' figures unchanged to the last digit.

## CI over its CPU budget without a store of runs (DR-39)
Cause: the model-row fault reran the whole model bench (about 32 CPU-minutes), the vco bench made 12 runs that no
row reads, and the pump bench clocked div4 in each of its 30 samples. Fix: the fault aimed at the gain bench
(the filter, the pumps and the K steps alone), its rows at tt where the fault moves them; the clock-buffer fault
aimed at the buffer alone (the clkbuf bench) in place of the whole oscillator; the vco bench's gain and pushing
runs behind --gains; the samples' fb from one nominal div4 run; the pump bench's round 1 at one offset, stepping
along the pump's DC current (0.63–0.74 times the CPU). Measured and not taken: the gain mode's K read at 30 or
40 ns (K_p −1.7 and −0.6 %), the loop's gains at the trimmed vi (agree_pct 5.55 → 5.95 %), the monitor with
breakpoint windows (its flag thresholds moved one 4 ps step at ss_hot), the K steps at a 7 ps ceiling (12 % less
CPU, K_i −0.5 %), the pump's transients held at 6 ps only about the edges by a pace source (16 % less CPU at tt,
14 % more at ss_hot), KLU in the pump deck (8 % more CPU).

## refrx: 6 µm stage-1 NMOS over-compensated fb's edge at ff, 125 °C, 1.26 V (DR-35)
Cause: with fb's tap on its own div4 stage the matched stage's input edge is fast there, and the wide stage-1
NMOS made ref's path the slower: −4.92 ps on pfd_path_skew_loop (−6.8 before the tap moved). Fix: 5 µm (4 µm
pushes ff_cold to +3.5 ps, 5.5 µm gives +4.50 at ss, −40 °C, 1.26 V); −2.96 ps there.

## pump_fb deck: time step too small at 2 ps
Cause: the supply's branch at 16 ns at tt with a 2 ps ceiling. Fix: 5 ps.

## pump bench: fb's replayed edge cost steps
Cause: the recorded edge kept to 0.3 mV gave 111 breakpoints a cycle and 14 % more iterations. Fix: 1 mV,
which moves the 20–80 % crossings by at most 10 fs and gives 7 % fewer iterations.

## Noise bench: the oscillator's largest source read only at 4 GHz, and the converter clock's stages left out (DR-40, DR-34)
Cause: the bias chain's noise reached the estimate only through the impulse sensitivity's white term at f_osc,
where the tail-gate capacitor has removed it, while at the offsets that count it moves the tail current and the
gate levels together; the gate path took the loop's K/6 a gate; and the clock buffer was counted by stage A's edge
at its DC point alone. Fix: gain runs at the lock point (K_tail and each sub-pair's own gain), the tail, bias
chain and levels through those gains, the bias chain's two paths added in amplitude with their signs per device;
the clock buffer's stages by kicks and held points of the cycle, its gates and bias lines by delay runs; the
receivers' four stages and the PFD's buffers alike.

## Noise bench: the kicks' fixed spacing walked past one period
Cause: the kicks were spaced by a period read from a first run; the oscillator's period drifts about 0.1 % from
its start, so 32 kicks covered 1.147 periods and about 15 % of the cycle was kicked twice. Fix: each kick placed
from the tank's own last crossings (the run stops before each kick), 24 kicks; the bench fails when the kicks'
phases do not advance once through one period.
