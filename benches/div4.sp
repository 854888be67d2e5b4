* div4 dev deck: the static divide-by-4 at 500 MHz, with reset and release.
* clk: a CMOS edge source (30 ps edges) through a 1.0/2.0 um inverter (tspc's output stage) and 20 um of wire;
* the source falls at tclk/4 + k*tclk, so clk rises at div4's pin about 40 ps after 0.5 + 2k ns (tt) and falls
* about 1 ns later.
* rstb: the logic's reset, an edge source (50 ps edges) through a 0.5/1.0 um inverter pair and 100 um of wire;
* low from the start, released at trel: trel = 6n reaches the pin in the middle of a clock-low half, trel = 5n
* in the middle of a clock-high half (the case of finding DR-15, where the first landing's cell raised o at the
* release).  benches/div4_release.py sweeps sixteen release phases (the sign-off rows).
* Loads as in the loop (circuits/pll.sp): o over 150 um into fb's matched stage (refrx), whose output drives 20 fF
* and the real PFD's fb input (ref held low, rst high); ofb over the logic's 40 fF of wire into its clock-tree
* buffer (8.6 fF).  div4 has its own supply source for its power.
* Figures: nedge = the rising clk edge after release (counted at div4's clk pin) on which o first rises
* (2 by design; 0 when o rises before any clock edge); held_v = highest o while rstb is low; ratio = f(o)/fin
* (0.25); duty (o, 4 periods); tdr_ps, tdf_ps = clk rising edge to o rising / falling (50 % to 50 %);
* tr_ps = o's 20-80 % rise at the matched stage's input; trb_ps = ofb's 20-80 % rise at the logic's input;
* p_uw = div4 power over 4 periods.
* Figures of the cell with both output stages (DR-35), schematic (pfd extracted), this deck with trel = 6n: tt:
* nedge 2, held_v 1.1 mV, ratio 0.25, duty 50.1 %, tdr/tdf 348/358 ps, tr/trb 79/134 ps, 39.0 uW; ss_hot: nedge
* 2, duty 50.2 %, tdr/tdf 496/509 ps, tr/trb 111/189 ps, 34.7 uW; ff_cold: nedge 2, duty 50.1 %, tdr/tdf 250/256
* ps, tr/trb 58/95 ps, 43.7 uW.  The first landing's cell gave nedge 0 at trel = 5n (tt): o rose at the release.
.include header.spice
.include cells.spice
.param fin=500e6 tstep=2p trel=6n
* params.spice comes after the defaults so that -p name=value overrides them
.include params.spice
.param tclk={1/fin} tr=30p

vsup vdd 0 {vdd}
vs4 vdd4 0 {vdd}
vfin nfin 0 {fin}
vtrel ntrel 0 {trel}
* clock edge source, inverted by the driver: clk rises at tclk/4 + tclk/2 + k*tclk
vsrc src 0 pulse({vdd} 0 {tclk/4} {tr} {tr} {tclk/2-tr} {tclk})
xdp clk src vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn clk src 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wire tspc #2 -> div4: 20 um at 0.2 fF/um
cw_clk clk 0 4f
* reset from the logic: low until trel
vrs rsrc 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
xr1p rs1 rsrc vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1n rs1 rsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2p rstb rs1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr2n rstb rs1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wire from the logic: 100 um at 0.2 fF/um
cw_rstb rstb 0 20f
xdiv clk rstb fb fbo vdd4 0 div4
* o: 150 um to fb's matched stage, its 20 fF of output wire and the PFD's fb input (ref low, rst high)
cw_fb fb 0 30f
xrxf fb fbr vdd 0 refrx
cw_fbr fbr 0 20f
xpfd 0 fbr vdd up upb dn dnb vdd 0 pfd
* ofb: 100 um to the logic, doubled at the macro's edge, and its clock-tree buffer (sg13g2_buf_8's input)
cw_fbo fbo 0 40f
cfbo fbo 0 8.6f

.tran {tstep} {trel+10*4*tclk}
.options method=trap

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let tc = 1/v(nfin)[0]
let trel = v(ntrel)[0]
meas tran held_v max v(fb) from=0 to=$&trel
meas tran c1 when v(clk)=$&vh rise=1 td=$&trel
meas tran c2 when v(clk)=$&vh rise=2 td=$&trel
meas tran c3 when v(clk)=$&vh rise=3 td=$&trel
meas tran c4 when v(clk)=$&vh rise=4 td=$&trel
meas tran o1 when v(fb)=$&vh rise=1 td=$&trel
meas tran of1 when v(fb)=$&vh fall=1 td=$&trel
let nedge = (c1 lt o1) + (c2 lt o1) + (c3 lt o1)
let tdr_ps = 1e12*(o1 - c2)
let tdf_ps = 1e12*(of1 - c4)
meas tran oa when v(fb)=$&vh rise=3 td=$&trel
meas tran ob when v(fb)=$&vh rise=7 td=$&trel
meas tran ofa when v(fb)=$&vh fall=1 td=$&oa
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
meas tran r20 when v(fb)=$&v20 rise=3 td=$&trel
meas tran r80 when v(fb)=$&v80 rise=3 td=$&trel
meas tran rb20 when v(fbo)=$&v20 rise=3 td=$&trel
meas tran rb80 when v(fbo)=$&v80 rise=3 td=$&trel
let tr_ps = 1e12*(r80 - r20)
let trb_ps = 1e12*(rb80 - rb20)
meas tran i4 avg i(vs4) from=$&oa to=$&ob
let ratio = (4/(ob-oa))*tc
let duty = (ofa-oa)/((ob-oa)/4)
let p_uw = -i4*v(vdd)[0]*1e6
let held_v = held_v
echo "nedge = $&nedge"
echo "held_v = $&held_v"
echo "ratio = $&ratio"
echo "duty = $&duty"
echo "tdr_ps = $&tdr_ps"
echo "tdf_ps = $&tdf_ps"
echo "tr_ps = $&tr_ps"
echo "trb_ps = $&trb_ps"
echo "p_uw = $&p_uw"
.endc
.end
