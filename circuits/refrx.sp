* refrx: clock receiver, four CMOS inverters (non-inverting).  Two instances in the PLL: at the macro's edge on
* the reference pin, and as the matched stage on fb beside the PFD, so that the PFD's two inputs are driven by
* identical stages into identical loads (RC-6).  Ports: in out vdd vss.
*
* The reference arrives through 2 kOhm with 100 ps edges, a ramp that no corner changes; fb comes from div4's
* output stage over 150 um of wire, an edge that follows the corner (about 50 ps 20-80 % at ff_cold, 115 ps at
* ss_hot at this stage's input).  A stage's delay, read from its input's mid-supply crossing, grows with its input
* edge's length; stage 1 is the only one that sees the two different edges, so it is made nearly blind to them:
* a wide NMOS under a unit PMOS puts its threshold below mid-supply, so that on a rising input it has begun to
* switch when the input crosses mid-supply, and a slow edge's longer approach offsets its slower overdrive.  The
* PFD uses the rising edges alone, the edges that stage 1's NMOS takes.
* Figures: benches/model_pfd_fb.sp (the PFD's path skew with the loop's drives, row pfd_path_skew_loop).
*
* Sizes: L = 0.13 um.  Junctions: as = ad = w*0.34u, ps = pd = 2*(w+0.34u), one finger each.
.subckt refrx in out vdd vss
* stage 1: NMOS 5 um under a 1 um PMOS: threshold well below mid-supply; of 4, 5, 5.5 and 6 um the width whose path
* skew stays least at the three corners and at ff, 125 C, 1.26 V, where a wider NMOS over-compensates fb's fast
* edge (docs/attempts/RC-6.md, attempt 2); about 10 fF of input, 25 ps of RC behind the reference's 2 kOhm.  It
* drives stage 2 alone (fan-out 1 by the inv_delay table's unit input, 3 fF)
xp1 m1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 m1 in vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* stages 2-4 taper 1x, 2x, 4x of the unit inverter (0.5/1 um, Wp/Wn = 2 for equal edges, inv_delay table) at
* fan-out about 2 each; stage 4 (10.4 fF of input) drives 20 fF of wire and the PFD's 3 fF input
xp2 m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp3 m3 m2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 m3 m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 out m3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn4 out m3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends refrx
