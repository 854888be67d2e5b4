* div4 release deck: eight div4 cells on one 500 MHz clock source, each released at its own time (finding DR-15).
* Each case (subcircuit relcase) has what benches/div4.sp gives one cell:
*   clk:  the shared CMOS edge source (30 ps edges) through the case's own 1.0/2.0 um inverter (tspc's output
*         stage) and 20 um of wire;
*   rstb: the logic's reset, an edge source (50 ps edges) through a 0.5/1.0 um inverter pair and 100 um of wire,
*         low from the start and released at t0 + offK;
*   o:    150 um of wire into the real PFD's fb input (ref held low, rst high), in the place of fb's matched stage;
*   ofb:  the wire to the logic (100 um, doubled at the macro's edge) and the logic's clock-tree buffer (8.6 fF).
* The cells' supplies are one source (vs4) apart from the drivers' and loads' (vsup), for their power.
* The clock source falls at 0.5 ns + 2k ns, so clk rises at the cells' pins about 30 ps later: t0 = 4.5 ns is
* the nominal source edge of the 3rd rising clock edge, and offK places case K's release within the period
* after it (the command bench benches/div4_release.py sets offK; the defaults are its grid of eight phases).
* Writes div4_release.txt: time, then clk, rstb and o (fb) at each case's cell pins, then i(vs4).
* Run by hand: python3 -m pllbench.run benches/div4_release.sp --corner tt --cells div4,pfd
.include header.spice
.include cells.spice
.param fin=500e6 t0=4.5n tstop=20n tmax=20p
.param off0=0.095n off1=0.345n off2=0.595n off3=0.845n off4=1.095n off5=1.345n off6=1.595n off7=1.845n
* params.spice comes after the defaults so that -p name=value overrides them
.include params.spice
.param tclk={1/fin} tr=30p

vsup vdd 0 {vdd}
vs4 vdd4 0 {vdd}
* clock edge source, inverted by each case's driver: clk rises at about tclk/4 + k*tclk
vsrc src 0 pulse({vdd} 0 {tclk/4} {tr} {tr} {tclk/2-tr} {tclk})

.subckt relcase src vdd vdd4 params: trel=10n
* clock driver: tspc #2's output stage, and the wire tspc #2 -> div4 (20 um at 0.2 fF/um)
xdp clk src vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn clk src 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_clk clk 0 4f
* reset from the logic: low until trel, then a 50 ps edge through an inverter pair (a logic cell's output)
vrs rsrc 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
xr1p rs1 rsrc vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1n rs1 rsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2p rstb rs1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr2n rstb rs1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wire from the logic: 100 um at 0.2 fF/um
cw_rstb rstb 0 20f
xdiv clk rstb fb fbo vdd4 0 div4
* load: 150 um of wire (circuits/pll.sp cw_fb) and the PFD's fb input (ref low, rst high)
cw_fb fb 0 30f
xpfd 0 fb vdd up upb dn dnb vdd 0 pfd
* fb to the logic (circuits/pll.sp cw_fbo) and its clock-tree buffer (the loop decks' cfbo)
cw_fbo fbo 0 40f
cfbo fbo 0 8.6f
.ends relcase

xc0 src vdd vdd4 relcase trel={t0+off0}
xc1 src vdd vdd4 relcase trel={t0+off1}
xc2 src vdd vdd4 relcase trel={t0+off2}
xc3 src vdd vdd4 relcase trel={t0+off3}
xc4 src vdd vdd4 relcase trel={t0+off4}
xc5 src vdd vdd4 relcase trel={t0+off5}
xc6 src vdd vdd4 relcase trel={t0+off6}
xc7 src vdd vdd4 relcase trel={t0+off7}

* trap; steps of at most tmax (20 ps: the edges of 40-80 ps set smaller steps by truncation error)
.tran 5p {tstop} 0 {tmax}
.options method=trap

.control
set num_threads=1
save v(xc0.clk) v(xc0.rstb) v(xc0.fb) v(xc1.clk) v(xc1.rstb) v(xc1.fb) v(xc2.clk) v(xc2.rstb) v(xc2.fb)
+ v(xc3.clk) v(xc3.rstb) v(xc3.fb) v(xc4.clk) v(xc4.rstb) v(xc4.fb) v(xc5.clk) v(xc5.rstb) v(xc5.fb)
+ v(xc6.clk) v(xc6.rstb) v(xc6.fb) v(xc7.clk) v(xc7.rstb) v(xc7.fb) i(vs4)
run
set wr_singlescale
set wr_vecnames
wrdata div4_release.txt v(xc0.clk) v(xc0.rstb) v(xc0.fb) v(xc1.clk) v(xc1.rstb) v(xc1.fb) v(xc2.clk) v(xc2.rstb)
+ v(xc2.fb) v(xc3.clk) v(xc3.rstb) v(xc3.fb) v(xc4.clk) v(xc4.rstb) v(xc4.fb) v(xc5.clk) v(xc5.rstb) v(xc5.fb)
+ v(xc6.clk) v(xc6.rstb) v(xc6.fb) v(xc7.clk) v(xc7.rstb) v(xc7.fb) i(vs4)
let tend = time[length(time)-1]
let tend_ns = tend*1e9
echo "tend_ns = $&tend_ns"
.endc
.end
