* pump bench, transient: net charge of the integral pump per reference cycle, vi held.
* The PFD drives both pumps (each fed from its own bias output) and the filter; vi is held by a stiff bench
* source at param vih on the filter's C_i, and the source's current over one reference period in steady state
* is the integral pump's net charge in that cycle.  A 0 V source (vmp) in series with the proportional pump's
* output reads its net charge per cycle the same way (vp itself stays on the filter).  The PFD is driven as the
* loop drives it: ref from a PWL source (vref0) through 2 kOhm with 100 ps edges at 125 MHz into the reference
* receiver, fb (vfb0) at the matched stage's input, div4's edge as benches/pump_fb.sp recorded it in the same bench
* run.  The sources' points are in pump_pwl.spice, which benches/pump.py writes into the run folder for each run's
* offsets (fb - ref at the receivers' inputs, the loop's phase error); `python3 benches/pump.py --corner tt` runs
* the bench.
* Trap, the step at most tmax (a PWL corner is a breakpoint), one thread.
.include header.spice
.include cells.spice
.param vih=0.6 tstop=40n tmax=7p
.include params.spice
.options method=trap
* ---- core: bias, pumps and filter ----
vsup vdd 0 {vdd}
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
* consumers of the other bias outputs: diode PMOS at about their own densities
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 60 um to each pump
cw_ib_cpp ib_cpp 0 12f
cw_ib_cpi ib_cpi 0 12f
xcpp up upb dn dnb ib_cpp vpp vdd 0 cp_prop
* vmp: 0 V in series with the proportional pump's output; the transient deck reads its charge (the core is the same
* in both decks)
vmp vpp vp 0
xcpi up upb dn dnb ib_cpi vi vdd 0 cp_int
xlf vp vi pre vdd 0 lf
vpre pre 0 0
* 80 um from the pumps and filter to the oscillator's varactor inputs
cw_vp vp 0 16f
cw_vi vi 0 16f
* ---- end core ----
.include pump_pwl.spice
* ---- pfd: driven as in the loop (circuits/pll.sp) ----
* ref through 2 kOhm into its receiver, fb's recorded edge into its matched stage
rref ref0 ref 2k
* the receiver at the macro's edge: 10 um of stub at the pin, doubled at the edge; 100 um of wire to the PFD
cw_ref ref 0 4f
xrxr ref refr vdd 0 refrx
cw_refr refr 0 20f
* fb's matched stage, driven with the wave that div4 gave it over its 150 um of wire (pump_fb.sp)
xrxf fb fbr vdd 0 refrx
cw_fbr fbr 0 20f
* rst holds the flops cleared through the operating point and falls at 1 ns, before the first edge (2 ns): with
* rst low at DC their state is not defined and the operating point took about 3000 iterations (3.3 of a round-2
* run's 8.8 CPU-s at tt); the state after the release is the one that operating point found (up, dn low)
vrst rst0 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst0 rst 2k
xpfd refr fbr rst up upb dn dnb vdd 0 pfd
* 30 um from the PFD to both pumps and the monitor, plus the monitor's input gate (about 2 fF)
cw_up up 0 8f
cw_upb upb 0 6f
cw_dn dn 0 8f
cw_dnb dnb 0 6f
* ---- end pfd ----
vhi vi 0 {vih}
.csparam tstopv={tstop} tmaxv={tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only what is read: storing every node at every point costs CPU
save i(vhi) i(vmp) v(up) v(dn) v(upb) v(dnb) v(ref) v(fb)
tran 5p $&tstopv 0 $&tmaxv
let iq = i(vhi)
let iqp = i(vmp)
wrdata q.txt iq iqp v(up) v(dn) v(upb) v(dnb) v(ref) v(fb)
echo "points_written = 1"
.endc
.end
