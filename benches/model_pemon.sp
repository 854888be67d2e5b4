* model_pemon: the monitor's window for the loop model: errors of both signs through the real PFD into pemon.
* The PFD drives both pumps (outputs held at half the supply and at vi = 0.6 V, each pump fed from its own bias
* output) and the monitor, with the loop's wire loads (circuits/pll.sp).  ref and fb come from sources through
* 2 kOhm with 100 ps edges at 125 MHz.  Cycles (ref edge k at t0 + k*tper): k = 0 rst = 1; k = 1 at 0 ps
* (settling); then for j = 1..8 cycle 2j at +ej and cycle 2j+1 at -ej (fb - ref, positive when fb lags).
* Each cycle ends in the PFD's reset and the flag is read half a period after the cycle's reference edge (it is
* set on the lagging edge and held until the next), so each cycle is its own decision.
* Figures: fpJ_v, fnJ_v (J = 1..8: flag level at +ej and -ej, V); ej in ps as eJ_ps.
* Trap, 20 ps step ceiling, one thread: each PWL corner of the sources is a breakpoint, so the edges keep their
* own steps; the same flags as with 5 ps at tt, ss_hot and ff_cold (schematic, model_pemon runs of the model
* bench), in two thirds of the CPU, and with 20 ps the same as with 10 ps at tt, ss_hot and ff_cold (drawn blocks
* extracted, working tree: windows 100, 140 and 80 ps) in 0.44-0.56 times the CPU of 10 ps; 40 ps flagged
* ff_cold's 70 ps error and was not taken.
* Use: python3 -m pllbench.run benches/model_pemon.sp --corner tt --cells bias,pfd,cp_prop,cp_int,lf,pemon
.include header.spice
.include cells.spice
.param tper=8n tedge=100p t0=2n rsrc=2k tmax=20p
.param e1=50p e2=70p e3=90p e4=110p e5=130p e6=150p e7=170p e8=190p
.include params.spice
* KLU in place of the kit's default Sparse 1.3: the same figures to the digits printed, 5-13 % less CPU
* (benches/pll_model.py model and loop at tt and ss_hot, schematic)
.option klu

vddo vdd 0 {vdd}

* ---- bias and the pumps, outputs held: the PFD's real loads ----
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
cw_ib_cpp ib_cpp 0 12f
cw_ib_cpi ib_cpi 0 12f
xcpp up upb dn dnb ib_cpp vp vdd 0 cp_prop
xcpi up upb dn dnb ib_cpi vi vdd 0 cp_int
vhp vp 0 {vdd/2}
vhi vi 0 0.6

.param th={tper/2}
.param tk0={t0+0*tper} tk1={t0+1*tper} tk2={t0+2*tper} tk3={t0+3*tper} tk4={t0+4*tper} tk5={t0+5*tper} tk6={t0+6*tper} tk7={t0+7*tper} tk8={t0+8*tper}
.param tk9={t0+9*tper} tk10={t0+10*tper} tk11={t0+11*tper} tk12={t0+12*tper} tk13={t0+13*tper} tk14={t0+14*tper} tk15={t0+15*tper} tk16={t0+16*tper} tk17={t0+17*tper}
vr sref 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
vf sfb 0 pwl(0 0
+ {tk0} 0 {tk0+tedge} {vdd} {tk0+th} {vdd} {tk0+th+tedge} 0
+ {tk1} 0 {tk1+tedge} {vdd} {tk1+th} {vdd} {tk1+th+tedge} 0
+ {tk2+e1} 0 {tk2+e1+tedge} {vdd} {tk2+e1+th} {vdd} {tk2+e1+th+tedge} 0
+ {tk3-e1} 0 {tk3-e1+tedge} {vdd} {tk3-e1+th} {vdd} {tk3-e1+th+tedge} 0
+ {tk4+e2} 0 {tk4+e2+tedge} {vdd} {tk4+e2+th} {vdd} {tk4+e2+th+tedge} 0
+ {tk5-e2} 0 {tk5-e2+tedge} {vdd} {tk5-e2+th} {vdd} {tk5-e2+th+tedge} 0
+ {tk6+e3} 0 {tk6+e3+tedge} {vdd} {tk6+e3+th} {vdd} {tk6+e3+th+tedge} 0
+ {tk7-e3} 0 {tk7-e3+tedge} {vdd} {tk7-e3+th} {vdd} {tk7-e3+th+tedge} 0
+ {tk8+e4} 0 {tk8+e4+tedge} {vdd} {tk8+e4+th} {vdd} {tk8+e4+th+tedge} 0
+ {tk9-e4} 0 {tk9-e4+tedge} {vdd} {tk9-e4+th} {vdd} {tk9-e4+th+tedge} 0
+ {tk10+e5} 0 {tk10+e5+tedge} {vdd} {tk10+e5+th} {vdd} {tk10+e5+th+tedge} 0
+ {tk11-e5} 0 {tk11-e5+tedge} {vdd} {tk11-e5+th} {vdd} {tk11-e5+th+tedge} 0
+ {tk12+e6} 0 {tk12+e6+tedge} {vdd} {tk12+e6+th} {vdd} {tk12+e6+th+tedge} 0
+ {tk13-e6} 0 {tk13-e6+tedge} {vdd} {tk13-e6+th} {vdd} {tk13-e6+th+tedge} 0
+ {tk14+e7} 0 {tk14+e7+tedge} {vdd} {tk14+e7+th} {vdd} {tk14+e7+th+tedge} 0
+ {tk15-e7} 0 {tk15-e7+tedge} {vdd} {tk15-e7+th} {vdd} {tk15-e7+th+tedge} 0
+ {tk16+e8} 0 {tk16+e8+tedge} {vdd} {tk16+e8+th} {vdd} {tk16+e8+th+tedge} 0
+ {tk17-e8} 0 {tk17-e8+tedge} {vdd} {tk17-e8+th} {vdd} {tk17-e8+th+tedge} 0)
rr sref ref {rsrc}
rf sfb fb {rsrc}
cw_ref ref 0 40f
cw_fb fb 0 40f
* rst high over cycle 0, falling between cycles 0 and 1 (both clocks low)
vrs srst 0 pwl(0 {vdd} {tk0+th+1n} {vdd} {tk0+th+1n+tedge} 0)
rrs srst rst {rsrc}
cw_rst rst 0 40f

* ---- the PFD, the monitor and the wires (circuits/pll.sp); flag: 100 um to the logic, doubled, and its input
xpfd ref fb rst up upb dn dnb vdd 0 pfd
xmon up dn flag vdd 0 pemon
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_flag flag 0 40f
cl_flag flag 0 2f

.options method=trap
.csparam tmaxv={tmax} tstop={tk17+th+0.5n}
.csparam rp1={tk2+th} rn1={tk3+th} ev1={e1*1e12}
.csparam rp2={tk4+th} rn2={tk5+th} ev2={e2*1e12}
.csparam rp3={tk6+th} rn3={tk7+th} ev3={e3*1e12}
.csparam rp4={tk8+th} rn4={tk9+th} ev4={e4*1e12}
.csparam rp5={tk10+th} rn5={tk11+th} ev5={e5*1e12}
.csparam rp6={tk12+th} rn6={tk13+th} ev6={e6*1e12}
.csparam rp7={tk14+th} rn7={tk15+th} ev7={e7*1e12}
.csparam rp8={tk16+th} rn8={tk17+th} ev8={e8*1e12}
.control
set num_threads=1
save v(flag)
tran 1p $&tstop 0 $&tmaxv
meas tran fp1 find v(flag) at=$&rp1
meas tran fn1 find v(flag) at=$&rn1
meas tran fp2 find v(flag) at=$&rp2
meas tran fn2 find v(flag) at=$&rn2
meas tran fp3 find v(flag) at=$&rp3
meas tran fn3 find v(flag) at=$&rn3
meas tran fp4 find v(flag) at=$&rp4
meas tran fn4 find v(flag) at=$&rn4
meas tran fp5 find v(flag) at=$&rp5
meas tran fn5 find v(flag) at=$&rn5
meas tran fp6 find v(flag) at=$&rp6
meas tran fn6 find v(flag) at=$&rn6
meas tran fp7 find v(flag) at=$&rp7
meas tran fn7 find v(flag) at=$&rn7
meas tran fp8 find v(flag) at=$&rp8
meas tran fn8 find v(flag) at=$&rn8
echo "e1_ps = $&ev1"
echo "fp1_v = $&fp1"
echo "fn1_v = $&fn1"
echo "e2_ps = $&ev2"
echo "fp2_v = $&fp2"
echo "fn2_v = $&fn2"
echo "e3_ps = $&ev3"
echo "fp3_v = $&fp3"
echo "fn3_v = $&fn3"
echo "e4_ps = $&ev4"
echo "fp4_v = $&fp4"
echo "fn4_v = $&fn4"
echo "e5_ps = $&ev5"
echo "fp5_v = $&fp5"
echo "fn5_v = $&fn5"
echo "e6_ps = $&ev6"
echo "fp6_v = $&fp6"
echo "fn6_v = $&fn6"
echo "e7_ps = $&ev7"
echo "fp7_v = $&fp7"
echo "fn7_v = $&fn7"
echo "e8_ps = $&ev8"
echo "fp8_v = $&fp8"
echo "fn8_v = $&fn8"
.endc
.end
