* clkbuf dev deck: the tank buffer between a tank-like source and the converter's clock load.
* Source: a differential 4 GHz sine (common mode 0.6 V, amp V peak a side, default 0.25 V = the interface's
* minimum) through 150 ohm rppd a side (the tank's parallel loss at 4 GHz is 302 ohm differential, coil model).
* ib: the bias cell's ib_buf output (its other outputs return to vdd).  Load at ckout: the converter's 200 fF
* plus 100 um of wire (20 fF).  clkbuf has its own supply source for its power.
* Figures: f_ghz, tr_ps and tf_ps (20-80 %, worst of 4 edges each), duty (mean of 4 periods at vdd/2),
* p_mw (clkbuf alone, 8 periods), cin_ff (capacitance the ip pin presents at 4 GHz, AC),
* pd_ckout (ckout with pd = 1, V) and pd_ua (clkbuf supply current with pd = 1).
.include header.spice
.include cells.spice
.param fin=4e9 amp=0.25 vcm=0.6 tstep=1p
* params.spice comes after the defaults so that -p name=value overrides them
.include params.spice

vsup vdd 0 {vdd}
vsb vddb 0 {vdd}
vpd pd 0 0
vfin nfin 0 {fin}
* the bias cell (pd low), ib_buf into the buffer, the other sinks returned to vdd
xbias pd ibv ibd ib ibp ibi vdd 0 bias
vrv ibv vdd 0
vrd ibd vdd 0
vrp ibp vdd 0
vri ibi vdd 0

* tank-like source: differential sine, 150 ohm rppd a side (w = 2u, l = 0.89u: 260*0.89/2.006 + 35 ohm)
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

.tran {tstep} 8n
.options method=trap

.control
set num_threads=1
run
let vv = v(vdd)[0]
set vdds = "$&vv"
let v20 = 0.2*vv
let v50 = 0.5*vv
let v80 = 0.8*vv
let fin = v(nfin)[0]
meas tran r1 when v(ckout)=$&v50 rise=1 td=5.9n
meas tran r5 when v(ckout)=$&v50 rise=5 td=5.9n
meas tran ff1 when v(ckout)=$&v50 fall=1 td=$&r1
meas tran ff2 when v(ckout)=$&v50 fall=2 td=$&r1
meas tran ff3 when v(ckout)=$&v50 fall=3 td=$&r1
meas tran ff4 when v(ckout)=$&v50 fall=4 td=$&r1
meas tran r2 when v(ckout)=$&v50 rise=2 td=5.9n
meas tran r3 when v(ckout)=$&v50 rise=3 td=5.9n
meas tran r4 when v(ckout)=$&v50 rise=4 td=5.9n
let per = (r5-r1)/4
let duty = ((ff1-r1)+(ff2-r2)+(ff3-r3)+(ff4-r4))/(4*per)
let f_ghz = 1/per/1e9
meas tran tr1 trig v(ckout) val=$&v20 rise=1 td=5.9n targ v(ckout) val=$&v80 rise=1 td=5.9n
meas tran tr2 trig v(ckout) val=$&v20 rise=2 td=5.9n targ v(ckout) val=$&v80 rise=2 td=5.9n
meas tran tr3 trig v(ckout) val=$&v20 rise=3 td=5.9n targ v(ckout) val=$&v80 rise=3 td=5.9n
meas tran tr4 trig v(ckout) val=$&v20 rise=4 td=5.9n targ v(ckout) val=$&v80 rise=4 td=5.9n
meas tran tf1 trig v(ckout) val=$&v80 fall=1 td=5.9n targ v(ckout) val=$&v20 fall=1 td=5.9n
meas tran tf2 trig v(ckout) val=$&v80 fall=2 td=5.9n targ v(ckout) val=$&v20 fall=2 td=5.9n
meas tran tf3 trig v(ckout) val=$&v80 fall=3 td=5.9n targ v(ckout) val=$&v20 fall=3 td=5.9n
meas tran tf4 trig v(ckout) val=$&v80 fall=4 td=5.9n targ v(ckout) val=$&v20 fall=4 td=5.9n
let tr_ps = 1e12*max(max(tr1,tr2),max(tr3,tr4))
let tf_ps = 1e12*max(max(tf1,tf2),max(tf3,tf4))
meas tran ib avg i(vsb) from=$&r1 to=$&r5
let p_mw = -ib*vv*1e3
meas tran vmax max v(ckout) from=$&r1 to=$&r5
meas tran vmin min v(ckout) from=$&r1 to=$&r5
echo "f_ghz = $&f_ghz"
echo "tr_ps = $&tr_ps"
echo "tf_ps = $&tf_ps"
echo "duty = $&duty"
echo "p_mw = $&p_mw"
echo "vmax = $&vmax"
echo "vmin = $&vmin"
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
.endc
.end
