* loop with its logic: the whole transistor PLL (circuits/pll.sp) driven by pll_ctrl (rtl/*.sv) in Icarus Verilog
* through ngspice's d_cosim, in forced-acquire mode (DR-3): force_acq = 1 and force_band = the loop bench's band
* at the corner, so reset holds pd and pre low with the forced band, and the first reference edge after the
* synchronised release enters ACQUIRE; div_rstb low and pfd_rst high for 4 reference cycles, then both released
* on one reference edge.  From there the loop acquires: fb's first edge comes a divider latency after the release,
* well ahead of the next reference edge.
* The logic is compiled first, in the run folder (benches/loop_logic.py does it):
*     iverilog -g2012 -Wno-timescale -s pll_ctrl -o pll_ctrl.vvp loop_logic_timescale.sv rtl/*.sv
* (loop_logic_timescale.sv holds `timescale 1ps/1ps: d_cosim's time step is the module's time unit).
* Filled by benches/loop_logic.py: params.spice (tstop, thold, tref, trst, vfb0..vfb2), ic.spice (vi, the tank at a zero
* crossing of tp - tn and the divider latches, as the loop bench starts them), pll.spice.  Run by hand from that
* folder: ngspice -b loop_logic.sp (with PDK=ihp-sg13g2 and the kit's .spiceinit beside it).
.include header.spice
.include cells.spice
.include params.spice
* KLU, as the loop bench
.option klu
.include pll.spice
.include ic.spice
.option method=trap
.csparam tstop={tstop} thold={thold} vh={vdd/2}

vdd vdd 0 {vdd}
* reference: 125 MHz through a 2 kOhm source with 100 ps edges, as the loop bench; the logic takes its clock from
* the same pin
vrefs refs 0 pulse(0 {vdd} {tref} 100p 100p 3.9n 8n)
rrefs refs ref 2k
* the logic's reset, active low: high at the operating point, asserted at 1 ns (before the first reference edge)
* and released with a 100 ps edge at trst (between reference edges).  The assertion is an edge because the RTL's
* flops reset on negedge rst_n, as a simulator models asynchronous reset: held low from t = 0 with no edge, the
* fb-domain counter, which fb cannot clock before div_rstb's release, stayed unknown and no monitor window ever
* qualified lock.  The bias and the oscillator run from t = 0 (the strap holds pd low in reset), every node from
* its operating point
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {trst} 0 {trst+100p} {vdd})
rrst rsts rst_n 1k
* forced band pins (strap): the loop bench's band at the corner
vfb0 fbd0 0 {vfb0}
vfb1 fbd1 0 {vfb1}
vfb2 fbd2 0 {vfb2}
* the converter's clock load
cload ckout 0 200f

xpll ref ckout pe_flag fbo b0 b1 b2 pre pfd_rst div_rstb pd vdd 0 pll
* the logic's fb input at the end of its wire (cw_fbo in pll): the root buffer of its fb clock tree, taken as
* sg13g2_buf_8's input (8.6 fF; the kit's Liberty gives 2.3-17 fF from buf_1 to buf_16, 2.8 fF a flop's clock)
cfbo fbo 0 8.6f

* ---- the logic ----
* Inputs into the logic: a threshold at mid-supply, 10 ps of input delay (an input buffer; XSPICE's default 1 ns
* would move the logic's sampling of refclk and fb by a whole nanosecond).  refclk from the reference pin, fb from
* the IP's fbo pin at the end of its wire, where cfbo stands for the logic's input (the bridge draws no current).
aref [ref rst_n fbo pe_flag fbd2 fbd1 fbd0] [d_ref d_rstn d_fb d_pe d_fband2 d_fband1 d_fband0] inbuf
.model inbuf adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* strap high; the APB port's inputs tied high and low (below)
astrap d_one tiehi
.model tiehi d_pullup
aidle d_zero tielo
.model tielo d_pulldown
* pll_ctrl's ports in order: inputs refclk rst_n fb pe_flag force_acq force_band[2:0] psel penable pwrite
* paddr[3:0] pwdata[7:0]; outputs prdata[7:0] band[2:0] pre pfd_rst div_rstb pd lock ref_lost (vectors MSB first).
* delay: 150 ps from a refclk edge to a pin change, an estimate of a flop's clock-to-output and an output buffer
* (XSPICE's default is 1 ns).  The pins hold 0 until the first input event (the first reference edge at tref):
* d_cosim starts every output at 0 at the operating point, so the operating point sees band 0 and pfd_rst low,
* and the reset pattern (band = forced band, pfd_rst high) arrives at the first reference edge.
* The APB port reads the STATE register (0x7) in its setup phase at every reference edge: psel high, penable,
* pwrite low, paddr 0111, so prdata[2:0] carries the sequencer's state one cycle late, and nothing is written.
actrl [d_ref d_rstn d_fb d_pe d_one d_fband2 d_fband1 d_fband0 d_one d_zero d_zero
+      d_zero d_one d_one d_one d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero]
+     [d_prd7 d_prd6 d_prd5 d_prd4 d_prd3 d_prd2 d_prd1 d_prd0 d_b2 d_b1 d_b0 d_pre d_pfd_rst d_div_rstb d_pd
+      d_lock d_ref_lost] pll_ctrl
.model pll_ctrl d_cosim simulation="ivlng" sim_args=["pll_ctrl.vvp"] delay=150p
* Outputs to the IP's pins: 100 ps edges, each through a 1 kOhm driver resistance (as the loop bench's sources);
* lock, ref_lost and the state (prdata[2:0]) to observation nodes
aout [d_b2 d_b1 d_b0 d_pre d_pfd_rst d_div_rstb d_pd] [b2s b1s b0s pres rsts_pfd drbs pds] outbuf
aobs [d_lock d_ref_lost d_prd2 d_prd1 d_prd0] [lock ref_lost st2 st1 st0] outbuf
.model outbuf dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
rpre pres pre 1k
rpfd rsts_pfd pfd_rst 1k
rdrb drbs div_rstb 1k
rpd pds pd 1k

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 when a circuit holds XSPICE devices; xtrtol keeps 7, the time-step control of
* the loop bench, whose 5 ps maximum step also bounds the error of every edge the logic samples
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(ref) v(xpll.fb) v(xpll.tp) v(xpll.tn) v(xpll.vp) v(xpll.vi) v(pfd_rst) v(div_rstb) v(pe_flag) v(lock) v(ref_lost) v(b2) v(b1) v(b0) v(pre) v(pd) i(vdd) v(st2) v(st1) v(st0)
* run until the lock pin rises within the budget tstop (a count of reference cycles, set by benches/loop_logic.py),
* then thold more, past tstop if need be, so that a rise near the budget's end is held in full; a run that reaches
* tstop without the pin ends there.  benches/loop_logic.py counts the cycles the pin was held
stop when v(lock) > $&vh
stop when time > $&tstop
let tend = $&tstop + $&thold
tran 5p $&tend 0 5p
let tl = time[length(time)-1]
let lk = v(lock)[length(time)-1]
if lk > $&vh
  let tln = tl * 1e9
  echo "lock_rose_ns = $&tln"
  delete all
  let th = tl + $&thold
  stop when time > th
  resume
end
wrdata logic.txt v(ref) v(xpll.fb) v(xpll.tp) v(xpll.tn) v(xpll.vp) v(xpll.vi) v(pfd_rst) v(div_rstb) v(pe_flag) v(lock) v(ref_lost) v(b2) v(b1) v(b0) v(pre) v(pd) i(vdd) v(st2) v(st1) v(st0)
echo "logic_done = 1"
.endc
.end
