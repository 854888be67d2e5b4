* noise_vco: impulse sensitivity of the oscillator, from small charge kicks into tp in one transient.
* Bias cell -> vco (tail from ib_vco), the coil's pi model outside the cell, the tank loaded by its receivers
* (div_cml with cml2cmos, clkbuf with the converter's 200 fF), as in benches/vco.sp; vp and vi held through the
* loop filter's impedances.  A short first run measures the period T0 from the tank's differential zero
* crossings; the second run, from t = 0 again, kicks tp with nkick triangular current pulses of charge qk
* (4 ps rise, 0.1 ps top, 4 ps fall), the first at twarm and then every (mcyc + 1/nkick) T0, so that kick k lands about
* k/nkick of a cycle later in its cycle than kick 0.  benches/noise.py reads the phase step of each kick from
* the zero crossings (isf.dat) and the kick's phase from the crossing before it.
* Parameters (params.spice, all required): vi, vp (V), code (band 0..7), qk (C), nkick, mcyc, twarm (s),
*   cm0 (V: the tank's oscillating common mode), dv0 (V: tp - tn at t = 0), as benches/vco.sp.
* Figures: t0_ps (period of the first run), tk0_ps, per_ps (first kick and kick spacing of the second run),
*   tstop_ns.  Waveforms: isf.dat (time, v(tp), v(tn)) from two periods before the first kick.
* Trap, 2 ps maximum step (125 a cycle at 4 GHz).
* Use: python3 -m pllbench.run benches/noise_vco.sp --corner tt --cells bias,vco,div_cml,cml2cmos,clkbuf
*       -p vi=0.6 -p vp=0.6 -p code=4 -p qk=5e-15 -p nkick=32 -p mcyc=5 -p twarm=5n -p cm0=0.485
*       -p dv0=0.061
.include header.spice
.include cells.spice
.include params.spice
* KLU in place of the kit's default Sparse 1.3: the same figures to the digits printed, 5-13 % less CPU
* (benches/pll_model.py model and loop at tt and ss_hot, schematic)
.option klu

.param b0v={vdd*(code - 2*floor(code/2))}
.param b1v={vdd*(floor(code/2) - 2*floor(code/4))}
.param b2v={vdd*floor(code/4)}

vddo vddo 0 {vdd}
vdda vdda 0 {vdd}
* control voltages through the loop filter's own impedances (R_p with C_p on vp, C_i on vi)
vvp vps 0 {vp}
rvp vps vp 7.0k
cvp vp 0 1.0p
vvi vis 0 {vi}
rvi vis vi 1k
cvi vi 0 15p
* band bits and power-down from logic drivers through 1 kOhm (static)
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
* 100 um of Metal5 from the tank to each receiver, 0.2 fF/um
cw_tpr tp 0 20f
cw_tnr tn 0 20f
xdiv tp tn dop don ib_div vdda 0 div_cml
xc2c dop don dco ib_div vdda 0 cml2cmos
* the first TSPC stage's clock input
cld dco 0 5f
xbuf tp tn ib_buf pd ckout vdda 0 clkbuf
cck ckout 0 200f

* the charge kicks into tp (the test charge of this bench; off in the first run)
ikick 0 tp pulse(0 0 1n 4p 4p 0 1n 1)

* the tank starts at its oscillating state: .ic without uic holds tp and tn at cm0 +- dv0/2 for the operating
* point, the coil's series drop at its current's peak (a zero crossing of tp - tn; DR-12)
.ic v(tp)={cm0 + dv0/2} v(tn)={cm0 - dv0/2}
.csparam qk={qk}
.csparam nkick={nkick}
.csparam mcyc={mcyc}
.csparam twarm={twarm}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
* first run: the period
let tpre = twarm*0.6
tran 1p $&tpre 0 2p
let vd = v(tp) - v(tn)
let tm0 = tpre*0.4
meas tran ta when vd=0 rise=1 td=$&tm0
meas tran tb when vd=0 rise=7 td=$&tm0
let t0 = (tb - ta)/6
* a pulse width of 0 given by alter leaves the source on: 0.1 ps at the top, 4.1 ps of charge at the peak
let ik = qk/4.1p
let per = (mcyc + 1/nkick)*t0
let tk0 = twarm
let tstop = twarm + nkick*per + 1*t0
let tsave = twarm - 2*mcyc*t0
let t0ps = t0*1e12
let tk0ps = tk0*1e12
let perps = per*1e12
let tstopns = tstop*1e9
echo "t0_ps = $&t0ps"
echo "tk0_ps = $&tk0ps"
echo "per_ps = $&perps"
echo "tstop_ns = $&tstopns"
alter @ikick[pulse] = [ 0 $&ik $&tk0 4p 4p 0.1p $&per $&nkick ]
tran 1p $&tstop $&tsave 2p
wrdata isf.dat v(tp) v(tn)
.endc
.end
