* pump bench, DC: each pump's UP and DN currents over its output range, and the proportional path's R_p.
* Each pump's output is held by a bench source (vhp: cp_prop over 0.4-0.8 V, vhi: cp_int over 0.35-0.85 V); the
* switches are held by static levels through 2 kOhm (vu = 1 selects UP, vd = 1 selects DN); the sweep with both
* pumps dumping gives the filter's own currents at the held nodes, which benches/pump.py subtracts.  A second
* filter instance, fed +-10 uA into its vp, gives R_p (the drawn R_p in series with the vpref divider).
* Writes p0/pu/pd.txt (cp_prop) and i0/iu/id.txt (cp_int); prints vpa_v and vpb_v.  One thread.
* Use: python3 -m pllbench.run benches/pump_dc.sp --corner tt --cells bias,pfd,cp_prop,cp_int,lf
.include header.spice
.include cells.spice
.include params.spice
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
* static switch levels through 2 kOhm: vu = 1 selects UP, vd = 1 selects DN
vu u0 0 0
vub ub0 0 {vdd}
vdn d0 0 0
vdb db0 0 {vdd}
ru u0 up 2k
rub ub0 upb 2k
rdn d0 dn 2k
rdb db0 dnb 2k
vhp vp 0 0.6
vhi vi 0 0.6
* R_p: a second filter, a test current into its vp
xlf2 vp2 vi2 0 vdd 0 lf
vi2h vi2 0 0.6
itest 0 vp2 0
.control
set num_threads=1
op
let vs = v(vdd)
set vsv = $&vs
* R_p from +-10 uA
alter itest dc = 10u
op
let vpa = v(vp2)
set vpav = $&vpa
alter itest dc = -10u
op
let vpb = v(vp2)
set vpbv = $&vpb
alter itest dc = 0
set wr_singlescale
set wr_vecnames
* both dumping: the filter's own currents at the held nodes (R_p to vpref, preset leakage), subtracted below
dc vhp 0.4 0.8 0.05
let ip0 = i(vhp)
wrdata p0.txt ip0
dc vhi 0.35 0.85 0.05
let ii0 = i(vhi)
wrdata i0.txt ii0
* UP on
alter vu dc = $vsv
alter vub dc = 0
dc vhp 0.4 0.8 0.05
let ipu = i(vhp)
wrdata pu.txt ipu
dc vhi 0.35 0.85 0.05
let iiu = i(vhi)
wrdata iu.txt iiu
* DN on
alter vu dc = 0
alter vub dc = $vsv
alter vdn dc = $vsv
alter vdb dc = 0
dc vhp 0.4 0.8 0.05
let ipd = -i(vhp)
wrdata pd.txt ipd
dc vhi 0.35 0.85 0.05
let iid = -i(vhi)
wrdata id.txt iid
echo "vpa_v = $vpav"
echo "vpb_v = $vpbv"
.endc
.end
