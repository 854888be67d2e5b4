# Design failures

Each failure met while designing, with its cause and fix, under the block where it was met.

## bias

- **First DC iteration singular.** With the V/R divider as 15 equal rppd segments and 2 R_x as two rppd in
  series, ngspice warned "singular matrix" on the first operating-point iteration (each rppd brings an internal
  node held by 1 pS), which the runner rightly stops on. Fix: the divider is two long rppd (11:4 in length) and
  2 R_x is one rppd of R_p's width and twice its body; the warning is gone at tt, ss_hot and ff_cold.
- **V/R stage offset of 9 mV (I_cpp 3 % low).** The OTA's plain NMOS mirror load sat at VDS 0.39 V on one side
  and 0.65 V on the other, and its L = 1 um input pair had little gain. Fix: load cascoded from the output
  mirrors' cascode bias, input pair L = 2 um; x1 − vref is now −1.5 mV at tt (+6.8 mV at ss_hot).
- **V/R loop rang on start-up (ib_cpp 40 % overshoot).** The OTA output pole (the follower's gate, about 70 fF)
  sat close to the load mirror's pole. Fix: 0.5 pF cap_cmim at each OTA output makes it dominant; overshoot 1 %.
- **The core does not start by itself at ff_cold.** With the injector removed, the start-up bench ends with
  ib_vco at 0.0003 uA at ff_cold (tt starts on leakage alone). The weak-PMOS start-up is therefore required;
  the start-up bench fails (exit 1, "never starts") on that netlist.

## cp_int
- Dump buffer could not hold the dump node in a static DN-only (or UP-only) state: the unswitched source's 20 uA
  flows into the dump node and the 3.3 uA OTA tail cannot sink it, so the node rails. Cause: a shared dump node
  balances only while both pumps dump. Fix: none needed in lock (single-sided states last tens of ps, absorbed by
  the 0.3 pF dump capacitor); the dev deck measures the buffer's error in the both-dumping state.
- NMOS source alone at L = 4 um moved the DN current 7 % over 0.35-0.85 V (NMOS gds/ID 0.14-0.22 /V in the
  gm/ID sweep), past the 3 % mismatch budget. Fix: a self-biased cascode on the NMOS side (rppd between the
  cascode's gate and the main device's gate), no extra bias branch; the PMOS side stays a plain L = 4 um source.
- Net switch charge -0.5 fC a cycle (second look: -0.43 fC at vi = 0.6 V, -0.63 at 0.35 V, once the PFD's
  own width difference was taken out; it had been read as PFD skew). Cause: the PFD's 100 ps edges drove the
  steering switches directly; a switch whose source sits near out conducts only near the end of its gate's
  swing, so both switches of a pair were off for about 50 ps at each edge and the source's current piled up on
  the large steering node and reached the dump, not out. Fix: local skewed drivers (make-before-break),
  switches 0.5 um, dummies 0.3 um: -0.16 / -0.05 / +0.15 fC at vi 0.85 / 0.6 / 0.35 V (pump bench, tt).
- A driver output named `gnd` was ngspice's ground: the DN dump switch never turned on and the first run
  read 28 fC a cycle. Fix: the node is gnx; no node in a cell is called gnd.
- Dump buffer error -29 mV at out = 0.85 V: the five-transistor OTA's input device on the diode side had its
  drain (bx, 0.6 V) below its source there. Longer devices did not help (the error follows the pair's unequal
  VDS, about -30 mV/V). Fix: wider PMOS loads put bx at 0.75 V: +11 to -3 mV over 0.35-0.85 V.
- Open: UP/DN mismatch -8.6 % at out = 0.85 V at ss_hot (1.14 V): the UP source has about 0.25 V left beside
  the 0.5 um switch's drop, and spe085 is 33 ps there. A 1 um switch gives -3.2 % but 0.3 fC more switch
  charge; next: a lower-Vdsat UP source (wider, same L) with its drain junction kept small.
- Static phase error 3 sigma 54 ps with mismatch (pump bench, tt, 5 samples; sigma of the switch charge
  0.41 fC). Cause: each steering node sat at a different voltage in its two states, set by the saturated
  0.5u/0.13u switches' VT (sigma 9-15 mV) and the five-transistor buffer's error (-30 to -57 mV per V of out,
  from the input pair's unequal VDS), and handed C*dV (10-30 fF) to out at each pulse. Fix: switches of
  0.3-0.5 um2 (PMOS 1.5u/0.2u, NMOS 1u/0.5u) and a two-stage dump buffer whose pair drains both sit one VSG
  below vdd (error within 1.1 mV over the range and corners): 3 sigma 39.6 ps over 8 samples (tt, schematic),
  sigma of the spe 12.4 ps. The pump bench's switch charge still spreads 0.16-0.19 fC (sigma); cp_int and
  bias mismatch alone, driven by ideal equal edges, give 0.03-0.07 fC, so most of the rest comes with the
  PFD's edges (the pump moves about 0.01 fC per ps of up/upb or dn/dnb skew).
- The open ss_hot item above, closed. Switches alone (3u/0.26u PMOS) gave -3.4 %; the rest was the DN
  cascode's own gds at L = 0.5 um (DN 2 % high at out = 0.85 V). Fix: UP source, reference and copy 120u/4u
  (gm/ID 14), DN cascode 24u/1u, DN mains 24u/4u for matching: -2.7 % at ss_hot, -2.1 % at tt.
- PMOS switches at 3u/0.26u and 2u/0.26u left -0.55 and -0.24 fC a cycle at vi = 0.85 V (tt): their channel
  charge, drawn from out at turn-on and only partly given back at turn-off. Fix: 1.5u/0.2u, the same W/L with
  58 % of the channel: -0.11 fC at tt, -0.14 fC at ss_hot, +0.13 fC at ff_cold (worst of the three levels).

## cp_prop
- A plain diode reference at 7x mirror ratio left the reference and output devices 0.3 V apart in VDS, worth
  6-12 % of mismatch at L = 0.5 um. Fix: self-biased cascodes in both reference branches (I*R = 0.16 V from an
  rppd), which puts the ib pin at about vdd - 0.64 V instead of vdd - 0.45 V.

## lf
- A plain rppd divider for vpref puts its Thevenin resistance in series with R_p at every frequency below its
  decoupling corner; a 10 pF decoupling cap cannot make it an AC ground at the loop's 0.2-3 MHz. Fix: the drawn
  R_p is 7 kOhm and the divider's Thevenin is 1 kOhm (two 2 kOhm rppd, 0.36 mW), so the proportional path sees
  8 kOhm of tracking rppd; the decoupling corner is 16 MHz.

## pump bench
- The first transient at a 1 ps step ceiling took 4 min 50 s for five reference cycles. Fix: a 5 ps ceiling
  (trap, adaptive), and two vi levels at a time; three levels then take two rounds of about 30 s each.
- The DC mismatch read 20 % because the held vp source also carried R_p's current to vpref. Fix: subtract a
  sweep with both pumps dumping.
- The UP/DN widths and overlap came from a 0/1 signal integrated on the simulator's 5 ps points (tovl read
  exactly 170.000 ps). Fix: widths and overlap from interpolated crossings; the switch charge is now the net
  charge less I_up w_up - I_dn w_dn with the widths seen at the pump's inputs, so PFD skew no longer counts
  as switch charge.
- The spur bench's gain runs borrowed benches/vco.py's runner, which read a node the vco cell no longer has.
  Fix: the spur bench runs its own four short oscillator runs (bias, vco, coil, receivers as loads, code 4).
- A 20 ps step ceiling on the transient runs (to save CPU) moved spe060 from 2.65 to 3.74 ps and spe035 by 0.9 ps
  at tt (pump bench, schematic): the charge of a reference cycle is read on the pulses, which a coarse step cuts.
  A 10 ps ceiling moved spe035 by 0.51 ps at ff_cold (-1.83 to -1.32 ps). Kept: a 7 ps ceiling, no warm-up
  cycle in round 2 and only the read vectors saved.
- `python3 benches/pump.py --corner ss_hot` ran tt: the script read the corner only from the environment and
  ignored its arguments. Fix: --corner, checked against $SIGNOFF_CORNER (the monitor bench had the same trap).

## pfd

- **Complement output stuck.** The output transmission gates were netlisted with the signal on the gate pin
  (d g s b order missed), so upb never switched. Fix: gate pins on vdd/vss, signal on drain and source.
- **Reset pulse 480 ps at tt.** The flop output qu drove the 6 µm output-driver gates through the always-on
  transmission gate, and the reset chain had four L 0.26 µm inverters (~60 ps each). Fix: drivers 2x unit, outputs
  isolated from qu, chain removed: the pulse is set by the NANDs and the flop's own reset path (155 ps at tt).
- **Lagging edge 16 ps late (gain error).** qu also drives the reset NAND; when the second flop fires, the NAND's
  falling output couples back through its gate-drain charge and slows that qu. Fix: outputs taken from ybu
  (before the qu inverter); the error at a 100 ps offset fell to 4 ps.
- **fb path 20 ps faster than the ref path with the real pumps.** The flops were equal (ybu and ybd fell within
  0.1 ps), but the pumps hang 15 um of PMOS switch gate on up and upb and only 5 um of NMOS on dn and dnb, so the UP
  drivers were the slower (benches/pfd.sp, tt). Fix: each output also carries the other side's gates as dummies,
  drivers 3x unit; path skew -0.5 ps at tt (2 ps step), -0.3 and 0.0 ps at ss_hot and ff_cold (5 ps step), schematic.
- **Net width 15-18 % above the offset with the pumps attached (open).** At +-100 ps the leading output falls
  18-27 ps after the lagging one (tt to ss_hot); without the pumps the difference is 2 ps, with 5x drivers still
  13 ps and a 200 ps reset pulse. Cause: the pumps' switch loads change while one side conducts alone. Next:
  measure the pumps' charge against the offset (the loop sees charge, not width) before resizing the drivers.

## pemon

- **Window about 210 ps at tt.** The fixed delay was four L 0.26 µm inverters (~50 ps each) after a slow NOR
  output, plus a flop set-up of ~30 ps. Fix: two unit inverters; window about 100 ps at tt by probe runs.
- **Window 120-132 ps at tt, 172-192 ps at ss_hot (monitor bench).** The NOR's series pmos shared the charge of
  their inner node into orb when up led (13 ps more window for one sign), the D path had four stages and a rising
  D met the master's pmos, which closes first. Fix: NOR and NAND split into two stacks with the inputs in both
  orders, NOR pull-down 2x, three-stage D path falling at the leading edge (set-up about 20 ps at tt).
- **Three unit stages made the window 46-61 ps at tt (benches/pemon.sp).** Too narrow for ff_cold. Fix: the two
  delay inverters at L 0.22 um (0.26 um gave 103-118 ps).
- **Stretch missed at ss_hot: 136-164 ps, clear_max 160 > 150 (monitor bench, open).** The two signs differ by
  20 ps at tt and 28 ps at ss_hot: the PFD's dn rises about 10-14 ps before up under the bench's pump stand-in
  gates, while its dummies null the net UP-DN width with the real pumps. Next: the monitor bench with the real
  pumps on the PFD, then the dummies set for equal rises, with the net-width gain error fixed first.

## clkbuf
- First cut: the CML pair (3 um, input common mode 0.8 V) starved its tail (tail node 0.09 V, 0.37 mA of
  0.8 mA) and the ib pin sat at vdd − 0.59 V. Cause: sizes guessed before the gm/ID tables; at L = 0.13 um an
  NMOS needs VGS 0.67 V for 33 uA/um. Fix: 12 um pair, input common mode 3/4 vdd, 4u/0.26u tail units, a
  20u/0.5u ib diode (the pin at vdd − 0.53 V).
- One self-biased NOR stage followed by plain inverters never toggled ckout: the NOR's gain at 4 GHz is
  about 2, and the next inverters' thresholds differ from the NOR's, so the small swing drifted off centre
  stage by stage. Fix: plain self-biased inverters with an NMOS pd footer, and a second AC-coupled
  self-biased stage before the taper; run at fan-out 2-2.3.
- With Wp/Wn = 2 in every taper stage, duty at ckout was 53.5 % at tt: the stages driving large loads fall
  slower than they rise. Fix: NMOS of i2 and i4 widened by 14 % (duty 50.4 % at tt).
- Open: at ss_hot ckout does not toggle. Each linear-region inverter stage has a gain of only ~1.2-1.6 at
  4 GHz there (1.14 V, threshold near VGS), and the AC coupling loses a quarter of the swing; the second
  stage's output (0.76 V p-p) is not enough for the plain taper. DC-coupling replicas of the first stage
  instead (same threshold) loaded the first stage more and was worse. Next: more swing from the CML side
  (a second CML stage) before the self-biased stages.
- The open item above, closed. Besides the low gain, the second self-biased stage (footed, threshold about
  0.59 V at ss_hot) fed a plain inverter with a lower threshold, so t1 sat off centre (mean 0.47 V) and the
  taper lost the swing. Fix: a second CML stage (1.0 mA, 700 ohm, DC-coupled) ahead of one AC-coupled
  self-biased stage, then a DC-coupled replica of that stage (same footer, same threshold) into the taper.
- With that stage added, the chain's parity flipped and the i2/i4 NMOS widening (8 and 42 um) now shortened
  the high time: duty 46.5 % at ss_hot, 47.9 % at tt; at Wp/Wn = 2 (7 and 36 um) it was 53.1 and 51.0 %.
  Cause: every taper stage's tphl - tplh adds to ckout's duty with one sign, about twice as strongly at
  ss_hot. Fix: NMOS 7.5 and 39 um (49.7, 49.4 and 49.3 % at ss_hot, tt and ff_cold).

## div_cml
- **Balanced state stable, no division at 3.3 and 3.65 GHz (tt), no self-oscillation.** Cause: first cut with
  3 um pairs and 1.1 kOhm loads gave a hold-loop gain gm*R near 1 (gm/ID about 8 at 0.1 mA a side); the state
  op = on, mp = mn was stable, so the start-up imbalance decayed and the outputs stayed equal. Fix: pairs 6 um
  (gm/ID about 11) and loads 1.6 kOhm (0.5 V swing): gm*R about 1.5-2; divides 3.3-4.8 GHz at tt, ss_hot and
  ff_cold, and free-runs at 2.7-3.0 GHz, above the 2.4 GHz top of the output range.

## vco

- **Tank common mode 0.38 V.** The first core had 160 um NMOS: at the tail's 2 mA they needed only 0.4 V of
  VGS, and the swing pulls the mean lower still, below the receivers' 0.5-0.7 V. Fix: NMOS pair 32 um, PMOS pair
  240 um (tail kept in saturation), tail 2.4 mA: common mode 0.52 V (benches/vco.sp, tt).
- **First cut at 5.0 GHz in the middle band.** The core's and bank's capacitance came out well under the hand
  estimate, so the 1.2 nH coil resonated high. Fix: a fixed cap_cmim across the tank (0.41 pF), which also dilutes
  the devices' nonlinear capacitance.
- **Bank branch Q of 1.4 when switched out.** A 1 um PMOS held the off branch's inner nodes at vdd with about
  2 kOhm: a loss path from the tank through the bank capacitor. Fix: 0.3/3 um pull-ups (AC-open): the switched-out branch's Q at 4 GHz rose to about 80.
- **K_i 152 / 714 / 202 MHz/V at vi 0.35 / 0.6 / 0.85 V.** With one gate bias the swing-averaged C-V step of the
  varactors is only about 0.3 V wide, so the gain peaks mid-range. Fix: each pair split in three sub-pairs whose
  gates sit at three replica-tracked levels about 0.19 V apart, the middle sub-pair smallest and the top one
  largest: 363 / 503 / 258 MHz/V (benches/vco.py, tt); still peaked mid-range, so a fourth level is the next step.
- **Frequency drifting 9.7 MHz over the first microsecond at ss_hot (DR-13).** One 1 us run of the first cell
  (benches/vco.sp at ss_hot, code 4, vi = vp = 0.6 V, tank started by `.ic` 0.62 / 0.52 V; schematic) with the
  slow nodes saved: 3.9392 GHz in 0-50 ns, 3.9302 GHz in 950-1000 ns.  Between 20-30 ns and 990-1000 ns the
  integral varactor gates rose 40-42 mV and a proportional gate 21 mV, the three gate levels vb1-vb3 9-10 mV and
  the ladder taps 6 mV (through the replicas), all on one time constant of about 250-300 ns; the tail gate rose
  4 mV but had settled by 100 ns, the tail node 0.1 mV, ib_vco 0.5 mV, the bias cell's filtered mirror gate not at
  all; bit 2's off branch moved +24 / -40 mV (mean -11 mV) on its weak pull-ups.  Cause: the start left the
  AC-coupled gates about 50 mV below their levels, and the gates and levels recover only through the levels'
  22-41 kOhm sources, which carry all the gates' 5.5-7 pF; 40 mV on the gates acts as 40 mV less vi, about
  -9 MHz.  Fix: each level from a PMOS flipped voltage follower through 2 kOhm into 5 pF (tau 10 ns), the
  replica reference on its own node; the benches start the tank at its oscillating common mode with the coil
  current at its peak (benches/vco_settle.py --case start reads the settling).
- **Operating point with vi at -5.8 V.** With the varactors' isolated p-wells drawn as the kit's isolbox with
  the n-isolation on vdd, the ss_hot operating point put vi at -5.84 V and the first picosecond of the transient
  drove the tank to 2.1 V.  The same isolbox alone, its p-well fed from 0.6 V through 1 kOhm, settles at -5.9 V
  (27 and 125 C): the kit's p-well junction model (dinneredge, soft breakdown near 9.7 V behind 50 kOhm) has a
  spurious root that the solver finds.  Fix: each n-isolation is tied to its own p-well (vi, vp, the replicas'
  taps), so only the isolation-to-substrate junction is biased (0.35-0.85 V); the operating point is right at
  every corner, vi and vp lose the 0.2 pF p-well junction and any coupling from vdd, and the well leaks 0.7 nA
  at 125 C.
- **Tail still in triode at ss_hot at half the current density.** With the tail at 2.5 uA/um (2 x W) its VSD
  was 0.138 V against a Vdsat of 0.181 V at ss_hot (benches/vco.sp, code 4): the bias gives ib_vco 121 uA there,
  and the tail node sits at the tank common mode (0.57 V) plus the PMOS pair's VSG.  Fix: tail at 1.25 uA/um and a
  20x mirror (2.0 mA at tt), PMOS pair 360 um with its bulk at ts, NMOS pair 40 um (common mode 0.52 V at ss_hot):
  VSD 0.231 V against 0.181 V at ss_hot, 0.350 / 0.143 V at tt, 0.459 / 0.118 V at ff_cold (benches/vco.sp,
  code 4, vi = vp = 0.6 V, 20-30 ns); the padding and the bank were then resized to keep the bands on 4 GHz.
- **A start off the oscillating common mode is a 60 ns transient.** Started 57 mV above its common mode
  (ff_cold), the cell read 4.0428 GHz at 5-10 ns and 4.0194 GHz at 145-150 ns: the varactor gates start about
  70 mV off their levels and return through their own 26 kOhm with 1.9-2.3 pF (tau 50-60 ns), which DR-13's fix
  keeps on purpose.  Fix: benches/vco.py measures the common mode and amplitude in a first run and starts every
  other run from them; benches/vco_settle.py keeps each corner's measured start.
- **Gate-level ladder rising with temperature (DR-7).** At tt the oscillator fell 58.4 MHz from 27 to 125 C
  (benches/vco.sp, code 4, vi = vp = 0.6 V, 12-18 ns; schematic).  With the three gate levels held at their
  27 C values it fell 74.0 MHz: the levels compensate, but the middle tap rose 37 mV while its replica's VGS fell
  56 mV.  Cause: the replicas' 3 uA each flow into a 25 uA ladder of 49 kOhm and lift its taps by 70-82 mV, and
  that current follows ib_vco, which rises about 50 % from 27 to 125 C.  Fix: the ladder at 200 uA (6 kOhm, w =
  2 um): the taps now move 5 mV and the oscillator 42.1 MHz over the same step.  Open: the taps follow vdd, so the
  supply pushing is about -470 MHz/V (benches/vco.py) and DR-7's 1.14/1.26 V cases alone move 55-58 MHz at
  ss_hot and ff_cold; the rest of the temperature drift wants levels that fall faster with temperature.
- **Oscillator start read from a tank that never started (vco_settle.py, first cut).** With a 2 fF imbalance as
  the only seed, the tank at ss_hot stayed at 0.2 mV for 60 ns after pd fell: the common mode rises over 20-40 ns
  (the bias's 100 uA discharging the tail gate's 5 pF), too slowly to ring the tank, so the seed was a DC offset.
  The envelope reader still gave 34 ns from that noise floor.  Fix: a 0.1 fC kick every ns stands in for the
  tank's thermal noise, and a final amplitude under 0.1 V fails the measurement.  Seen then: the amplitude keeps
  rising for 200-300 ns after pd (0.627 V at 140-160 ns, 0.645 V from 300 ns, ss_hot) while the gate-level
  references recharge from the replicas' 4 uA into 0.73 pF; to within 10 % of the 400 ns amplitude the start
  takes 86 ns at ss_hot, against 74.5 ns from osc_start_s's 160 ns run.  Open: references that stay up in pd, or
  a smaller reference capacitor, would shorten it.

## loop
- **Runaway with the first transistor PFD and pumps.** With fb lagging 230 ps, vp and vi fell every cycle and
  the error grew by about 35 ps a cycle (stand-in oscillator and dividers, tt). The first-cut PFD's reset pulse
  was about 470 ps in the loop (UP 657 ps, DN 472 ps), and over that long overlap both pumps delivered net DN
  charge. Fix: the PFD's reset path was resized (reset pulse about 190 ps); the loop bench now saves up and dn.
- **Pre-run frequency drifting through the trim window.** The first transistor pre-runs drifted by -6 to -8 MHz
  inside their 24 ns window (and about -30 MHz from 4 to 40 ns), so a vi trimmed there would not hold in the
  closed run. Cause: the tank started by .ic about 0.6 V against its 0.52 V oscillating common mode, and the
  oscillator's AC-coupled varactor gates and bias nodes starting from the DC operating point, which settle over
  tens of ns. Fix: each pre-run starts the oscillator (tank, vp, the vco's inner nodes) from the previous
  pre-run's state at its last tank peak; drift in the window fell to -1.3 and then -0.08 MHz.
- **Hold error 108.8 ps at ss_hot (loop bench, schematic; tt 11.3 ps, ff_cold 15.4 ps).** The error crosses zero
  at cycle 12 and settles towards about -110 ps (fb leading), with vp 21 mV below vpref: the proportional path
  is cancelling about 5 MHz that the trim did not see, and the integral path is far too slow to take it over
  within 40 cycles. Cause, found by one open-loop run of 300 ns on the whole ss_hot deck from the last trimmed
  pre-run's state (pfd_rst high, vp steady at 0.570 V, vi drifting only -1 mV): the oscillator itself keeps
  settling, 4.0004 GHz at 20-40 ns to 4.0044 GHz at 260-280 ns, a slow rise with a time constant of the order of
  100-200 ns; every ss_hot pre-run shows the same +0.6 MHz in 12 ns because the nodes outside the vco's snapshot
  start each run afresh. Fix: open. Next: find the slow node (the bias cell's 50 kOhm / 1 pF mirror filter and the
  varactor gates' bias ladder are the candidates) and either speed it or start the closed run from the whole
  deck's settled state.
- **Trim stopped at tt: 'frequency does not rise with vi' (CI run).** With the second cp_int the first pre-run
  (started from a guessed oscillator state, drifting -5.5 MHz within its window) and the next gave a secant
  slope of 1.1 GHz/V, the step fell short, and two settled points 6 mV apart gave a reversed slope. Fix: the
  trim takes Newton steps with the secant slope only where it lies in 150-900 MHz/V (else 400 MHz/V, the
  oscillator bench's typical K_i), and the first pre-run gives a step but no slope.
- **Trim chasing 1-2 MHz of scatter at tt (CI run).** With each pre-run starting from the previous one's end
  state, the frequency at nearly the same vi moved by 1-2 MHz from run to run (3.9980 GHz at 0.5999 V, 3.9988 GHz
  at 0.6021 V after 4.0020 GHz at 0.6043 V), more than the ±0.5 MHz tolerance. Fix: the state is carried only
  through the first two pre-runs; every later pre-run and the closed run start from that one state.
- **ngspice could not start one ss_hot pre-run (CI run):** 'Timestep too small' at 50 fs on an inner node of a
  coupling cap_cmim, with the oscillator's carried state and vi 0.7659 V. Running it again 0.5 mV higher in vi
  failed the same way: the carried state, not vi, was at fault. Fix: a pre-run that ngspice cannot start from
  the carried state runs again, once, from the state that the previous pre-run started from, and says so in
  the log (ss_hot then trimmed in 3 pre-runs).

- **The tank started with 0.24 A in its coil (DR-12).** The first landing started tp and tn 0.7 V apart at a
  peak by `.ic`; without uic that is a DC condition and the coil a DC short, so the operating point drove
  (tp - tn)/R_s, about 0.24 A, against a 24 mA steady peak. The carried oscillator snapshots, and the rerun
  from an earlier state after ngspice failed to start at ss_hot, were workarounds for that start. Fix: the
  tank starts at a zero crossing of tp - tn, tp - tn = I_L * R_s (64 mV), and every run prints the coil's
  current at t = 0 against its steady peak (0.92-1.19 in every run since; a ratio outside 0.5-2 stops the
  bench). No state is carried and no run is retried: every pre-run and the closed run of a corner start from
  one state and differ in vi alone, and no run has failed to start since (tt, ss_hot, ff_cold; schematic).
- **Open-loop drift of 14.5 MHz over 1 us at ss_hot from a start off the tank's common mode (first landing's
  vco).** `make loop-drift CORNER=ss_hot` (band 5, vi 0.6 V, tank started at 0.52 V against its 0.554 V
  oscillating common mode; schematic): 4.0098 GHz at 0-50 ns, 4.0243 GHz at 950-1000 ns, tau about 0.22 us.
  vb1-vb3 fell 15 mV with a correlation of -1.000 against the frequency, the ladder taps 9-10 mV and the
  varactor gates with them; (K_i + K_p) x 15 mV is about 9 MHz of it. Cause: the AC-coupled gates start as far
  off their levels as the start's common mode is off the oscillating one, and recover through the levels'
  22-41 kOhm (DR-13). The same at ff_cold (start 24 mV high: -12 MHz over 1 us) gave a hold error of 89.0 ps.
  Fix: each corner's start common mode is the tank's own (a first pre-run ending more than 2 mV off moves the
  start of every later run); ss_hot hold 34.6 ps, ff_cold 1.8 ps.
- **Hold error 92.3 ps at ss_hot with the new vco (tt 36.4 ps).** The new cell has no slow mode left (the ss_hot
  drift run: within 0.3 MHz over 100-1000 ns) but a start transient over in about 50 ns (+5.8 MHz from 0-10 ns
  to 50-60 ns: tank amplitude, tail node, the gates' own offsets through their 26 kOhm). The 16-40 ns trim
  window read it still rising (+1.6 MHz between its halves), and the loop, closed at 16 ns, took the rest as
  error: -96 ps at cycle 27 with vp 17 mV below its rest. Fix: the loop closes at 56 ns and the trim reads
  56-72 ns (docs/attempts/lock_hold.md, attempt 4).
- **Hold error 51.0 ps at ss_hot with the trim centred (loop bench, schematic; 45.1 ps with the ±0.5 MHz trim's
  own landing at -0.49 MHz; tt 19.8, ff_cold 6.1 ps).** The error crosses zero at cycle 12 and undershoots to
  -55 ps, with vp back at its open-loop rest while the error is -46 ps at cycle 40: the proportional path nets
  about +1.4 uA at zero error (an estimate from vp and the pumps' nominal I_p and R_p), which the slow integral
  path takes over only on a microsecond scale. Open: cp_prop's and the PFD's static offset at ss_hot are not
  measured by any bench yet (docs/attempts/lock_hold.md, attempt 5).

## logic
- **The search counted during its band switch (logic bench, case search_counts_nonzero).** Band 6's window
  counted 266 against the table's 267.9, and band 5's 263 against 262.2 (tt set): the window engine saw the
  search's request, still held on the cycle of its own done pulse, and opened the next window at once, on the
  edge that switched the band, so the 1 µs settling wait ran inside the window instead of before it. Fix: a
  window never opens on the cycle of the previous done pulse (rtl/ctrl_window.sv); the counts are now 256, 267,
  263, 257 against 256.8, 267.9, 262.2, 256.8.
- **ref_lost raised at the start of the search with the reference running (logic bench, cold_start_fast).**
  After the fb-domain reset the detector's synchroniser fills on fb's first falling edges, and those edges read
  as fb cycles with no reference toggle: four of them raised ref_lost 6 cycles into SEARCH, and the search
  restarted from REFWAIT (the tt and slow sets escaped by the phase of fb's first edges). Fix: misses count only
  once the detector has seen its first toggle after reset (rtl/ctrl_ref_detect.sv); every case now checks that
  ref_lost never rises while the reference runs (RC-2).
- **Cold start over the budget: 17.56 µs at tt against 16 µs (logic bench, first search).** The search took
  four windows of 256 cycles after 1 µs settling waits, 12.6 µs, the fourth counting the neighbour of the
  successive approximation's result; but the three SAR windows have already counted both bands of the final
  pair for every result except band 0, so the fourth window only repeated a count. Fix: the comparison uses the
  SAR's counts, a fourth window is taken only for band 0, and every count taken must rise with the code (a
  stronger DR-8 check than the pair alone): 14.86 / 14.02 / 15.01 µs at the tt, slow and fast sets.

## div4
- **o rose at the release when rstb rose while clk was high (finding DR-15).** The first landing reset both
  masters to 1 (b = NOR(a, rst)) and only the slaves' outputs to 0 (q = NOR(s, rst)); held in reset with clk
  high, each transparent slave held s = b = 0 against q = 0, so the release let q1 and q2 rise at once. The
  release bench (benches/div4_release.py on that cell, schematic) read first edge 0 at the four releases while
  clk was high (111-863 ps after a rising edge) and 1 at releases 0-24 ps before the falling edge, at tt and
  ss_hot; benches/div4.sp with trel = 5n gave nedge 0 at tt. Fix: every latch is reset to 0 (masters by
  b = NAND(a, rstb), slaves by q = NOR(s, rst)), so the release changes only flop 1's open master: first edge 2
  at all eight grid phases, no runt, at tt, ss_hot and ff_cold.
- **A release latch on clk's falling edge missed releases 76 ps before a rising edge (tt).** The first fix put
  a latch (open while clk is low) with a NAND and an inverter between rstb and the counter's reset; those three
  gates before flop 1's master made the release 76 ps before a rising edge miss it (first edge 3; release bench
  on that cell, schematic). Fix: the latch was dropped; flop 1's master, open while clk is low and reset by rstb
  through one NAND, is the retiming latch itself: the edge taking the release now changes between 7.3 and
  7.7 ps after the edge at the pins at tt, and between 0 and 16 ps after it at ss_hot and ff_cold.

## noise bench
- **A kick with a pulse width of 0 set by `alter` stayed on (benches/noise_vco.sp, tt).** The first 5 fC kick
  left 1.25 mA flowing into tp: the tank's amplitude rose 10 % and its period 0.9 % for good, and that kick read
  0.04 rad. Fix: 0.1 ps at the top of each pulse; the kicks read -3.8 to +2.0 mrad with a fit residual of 2 % of
  the sensitivity's rms (tt, schematic).
- **.noise wrote no device's part, then lost every MOSFET's flicker.** Without the points-per-summary count the
  spectrum holds the totals alone; with it, the PSP model lists two flicker generators under one name, and
  reading one copy (zero here) left the oscillator at -115.4 dBc/Hz at 1 MHz instead of -100.7 (tt, code 4).
  Fix: the trailing 1 on every noise line, every copy counted, and the devices' parts checked to add up to the
  total within 2 %.
- **A stage held at its crossing by DC read a gain-inflated noise.** With ref at the first buffer stage's crossing
  the second sat at 0.9 V, and the clock buffer's taper railed (ckout 1.19 V); the integrated noise of cku read
  41.7 mV rms, about 1 ps an edge. Fix: each stage's own noise current integrated on its node over its edge's
  transition, at the DC point where that stage crosses (node_jitter): 87 fs a PFD path and 52 fs for the clock
  buffer's stage A at tt (estimates).
- **ff_cold: the PFD's DC point on the fb side did not converge** (the flops, D tied high and no clock edge, are
  bistable at DC). Fix: the DC points are taken with rst = 1, both flops cleared.
- **The pumps pulsing at zero offset stopped with 'Timestep too small' on the held vi source** (2 ps maximum
  step). Fix: a 5 ps print step and no maximum step, as the pump bench.
- **Over the architecture's jitter budget (noise bench with the plan's loop, schematic sources, estimates; tt,
  ss_hot, ff_cold):** cp_int 0.52, 0.58, 0.47 ps (budget 0.4), cp_prop 0.45, 0.44, 0.44 ps (budget 0.2), the
  bias cell's three outputs 0.40, 0.31, 0.44 ps together (budget 0.2); the sum of every source 0.83, 0.82,
  0.82 ps (budget 0.8, limit 1.5, stretch 1.1). Causes: a pump's noise referred through K_det = I/2pi reaches
  the output through the whole loop H, while cp_int's passes only the integral path N L_i/(1 + L) (0.16 ps that
  way at tt) and cp_prop's only the proportional one (0.36 ps); the oscillator's tail takes ib_vco's flicker at
  24 times through an unfiltered output mirror, and a common-mode charge into the tank shifts its phase (the
  sensitivity's DC term is -2.0e11 rad/C against an rms of 4.6e11 at tt). Open.
- **The varactors' gate levels modulate the frequency more than any other source (noise bench, vco_gates; the
  vco cell of 4c2f8ae, code 4, vi = vp = 0.6 V, the plan's K_p and K_i; estimates).** Through the plan's loop:
  1.08, 1.15, 1.00 ps at tt, ss_hot, ff_cold (free-running about -96 dBc/Hz at 1 MHz at tt), and the sum of
  every source 1.37, 1.44, 1.29 ps against the limit of 1.5 ps; on the first cell (fd994c2) 0.70 ps at tt.
  Cause: the flicker of the replicas' current sources (xmr1-3) and of the followers (xmd, xsd), and the bias
  core's noise through the tail gate, move each level, and the varactors follow a gate as they would follow
  their control the other way. Open (a filter between each replica and its follower, and larger replica
  sources, would cut it; the three sub-pairs of a path are taken to share its gain equally).
- **ff_cold: the kicks' phase steps scattered by 40 % about the fit (new vco cell).** Started at 0.62/0.52 V the
  tank's amplitude still fell from 0.75 to 0.58 V over the 45 ns run, so the later kicks met a smaller swing.
  Fix: the tank starts at its oscillating state by corner (benches/vco_settle.py's table, as the oscillator
  bench): 13 % at ff_cold, 3 % at tt.

## model

- **Loop bandwidth in lock above the 5 MHz limit (model bench, gains from the schematic benches of the corner):
  6.25 MHz at tt, 5.33 at ss_hot, 6.92 at ff_cold; peaking 0.39, 0.33, 0.40 dB.** Cause: through the real
  PFD the pumps' charge per cycle rises about 1.7 times faster than the phase offset within about 40 ps of zero
  (benches/model_pump.sp, tt: 471 uA of proportional charge per second of offset between -20 and +20 ps, 338 uA
  over -100 to +230 ps, against the pump bench's DC I_p of 279 uA; the integral pump 33 uA against 20 uA): the
  PFD's net-width gain error (its open entry above) as the loop sees it, in charge. The model takes the slope at
  zero offset, the loop's small-signal gain in lock, so f_c is 3.85 MHz at tt against the plan's 2.24 MHz; with
  the slope over the transistor run's range the bandwidth would read 4.16 MHz. The transistor loop shows the
  larger gain: its 230 ps step falls faster below about 80 ps than a model with the DC currents (tt loop run of
  the first vco cell). Open: the PFD and pumps (net charge linear in the offset near zero), or I_p R_p lowered
  about 1.3 times.
- **The oscillator gains read 3-4 times off on the start transient.** A vp step 14 ns after the tank's start
  gave 86 MHz/V 44 ns later against 199 MHz/V just after it: the oscillator drifted 14 MHz by itself over the
  same span, and a run without a step started from other control levels drifted otherwise. Fix: the vp-step,
  vi-step and no-step runs share one start (both controls half a step below the lock point), so they are one
  run up to the step and the drift cancels exactly (benches/model_kstep.sp).
- **scipy's expm took about 10 ms for a 6 x 6 matrix on the loaded machine** (12 us on one BLAS thread), so the
  stepper's tests ran 11 minutes instead of 4 s. Fix: the stepper's own scaling-and-squaring exponential on
  plain numpy products (within 0.002 ps of scipy's over a 40-cycle step response).
- **The bandwidth above 5 MHz, after the filter's change (lf 9d6d33f: R_p 4.5 kOhm drawn, C_p 1.0 pF).** Model
  bench under `signoff sim signoff/pll.toml model` (gains from the corner's schematic benches): bandwidth 3.91,
  3.32, 4.30 MHz and peaking 0.72, 0.63, 0.74 dB at tt, ss_hot, ff_cold, all within 2-5 MHz and 2 dB; jitter
  0.96, 1.10, 0.77 ps (model, estimate); lock_us 14.5, 13.9, 14.5 us.
- **A 10 ps step ceiling moved the oscillator start at ss_hot by 11 %** (benches/vco_start.sp, to save CPU in
  the model bench): 82.6 ns against 74.4 ns with 5 ps (tt 60.9, ff_cold 44.7 ns, as with 5 ps; schematic). The
  start is read where the slowly rising envelope enters its 10 % band, so a small change in the envelope moves it
  far. Fix: 7 ps (74.6 ns at ss_hot). The model bench by hand at three corners after this, the monitor deck's
  10 ps ceiling and the gain steps at 6 ns (schematic gains, model figures): osc_start 60.3, 74.6, 44.4 ns,
  K_p 215.3, 198.0, 215.5 and K_i 501.8, 429, 471 MHz/V, bandwidth 3.92, 3.31, 4.32 MHz, jitter 0.96, 1.10,
  0.78 ps (estimate), monitor window 100, 140, 80 ps; 675, 632, 706 CPU-s at tt, ss_hot, ff_cold.
- **A 7 ps step ceiling moved the band switch's settling time** (benches/vco_settle.sp, code 3 -> 4, to save CPU
  in the model bench): 105 ns at ss_hot against 95 ns with 3.5 ps and with the 5 ps kept, 80 ns at tt against 75
  ns with both (schematic, benches/vco_settle.py band_switch_settle_s by hand, KLU). Cause: the trapezoidal rule
  lowers the tank's frequency by about (2 pi f h)^2/12, 7.3 MHz more at 7 ps than at 3.5 ps (final 3.9792
  against 3.9865 GHz at ss_hot), and the slow tail after the switch is read against 2 MHz in 5 ns windows, so a
  small change of its shape moves the last window outside. Fix: 5 ps kept; shortening the 160 ns run was no
  better (150 ns gave 100 ns at ss_hot).

## monitor bench
- A 20 ps step ceiling (to save CPU; the sources' PWL corners are breakpoints) gave the 2 ps run's flags at tt
  and ss_hot but left the -68 ps cycle clear at ff_cold (flag_min 72 against 68 ps; monitor bench, schematic):
  ff_cold's threshold lies nearest a ramp step. Fix: a 10 ps ceiling, whose flags equal the 2 ps run's in every
  cycle of the ff_cold negative ramp.

## CI

- **CI's CPU time read as 0.0 core-minutes** (clean-clone run of 66339a0). Cause: .ci/run piped bash's `times`
  into its parser, so `times` ran in a subshell, whose children had used nothing. Fix: `times` writes to a file
  in the script's own shell and is parsed from there (checked on a script whose grandchild runs a 5 s Python
  loop: 0.1 core-minutes printed).

## pfd layout

- **Reset pulse 286 ps at tt on the first extracted pfd** (schematic 163 ps; `signoff sim signoff/drawn.toml
  pfd_skew --corner tt`). Cause: the first floor plan put the flops in the middle of each half, so rsti ran over the
  whole block (18.4 fF of wire, against about 5 fF of reset gates) and qu/qd over half of it (8.5 fF). Fix: the
  flop and its qu inverter next to the reset logic, the outputs outside: rsti 9.4 fF, qu 3.6 fF, reset pulse
  216 / 305 / 148 ps at tt / ss_hot / ff_cold (extracted), still above the schematic's 169 / 234 / 120.
- **Path skew -5.9 ps at tt on the extracted pfd, against -1.5 ps on the schematic** (limit +-5 ps; ss_hot -8.4,
  ff_cold -4.6 ps). Not the wires: the two halves are one cell placed mirrored, their nets' capacitances agree to
  0.1 fF, and the extracted netlist with every capacitor removed gives -5.4 ps. Cause: Magic writes its devices
  with pre_layout=0, which drops the model's own fringe and overlap estimate (cfrw, lov); the schematic with
  pre_layout=0 on every device gives -5.4 ps, and with pre_layout=0 on all but the four balancing loads -1.4 ps.
  The loads (nmos 5u and 5.5u on up/upb, pmos 4u m=2 on dn/dnb) were tuned on pre_layout=1 and lose different
  amounts of capacitance. Fix, not yet made (the schematic is not the layout's to change, and LVS must match
  it): pmos loads of 6u m=2 on dn and dnb (4 fingers of 3 um in the layout, which the PMOS row takes) give
  -0.5 / -1.0 / -0.5 ps at tt / ss_hot / ff_cold on the extracted netlist (5.5u m=2: -1.8 / -2.9 / -1.6 ps).

## cp_prop layout

- **pSD.b between the source islands** (first draw, 24 places): islands 0.6 um apart, each finger's pSD 0.18 um
  beyond its Activ, left 0.24 um between the implants against pSD.b's 0.31 um. Fix: islands 0.7 um apart
  (layout/cp_prop.py ISL_GAP, citing pSD_b).
- **Cnt.b at guard ring corners** (4 places): devices.guard_ring centres each strip's contact row on its own
  length, so a side's first contact came 0.14 um from the bottom strip's. Fix: the block raises each ring's top by
  grid steps until both corners keep Cnt_b (layout/cp_prop.py _ring_top); devices.py is unchanged.
- **cp_prop_mismatch 5.33 % at ss_hot** (limit +-5 %; worst at out = 0.4 V), extracted and schematic alike (tt
  1.68 %, ff_cold -1.30 %; `signoff sim signoff/drawn.toml prop_mismatch --corner ss_hot`, and with
  --schematic). Not the layout: its extracted netlist holds capacitance only and gives the schematic's figure to
  0.001 %. Cause: the DN switch xmnsw (4u/0.13u) drops 0.155 V at 280 uA at ss_hot (0.11 V at tt; its comment
  plans 0.05 V), so at out = 0.4 V sd sits at 0.245 V and the DN cascode xmndc has 0.10 V across it and leaves
  saturation: cnd falls to 0.142 V against the reference's cn0 at 0.166 V (the bench's operating point at ss_hot,
  schematic). Fix, not yet made (LVS matches the schematic as written): xmnsw and xmndd at w=2u m=3 give 1.10 /
  2.97 / -1.70 % at tt / ss_hot / ff_cold on the schematic (m=4: -1.27 / -3.11 / -1.93 %); the PFD's
  balancing loads, the switch load in benches/drawn_loads.sp and the layout's DN steering island follow it.

## cp_int layout

- **The pins' pulses lost in the first extracted cp_int** (layout/cp_int.py of eea1de5, int_charge bench at tt,
  extracted): up's pulse at the pin was 48 ps wide against 116 ps on the schematic, and dn's never crossed half
  swing, so almost no charge moved and the net charge read near zero. Cause: the ports were labelled at the top
  of Metal3 channel columns 80-100 um long, with up beside upb and dn beside dnb: 23-27 fF of wiring on each pin
  (Magic), 11-12 fF of it between complementary pins. Fix: the ports labelled where their columns end, the
  drivers' nets on short Metal3 columns beside the two small rows and their tracks grouped by phase (5.8-10.3 fF).
- **-1.0 fC a cycle from the switch-gate wiring** (d443f65, int_charge at tt, extracted: -1.02, -1.06, -0.82 fC
  at out 0.35, 0.6, 0.85 V; schematic +0.10, -0.08, -0.29). Runs of the extracted deck with its wiring
  capacitors removed by net found the cause: devices alone -0.06 to -0.23 fC; su and sd's wiring -0.03 to -0.10;
  the four switch-gate nets' wiring (gpo 12.7, gpd 7.8, gno 7.4, gnx 14.2 fF) -0.86 to -1.01, the UP pair's
  (gpo, gpd) -1.09 to -1.17 alone. The gate tracks ran from the drivers to columns right of the rows and back,
  across both small rows. Fix: the two small rows face each other (NMOS drains above its Activ, PMOS drains
  below), each steering pair beside its own drivers, the four nets on spaced tracks and on Metal3 columns at
  their devices (4.9, 6.6, 4.8, 6.9 fF): -0.26, -0.31, -0.22 fC (db2e3f2; still 0.01 fC past the -0.3 fC limit
  at 0.6 V).
- **The extracted cp_int misses the net-charge row at tt and ss_hot** (2bf94dc; int_charge bench of the working
  tree, `signoff sim signoff/drawn.toml int_charge --corner C`, extracted against `--schematic`; fC at out 0.35,
  0.6, 0.85 V): tt -0.256, -0.311, -0.219 against +0.101, -0.078, -0.287; ss_hot -0.694, -0.583, -0.338 against
  -0.277, -0.253, -0.319 (the schematic misses too); ff_cold -0.059, -0.127, -0.072 against +0.157, +0.008,
  -0.186. Cause: the layout moves the net charge by -0.05 to -0.42 fC, all of one sign: at tt the extracted
  devices alone (Magic's source and drain areas) give -0.16 fC at 0.35 V and the remaining wiring -0.2 fC; the
  schematic leaves no room for it at 0.85 V (tt) and none at ss_hot. Open: a margin in the circuit (the drivers'
  skew or the out dummies), which the layout cannot give.

## cp_prop steering switches

- **Both cascodes short of headroom at ss_hot, each at its own end of out's range; the switches' comments wrong**
  (prop_mismatch, `signoff sim signoff/drawn.toml prop_mismatch --corner C`, schematic and extracted alike).
  The comments planned "triode, about 0.05 V at 280 uA" for both pairs. An out switch is in triode only near its
  own end: the PMOS one (gate at 0 V) is saturated at out = 0.4 V, su at the VSG of 280 uA (0.73-0.78 V), and
  drops 0.11 V at out = 0.8 V at ss_hot (12u), leaving the UP cascode xmpuc 0.07 V (pu 0.986, su 0.913 V); the
  NMOS one (4u) drops 0.155 V at out = 0.4 V, leaving the DN cascode 0.10 V, and saturates at 0.8 V (sd
  0.32-0.47 V). The UP end read only -1.29 % because the DN side was short too: a wider DN pair raises sd and
  I_dn everywhere, and its 0.8 V end then falls to -3.0 % (7.5u with the 12u PMOS pair; the 8u trial -3.11 %).
  Fix (b06d79b): three fingers a switch, NMOS 3 x 2.5u and PMOS 3 x 5u, drops 0.091 V (DN, 0.4 V) and 0.093 V
  (UP, 0.8 V) at ss_hot, cascodes 0.16 and 0.09 V: -1.128 / +2.360 / -1.865 % at tt / ss_hot / ff_cold,
  extracted, and the schematic to 0.001 %. Trials on the schematic at ss_hot, DN/UP width, % at 0.4 and 0.8 V:
  6u/12u +2.97 -2.50; 6u/15u +3.12 -1.44; 7.5u/13.5u +2.30 -2.41; 8u/16u +2.32 -1.76; 8u/20u +2.42 -1.20;
  12u/18u +1.69 -1.99. Left: the DN main's drain at 0.154 V against the reference's 0.166 V at 0.4 V, which
  a wider switch barely moves. Gates: +4.4 fF on up and upb, +6.2 fF on dn and dnb; the PFD's balancing loads
  and benches/drawn_loads.sp follow the new widths.

## pfd reset delay and path skew (second layout)

- **Reset pulse 306 ps at ss_hot on the extracted pfd** (plan budget 100-250 ps; 216 / 306 / 148 ps at tt /
  ss_hot / ff_cold, benches/pfd_skew.sp with `signoff sim`, extracted). Cause: the pulse was five gates alone
  (qu inverter, NAND ra, NAND rsti, the flop's reset pull-down, ybu's pull-up), whose delay changes 2.07x from
  ff_cold to ss_hot against the budget's 2.5x: no size of those gates puts both ends inside with margin (qu
  inverter 3x, NAND pmos 3u, pull-down 1.5u: 94 / 204 ps; fewer changes: 117 / 250 ps). Fix (6494226): the
  gates made fast (qu inverter 3x, rs0 NAND pmos 3u, xu pull-down 2u, ybu pull-up 3u) and an rppd in series
  into rsti (two 0.5u x 2u), whose RC changes about 1.2x over the corners: 164 / 212 / 121 ps, extracted
  (1.76x). Trials on the extracted netlist with the resistor added by hand: rppd 0.5u x 3.5u 232 / 126 ps, x 6u
  (with 3u drivers) 214 / 129 ps; drawn as two 2.5u halves 181 / 235 / 135 ps.
- **Outputs short of the rail within the shorter pulse.** With 3u/1.5u drivers and the 214 ps pulse, up reached
  only 78 % of vdd at ss_hot and 86 % at ff_cold (extracted; 92-94 % before). Fix: drivers 4u/2u (PMOS row 4 um):
  up and dn peak at 86-87 % of vdd at ff_cold, 81-82 % at ss_hot with the final balancing loads; in a hand deck of
  the extracted pfd into the schematic cp_prop (out held at 0.6 V, ref and fb together) the DN switch still peaks
  above its 280 uA (381 / 347 / 295 uA at ff_cold / tt / ss_hot) but carries 5-8 fC less than with the old pfd,
  while UP carries the same: the pulse's net charge rises from +6 / +11 / +17 fC to +10 / +15 / +25 fC (open).
- **Path skew -5.9 ps at tt, extracted** (row pfd_path_skew, +-5 ps; -8.4 at ss_hot): the loads tuned on
  pre_layout = 1 (previous entry), and cp_prop's switches since grown to 15u PMOS and 7.5u NMOS. Fix: the other
  side's gates as dummies re-sized on the extracted cell for the new pumps: 7.52u NMOS on up, 5.5u on upb, 14u
  PMOS on dn and dnb: -0.39 / -0.84 / -0.50 ps at tt / ss_hot / ff_cold (benches/pfd_skew.sp as it stands; with
  cp_int's gno pull-down at 1.2u/0.13u in the loads: -0.39 / -0.83 / -0.50 ps).
- **The schematic no longer stands for the drawn pfd** (same bench, `--schematic`): reset 109 / 134 / 83 ps and
  skew +5.9 / +8.2 / +4.2 ps. The RC's capacitance is half rsti's wire (9.8 fF, Magic), which the schematic lacks,
  and the balancing loads are sized for the extracted devices' pre_layout = 0. The loop's benches in
  signoff/pll.toml still simulate the pfd's schematic. Open.

## cp_int net charge on the extracted cell

- **The DN out switch steered some 60 ps longer than the UP out switch at ss_hot** (int_charge on the extracted
  cell, `signoff sim signoff/drawn.toml int_charge --corner C`, bench as in the working tree; fC at out 0.35,
  0.6, 0.85 V): ss_hot -0.694, -0.583, -0.338; tt -0.256, -0.311, -0.219; ff_cold -0.069, -0.138, -0.058.
  Runs of that extracted deck with a 0 V source on each device that touches out (ss_hot, 0.35 V) split the
  -0.66 fC: UP out switch +2.51 fC and DN out switch -3.19 fC against 2.90 and 3.12 fC from the pins' widths
  (up 144.8 ps, dn 155.9 ps), the two out dummies +0.03 fC. At ss_hot the 150 ps pulses peak at only 0.83 V (up)
  and 0.90 V (dn) at the pins. The PMOS out switch conducts only while gpo is below su - VT (su 0.74 V), so it
  left conduction within some 20 ps of gpo's rise; gno, pulled down by a quarter-strength 0.6u/0.26u NMOS, fell
  in 134 ps (90-10 %), and the DN out switch went on sharing the DN current with its dump switch after the pulse
  (-1.42 fC in the 0.9 ns after it). Not the cause: the steering nodes' wiring (su 55 fF, sd 25 fF with
  couplings), whose removal moved 0.002 fC. Part of it: the pins' wiring narrows up's pulse against dn's
  (wdiff -10.9 ps extracted, -2.6 ps on the schematic, about -0.2 fC at ss_hot). Fix: gno's pull-down
  1.2u/0.13u (same gate area; 70 ps fall): tt -0.029, -0.087, +0.031; ss_hot -0.232, -0.139, +0.161; ff_cold
  +0.052, +0.016, +0.087 (e716d24; schematic at ss_hot +0.181, +0.133, +0.093).
- **Splitting the DN drivers' NMOS put gpd's Metal3 column beside gpo's** (layout of that change, before e716d24;
  the fast nets' columns were ordered by their tracks' mean x): gpd-gpo 1.31 fF against 0.50 fF, and ss_hot read
  -0.486, -0.358, +0.014 fC. Setting that one capacitor back to 0.50 fF in the extracted netlist gave -0.246 at
  0.35 V. Cause: gpd rises through a quarter-strength pull-up and reaches only 0.31-0.34 V in a 150 ps pulse at
  ss_hot, so the UP dump switch stays near threshold all through the pulse, and gpo's fast fall coupled into gpd
  sets how much of the UP current it keeps. Fix: the columns in a fixed order, gpo, gno, gpd, gnx (gpd-gpo
  0.56 fF). Open: the spread over out levels at ss_hot (0.39 fC) comes from the same dump gates (gpd, and gnx,
  which falls only to 0.80-0.83 V) not finishing their swing within the pulse; a 2u/0.13u gpd pull-up (extracted
  netlist edited) moved 0.85 V by +0.6 fC and 0.35 V by +0.35 fC, the wrong way for the spread.
- **Singular first DC iteration at the node between the two rppd halves** (ngspice "singular matrix: check node
  xpfd.net_24_37_1_45", a hand deck of the extracted pfd into cp_prop at ff_cold). Fix (5c635ac): one 0.5u x
  4.005u instance, head to head across 11 columns: 161 / 211 / 118 ps and skew -0.21 / -0.56 / -0.37 ps at tt /
  ss_hot / ff_cold, extracted (benches/pfd_skew.sp); schematic 105 / 131 / 79 ps and +6.0 / +8.3 / +4.2 ps.

## pfd output stage: runt pulses in the loop

- **The PFD's outputs were runt pulses at ss_hot** (pump bench, `signoff sim signoff/pll.toml pump`, extracted
  pfd, cp_prop, cp_int, at 13c48b5): up peaked at 0.83 V and dn at 0.74 V of 1.14 V, upb and dnb fell only to
  0.04 and 0.08 V; the proportional pump's NMOS DN switch barely conducted in the overlap, so the pump netted
  +32.5 fC a cycle at zero offset (spp_ps -60.3; slope 0.53 fC/ps for a 242 uA pump) and the loop held that
  offset (loop bench at 13c48b5: lock_hold 50.8 ps at ss_hot, limit 50). Cause: a unit stage (transmission gate or unit inverter) straight into a 4x driver into the ~55 fF
  of each output, fan-out 4 and 5, edges as long as the 120-220 ps reset pulse. Fix: three stages a branch, the
  first stage, a 4u/2u pre-driver and a 12u/6u final driver (three 4u/2u fingers), each output taken from the
  other branch. Pump bench, extracted, tt / ss_hot / ff_cold: up peaks 1.233 / 1.169 / 1.293 V, dn 1.227 / 1.165
  / 1.287 V (vdd 1.2 / 1.14 / 1.26), upb and dnb -0.01 V; spp_ps -2.4 / -5.6 / +2.6, qprop0_fc -2.6 / -4.2 /
  -4.6. The proportional charge's slope against offset is now 1.2-1.3 times I_p (0.31 fC/ps at ss_hot for
  242 uA). pfd_skew (extracted): skew +0.05 / -0.00 / -0.01 ps, reset 168 / 231 / 125 ps.
- **Behind the new drivers upb rose 36 ps before up fell at the reset edge** (pfd_skew bench with the internal
  nodes saved, ss_hot, extracted): the transmission gate passes ybu's fast reset edge (3u pull-up) in 51 ps, the
  complement inverter's 0.5u pull-down took 87 ps; pump bench at ss_hot: spe_ps -60.8, spp_ps +31.3. The old
  drivers hid it in their slow edges. Fix: the inverter's NMOS 0.75u (upb within -2 to +7 ps of up at both edges
  at the three corners): spe_ps -11.3 / -20.2 / -10.7 ps at tt / ss_hot / ff_cold. At 0.6u (upb 14 ps early)
  ss_hot read spe -43.4, spp +12.7; each 0.1 um moves spe by about +15 ps and spp by about -12 ps at ss_hot.
- Open: spe at ss_hot is -20.2 ps against -3.52 ps behind the runt pulses (pump bench at 13c48b5): cp_int's make-before-break drivers were
  sized on the PFD's slow 0.8-0.9 V edges. int_charge with drv_pfd as the new stage (drawn.toml, extracted
  cp_int) reads +0.66 fC at tt and +0.57 fC at ff_cold (row limit +-0.3); at ss_hot its first trial width (160 ps
  of PWL) no longer reaches the pins (up peaks at 0.39 V) and the calibration fails, so the bench's trial widths
  want raising.
- Fixed (cp_int and the int_charge bench, after the open point above): int_charge's trial widths raised to 200
  and 260 ps of PWL (the pins read 147-154 ps at the three corners), which showed cp_int's net charge with the new
  edges at +0.67 / +0.67 / +0.57 fC at tt / ss_hot / ff_cold (extracted, gno's pull-down 1.2u/0.13u). Cause:
  the make-before-break skews were set against the slow edges. Fix: gno's pull-down 0.5u/0.3u (the DN out
  switch's turn-off slowed to match the UP out switch's tail in gpo's slow rise): +0.17 / -0.15 / +0.23 fC
  (0.6u/0.26u gave +0.31 / +0.22 / +0.30, 0.4u/0.39u -0.13 / -0.63 / +0.10). DRC 0, LVS match
  (`signoff run signoff/drawn.toml --only drc,lvs`).

## Model and noise benches on the extracted cells

- **The noise bench could not find the PFD's input buffers** (`signoff sim signoff/pll.toml model`, the first
  run with pfd extracted): it named them by their schematic instances (xpfd.xmbr1p ...), which Magic's netlist
  numbers X0, X1, ... Fix: benches/noise.py finds each stage's devices by their connections (gate on the
  stage's input, drain or source on its node), which the extracted netlist keeps with the schematic's net names.
- **KLU's first DC iteration was singular** in benches/noise_pump.sp at tt (off = +25 ps) with the extracted
  cp_prop, at an rppd's inner node; gmin and source stepping failed. Fix: that deck on the kit's default solver
  (37 CPU-s by hand at tt); the other KLU decks converged at all three corners in the model and loop benches.
- **Finger by finger the extracted pumps cost three times the schematic's CPU** (pump bench at tt: 187 CPU-s
  against about 55; its 30 mismatch samples would have taken most of CI's 200 core-minutes): Magic writes each
  finger as a device (cp_prop 22 schematic devices, 188 MOS in the extraction). Fix: make pex merges parallel
  fingers into one device with m (layout/pex_merge.py; junction areas kept in total), the netlist signoff/pll.toml
  names as each drawn cell's extracted one: 75 CPU-s, spe 8.2177 ps against 8.2206 ps finger by finger.
- **A comment edit dropped gno's pull-up PMOS from the cp_int schematic** (13d1b45): LVS of cp_int then failed
  (13 PMOS in the layout, 12 in the schematic) in `signoff extract`; the benches had run on the extracted
  layout, which had it. Fix: the device back (37143c1).

## flow (pll_ctrl in the stock OpenROAD flow)
- **A pin beside the core ring's via stack held detailed routing for 15 passes.** With the pins on every edge,
  one Metal3 spacing violation between fb's pin and VDD at the left edge stayed from pass 4 to pass 19 (each
  stubborn pass about 60 CPU-s), and the flow took 11.7 CPU-minutes against CI's 8. Cause: IHP's stock grid
  brings each Metal1 rail to the core ring with a via stack at the left and right die edges, where the pin placer
  puts Metal3 pins. Fix: pins on the top and bottom edges only (PLACE_PINS_ARGS), and 35 % utilisation with a
  0.50 placement density; routing is clean after 5 passes and the flow takes 5.1 CPU-minutes.

## logic: ref_lost sampled as data (RC-5)

- **The sequencer sampled an asynchronously set ref_lost.** ref_lost_r, two refclk flops set asynchronously by
  the fb-clocked detector's ref_lost, fed the sequencer's next state and STATUS (rtl/ of 4eaa594). The cases
  stopped the reference, where refclk does not toggle and the set is harmless. Cause: a reference that runs
  slow or glitches while refclk still toggles, or a false trip, changes ref_lost_r with no timing relation to
  refclk; in the logic bench's case ref_slow_phases, run on that RTL, the sequencer's input changed 68 ps before
  a refclk edge, so the state flops could go metastable or take an illegal state. Fix (7e0e328): the sequencer
  and STATUS take ref_lost through two plain refclk flops; the asynchronous pair only gates the pins (pfd_rst
  high, lock low). REFWAIT now comes on the third refclk edge after a stopped reference returns, not the first.
  RC-1 now rests on the window's 8-cycle drain, which outlasts that delay. Logic bench at 7e0e328: 16 of 16 cases,
  x_outputs 0.

## PFD path skew with the loop's drives (model agreement)

- **The loop's PFD sees fb 17-24 ps early.** In the loop bench's closed runs at tt and ff_cold (cells of 1866de1,
  pfd extracted), ref → up is 389 / 291 ps and fb → dn is 372 / 269 ps at mid-supply. Cause: the reference
  reaches the PFD through its 2 kΩ source with 100 ps edges (129 ps from 20 to 80 % at ff_cold). fb comes from
  div4's output stage (59 ps). The PFD's input stage switches away from mid-supply, so the slow edge arrives
  late. The pump bench and pfd_skew drive both inputs alike and see no such skew (pump deck −2.0 / −1.2 ps).
  Effect on the model: its charge curve came from the pump deck, so it settled about 24 ps away from the
  transistor loop at ff_cold, and its agreement there read 16.6 %. Fix: benches/model_pfd_fb.sp measures the skew
  with div4 driving fb (389.3 / 371.9 ps at tt, 291.45 / 268.41 ps at ff_cold, within 1 ps of the loop's
  waveforms), and the model applies it (Attempts at model_agreement, attempt 2).
- Open: the loop's static phase error, read at the PFD's inputs, is the pump bench's figure plus this skew:
  t_pfd_skew_s +19.4 / +9.1 / +24.3 ps at tt / ss_hot / ff_cold (model bench). Applied to the 30 fixed-seed
  samples at tt (−41.0 to +43.6 ps), the spread would be about −22 to +63 ps, past the ±50 ps row. This is an
  estimate: the skew was measured on the nominal cells only. No fix is made here. Options: a matched input
  stage for both inputs, a sharper reference edge at the macro's edge, or a static phase error row measured
  with the loop's drives.

## vco at ss, −40 °C, 1.14 V (DR-7 runs)

- **The tail leaves saturation and the swing collapses at ss, −40 °C, 1.14 V.** The oscillator bench's drift
  case −40 °C at ss_hot (`python3 benches/vco.py --drift --corner ss_hot`, band and vi frozen at the lock point;
  schematic): code 4, vi 0.645 V: the tail's VSD 0.083 V against a Vdsat of 0.105 V, amplitude 0.137 V
  single-ended, vco 1.41 mW (3.29 mW at 125 °C); code 5, vi 0.507 V (the model bench's lock point at ss_hot):
  0.056 / 0.104 V, 0.084 V, 1.20 mW. Cause: on the ss corner at −40 °C the core's NMOS VGS sets the tank's
  common mode high (0.565–0.571 V) and the PMOS pair's VSG is at its largest, so at 1.14 V the tail's drain is
  left less than its Vdsat; the bias cell's current is also at its lowest there. The condition is inside the
  specification (1.2 V ± 5 %, −40 to 125 °C) and outside the three sign-off corners, which pair ss with 125 °C;
  no bench shows the divider and clock buffer working on 0.08–0.14 V of swing. Open: the tail's headroom at ss
  and −40 °C goes with DR-7's remedy (a tail current or amplitude held flat over temperature;
  Attempts at DR-7, attempt 3).

## logic: ACQUIRE's release phase (DR-3)

- **The loop run by its logic started 4.3 ns out of phase** (`benches/loop_logic.py` at tt, transistors with
  the drawn blocks extracted, run base_tt of the DR-3 attempts). ACQUIRE released pfd_rst and div_rstb on one
  rising reference edge, and div4's first output edge comes 2–4 ns after its release (its second 500 MHz clock
  edge, DR-15), so fb's first edge led the next reference edge by 4–6 ns (4307 ps in the run). The PFD's DN
  pulses held vp near ground while the integral pump wound vi down 84 mV, and the error overshot to +784 ps and
  was still +90.7 ps 1.70 µs after the release. Fix: both pins' release in ACQUIRE waits for the falling
  reference edge (rtl/pll_ctrl.sv), so fb's first edge falls within about 2 ns of the next rising one: −306 ps
  in run neg_tt, within 50 ps 0.116 µs after the release.

## Logic: the falling-edge release against the analog pins' half-period budget (flow)

Cause: ACQUIRE's release of pfd_rst and div_rstb moved to refclk's falling edge (DR-3), while flow/pll_ctrl.sdc
still gave every analog-facing pin 4 ns of output delay against the next rising edge, a budget written for pins
launched on the rising edge: from the falling edge it left nothing, and the flow bench gave setup slack -0.751 /
-0.364 ns at slow / fast (pfd_rst_n, launched at 4.77 ns, to the pin at 5.36 ns against 4.61 ns required).
Fix: the two pins' budget counts from the edge that launches them: settled 2 ns before the next rising edge,
which the PFD compares (set_output_delay -max 2.0 on pfd_rst and div_rstb); the flow bench then gave 0 routing
violations, setup +0.782 ns and hold +0.064 ns (the worse of slow and fast), 2,648 cells.

## clkbuf at ss with 1.14 V, 27 °C and below

- **ckout stopped at ss, 1.14 V, −40 °C and ran at 28 % duty at 27 °C** (ckout bench at ss_hot's process and
  passives, schematic, the buffer of commit d636e2b in a copy of the tree): at −40 °C ckout never crossed vdd/2
  (the tank 0.133 V a side), at 27 °C duty 27.9 %, high level 80.6 % of vdd (tank 0.234 V). Cause: the
  conversion was an inverter held at its own threshold, with a series footer; at ss and 1.14 V, VTn + |VTp|
  near the supply leaves it 11–20 µA and a gain near 1 at 4 GHz, and the bias cell's ib_buf (32 µA at −40 °C)
  shrinks the CML swings ahead of it, while the plain inverters after it need a near rail-to-rail input there.
  Fix: the second CML stage gave way to four split-gate gain stages (both gates AC-coupled from the input, the
  PMOS a current source from an ib mirror, the NMOS held at the output by an rppd, so the current does not depend
  on VTn + |VTp|), ahead of one unfooted self-biased inverter that feeds the taper; pd by a transmission gate in
  series with its feedback rppd. ckout bench at the 12 combinations: duty 48.6–51.2 %, edges ≤ 33.0 ps; dev deck
  at ss, −40 °C, 1.14 V: duty 52.3 % from 0.05 V a side, 53.4 % from 0.04 V, 56.2 % from 0.03 V.
- **Three gain stages left the duty near 54 % at 0.08 V a side** (ss, −40 °C, 1.14 V; exploratory runs on the dev
  deck's source, schematic, working tree). Cause: stage A's input was not yet near rail to rail. Fix: a fourth
  stage (51.6 %).
- **The dev deck read ckout before the buffer's AC couplings had settled.** With 30 kΩ rppds (R·C 2–5 ns) the
  6–8 ns window gave 57.6 % at ss_hot where the settled value was 51.6 % (same runs). Fix: 15 kΩ (R·C 1.2–1.4 ns,
  settled within 4 ns) and the deck's window from 14 ns.

## CI's CPU with the mended clock buffer

- **CI took 238.3 core-minutes against the budget of 200** (clean-clone CI of 67a1af7, on a machine shared with two
  or three other ngspice runs; about 215–220 alone, an estimate from the run of 4f8c2e1, which read 205.5 shared
  and 186.9 alone). Cause: besides the ckout bench and its fault (about 20 CPU-minutes, paid for by savings in the
  model, pump, spur and noise decks), the buffer's four split-gate stages and its stage A switch rail to rail at
  4 GHz in every deck that holds clkbuf: the loop bench's closed transistor runs went from 681/765/724 to
  828/928/977 CPU-s at tt/ss_hot/ff_cold (tools/ci_cpu.py on the two runs), about 10 CPU-minutes in all; the
  clean-clone CI of fc986d0, alone on the machine, still read 211.9. Fix: the sign-off made about 36 CPU-minutes of
  runs twice: the loop bench's gain runs are the model bench's at the same corner, and under the fault
  lf_rp_decimal_slip the model bench repeated the 23 of its 27 runs a corner that never reach the filter. A store
  of finished runs (pllbench/runstore.py), keyed by every input of a run and by the cells it reaches, copies such a
  run instead of simulating it again; the CI of 9e616d1 took 148.7 core-minutes with every figure the same to the
  digit (docs/runs.md). Trimming windows and step ceilings further was measured and not taken: the pump's charge
  with a truncation-error step and no 7 ps ceiling moved by up to 16 % (trtol 1, 50 ps ceiling: −0.6210 against
  −0.5369 fC at a 1 ps ceiling, one cycle at vi 0.6 V, tt; the pump bench's round-1 deck from the CI run of
  fc986d0, pfd and pumps extracted, rerun by hand), and K_i still rises by about 5 % between the K-step windows
  10 and 44 ns after the step (474 and 500 MHz/V at tt, the model bench's K-step runs in that CI run, schematic
  oscillator), so that run cannot be shortened; KLU in place of Sparse 1.3 saved nothing measurable in the other
  decks (the ckout run at tt, −40 °C, 1.14 V of that CI run, schematic, rerun by hand: 37.2 CPU-s with KLU, 36.9
  without).

## refrx: the reference receiver and fb's matched stage (RC-6)

- **A two-stage receiver moved the skew, not away** (benches/model_pfd_fb.sp with the receivers, pfd extracted,
  the rest schematic; runs by hand in build/run and build/x_rx): -21.6 / -42.3 / -5.8 ps at tt / ss_hot / ff_cold
  against +19.4 / +9.1 / +24.3 ps with no receiver. Cause: the pin now carried only the receiver's input, so the
  reference's edge there was the source's own ramp (61-65 ps 20-80 %), while fb still came from div4's 1/2 um
  output stage over 150 um (86 ps at tt, 134 ps at ss_hot); the first stage's delay grows with its input edge by
  0.5-0.8 ps a ps. Fix, in two parts: stage 1 of four made nearly blind to the edge (a 6 um NMOS under a 1 um
  PMOS: a threshold below mid-supply, so a rising input begins the switch before its mid-supply crossing), and
  div4's output stage doubled (2/4 um) so fb's edge spans the reference's (52-115 ps). Taken: +0.8 / -2.2 / +0.2 ps.
  The widths tried (0.5 to 6 um, div4 1x to 2x) are in docs/attempts/RC-6.md.
- **The pump bench's first rounds with fb from div4 landed far from the zero** (runs by hand at ss_hot): round 1
  timed fb with a single guess of div4's clock-to-fb delay (175 ps) where ss_hot's is about 460 ps, so its two
  offsets fell at +264 and +304 ps; the line through them and round 2's point gave spe_ps -14.35 ps, while round 1
  at -20.5/+19.5 ps gave +7.06 ps. Cause: the charge curve is not one line over 300 ps (its slope is I_up on one
  side of zero and I_dn on the other, and the reset overlap's share moves). Fix: a delay estimate by corner
  (benches/pump.py D_DIV), and every offset measured at the receivers' inputs; round 2 timed by round 1's measured
  delay.

## Loop model: one sampled transfer, each pump on its own path (DR-20 to DR-22)

- **Bandwidth 8 % high and phase margin 3 degrees low in model/loop.py** (the CI run of 597fe5c's parameters,
  model): 3.808 / 3.555 / 3.819 MHz and 69.6 / 70.4 / 70.8 degrees at tt / ss_hot / ff_cold. Cause: the PFD's
  sampling stood in as a half-period hold exp(−sT/2) on the continuous loop, while the pumps deposit their charge
  in a short pulse once a period at the reference edge, as the stepper simulates them; for the integral path the
  impulse-invariant B T² z/(z − 1)² is real at every frequency and has no such lag. Fix: one sampled transfer,
  L(z) = T Σ l(nT) z⁻ⁿ of the loop's impulse response, the step response from the same l(t); the stepper follows it
  within 0.09 % of a 230 ps step (tests/test_model_loop.py). 3.529 / 3.301 / 3.538 MHz, 0.647 / 0.516 / 0.618 dB,
  72.9 / 73.6 / 74.1 degrees on the same parameters.
- **The pumps' jitter read 1.3 (cp_prop) and 3.1 (cp_int) times too high** (the CI run's noise folders read
  again, model, estimate): each pump's input-referred noise went through N·H, the whole closed loop, where the
  current it adds reaches the output through its own path alone, N·L_path/(1 + L); the integral path carries the
  loop only well below the zero. Fix: the pumps' sources at places 'prop' and 'int' (benches/noise.py), shaped by
  model.loop.shape through their own paths. cp_int 0.408 → 0.130 ps, cp_prop 0.378 → 0.292 ps, total 0.942 →
  0.806 ps at tt.
- **The R_p source's C_p was a stale copy** (benches/noise.py's LF_CP_DRAWN 0.80 pF against 1.00 pF drawn in
  circuits/lf.sp): vp carried 0.2 pF too much in benches/noise_lf.sp. Fix: drawn_cp() reads the lf subckt's
  capacitors between vp and vpref from the netlist simulated, at the kit's area capacitance of the corner. R_p's
  share through the old loop 0.0744 → 0.0753 ps at tt.
- **The stepper's first sample was not the step it was asked for** (model/stepper.py step_response): fb placed
  err0 behind the reference edge arrives early while UP already runs the oscillator fast, err0/(1 + K_p i_p
  R_p/f0) where R_p C_p is short against the pulse (0.29 ps of 230 ps with the plan's 10.4 ns). Fix: fb_lag()
  finds by secant trials of one cycle the lag at which fb arrives err0 after the edge (its first form read the DN
  flag after the cycle, which the PFD's reset clears, and found no edge). The agreement with the transistor runs
  moved by under 0.01 of a point. The test of it needs u inside its rails: at the plan's I_p R_p of 2.24 V with
  a fast RC node vp clips at the supply and the step is only 120 MHz, so the test scales R_p down and K_p up.
- **Tests that exercised no code** (tests/test_noise.py): the factor-of-2 check multiplied its own result, the
  in-band N² check divided a number by itself, and pump_sources had no test (swapping i_p and i_i passed). Each now
  calls refer_pump, model.loop.shape or pump_sources (tests/test_noise_paths.py).

## The loop run by its logic: the lock pin never rose (DR-3)

- **In every d_cosim run the lock pin stayed low, settled or not** (benches/loop_logic.py at ss_hot, 480 reference
  cycles, build/h_dr3b/ss_hot: settled within 50 ps 0.39 us after the release, pe_flag clear from 0.14 us, still
  in ACQUIRE 3.77 us after the release). Cause: the deck held rst_n low from t = 0, and the RTL's flops reset on
  negedge rst_n, as a simulator models an asynchronous reset; with no edge, the fb-domain counter (which fb cannot
  clock before div_rstb's release) was never reset, its count stayed unknown, and no monitor window could report
  a frequency within +-1 count. An Icarus run of pll_ctrl alone with the same reset gave window counts of x, and
  with a reset edge 254, then 256 and lock 4.27 us after the release (no pe_flag: the first window opens at the
  release and counts the divider's start). Silicon's asynchronous reset is a level, so the RTL stands; the fix is
  the deck's: rst_n high at the operating point, asserted at 1 ns, released at 14 ns, as the cocotb bench does.
- **Three `make loop-logic` started side by side rebuilt build/pex under each other** (one of them stopped with
  pex_merge's "no extracted netlist"). Cause: the target depended on `pex`, which empties build/extracted and
  build/pex before extracting. Fix: loop-logic extracts only when build/pex lacks a drawn block, and
  loop-logic-all runs the three corners from one extraction.
