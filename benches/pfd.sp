* pfd dev bench (tt unless run at another corner): reset pulse, linearity around zero, output skew, power.
* Six copies of the cell side by side, each fed from its own pulse sources through 2 kOhm (the reference port's
* source impedance) with 100 ps edges at 125 MHz; fb delayed from ref by the copy's offset (positive: fb lags).
*   a: 0 ps (power, reset pulse, skew)   b: +100 ps   c: -100 ps   d: +10 ps   e: -10 ps   f: +100 ps with rst = 1
* Load on each of up, upb, dn, dnb: 15 fF, standing for the switch gates of both pumps and their wires until
* circuits/cp_prop.sp and circuits/cp_int.sp exist; up and dn also drive the real pemon cell.
.include header.spice
.include cells.spice
.include params.spice

.param tper=8n tedge=100p t0=1n rsrc=2k cload=15f

vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
vrst0 rst0 0 0
vrst1 rst1 0 {vdd}

.subckt copy rst vsup vdd_o off=0
vr sref 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
vf sfb 0 pulse(0 {vdd} {t0+off} {tedge} {tedge} {tper/2-tedge} {tper})
rr sref ref {rsrc}
rf sfb fb {rsrc}
x1 ref fb rst up upb dn dnb vsup 0 pfd
x2 up dn flag vdd_o 0 pemon
cl1 up 0 {cload}
cl2 upb 0 {cload}
cl3 dn 0 {cload}
cl4 dnb 0 {cload}
.ends copy

xa rst0 vdda vddo copy off=0
xb rst0 vddo vddo copy off=100p
xc rst0 vddo vddo copy off=-100p
xd rst0 vddo vddo copy off=10p
xe rst0 vddo vddo copy off=-10p
xf rst1 vddo vddo copy off=100p

.control
set num_threads=1
tran 1p 34n 0 2p
let vh = vdd/2
* cycle 4: reference edge at 25 ns
meas tran wa_up trig v(xa.up) val=vh rise=1 td=24.5n targ v(xa.up) val=vh fall=1 td=24.5n
meas tran wa_dn trig v(xa.dn) val=vh rise=1 td=24.5n targ v(xa.dn) val=vh fall=1 td=24.5n
meas tran wb_up trig v(xb.up) val=vh rise=1 td=24.5n targ v(xb.up) val=vh fall=1 td=24.5n
meas tran wb_dn trig v(xb.dn) val=vh rise=1 td=24.5n targ v(xb.dn) val=vh fall=1 td=24.5n
meas tran wc_up trig v(xc.up) val=vh rise=1 td=24.5n targ v(xc.up) val=vh fall=1 td=24.5n
meas tran wc_dn trig v(xc.dn) val=vh rise=1 td=24.5n targ v(xc.dn) val=vh fall=1 td=24.5n
meas tran wd_up trig v(xd.up) val=vh rise=1 td=24.5n targ v(xd.up) val=vh fall=1 td=24.5n
meas tran wd_dn trig v(xd.dn) val=vh rise=1 td=24.5n targ v(xd.dn) val=vh fall=1 td=24.5n
meas tran we_up trig v(xe.up) val=vh rise=1 td=24.5n targ v(xe.up) val=vh fall=1 td=24.5n
meas tran we_dn trig v(xe.dn) val=vh rise=1 td=24.5n targ v(xe.dn) val=vh fall=1 td=24.5n
* skew of the complements at the in-phase copy: up rise against upb fall, dn fall against dnb rise
meas tran t_upr when v(xa.up)=vh rise=1 td=24.5n
meas tran t_upbf when v(xa.upb)=vh fall=1 td=24.5n
meas tran t_dnf when v(xa.dn)=vh fall=1 td=24.5n
meas tran t_dnbr when v(xa.dnb)=vh rise=1 td=24.5n
* held in reset: the highest up and dn reach over cycles 2-4
meas tran rst_up_max max v(xf.up) from=9n to=33n
meas tran rst_dn_max max v(xf.dn) from=9n to=33n
meas tran rst_upb_min min v(xf.upb) from=9n to=33n
* power of copy a (its flops, buffers and drivers; the pemon runs from vddo) over cycles 2-4
meas tran ia avg i(vdda) from=9n to=33n
let reset_ps = 0.5*(wa_up + wa_dn)*1e12
let net_p100_ps = (wb_up - wb_dn)*1e12
let net_m100_ps = (wc_up - wc_dn)*1e12
let net_p10_ps = (wd_up - wd_dn)*1e12
let net_m10_ps = (we_up - we_dn)*1e12
let up_p100_ps = wb_up*1e12
let up_m100_ps = wc_up*1e12
let skew_up_ps = (t_upbf - t_upr)*1e12
let skew_dn_ps = (t_dnbr - t_dnf)*1e12
let power_mw = -ia*vdd*1e3
echo "reset_ps = $&reset_ps"
echo "up_p100_ps = $&up_p100_ps"
echo "up_m100_ps = $&up_m100_ps"
echo "net_p100_ps = $&net_p100_ps"
echo "net_m100_ps = $&net_m100_ps"
echo "net_p10_ps = $&net_p10_ps"
echo "net_m10_ps = $&net_m10_ps"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "rst_up_max = $&rst_up_max"
echo "rst_dn_max = $&rst_dn_max"
echo "rst_upb_min = $&rst_upb_min"
echo "power_mw = $&power_mw"
.endc
.end
