* clkbuf: the clock buffer alone, from a tank-like differential 4 GHz source into the converter's clock load.
* Start: the operating point with each sine at its common mode, so the AC couplings start at their DC point and
*   settle to the swing's rectified average (R*C 1.2-1.4 ns in the stages, 3.8 ns at the pair's gates,
*   circuits/clkbuf.sp) before tmeas.
.include header.spice
.include cells.spice
* amp: 0.10 V peak a side, below every settled tank swing that the ckout bench reads (least 0.131 V at ss_hot's
* process, -40 C, 1.14 V), so the buffer is judged at a harder drive than it meets; vcm: the tank's oscillating
* common mode at ss_hot (benches/vco_settle.py START; 0.46-0.57 V over the corners and crossings, and the input
* is AC-coupled).  Window and step: see the tran line.
.param fin=4e9 amp=0.10 vcm=0.52 tmeas=8n tstop=11n tmax=5p
* params.spice comes after the defaults so that -p name=value overrides them
.include params.spice

vsup vdd 0 {vdd}
vsb vddb 0 {vdd}
vpd pd 0 0
* the bias cell (pd low), ib_buf into the buffer, the other sinks returned to vdd
xbias pd ibv ibd ib ibp ibi vdd 0 bias
vrv ibv vdd 0
vrd ibd vdd 0
vrp ibp vdd 0
vri ibi vdd 0

* tank-like source: differential sine, 150 ohm rppd a side (the tank's parallel loss at 4 GHz is 302 ohm
* differential, coil model; w = 2u, l = 0.89u: 260*0.89/2.006 + 35 ohm)
vsp sp 0 sin({vcm} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {amp} {fin} 0 0 180)
xrsp sp ipx 0 rppd w=2u l=0.89u
xrsn sn in 0 rppd w=2u l=0.89u
* zero-volt source in the ip path: its AC excitation gives the input admittance
vacp ipx ip dc 0 ac 1
xbuf ip in ib pd ckout vddb 0 clkbuf
* converter clock load 200 fF and 100 um of wire at 0.2 fF/um
cload ckout 0 200f
cw_ckout ckout 0 20f

.csparam tmeas={tmeas}
.csparam tstop={tstop}
.csparam tmax={tmax}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(ckout) i(vsb) v(vdd) v(ip) i(vacp)
* trap with a 5 ps ceiling (50 steps a period), written from tmeas = 8 ns to 11 ns (8 periods from the first
* rising crossing need 2.25 ns).  At ss_hot's process, -40 C, 1.14 V (schematic) duty_pct read 51.554 against
* 51.573 with a 1 ps ceiling from 14 ns (51.572 with 4 ps from 30 ns: settled), edge_ps 29.18 against 28.88;
* from 6 ns it read 0.13 point low, the couplings still settling, at 1 ps and 4 ps alike.
tran 1p $&tstop $&tmeas $&tmax
wrdata clkbuf.dat v(ckout) i(vsb)
let vsup = v(vdd)
let vdd_v = vsup[0]
echo "vdd_v = $&vdd_v"
set vdds = "$&vdd_v"
* input capacitance of ip at the bias point, 4 GHz
ac lin 1 4e9 4e9
let yin = i(vacp)/v(ip)
let cin_ff = 1e15*imag(yin)/(2*pi*4e9)
let gin_us = 1e6*real(yin)
echo "cin_ff = $&cin_ff"
echo "gin_us = $&gin_us"
* power-down: pd = vdd, operating point
alter vpd dc = $vdds
op
let pd_ckout = v(ckout)
let pd_ua = -1e6*i(vsb)
echo "pd_ckout = $&pd_ckout"
echo "pd_ua = $&pd_ua"
echo "clkbuf_done = 1"
.endc
.end
