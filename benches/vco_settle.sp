* vco_settle: the oscillator's frequency over a long run, from a consistent start and through a band switch.
* The same cells, loads and sources as benches/vco.sp (bias cell, vco, coil, div_cml with cml2cmos, clkbuf with
* its 200 fF); the band bits come from logic drivers (1 kOhm, 50 ps edges) that change from code to code2 at tsw.
* Parameters (params.spice, all required): vi, vp (V), code, code2 (band before and after the switch; equal for
*   no switch), tsw (s, the switch), tstop (s), cm0, dv0 (V: the tank's start, as in benches/vco.sp).
* Waveforms: settle.dat (tp, tn, the three varactor gate levels vb1..vb3, bit 1's and bit 2's off-branch nodes),
*   read by benches/vco_settle.py (frequency in windows, settling time to within 2 MHz of the final frequency).
* Trap, 5 ps maximum step: with 7 ps the band switch's settling time read 105 ns at ss_hot against 95 ns with
* 5 and 3.5 ps, 80 against 75 ns at tt (schematic).
* Use: python3 benches/vco_settle.py --case start --corner ss_hot (DR-13), --case switch (DR-14); by hand:
*   python3 -m pllbench.run benches/vco_settle.sp --corner ss_hot --cells bias,vco,div_cml,cml2cmos,clkbuf
*   -p vi=0.6 -p vp=0.6 -p code=4 -p code2=6 -p tsw=20n -p tstop=2u -p cm0=0.56 -p dv0=0.058
.include header.spice
.include cells.spice
.include params.spice
* KLU in place of the kit's default Sparse 1.3: the same figures to the digits printed, 5-13 % less CPU
* (benches/pll_model.py model and loop at tt and ss_hot, schematic)
.option klu

.param b0a={vdd*(code - 2*floor(code/2))}
.param b1a={vdd*(floor(code/2) - 2*floor(code/4))}
.param b2a={vdd*floor(code/4)}
.param b0b={vdd*(code2 - 2*floor(code2/2))}
.param b1b={vdd*(floor(code2/2) - 2*floor(code2/4))}
.param b2b={vdd*floor(code2/4)}
.param tsw1={tsw + 50p}

vddo vddo 0 {vdd}
vdda vdda 0 {vdd}

* control voltages through the loop filter's own impedances (as benches/vco.sp)
vvp vps 0 {vp}
rvp vps vp 7.0k
cvp vp 0 1.0p
vvi vis 0 {vi}
rvi vis vi 1k
cvi vi 0 15p
* band bits from logic drivers: 1 kOhm source, 50 ps edges at tsw
vb0 b0s 0 pwl(0 {b0a} {tsw} {b0a} {tsw1} {b0b})
rb0 b0s b0 1k
vb1 b1s 0 pwl(0 {b1a} {tsw} {b1a} {tsw1} {b1b})
rb1 b1s b1 1k
vb2 b2s 0 pwl(0 {b2a} {tsw} {b2a} {tsw1} {b2b})
rb2 b2s b2 1k
vpd pds 0 0
rpd pds pd 1k

xbias pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdda 0 bias
xdcpp ib_cpp ib_cpp vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdcpi ib_cpi ib_cpi vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xvco tp tn vp vi b0 b1 b2 ib_vco pd vddo 0 vco
xcoil tp tn coil
cw_tpr tp 0 20f
cw_tnr tn 0 20f

xdiv tp tn dop don ib_div vdda 0 div_cml
xc2c dop don dco ib_div vdda 0 cml2cmos
cld dco 0 5f
xbuf tp tn ib_buf pd ckout vdda 0 clkbuf
cck ckout 0 200f

.ic v(tp)={cm0 + dv0/2} v(tn)={cm0 - dv0/2}
.csparam tstop={tstop}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(xvco.vb1) v(xvco.vb2) v(xvco.vb3) v(xvco.x1) v(xvco.x2)
tran 1p $&tstop 0 5p
wrdata settle.dat v(tp) v(tn) v(xvco.vb1) v(xvco.vb2) v(xvco.vb3) v(xvco.x1) v(xvco.x2)
echo "settle_done = 1"
.endc
.end
