* pfd_skew: the PFD alone, ref and fb with the same edge at the same instant; skew = t(dn 50 % rise) - t(up 50 % rise)
* Row pfd_path_skew of signoff/drawn.limits.toml (figure pfd_skew.skew_ps, -5 to 5 ps), on the extracted pfd at
* each corner: `signoff sim signoff/drawn.toml pfd_skew --corner tt` (add --schematic for the schematic).
* The one cell is xpfd.  Inputs: ref and fb from one ideal PWL clock (125 MHz, 125 ps full-swing ramps: 100 ps
* 10-90 %) through two 2 kOhm resistors and 40 fF of input wire each: the reference port's source of the loop
* (circuits/pll.sp cw_ref; the pump and pfd benches' drive), the same on both inputs, so the edges at the pins are
* equal and any skew is the cell's own.  rst: held low through 2 kOhm after 1 ns high (the flops start reset).
* Outputs: the loop's load on each, as devices of the loop's own sizes (benches/drawn_loads.sp): cp_prop's switch
* gates, cp_int's local drivers with the switches they drive, pemon's NOR2 and NAND2 on up and dn, and the 6 fF of
* wire that circuits/pll.sp puts on each of up, upb, dn, dnb; the pumps' switch channels sit at 0.6 V (vsw).
* Figures, all on the second edge pair (one whole cycle after reset; the first pair differs from later ones by
* 0.02 ps in the rise and 0.2 ps in the fall, the third equals the second): skew_ps = t(dn rise) - t(up rise) at
* vdd/2, the row's figure; skewf_ps the same for the falls, skewb_ps = t(dnb fall) - t(upb fall), netw_ps = UP
* width - DN width, reset_ps their mean width.  Schematic: skew_ps -1.53 / -2.48 / -1.34 ps at tt / ss_hot / ff_cold;
* extracted (layout of 52934d3): -5.86 / -8.36 / -4.59 ps.  The shift is the cell's balancing dummies on up, upb,
* dn, dnb simulated as extracted devices (pre_layout = 0, less overlap capacitance): those alone back at
* pre_layout = 1 give -1.55 ps at tt; taking every wiring capacitor out moves it by 0.5 ps.  The load devices here
* are schematic devices (drawn_loads.sp); as extracted ones (pre_layout = 0) the same cell gives -3.49 ps at tt.
* Step: trap, at most tmax = 2 ps (each PWL corner a breakpoint), about 5 CPU-s a corner.  Step check
* (schematic, skew_ps at tmax 2 / 1 / 0.5 ps): tt -1.5337 / -1.5310 / -1.5263, ss_hot -2.4874 / -2.4803 /
* -2.4805, ff_cold -1.3397 / -1.3366 / -1.3346 ps: halving the step moves it by under 0.01 ps.
.include drawn_loads.sp
.param tper=8n tedge=125p t0=2n rsrc=2k tmax=2p

vsup vdd 0 {vdd}
* the pumps' output and dump level, under their switches' channels
vsw sw 0 0.6

* ---- inputs: one clock through two equal source impedances ----
vck sck 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
rref sck ref {rsrc}
rfb sck fb {rsrc}
cw_ref ref 0 40f
cw_fb fb 0 40f
vrs srst 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0)
rrst srst rst {rsrc}
cw_rst rst 0 40f

* ---- the cell ----
xpfd ref fb rst up upb dn dnb vdd 0 pfd

* ---- its outputs' loads in the loop ----
xlcpp up upb dn dnb sw vdd 0 ld_cpp
xlcpi up upb dn dnb sw vdd 0 ld_cpi
xlpem up dn vdd 0 ld_pem
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f

* Start: gmin stepping from the first iteration (noopiter).  At ss, -40 C the plain Newton iteration from 0 V runs
* into NaN (with a plain resistor in place of the reset delay's rppd too), and the steppings that follow fail from
* there (trouble with node ref), on the schematic and on the merged extraction alike; gmin stepping alone finds the
* reset state there, and the same operating point at tt, ss_hot and ff_cold (figures equal to the last digit).
.options method=trap noopiter
.csparam vh={vdd/2} tmaxv={tmax} tstopv={t0+tper+1.5n} tmeas={t0+tper/2}
.control
set num_threads=1
save v(up) v(dn) v(upb) v(dnb)
tran 1p $&tstopv 0 $&tmaxv
set vhs = $&vh
set tms = $&tmeas
* the second edge pair, after one whole cycle (the falling ref and fb edges at tmeas lie between)
meas tran tsk trig v(up) val=$vhs rise=1 td=$tms targ v(dn) val=$vhs rise=1 td=$tms
meas tran tskf trig v(up) val=$vhs fall=1 td=$tms targ v(dn) val=$vhs fall=1 td=$tms
meas tran tskb trig v(upb) val=$vhs fall=1 td=$tms targ v(dnb) val=$vhs fall=1 td=$tms
meas tran twu trig v(up) val=$vhs rise=1 td=$tms targ v(up) val=$vhs fall=1 td=$tms
meas tran twd trig v(dn) val=$vhs rise=1 td=$tms targ v(dn) val=$vhs fall=1 td=$tms
let skew_ps = tsk*1e12
let skewf_ps = tskf*1e12
let skewb_ps = tskb*1e12
let netw_ps = (twu - twd)*1e12
let reset_ps = 0.5*(twu + twd)*1e12
print skew_ps skewf_ps skewb_ps netw_ps reset_ps
.endc
.end
