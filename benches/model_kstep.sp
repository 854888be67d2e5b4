* model_kstep: the oscillator's gains K_p and K_i at the lock point, from a step over the loop's time scale.
* Bias cell -> vco, coil outside the cell, tank loaded by its receivers (as benches/vco.sp).  vp and vi come from
* bench sources through 100 ohm (stiff beside the varactor inputs: tau about 0.1 ns); at tstep vp steps from vpa
* to vpb and vi from via to vib, with 50 ps edges.  benches/pll_model.py runs it three times from one start
* (vpa, via): a vp step alone, a vi step alone, and no step.  Up to the step the three runs are the same run, so
* the oscillator's own drift from its start is common to them and the run without a step takes it out of the
* other two, and the step need not wait for the drift to end: it comes 6 ns after the start (at 14 ns K_p and K_i
* read 215 and 502 MHz/V, at 6 ns 214.5 and 501; tt, schematic).  Frequency is read in windows of np periods:
* w1 before the step, w2 just after it (short-time gain), w3 about 10 ns after, w4 40-50 ns after (long-time
* gain).  A difference between the short- and long-time gains is the AC-coupled varactors' doublet.  The
* charge each source gives over 2 ns (8 cycles) from just before the step, less that of the run without a step,
* over the step is the oscillator's capacitance on that control input.
* The tank starts in its oscillating state, as in benches/vco.sp: `.ic` without `uic` holds tp and tn at
* cm0 +- dv0/2 (the coil's steady peak current at a zero crossing of tp - tn, DR-12).
* Parameters (params.spice): code, vpa, vpb, via, vib, cm0, dv0 (V); tstep, w1 .. w4 (s).
* Figures: fK_ghz (K = 1..4), qvp_fc, qvi_fc (charge from each source over the 2 ns span).
* Trap, 5 ps maximum step, one thread.
* Use: python3 -m pllbench.run benches/model_kstep.sp --corner tt --cells bias,vco,div_cml,cml2cmos,clkbuf
*       -p code=4 -p vpa=0.58 -p vpb=0.62 -p via=0.56 -p vib=0.56 -p cm0=0.485 -p dv0=0.061
.include header.spice
.include cells.spice
.param np=12 tstep=6n
.param w1=2.5n w2=7n w3=16n w4=50n
.include params.spice
* KLU in place of the kit's default Sparse 1.3: the same figures to the digits printed, 5-13 % less CPU
* (benches/pll_model.py model and loop at tt and ss_hot, schematic)
.option klu

.param b0v={vdd*(code - 2*floor(code/2))}
.param b1v={vdd*(floor(code/2) - 2*floor(code/4))}
.param b2v={vdd*floor(code/4)}

vddo vddo 0 {vdd}
vdda vdda 0 {vdd}

* control steps through 100 ohm
vvp vps 0 pwl(0 {vpa} {tstep} {vpa} {tstep+50p} {vpb})
rvp vps vp 100
vvi vis 0 pwl(0 {via} {tstep} {via} {tstep+50p} {vib})
rvi vis vi 100
* band bits and power-down from logic drivers: 1 kOhm source (static here)
vb0 b0s 0 {b0v}
rb0 b0s b0 1k
vb1 b1s 0 {b1v}
rb1 b1s b1 1k
vb2 b2s 0 {b2v}
rb2 b2s b2 1k
vpd pds 0 0
rpd pds pd 1k

xbias pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdda 0 bias
* the pumps' ib pins, stood in by their diode PMOS so that the bias cell runs at its own operating point
xdcpp ib_cpp ib_cpp vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdcpi ib_cpi ib_cpi vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xvco tp tn vp vi b0 b1 b2 ib_vco pd vddo 0 vco
xcoil tp tn coil
* wires from the oscillator to the two receivers: 100 um each on Metal5, 0.2 fF/um
cw_tpr tp 0 20f
cw_tnr tn 0 20f
xdiv tp tn dop don ib_div vdda 0 div_cml
xc2c dop don dco ib_div vdda 0 cml2cmos
* cml2cmos output: the first TSPC stage's clock input, stated as 5 fF
cld dco 0 5f
xbuf tp tn ib_buf pd ckout vdda 0 clkbuf
cck ckout 0 200f

.ic v(tp)={cm0 + dv0/2} v(tn)={cm0 - dv0/2}
.csparam tstop={w4 + (np + 2)/3.5e9}
.csparam npr={np + 1} npv={np}
.csparam w1v={w1} w2v={w2} w3v={w3} w4v={w4}
.csparam qa={tstep-0.2n} qb={tstep+1.8n}
.control
set num_threads=1
option method=trap
save v(tp) v(tn) i(vvp) i(vvi)
tran 1p $&tstop 0 5p
let vd = v(tp) - v(tn)
meas tran a1 when vd=0 rise=1 td=$&w1v
meas tran b1 when vd=0 rise=$&npr td=$&w1v
meas tran a2 when vd=0 rise=1 td=$&w2v
meas tran b2 when vd=0 rise=$&npr td=$&w2v
meas tran a3 when vd=0 rise=1 td=$&w3v
meas tran b3 when vd=0 rise=$&npr td=$&w3v
meas tran a4 when vd=0 rise=1 td=$&w4v
meas tran b4 when vd=0 rise=$&npr td=$&w4v
meas tran qp integ i(vvp) from=$&qa to=$&qb
meas tran qi integ i(vvi) from=$&qa to=$&qb
let f1_ghz = npv/(b1 - a1)/1e9
let f2_ghz = npv/(b2 - a2)/1e9
let f3_ghz = npv/(b3 - a3)/1e9
let f4_ghz = npv/(b4 - a4)/1e9
let qvp_fc = qp*1e15
let qvi_fc = qi*1e15
echo "f1_ghz = $&f1_ghz"
echo "f2_ghz = $&f2_ghz"
echo "f3_ghz = $&f3_ghz"
echo "f4_ghz = $&f4_ghz"
echo "qvp_fc = $&qvp_fc"
echo "qvi_fc = $&qvi_fc"
.endc
.end
