* loop drift run: the loop's open-loop pre-run deck (pfd_rst high, pumps idle, band code set, vi started by .ic
* and held on C_i, the tank at a zero crossing of tp - tn and the divider latches by .ic), run for a long time
* (1 us) to find which slow node moves the oscillator's frequency after the start.  A development run
* (`make loop-drift CORNER=ss_hot`), not a sign-off bench.
* Filled by benches/loop.py: params.spice (tstop, tref, vb0..vb2), ic.spice, pll.spice, and save.spice (.save
* lines: the tank, vp, vi, the bias outputs and every inner node of the vco cell, all written to drift.txt).
.include header.spice
.include cells.spice
.include params.spice
* KLU in place of the kit's default Sparse 1.3: the same figures to the digits printed, 5-13 % less CPU
* (benches/pll_model.py model and loop at tt and ss_hot, schematic)
.option klu
.include pll.spice
.include ic.spice
.include save.spice
.option method=trap
.csparam tstop={tstop}

vdd vdd 0 {vdd}
* reference: 125 MHz through a 2 kOhm source with 100 ps edges
vrefs refs 0 pulse(0 {vdd} {tref} 100p 100p 3.9n 8n)
rrefs refs ref 2k
* the logic's static outputs, each through a 1 kOhm driver resistance
vb0 b0s 0 {vb0}
rb0 b0s b0 1k
vb1 b1s 0 {vb1}
rb1 b1s b1 1k
vb2 b2s 0 {vb2}
rb2 b2s b2 1k
vpre pres 0 0
rpre pres pre 1k
vrst rsts 0 {vdd}
rrst rsts pfd_rst 1k
vdrb drbs 0 {vdd}
rdrb drbs div_rstb 1k
vpd pds 0 0
rpd pds pd 1k
* the converter's clock load
cload ckout 0 200f

xpll ref ckout pe_flag fbo b0 b1 b2 pre pfd_rst div_rstb pd vdd 0 pll
* the logic's fb input at the end of its wire (cw_fbo in pll): the root buffer of its fb clock tree, taken as
* sg13g2_buf_8's input (8.6 fF; the kit's Liberty gives 2.3-17 fF from buf_1 to buf_16, 2.8 fF a flop's clock)
cfbo fbo 0 8.6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $&tstop 0 5p
wrdata drift.txt all
echo "drift_done = 1"
.endc
.end
