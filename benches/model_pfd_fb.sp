* model_pfd_fb: the PFD's two path delays with fb from the real divider, as in the loop, for the loop model.
* In the loop, fb comes from div4's output stage over 150 um of wire (a fast CMOS edge) and the reference from its
* source through 2 kOhm with 100 ps edges over 100 um (a slow one), so the PFD's ref -> up and fb -> dn delays,
* read from mid-supply at its inputs as the loop bench reads the error, need not be equal; model_pump.sp drives
* both inputs alike.  This deck is model_pump.sp with fb from div4: the same bias, pumps, held filter nodes,
* monitor and wires, the same reference; div4 clocked at 500 MHz from a source through 2 kOhm (its clock edge sets
* only its clock-to-output delay, which the deck does not use).
* Cycles (reference edge k at t0 + k*tper): k = 0 rst high, div4 held; div4 released at t0 + 5.3 ns, so fb rises
* on the clock edge 100 ps before cycle 1's reference edge (div4: the 2nd rising edge after the release) and every
* 8 ns after; k = 1 reference near fb (settling); k = 2 reference lead ps before its nominal edge (fb lags:
* UP rises first, alone); k = 3 reference lead ps after it (fb leads: DN rises first, alone).  lead = 1 ns, since
* fb's delay from its clock edge moves by corner (about 190 ps at ff_cold, 405 ps at ss_hot with this clock):
* each path delay is read with the other input 0.5 ns or more away.
* Figures: dref_ps (ref -> up at mid-supply, cycle 2), dfb_ps (fb -> dn, cycle 3), e2_ps and e3_ps (fb - ref at the
* inputs in cycles 2 and 3; the deck's own check that each edge was alone).
* Trap, 5 ps step ceiling (as model_pump.sp), one thread.
* Use: python3 -m pllbench.run benches/model_pfd_fb.sp --corner tt --cells bias,pfd,cp_prop,cp_int,lf,pemon,div4
.include header.spice
.include cells.spice
.param tper=8n tedge=100p t0=2n rsrc=2k lead=1n vih=0.6 tmax=5p
.include params.spice
.option klu

vddo vdd 0 {vdd}

* ---- bias, pumps and filter, nodes held (model_pump.sp) ----
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
cw_ib_cpp ib_cpp 0 12f
cw_ib_cpi ib_cpi 0 12f
xcpp up upb dn dnb ib_cpp vp vdd 0 cp_prop
xcpi up upb dn dnb ib_cpi vi vdd 0 cp_int
xlf vp vi pre vdd 0 lf
vpre pre 0 0
cw_vp vp 0 16f
cw_vi vi 0 16f
vhp vp 0 {vdd/2}
vhi vi 0 {vih}

* ---- reference: through 2 kOhm, 100 um of wire (doubled at the macro's edge), as model_pump.sp ----
.param tk0={t0} tk1={t0+tper} tk2={t0+2*tper} tk3={t0+3*tper} th={tper/2}
vr sref 0 pwl(0 0
+ {tk0} 0 {tk0+tedge} {vdd} {tk0+th} {vdd} {tk0+th+tedge} 0
+ {tk1} 0 {tk1+tedge} {vdd} {tk1+th} {vdd} {tk1+th+tedge} 0
+ {tk2-lead} 0 {tk2-lead+tedge} {vdd} {tk2-lead+th} {vdd} {tk2-lead+th+tedge} 0
+ {tk3+lead} 0 {tk3+lead+tedge} {vdd} {tk3+lead+th} {vdd} {tk3+lead+th+tedge} 0)
rr sref ref {rsrc}
* the receiver at the macro's edge (circuits/pll.sp): 10 um of stub at the pin, doubled at the edge; then its
* 100 um of wire into the PFD
cw_ref ref 0 4f
xrxr ref refr vdd 0 refrx
cw_refr refr 0 20f

* ---- fb from div4 (circuits/pll.sp: 3 fF on its clock, 150 um back to the PFD, its tap to the logic) ----
* clock rising 100 ps before each reference edge (a rise every 2 ns), the divider released in a low phase
.param tcr={t0-100p} trel={t0+5.3n}
vck sck 0 pulse(0 {vdd} {tcr} {tedge} {tedge} {1n-tedge} 2n)
rck sck c500 {rsrc}
cw_c500 c500 0 3f
vdr sdrb 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
rdr sdrb div_rstb {rsrc}
xdiv4 c500 div_rstb fb fbo vdd 0 div4
cw_fb fb 0 30f
* fb to the logic (circuits/pll.sp cw_fbo) and the logic's clock-tree buffer (loop decks' cfbo)
cw_fbo fbo 0 40f
cfbo fbo 0 8.6f
* the matched stage beside the PFD, its output wire as long as the reference receiver's
xrxf fb fbr vdd 0 refrx
cw_fbr fbr 0 20f

* rst high over cycle 0, falling between cycles 0 and 1 (both inputs low)
vrs srst 0 pwl(0 {vdd} {tk0+th+1n} {vdd} {tk0+th+1n+tedge} 0)
rrs srst rst {rsrc}
cw_rst rst 0 40f

* ---- the PFD, the monitor and the wires to the pumps (circuits/pll.sp) ----
xpfd refr fbr rst up upb dn dnb vdd 0 pfd
xmon up dn flag vdd 0 pemon
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_flag flag 0 40f

.options method=trap
* stop 0.5 ns after cycle 3's reference edge: DN rose before it, and the edge's mid-supply crossing is 0.15 ns in
.csparam vh={vdd/2} tmaxv={tmax} tstop={tk3+lead+500p}
.csparam w2a={tk2-th} w3a={tk3-th}
.control
set num_threads=1
tran 1p $&tstop 0 $&tmaxv
set vhs = $&vh
meas tran dref trig v(ref) val=$vhs rise=1 td=$&w2a targ v(up) val=$vhs rise=1 td=$&w2a
meas tran e2 trig v(ref) val=$vhs rise=1 td=$&w2a targ v(fb) val=$vhs rise=1 td=$&w2a
meas tran dfb trig v(fb) val=$vhs rise=1 td=$&w3a targ v(dn) val=$vhs rise=1 td=$&w3a
meas tran e3 trig v(ref) val=$vhs rise=1 td=$&w3a targ v(fb) val=$vhs rise=1 td=$&w3a
let dref_ps = dref*1e12
let dfb_ps = dfb*1e12
let e2_ps = e2*1e12
let e3_ps = e3*1e12
echo "dref_ps = $&dref_ps"
echo "dfb_ps = $&dfb_ps"
echo "e2_ps = $&e2_ps"
echo "e3_ps = $&e3_ps"
.endc
.end
