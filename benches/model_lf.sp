* model_lf: the loop filter's R_p, C_p and C_i as the loop sees them, by an AC run at the corner.
* The filter with both pumps idle on its nodes (switches static off through 2 kOhm, each pump fed from its own
* bias output) and the loop's wire loads on vp and vi (circuits/pll.sp).  A 1 A AC current into a node gives
* its impedance Z; Y = 1/Z = G + j w C.  vp: R_p = 1/G (the drawn R_p in series with the vpref divider's
* Thevenin resistance below its decoupling corner, in parallel with the pumps' output resistance), C_p = C at
* f_p_meas (near the loop's bandwidth); vi: C_i = C at f_i_meas.  pre is held high for the operating point
* only: the preset switch (about 10 kOhm) sets vi's DC at vpref and adds a real part to Y, not to C.
* The oscillator's varactors on vp and vi are not here: model_vco.sp measures their share by charge.
* Figures: rp_kohm, cp_pf, ci_pf, vpref_v (the filter's vpref node).
* Use: python3 -m pllbench.run benches/model_lf.sp --corner tt --cells bias,cp_prop,cp_int,lf
.include header.spice
.include cells.spice
.param f_p_meas=2meg f_i_meas=1meg
.include params.spice

vddo vdd 0 {vdd}
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
* consumers of the bias outputs this bench does not use: diode PMOS at about their own densities
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
cw_ib_cpp ib_cpp 0 12f
cw_ib_cpi ib_cpi 0 12f
* the pumps idle: UP and DN low through 2 kOhm (the PFD's drivers between pulses)
vu u0 0 0
vub ub0 0 {vdd}
vdn d0 0 0
vdb db0 0 {vdd}
ru u0 up 2k
rub ub0 upb 2k
rdn d0 dn 2k
rdb db0 dnb 2k
xcpp up upb dn dnb ib_cpp vp vdd 0 cp_prop
xcpi up upb dn dnb ib_cpi vi vdd 0 cp_int
xlf vp vi pre vdd 0 lf
vpre pre 0 {vdd}
cw_vp vp 0 16f
cw_vi vi 0 16f
* the test currents: one at a time
iap 0 vp dc 0 ac 1
iai 0 vi dc 0 ac 0

.csparam fp={f_p_meas} fi={f_i_meas}
.control
set num_threads=1
op
let vr = v(xlf.vpref)
set vrv = $&vr
ac lin 1 $&fp $&fp
let yp = 1/v(vp)
let gp = real(yp)
let cpv = imag(yp)/(2*pi*frequency)
let rp_kohm = 1e-3/gp
let cp_pf = 1e12*cpv
echo "rp_kohm = $&rp_kohm"
echo "cp_pf = $&cp_pf"
alter iap ac = 0
alter iai ac = 1
ac lin 1 $&fi $&fi
let yi = 1/v(vi)
let civ = imag(yi)/(2*pi*frequency)
let ci_pf = 1e12*civ
echo "ci_pf = $&ci_pf"
echo "vpref_v = $vrv"
.endc
.end
