* clkbuf dev deck: the tank buffer between a tank-like source and the converter's clock load.
* Source: a differential 4 GHz sine (common mode vcm, default 0.5 V; amp V peak a side, default 0.25 V) through
* 150 ohm rppd a side (the tank's parallel loss at 4 GHz is 302 ohm differential, coil model).
* ib: the bias cell's ib_buf output (its other outputs return to vdd).  Load at ckout: the converter's 200 fF
* plus 100 um of wire (20 fF).  clkbuf has its own supply source for its power.
* Window: the buffer's AC couplings settle within about 4 ns of the start (R*C 1.2-1.4 ns, circuits/clkbuf.sp),
* so ckout is read over 8 whole periods from its first rising crossing of vdd/2 after 14 ns.
* Figures: f_ghz; duty_pct (high time at vdd/2 over the 8 periods); high_pct (the least of the 8 periods'
* maxima) and low_pct (the greatest of their minima), % of vdd; tr_ps, tf_ps (the slowest 20-80 % rising and
* falling edge of the 8) and edge_ps (the slower of the two); p_mw (clkbuf alone over the 8 periods); cin_ff,
* gin_us (what the ip pin presents at 4 GHz, AC at the DC point); pd_ckout (V) and pd_ua (clkbuf's supply
* current) with pd = 1.
* Use: python3 -m pllbench.run benches/clkbuf.sp --corner ss_hot --temp -40 --vdd 1.14 --cells bias,clkbuf
*   -p amp=0.08
.include header.spice
.include cells.spice
.param fin=4e9 amp=0.25 vcm=0.5 tstep=1p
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

.tran {tstep} 17.5n
.options method=trap

.control
set num_threads=1
run
let vv = v(vdd)[0]
set vdds = "$&vv"
let v20 = 0.2*vv
let v50 = 0.5*vv
let v80 = 0.8*vv
* the 9 rising crossings that bound 8 whole periods, and the falling crossing inside each period
meas tran r1 when v(ckout)=$&v50 rise=1 td=14n
meas tran r9 when v(ckout)=$&v50 rise=9 td=14n
let per = (r9 - r1)/8
let f_ghz = 1/per/1e9
let hsum = 0
let hmin = 1e3
let lmax = -1e3
let trw = 0
let tfw = 0
let k = 1
while k < 9
  let kn = k + 1
  meas tran rk when v(ckout)=$&v50 rise=$&k td=14n
  meas tran rn when v(ckout)=$&v50 rise=$&kn td=14n
  meas tran fk when v(ckout)=$&v50 fall=1 td=$&rk
  let hsum = hsum + fk - rk
  meas tran vmx max v(ckout) from=$&rk to=$&rn
  meas tran vmn min v(ckout) from=$&rk to=$&rn
  if vmx < hmin
    let hmin = vmx
  end
  if vmn > lmax
    let lmax = vmn
  end
  * each edge from a quarter period before its vdd/2 crossing, inside the low (high) phase before it
  let ta = rk - per/4
  let tb = fk - per/4
  meas tran trk trig v(ckout) val=$&v20 rise=1 td=$&ta targ v(ckout) val=$&v80 rise=1 td=$&ta
  meas tran tfk trig v(ckout) val=$&v80 fall=1 td=$&tb targ v(ckout) val=$&v20 fall=1 td=$&tb
  if trk > trw
    let trw = trk
  end
  if tfk > tfw
    let tfw = tfk
  end
  let k = k + 1
end
let duty_pct = 100*hsum/(r9 - r1)
let high_pct = 100*hmin/vv
let low_pct = 100*lmax/vv
let tr_ps = 1e12*trw
let tf_ps = 1e12*tfw
* an edge is 20-80 % only where every period reaches both levels: otherwise the run stops with an error
if hmin < v80
  echo "Error: ckout stays below 80 % of vdd in a period; no 20-80 % edge"
end
if lmax > v20
  echo "Error: ckout stays above 20 % of vdd in a period; no 20-80 % edge"
end
let edge_ps = tr_ps
if tf_ps > tr_ps
  let edge_ps = tf_ps
end
meas tran ib avg i(vsb) from=$&r1 to=$&r9
let p_mw = -ib*vv*1e3
echo "f_ghz = $&f_ghz"
echo "duty_pct = $&duty_pct"
echo "high_pct = $&high_pct"
echo "low_pct = $&low_pct"
echo "tr_ps = $&tr_ps"
echo "tf_ps = $&tf_ps"
echo "edge_ps = $&edge_ps"
echo "p_mw = $&p_mw"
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
