* vco: oscillator dev bench at one operating point.  Bias cell -> vco (tail from ib_vco), coil pi model outside
* the cell, tank loaded by the divider's input (div_cml, with cml2cmos as its load and on the shared ib_div net)
* and by the clock buffer (clkbuf) driving the converter's 200 fF.
* Parameters (params.spice, all required): vi, vp (V), code (band 0..7, code 0 slowest),
*   tstop (s), tmeas (s: start of the measuring window, which runs to tstop),
*   cm0 (V: the tank's oscillating common mode), dv0 (V: tp - tn at t = 0, the coil's series drop at its peak
*   current, I_pk * 2.925 ohm; benches/vco.py takes both from a first run at the corner).
* Start: `.ic` without `uic` holds tp and tn at cm0 +- dv0/2 for the operating point, so the coil starts with
*   dv0/2.925 ohm in it, at a zero crossing of tp - tn: the tank starts with its steady energy at its oscillating
*   common mode, and the AC-coupled nodes start near their final state (tool-notes: `.ic` on a tank; DR-12).
* Figures: f_ghz (12 periods of differential zero crossings from the window's start), amp_se_v (single-ended
*   peak of tp about its mean), cm_v (mean of (tp+tn)/2), power_mw (the vco's own supply, ib's 100 uA included),
*   vb2_v (middle varactor gate level), ts_v and ts_min_v (tail node: mean and least), tail_vsd_v and
*   tail_vdsat_v (the tail device's VSD and the model's Vdsat, means over the window; the kit's PSP reports a
*   PMOS's vds and vdss as magnitudes), il0_ma (coil current at
*   t = 0, for the start check).
* Waveforms of the window (tp, tn, the vco's supply current and voltage, the bank switches' gate g_k and
*   terminals x_k, y_k) go to vco.dat for benches/vco.py.
* Trap, 5 ps maximum step (50 a cycle at 4 GHz).
* Use: python3 -m pllbench.run benches/vco.sp --corner tt --cells bias,vco,div_cml,cml2cmos,clkbuf
*       -p vi=0.6 -p vp=0.6 -p code=4 -p tstop=18n -p tmeas=12n -p cm0=0.52 -p dv0=0.064
.include header.spice
.include cells.spice
.include params.spice

.param b0v={vdd*(code - 2*floor(code/2))}
.param b1v={vdd*(floor(code/2) - 2*floor(code/4))}
.param b2v={vdd*floor(code/4)}

* supplies: the vco alone on vddo, the rest on vdda
vddo vddo 0 {vdd}
vdda vdda 0 {vdd}

* control voltages through the loop filter's own impedances: vp through 7.0 kOhm with 1.0 pF (R_p, C_p),
* vi onto 15 pF (C_i) through 1 kOhm (the integral pump's output resistance is far higher; DC here)
vvp vps 0 {vp}
rvp vps vp 7.0k
cvp vp 0 1.0p
vvi vis 0 {vi}
rvi vis vi 1k
cvi vi 0 15p
* band bits and power-down from logic drivers: 1 kOhm source, 50 ps edges (static here)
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

* the clock buffer, driving the converter's 200 fF clock load
xbuf tp tn ib_buf pd ckout vdda 0 clkbuf
cck ckout 0 200f

.ic v(tp)={cm0 + dv0/2} v(tn)={cm0 - dv0/2}
* run length and window for the control block
.csparam tstop={tstop}
.csparam tmeas={tmeas}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) i(vddo) v(vddo) v(xvco.g0) v(xvco.x0) v(xvco.y0) v(xvco.g1) v(xvco.x1) v(xvco.y1) v(xvco.g2) v(xvco.x2) v(xvco.y2) v(xvco.vb2) v(xvco.ts) @l.xcoil.ls[i] @n.xvco.xmt.nsg13_lv_pmos[vds] @n.xvco.xmt.nsg13_lv_pmos[vdss]
tran 1p $&tstop 0 5p
wrdata vco.dat v(tp) v(tn) i(vddo) v(vddo) v(xvco.g0) v(xvco.x0) v(xvco.y0) v(xvco.g1) v(xvco.x1) v(xvco.y1) v(xvco.g2) v(xvco.x2) v(xvco.y2)
let vd = v(tp) - v(tn)
let vc = (v(tp) + v(tn))/2
let ilc = @l.xcoil.ls[i]
let vsdt = @n.xvco.xmt.nsg13_lv_pmos[vds]
let vdst = @n.xvco.xmt.nsg13_lv_pmos[vdss]
meas tran t_a when vd=0 rise=1 td=$&tmeas
meas tran t_b when vd=0 rise=13 td=$&tmeas
meas tran vcm avg vc from=$&tmeas to=$&tstop
meas tran vtpmax max v(tp) from=$&tmeas to=$&tstop
meas tran vtpmin min v(tp) from=$&tmeas to=$&tstop
meas tran iddo avg i(vddo) from=$&tmeas to=$&tstop
meas tran vbm avg v(xvco.vb2) from=$&tmeas to=$&tstop
meas tran vtsm avg v(xvco.ts) from=$&tmeas to=$&tstop
meas tran vtsmin min v(xvco.ts) from=$&tmeas to=$&tstop
meas tran vsdm avg vsdt from=$&tmeas to=$&tstop
meas tran vdsatm avg vdst from=$&tmeas to=$&tstop
let f_ghz = 12/(t_b - t_a)/1e9
let amp = (vtpmax - vtpmin)/2
let vsup = v(vddo)
let pmw = -iddo*vsup[0]*1e3
let il0 = ilc[0]*1e3
echo "f_ghz = $&f_ghz"
echo "amp_se_v = $&amp"
echo "cm_v = $&vcm"
echo "power_mw = $&pmw"
echo "vb2_v = $&vbm"
echo "ts_v = $&vtsm"
echo "ts_min_v = $&vtsmin"
echo "tail_vsd_v = $&vsdm"
echo "tail_vdsat_v = $&vdsatm"
echo "il0_ma = $&il0"
.endc
.end
