* tspc dev deck: both TSPC divide-by-2 stages as they stand in the chain.
* A CMOS edge source (30 ps edges) drives a 1.0/2.0 um inverter (the size of the converter's output stage),
* which drives tspc #1 at fin; tspc #1 drives tspc #2 through a wire; tspc #2 drives the real div4 through a
* wire.  Each tspc has its own supply source for its power.  Latches start from the .ic lists of the cells.
* Figures: ratio1 = f(q1)/fin (0.5 when it divides), ratio2 = f(q2)/fin (0.25), duty1, duty2,
* p1_uw, p2_uw (power of tspc #1 at fin and tspc #2 at fin/2), ok = 1 when both ratios are within 0.1%.
* Parameters: fin (Hz, default 2 GHz), tstep.  Run with -p fin=2.6e9 for the speed check.
.include header.spice
.include cells.spice
.param fin=2e9 tstep=2p
* params.spice comes after the defaults so that -p name=value overrides them
.include params.spice
.param tclk={1/fin} tr=30p

vsup vdd 0 {vdd}
* fin carried on a node so that the control block can read it
vfin nfin 0 {fin}
vs1 vdd1 0 {vdd}
vs2 vdd2 0 {vdd}
vsrc src 0 pulse(0 {vdd} {tclk/4} {tr} {tr} {tclk/2-tr} {tclk})
* driver: the converter's output inverter size (1.0/2.0 um)
xdp clk1 src vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn clk1 src 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wire from the converter to tspc #1: 20 um at 0.2 fF/um
cw_clk1 clk1 0 4f
xdiv1 clk1 q1 vdd1 0 tspc
* wire tspc #1 -> tspc #2: 20 um at 0.2 fF/um
cw_q1 q1 0 4f
xdiv2 q1 q2 vdd2 0 tspc
* wire tspc #2 -> div4: 20 um at 0.2 fF/um
cw_q2 q2 0 4f
xdiv4 q2 vdd o fbo vdd 0 div4
* div4's loads (circuits/pll.sp): o, 150 um of wire (30 fF) and fb's matched stage's input (about 10 fF); fbo, the
* wire to the logic and the logic's clock-tree buffer (the loop decks' cfbo)
cw_o o 0 40f
cw_fbo fbo 0 40f
cfbo fbo 0 8.6f

* known start state: the cells' .ic lists (q low, clk low)
.ic v(xdiv1.qb)={vdd} v(q1)=0 v(xdiv1.n1)=0 v(xdiv1.n2)={vdd} v(xdiv1.x)=0 v(xdiv1.y)=0 v(xdiv1.z)=0
.ic v(xdiv2.qb)={vdd} v(q2)=0 v(xdiv2.n1)=0 v(xdiv2.n2)={vdd} v(xdiv2.x)=0 v(xdiv2.y)=0 v(xdiv2.z)=0
.ic v(xdiv4.a1)={vdd} v(xdiv4.b1)=0 v(xdiv4.m1)={vdd} v(xdiv4.s1)={vdd} v(xdiv4.q1)=0 v(xdiv4.n1)={vdd}
.ic v(xdiv4.a2)=0 v(xdiv4.b2)={vdd} v(xdiv4.m2)=0 v(xdiv4.s2)={vdd} v(xdiv4.q2)=0 v(xdiv4.n2)={vdd}
.ic v(xdiv4.d1)={vdd} v(o)=0

.tran {tstep} {44*tclk} uic
.options method=trap

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let tc = v(nfin)[0]
* q1: 12 periods from its 3rd rising edge; q2: 6 periods from its 3rd rising edge
meas tran a1 when v(q1)=$&vh rise=3
meas tran b1 when v(q1)=$&vh rise=15
meas tran f1 when v(q1)=$&vh fall=1 td=$&a1
meas tran a2 when v(q2)=$&vh rise=3
meas tran b2 when v(q2)=$&vh rise=9
meas tran f2 when v(q2)=$&vh fall=1 td=$&a2
meas tran i1 avg i(vs1) from=$&a1 to=$&b1
meas tran i2 avg i(vs2) from=$&a2 to=$&b2
let ratio1 = (12/(b1-a1))/tc
let ratio2 = (6/(b2-a2))/tc
let duty1 = (f1-a1)/((b1-a1)/12)
let duty2 = (f2-a2)/((b2-a2)/6)
let p1_uw = -i1*v(vdd)[0]*1e6
let p2_uw = -i2*v(vdd)[0]*1e6
let ok = (abs(ratio1-0.5) lt 0.0005) and (abs(ratio2-0.25) lt 0.00025)
let fin_ghz = tc/1e9
echo "fin_ghz = $&fin_ghz"
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "duty1 = $&duty1"
echo "duty2 = $&duty2"
echo "p1_uw = $&p1_uw"
echo "p2_uw = $&p2_uw"
echo "ok = $&ok"
.endc
.end
