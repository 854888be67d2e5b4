* ckout: the converter clock at the IP's output.  Bias cell -> vco (tail from ib_vco) with its coil, the tank
* loaded by the divider's input (div_cml with cml2cmos as its load, on the shared ib_div net) and by the clock
* buffer (clkbuf from ib_buf) driving the converter's 200 fF plus the 20 fF of wire to the macro's pin.
* Band code 4 at vi = vp = 0.6 V through the loop filter's impedances, as benches/vco.sp.  Wires between the
* blocks are circuits/pll.sp's (cw_*), the vco cell's own tank bus inside it.
* Parameters (params.spice): tstop (s), tmeas (s: the window tmeas-tstop, the only part written), cm0 (V: the
*   tank's oscillating common mode), dv0 (V: tp - tn at t = 0, the coil's series drop at its peak current,
*   I_pk * 2.925 ohm); benches/ckout.py takes cm0 and dv0 from the corner's stored start (benches/vco_settle.py).
*   vi, vp (V) and code default to 0.6, 0.6 and 4.
* Start: `.ic` without `uic` holds tp and tn at cm0 +- dv0/2 for the operating point, so the tank starts at a zero
*   crossing of tp - tn with the coil at its peak current, at its oscillating common mode (DR-12); at another
*   temperature or supply than the corner's the stored start is a little off and the tank's amplitude settles
*   from it before the window.
* Output: ckout.dat, the window's time, v(ckout), v(tp), v(tn) (wrdata), read by benches/ckout.py; the deck
*   prints vdd_v (the supply it ran at) and ckout_done.
* Trap, 5 ps maximum step (50 a period at 4 GHz).  Against 1 ps at ff_cold, -40 C, 1.26 V (the fastest edges),
*   edge_ps read 0.5 ps slower, high_pct and low_pct (the phases' plateau levels) within 0.003 points, duty_pct
*   within 0.02 points (63 ns runs, schematic, working tree); against 2 ps at ss_hot, 125 C, 1.14 V (the slowest
*   edges) edge_ps 0.24 ps slower: the edge errors on the failing side, for 0.8 times the CPU of a 4 ps ceiling
*   (24 ns runs).  The overshoot and undershoot (peak_pct, trough_pct) read 0.14 and 0.11 points short of 1 ps's.
* Use: python3 -m pllbench.run benches/ckout.sp --corner tt --cells bias,vco,div_cml,cml2cmos,clkbuf
*       -p tstop=63n -p tmeas=60n -p cm0=0.485 -p dv0=0.0611
.include header.spice
.include cells.spice
.param vi=0.6 vp=0.6 code=4 tmax=5p
* params.spice comes after the defaults so that -p name=value overrides them
.include params.spice
* KLU in place of the kit's default Sparse 1.3: the same figures to the digits printed, 8 % less CPU (24 ns runs
* at ss_hot, 125 C, 1.14 V, schematic)
.option klu

.param b0v={vdd*(code - 2*floor(code/2))}
.param b1v={vdd*(floor(code/2) - 2*floor(code/4))}
.param b2v={vdd*floor(code/4)}

vdda vdda 0 {vdd}

* control voltages through the loop filter's own impedances: vp through 7.0 kOhm with 1.0 pF (R_p, C_p),
* vi onto 15 pF (C_i) through 1 kOhm (the integral pump's output resistance is far higher; DC here)
vvp vps 0 {vp}
rvp vps vp 7.0k
cvp vp 0 1.0p
vvi vis 0 {vi}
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
cw_ib_vco ib_vco 0 30f
cw_ib_div ib_div 0 24f
cw_ib_buf ib_buf 0 36f

xvco tp tn vp vi b0 b1 b2 ib_vco pd vdda 0 vco
xcoil tp tn coil
* the stubs from the vco cell's tank bus into the divider's and the buffer's pins
cw_tp tp 0 4f
cw_tn tn 0 4f

xdcml tp tn d2p d2n ib_div vdda 0 div_cml
cw_d2p d2p 0 4f
cw_d2n d2n 0 4f
xc2c d2p d2n c2 ib_div vdda 0 cml2cmos
* cml2cmos output: its wire and the first TSPC stage's clock input, stated as 5 fF
cw_c2 c2 0 4f
cld c2 0 5f

* the clock buffer into the converter's 200 fF, 50 um to the macro's pin doubled at the edge (20 fF)
xbuf tp tn ib_buf pd ckout vdda 0 clkbuf
cw_ckout ckout 0 20f
cck ckout 0 200f

.ic v(tp)={cm0 + dv0/2} v(tn)={cm0 - dv0/2}
.csparam tstop={tstop}
.csparam tmeas={tmeas}
.csparam tmax={tmax}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(ckout) v(tp) v(tn) v(vdda)
tran 1p $&tstop $&tmeas $&tmax
wrdata ckout.dat v(ckout) v(tp) v(tn)
let vsup = v(vdda)
let vdd_v = vsup[0]
echo "vdd_v = $&vdd_v"
echo "ckout_done = 1"
.endc
.end
