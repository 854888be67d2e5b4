* noise_pump: both pumps pulsing as in lock, driven by the real PFD at one phase offset, each loaded by a
* grounded VDD/2 source in place of the filter (the charge-pump noise method: the operating point stays periodic).
* Bias cell -> ib_cpp, ib_cpi; the PFD's outputs with the loop's wire loads.  ref and fb from bench clocks through
* 2 kOhm with 100 ps (10-90 %) edges; fb lags ref by off.  The PFD's UP and DN outputs (v(up), v(dn)) over the last
* reference period give each state's share of the period (benches/noise.py); benches/noise_pump_on.sp gives the
* on-state noise densities that these shares weight.
* Parameters (params.spice, all required): off (s: fb - ref, positive when fb lags), ncyc (reference cycles).
* Figures: tlast_ns (start of the last reference period).  Waveforms: pump.dat (time, v(up), v(dn), the currents
*   into the two held sources) over the last two periods.
* Trap, 10 ps step ceiling (each source corner a breakpoint), one thread: against 5 ps the state shares at tt
*   moved by at most 0.56 ps of the 8 ns period (both pumps on 169.6 against 169.0 ps at 0 ps offset), and 3
*   cycles gave the same shares as 4 (at 25 ps, to the 0.04 ps they resolve; benches/noise.py PUMP_CYCLES;
*   extracted pfd and pumps, working tree): with the rst release below, 0.3 times the CPU.
* Use: python3 -m pllbench.run benches/noise_pump.sp --corner tt --cells bias,pfd,cp_prop,cp_int -p off=25p -p ncyc=3
.include header.spice
.include cells.spice
.include params.spice
* The kit's default solver (Sparse 1.3), not KLU: with the extracted cp_prop, KLU's first DC iteration at tt
* (off = +25 ps) was singular at an rppd's inner node and gmin and source stepping failed; Sparse 1.3 converges
* (37 CPU-s by hand at tt).
.param tref=8n
.param tedge=125p
.param t0=2n

vsup vdd 0 {vdd}
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
* consumers of the other bias outputs: diode PMOS at about their own densities (as the pump bench)
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 60 um to each pump
cw_ib_cpp ib_cpp 0 12f
cw_ib_cpi ib_cpi 0 12f

* reference and feedback clocks: full-swing ramps of 125 ps (100 ps 10-90 %) through 2 kOhm
vref0 ref0 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tref/2 - tedge} {tref})
vfb0 fb0 0 pulse(0 {vdd} {t0 + off} {tedge} {tedge} {tref/2 - tedge} {tref})
rref ref0 ref 2k
rfb fb0 fb 2k
* 100 um of input wire each, doubled at the macro's edge
cw_ref ref 0 40f
cw_fb fb 0 40f
* rst holds the PFD cleared through the operating point and falls at 1 ns, before the first edge (t0): with rst
* low at DC the flops' state is not defined and the operating point took about 3000 iterations (2.4 CPU-s) where
* it now takes about 360 (0.3); the state after the release is the one the old operating point found (up, dn low)
vrst rst0 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst0 rst 2k
xpfd ref fb rst up upb dn dnb vdd 0 pfd
* 30 um from the PFD to both pumps and the monitor, plus the monitor's input gate (about 2 fF)
cw_up up 0 8f
cw_upb upb 0 6f
cw_dn dn 0 8f
cw_dnb dnb 0 6f
xcpp up upb dn dnb ib_cpp vp vdd 0 cp_prop
xcpi up upb dn dnb ib_cpi vi vdd 0 cp_int
* the filter replaced by grounded VDD/2 sources
vhp vp 0 {vdd/2}
vhi vi 0 {vdd/2}

.csparam tref={tref}
.csparam t0={t0}
.csparam ncyc={ncyc}
.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
let tstop = t0 + ncyc*tref - tref/2
let tsave = tstop - 2*tref
tran 5p $&tstop $&tsave 10p
wrdata pump.dat v(up) v(dn) i(vhp) i(vhi)
let tl = (tstop - tref)*1e9
echo "tlast_ns = $&tl"
.endc
.end
