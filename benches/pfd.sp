* pfd dev bench (at the runner's corner): reset pulse, linearity around zero, path and output skew, power.
* One PFD loaded by its real neighbours: both pumps (cp_prop, cp_int, fed from the bias cell's ib_cpp and ib_cpi)
* with their outputs held at 0.6 V by stiff bench sources, the window monitor on up and dn, and the loop's wire
* loads (circuits/pll.sp: 30 um, 6 fF, on each of up, upb, dn, dnb). ref and fb come from sources through 2 kOhm
* (the reference port's source impedance) with 100 ps edges at 125 MHz, and 100 um of input wire each
* (doubled at the macro's edge, 40 fF), identical on both inputs.
* The offset (fb - ref, positive when fb lags) changes from cycle to cycle; each cycle ends in the PFD's reset,
* so each is an independent measurement:
*   ref edge k at t0 + k*tper.  k = 0-2: rst = 1 (outputs must stay low); k = 3: 0 ps (settling);
*   k = 4: 0 ps (reset pulse, complement skew, power); k = 5: +op10; k = 6: -op10; k = 7: +op100; k = 8: -op100.
* Figures (ps unless said): reset_ps (mean UP and DN width at zero offset), net_pN_ps / net_mN_ps (UP - DN width
* at +-N ps), path_skew_ps (offset of zero net width from the -10, 0, +10 ps cycles: positive when the fb path
* is the slower), skew_up_ps (upb fall - up rise), skew_dn_ps (dnb rise - dn fall), rst_*_max (V, highest up/dn
* with rst = 1), power_mw (the PFD's own supply over the zero-offset cycle). Trap, 2 ps step ceiling.
.include header.spice
.include cells.spice
.param tper=8n tedge=100p t0=2n rsrc=2k op10=10p op100=100p vout=0.6 tmax=2p
.include params.spice

vdda vdda 0 {vdd}
vddo vdd 0 {vdd}

* ---- bias and the pumps, outputs held ----
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
* consumers of the bias outputs this bench does not use: diode PMOS at about their own densities
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 60 um to each pump
cw_ib_cpp ib_cpp 0 12f
cw_ib_cpi ib_cpi 0 12f
xcpp up upb dn dnb ib_cpp vp vdd 0 cp_prop
xcpi up upb dn dnb ib_cpi vi vdd 0 cp_int
vhp vp 0 {vout}
vhi vi 0 {vout}

* ---- inputs: ref and fb through 2 kOhm, 100 um of wire each ----
.param tk0={t0} tk1={t0+tper} tk2={t0+2*tper} tk3={t0+3*tper} tk4={t0+4*tper}
.param tk5={t0+5*tper} tk6={t0+6*tper} tk7={t0+7*tper} tk8={t0+8*tper}
.param th={tper/2}
vr sref 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
vf sfb 0 pwl(0 0
+ {tk0} 0 {tk0+tedge} {vdd} {tk0+th} {vdd} {tk0+th+tedge} 0
+ {tk1} 0 {tk1+tedge} {vdd} {tk1+th} {vdd} {tk1+th+tedge} 0
+ {tk2} 0 {tk2+tedge} {vdd} {tk2+th} {vdd} {tk2+th+tedge} 0
+ {tk3} 0 {tk3+tedge} {vdd} {tk3+th} {vdd} {tk3+th+tedge} 0
+ {tk4} 0 {tk4+tedge} {vdd} {tk4+th} {vdd} {tk4+th+tedge} 0
+ {tk5+op10} 0 {tk5+op10+tedge} {vdd} {tk5+op10+th} {vdd} {tk5+op10+th+tedge} 0
+ {tk6-op10} 0 {tk6-op10+tedge} {vdd} {tk6-op10+th} {vdd} {tk6-op10+th+tedge} 0
+ {tk7+op100} 0 {tk7+op100+tedge} {vdd} {tk7+op100+th} {vdd} {tk7+op100+th+tedge} 0
+ {tk8-op100} 0 {tk8-op100+tedge} {vdd} {tk8-op100+th} {vdd} {tk8-op100+th+tedge} 0)
rr sref ref {rsrc}
rf sfb fb {rsrc}
cw_ref ref 0 40f
cw_fb fb 0 40f
* rst high over cycles 0-2, falling between cycles 2 and 3 (both clocks low)
vrs srst 0 pwl(0 {vdd} {tk2+th+1n} {vdd} {tk2+th+1n+tedge} 0)
rrs srst rst {rsrc}
cw_rst rst 0 40f

* ---- the cell, the monitor and the wires to the pumps ----
xpfd ref fb rst up upb dn dnb vdda 0 pfd
xmon up dn flag vdd 0 pemon
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_flag flag 0 20f

.options method=trap
* half the supply, for the measures below
.csparam vh={vdd/2} vddv={vdd} tmaxv={tmax} op10v={op10}
.control
set num_threads=1
tran 1p 74n 0 $&tmaxv
set vhs = $&vh
* held in reset: the highest up and dn (and lowest upb, dnb) over cycles 0-2
meas tran rst_up_max max v(up) from=1n to=21n
meas tran rst_dn_max max v(dn) from=1n to=21n
meas tran rst_upb_min min v(upb) from=1n to=21n
meas tran rst_dnb_min min v(dnb) from=1n to=21n
* widths, each cycle from 1 ns before its reference edge
meas tran w4u trig v(up) val=$vhs rise=1 td=33n targ v(up) val=$vhs fall=1 td=33n
meas tran w4d trig v(dn) val=$vhs rise=1 td=33n targ v(dn) val=$vhs fall=1 td=33n
meas tran w5u trig v(up) val=$vhs rise=1 td=41n targ v(up) val=$vhs fall=1 td=41n
meas tran w5d trig v(dn) val=$vhs rise=1 td=41n targ v(dn) val=$vhs fall=1 td=41n
meas tran w6u trig v(up) val=$vhs rise=1 td=49n targ v(up) val=$vhs fall=1 td=49n
meas tran w6d trig v(dn) val=$vhs rise=1 td=49n targ v(dn) val=$vhs fall=1 td=49n
meas tran w7u trig v(up) val=$vhs rise=1 td=57n targ v(up) val=$vhs fall=1 td=57n
meas tran w7d trig v(dn) val=$vhs rise=1 td=57n targ v(dn) val=$vhs fall=1 td=57n
meas tran w8u trig v(up) val=$vhs rise=1 td=65n targ v(up) val=$vhs fall=1 td=65n
meas tran w8d trig v(dn) val=$vhs rise=1 td=65n targ v(dn) val=$vhs fall=1 td=65n
* input-to-output delays at zero offset (pins ref, fb to up, dn rising)
meas tran dref trig v(ref) val=$vhs rise=1 td=33n targ v(up) val=$vhs rise=1 td=33n
meas tran dfb trig v(fb) val=$vhs rise=1 td=33n targ v(dn) val=$vhs rise=1 td=33n
* complement skew at zero offset: up rise against upb fall, dn rise against dnb fall, and the falls
meas tran t_upr when v(up)=$vhs rise=1 td=33n
meas tran t_upbf when v(upb)=$vhs fall=1 td=33n
meas tran t_dnr when v(dn)=$vhs rise=1 td=33n
meas tran t_dnbf when v(dnb)=$vhs fall=1 td=33n
meas tran t_upf when v(up)=$vhs fall=1 td=33n
meas tran t_upbr when v(upb)=$vhs rise=1 td=33n
meas tran t_dnf when v(dn)=$vhs fall=1 td=33n
meas tran t_dnbr when v(dnb)=$vhs rise=1 td=33n
* the PFD's own supply over the zero-offset cycle
meas tran ia avg i(vdda) from=33n to=41n
let reset_ps = 0.5*(w4u + w4d)*1e12
let net_0_ps = (w4u - w4d)*1e12
let net_p10_ps = (w5u - w5d)*1e12
let net_m10_ps = (w6u - w6d)*1e12
let net_p100_ps = (w7u - w7d)*1e12
let net_m100_ps = (w8u - w8d)*1e12
* zero of the least-squares line through (-o, net_m10), (0, net_0), (+o, net_p10)
let o10 = op10v*1e12
let slope10 = (net_p10_ps - net_m10_ps)/(2*o10)
let path_skew_ps = -(net_m10_ps + net_0_ps + net_p10_ps)/(3*slope10)
let delay_ref_ps = dref*1e12
let delay_fb_ps = dfb*1e12
let skew_up_ps = (t_upbf - t_upr)*1e12
let skew_dn_ps = (t_dnbf - t_dnr)*1e12
let skew_upf_ps = (t_upbr - t_upf)*1e12
let skew_dnf_ps = (t_dnbr - t_dnf)*1e12
let power_mw = -ia*vddv*1e3
echo "reset_ps = $&reset_ps"
echo "net_0_ps = $&net_0_ps"
echo "net_p10_ps = $&net_p10_ps"
echo "net_m10_ps = $&net_m10_ps"
echo "net_p100_ps = $&net_p100_ps"
echo "net_m100_ps = $&net_m100_ps"
echo "path_skew_ps = $&path_skew_ps"
echo "delay_ref_ps = $&delay_ref_ps"
echo "delay_fb_ps = $&delay_fb_ps"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "skew_upf_ps = $&skew_upf_ps"
echo "skew_dnf_ps = $&skew_dnf_ps"
echo "rst_up_max = $&rst_up_max"
echo "rst_dn_max = $&rst_dn_max"
echo "rst_upb_min = $&rst_upb_min"
echo "rst_dnb_min = $&rst_dnb_min"
echo "power_mw = $&power_mw"
.endc
.end
