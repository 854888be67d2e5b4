* loop pre-run: the whole PLL open (pfd_rst high, pumps idle), band code set, vi started by .ic at the trial
* value and held on C_i (pre low), vp at its own operating point (vpref through R_p), tank and divider latches
* started by .ic.  It gives the output frequency at that vi, the first fb edges, and the reference's arrival
* at the PFD input (2 kOhm source, 100 ps edges), which the closed run uses to set the starting phase error.
* Filled by benches/loop.py: params.spice (tstop, tref, vb0..vb2), ic.spice (.ic lines: vi, the tank at a zero
* crossing of tp - tn, the divider latches), pll.spice (top level).  The coil's current is written so that the
* bench can check the start: at t = 0 it must lie within 2x of its steady peak (DR-12).
.include header.spice
.include cells.spice
.include params.spice
* KLU in place of the kit's default Sparse 1.3: the same figures to the digits printed, 5-13 % less CPU
* (benches/pll_model.py model and loop at tt and ss_hot, schematic)
.option klu
.include pll.spice
.include ic.spice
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
save v(ref) v(xpll.fb) v(xpll.tp) v(xpll.tn) v(xpll.vp) v(xpll.vi) i(l.xpll.xcoil.ls)
tran 5p $&tstop 0 5p
wrdata prerun.txt v(ref) v(xpll.fb) v(xpll.tp) v(xpll.tn) v(xpll.vp) v(xpll.vi) i(l.xpll.xcoil.ls)
echo "prerun_done = 1"
.endc
.end
