* cp_int dev deck (tt): UP and DN currents and their mismatch over out = 0.35-0.85 V; dump buffer error.
* ib from the bias cell's ib_cpi; its other outputs loaded by their consumers' diode PMOS (W/L 10u/0.5u).
* out held by a bench source (the filter's C_i stands there in the loop); up/dn static at the rails through
* 2 kOhm (PFD driver stand-in for DC); the dump buffer runs as in the loop.
.include header.spice
.include cells.spice
.include params.spice
vsup vdd 0 {vdd}
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl4 ib_cpp ib_cpp vdd vdd sg13_lv_pmos w=5u l=0.5u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* gate drives: vu = 1 selects UP, vd = 1 selects DN
vu u0 0 0
vub ub0 0 {vdd}
vd d0 0 0
vdb db0 0 {vdd}
ru u0 up 2k
rub ub0 upb 2k
rd d0 dn 2k
rdb db0 dnb 2k
xdut up upb dn dnb ib_cpi out vdd 0 cp_int
vout out 0 0.6
.control
set num_threads=1
op
let vs = v(vdd)
set vsv = $&vs
* UP on, DN off: current out of the pump into vout is -i(vout)
alter vu dc = $vsv
alter vub dc = 0
dc vout 0.35 0.85 0.05
let iup = i(vout)
alter vu dc = 0
alter vub dc = $vsv
alter vd dc = $vsv
alter vdb dc = 0
dc vout 0.35 0.85 0.05
let idn = -i(vout)
* both dumping (the state between pulses): the buffer holds dmp at out
alter vd dc = 0
alter vdb dc = $vsv
dc vout 0.35 0.85 0.05
let iu = dc1.iup
let idn = dc2.idn
let mm = (iu - idn) / ((iu + idn) / 2)
let amm = abs(mm)
let mmax = vecmax(amm)
let iu06 = iu[5]
let id06 = idn[5]
let ipin = v(dc3.ib_cpi)
let vpin = ipin[5]
let dmperr = v(dc3.xdut.dmp) - v(dc3.out)
let dmax = vecmax(abs(dmperr))
let ii_ua = 1e6 * (iu06 + id06) / 2
let mm_pct = 100 * mmax
let dmp_mv = 1000 * dmax
echo "ii_ua = $&ii_ua"
echo "iup_ua = $&iu06"
echo "mismatch_pct = $&mm_pct"
echo "ib_pin_v = $&vpin"
echo "dump_err_mv = $&dmp_mv"
print mm dmperr
.endc
.end
