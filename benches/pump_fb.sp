* pump bench, fb's edge: div4 clocked at 500 MHz into its loads as in the loop, fb written at the matched stage.
* benches/pump.py replays the 2nd rising edge after the release and the fall after it as the PWL fb of its charge runs
* (pump_tran.sp), so div4 is clocked once a bench run.  The release falls in a clock-low phase, so fb rises on the
* clock edge at tck + 4 ns (circuits/div4.sp) and again 8 ns later.  Trap, 5 ps step ceiling (at 2 ps the run stopped
* at 16 ns at tt, time step too small), one thread.
.include header.spice
.include cells.spice
.param tck=1n trel=2.3n tstop=19.1n tmax=5p
.include params.spice
.options method=trap
vsup vdd 0 {vdd}
* div4's clock and release from sources through 2 kOhm with 100 ps edges (its clock edge sets only its
* clock-to-fb delay, which the replay does not use)
vck ck0 0 pulse(0 {vdd} {tck} 125p 125p 875p 2n)
rck ck0 c500 2k
cw_c500 c500 0 3f
vdrb drb0 0 pwl(0 0 {trel} 0 {trel+125p} {vdd})
rdrb drb0 div_rstb 2k
cw_div_rstb div_rstb 0 40f
xdiv4 c500 div_rstb fb fbo vdd 0 div4
* 150 um back to the matched stage beside the PFD, whose output drives 20 fF of wire and the PFD's fb input (the
* PFD held in reset, ref low)
cw_fb fb 0 30f
xrxf fb fbr vdd 0 refrx
cw_fbr fbr 0 20f
xpfd 0 fbr vdd up upb dn dnb vdd 0 pfd
* fb to the logic (circuits/pll.sp cw_fbo) and the logic's clock-tree buffer (the loop decks' cfbo)
cw_fbo fbo 0 40f
cfbo fbo 0 8.6f
.csparam tstopv={tstop} tmaxv={tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb) v(c500)
tran 1p $&tstopv 0 $&tmaxv
wrdata fbedge.txt v(fb) v(c500)
echo "points_written = 1"
.endc
.end
