* vco_start: oscillator start after pd falls, with the bias cell running.  The same cells, loads and sources as
* benches/vco.sp, but the vco's pd pin is driven apart from the bias cell's (which stays low): the vco sits
* powered down at the operating point, and its pd falls at tpd (1 kOhm source, 50 ps edge).  No `.ic`: a
* noiseless tank would start only from rounding, so a seed stands in for its thermal noise: 0.1 fC across the
* tank every ns from tpd on (5 uA for 20 ps), the tank's thermal charge sqrt(kTC) with C about 2.6 pF a side.
* The seed is 1e-4 of the tank's charge at full swing and leaves the steady amplitude unchanged.
* Parameters (params.spice, all required): vi, vp (V), code, tpd (s), tstop (s).
* Waveforms: start.dat (tp, tn), read by benches/vco_settle.py (time until the amplitude stays within 10 % of its
*   final value).
* Trap, 7 ps maximum step (36 a cycle at 4 GHz; the amplitude is read per half period): the start time of a 5 ps
* run within 0.3 % (74.6 against 74.4 ns at ss_hot, schematic) in 84 % of its CPU; 10 ps moved it to 82.6 ns.
* Use: python3 -m pllbench.run benches/vco_start.sp --corner tt --cells bias,vco,div_cml,cml2cmos,clkbuf
*   -p vi=0.6 -p vp=0.6 -p code=4 -p tpd=2n -p tstop=160n
.include header.spice
.include cells.spice
.include params.spice
* KLU in place of the kit's default Sparse 1.3: the same figures to the digits printed, 5-13 % less CPU
* (benches/pll_model.py model and loop at tt and ss_hot, schematic)
.option klu

.param b0v={vdd*(code - 2*floor(code/2))}
.param b1v={vdd*(floor(code/2) - 2*floor(code/4))}
.param b2v={vdd*floor(code/4)}
.param tpd1={tpd + 50p}

vddo vddo 0 {vdd}
vdda vdda 0 {vdd}

vvp vps 0 {vp}
rvp vps vp 7.0k
cvp vp 0 1.0p
vvi vis 0 {vi}
rvi vis vi 1k
cvi vi 0 15p
vb0 b0s 0 {b0v}
rb0 b0s b0 1k
vb1 b1s 0 {b1v}
rb1 b1s b1 1k
vb2 b2s 0 {b2v}
rb2 b2s b2 1k
* the bias cell's power-down stays low; the vco's falls at tpd
vpdb pdbs 0 0
rpdb pdbs pdbias 1k
vpd pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd1} 0)
rpd pds pd 1k

xbias pdbias ib_vco ib_div ib_buf ib_cpp ib_cpi vdda 0 bias
xdcpp ib_cpp ib_cpp vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdcpi ib_cpi ib_cpi vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xvco tp tn vp vi b0 b1 b2 ib_vco pd vddo 0 vco
xcoil tp tn coil
* receivers' wires, 100 um each
cw_tpr tp 0 20f
cw_tnr tn 0 20f
* the seed standing in for the tank's thermal noise (see above)
ikick tn tp pulse(0 5u {tpd} 10p 10p 10p 1n)

xdiv tp tn dop don ib_div vdda 0 div_cml
xc2c dop don dco ib_div vdda 0 cml2cmos
cld dco 0 5f
* the clock buffer's pd follows the bias (its own stage runs); it loads the tank as in the other decks
xbuf tp tn ib_buf pdbias ckout vdda 0 clkbuf
cck ckout 0 200f

.csparam tstop={tstop}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
tran 1p $&tstop 0 7p
wrdata start.dat v(tp) v(tn)
echo "start_done = 1"
.endc
.end
