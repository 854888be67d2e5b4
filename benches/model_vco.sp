* model_vco: one band code of the model's band table: the oscillator's frequency at vi = vi1 and at vi = vi2, vp
* at the filter's vpref, two transients in one ngspice run (the second after `alter` of the vi source, from its
* own operating point and the same tank start, so each point is the run it was alone, without a second load of
* the netlist and models).  Bias cell -> vco (tail from ib_vco), coil pi model outside the cell, tank loaded by
* its receivers (div_cml with cml2cmos, and clkbuf driving the converter's 200 fF), as benches/vco.sp.
* vp and vi from bench sources through the filter's own impedances (vp: 7.0 kOhm with 1.0 pF; vi: 1 kOhm onto
* 15 pF), started at their values by the operating point.  The tank starts in its oscillating state, as in
* benches/vco.sp: `.ic` without `uic` holds tp and tn at cm0 +- dv0/2, so the coil starts with its steady peak
* current at a zero crossing of tp - tn (DR-12); cm0 and dv0 come from benches/vco_settle.py's start values.
* Parameters (params.spice, all required): code (band 0..7, code 0 slowest), vi1, vi2, vp, cm0, dv0 (V), tmeas
* (s: start of the window of np periods).
* Figures: f1_ghz, f2_ghz (np periods of differential zero crossings from tmeas, at vi1 and vi2), amp1_se_v,
* amp2_se_v (single-ended peak of tp).  Each figure equals the one-point run's to the digits printed (tt, code 4:
* 3.89094 and 4.09856 GHz, schematic).
* Trap, 5 ps maximum step (50 a cycle at 4 GHz), one thread.
* Use: python3 -m pllbench.run benches/model_vco.sp --corner tt --cells bias,vco,div_cml,cml2cmos,clkbuf
*       -p code=4 -p vi1=0.35 -p vi2=0.85 -p vp=0.6 -p tmeas=5n -p cm0=0.485 -p dv0=0.061
.include header.spice
.include cells.spice
.param np=12
.include params.spice
* KLU in place of the kit's default Sparse 1.3: the same figures to the digits printed, 5-13 % less CPU
* (benches/pll_model.py model and loop at tt and ss_hot, schematic)
.option klu

.param b0v={vdd*(code - 2*floor(code/2))}
.param b1v={vdd*(floor(code/2) - 2*floor(code/4))}
.param b2v={vdd*floor(code/4)}

vddo vddo 0 {vdd}
vdda vdda 0 {vdd}

* control voltages through the loop filter's own impedances
vvp vps 0 {vp}
rvp vps vp 7.0k
cvp vp 0 1.0p
vvi vis 0 {vi1}
rvi vis vi 1k
cvi vi 0 15p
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
.csparam tstop={tmeas + (np + 2)/3.5e9}
.csparam tmeasv={tmeas}
.csparam npr={np + 1}
.csparam npv={np}
.csparam vi2v={vi2}
.control
set num_threads=1
option method=trap
save v(tp) v(tn)
* first point: vi = vi1
tran 1p $&tstop 0 5p
let vd = v(tp) - v(tn)
meas tran t_a when vd=0 rise=1 td=$&tmeasv
meas tran t_b when vd=0 rise=$&npr td=$&tmeasv
meas tran vtpmax max v(tp) from=$&tmeasv to=$&tstop
meas tran vtpmin min v(tp) from=$&tmeasv to=$&tstop
let f_ghz = npv/(t_b - t_a)/1e9
let amp = (vtpmax - vtpmin)/2
echo "f1_ghz = $&f_ghz"
echo "amp1_se_v = $&amp"
* second point: vi = vi2, a new transient from its own operating point
alter vvi dc = $&vi2v
tran 1p $&tstop 0 5p
let vd = v(tp) - v(tn)
meas tran t_a when vd=0 rise=1 td=$&tmeasv
meas tran t_b when vd=0 rise=$&npr td=$&tmeasv
meas tran vtpmax max v(tp) from=$&tmeasv to=$&tstop
meas tran vtpmin min v(tp) from=$&tmeasv to=$&tstop
let f_ghz = npv/(t_b - t_a)/1e9
let amp = (vtpmax - vtpmin)/2
echo "f2_ghz = $&f_ghz"
echo "amp2_se_v = $&amp"
.endc
.end
