* div4: static CMOS divide-by-4, a 2-bit Johnson counter of two positive-edge master-slave flops, with an
* asynchronous reset whose release is taken only while clk is low (finding DR-15).  Ports: clk rstb o ofb vdd vss.
* 500 MHz in, o = fb at 125 MHz, duty 50 % by construction (both edges of o follow rising edges of clk).  o drives
* the PFD's matched stage alone; ofb, the same signal from a second output stage, drives the controller's fb
* (DR-35), so that the load on the logic's route does not reach the PFD's input edge.
*
* Latch nodes for .ic (the loop bench starts every divider latch by .ic, DR-5): the state just after reset,
* clk low and rstb high (counter in state 00):
*   at vdd: a1 m1 s1 n1 b2 s2 n2 d1 clkb
*   at 0:   b1 q1 a2 m2 q2 clkd rst, and the net on the o port (ofb follows d1 from the operating point)
*   .ic v(X.a1)=vdd v(X.b1)=0 v(X.m1)=vdd v(X.s1)=vdd v(X.q1)=0 v(X.n1)=vdd
*   .ic v(X.a2)=0 v(X.b2)=vdd v(X.m2)=0 v(X.s2)=vdd v(X.q2)=0 v(X.n2)=vdd v(X.d1)=vdd v(O)=0
*   .ic v(X.clkb)=vdd v(X.clkd)=0 v(X.rst)=0
* (X = the instance path; O = the net on its o port, which has no inner name.)  The same nodes and values as
* the first landing's cell.  From it, o rises on the 2nd rising edge of clk.
*
* Flop k (k = 1, 2), transmission-gate master-slave, positive edge; reset to 0 in every latch:
*   master: tg (on while clk low) d -> ak;  bk = NAND(ak, rstb);  feedback ak <- inv(bk) = mk through a tg on
*           while clk high.  Reset forces bk = 1: the master holds 0.
*   slave:  tg (on while clk high) bk -> sk;  qk = NOR(sk, rst);  feedback sk <- inv(qk) = nk through a tg on
*           while clk low.  Reset forces qk = 0, and sk = 1 through whichever tg is on (bk = 1 or nk = 1).
* Release (DR-15): in reset every latch holds 0 at either clk level, so rstb's rise changes no node but b1, and
* b1 only while clk is low, when flop 1's master is open to d1 = 1: flop 1's master is the retiming latch, and
* a release while clk is high is taken at clk's falling edge.  So the 1st rising clk edge after the release
* sets q1 and the 2nd sets q2 and o, whatever the release's phase; a release within flop 1's setup time before
* a rising edge is taken one edge later, never earlier, and a latch left undecided there settles while clk is
* high, a whole period before flop 2 samples q1, so o shows no runt.  The first landing reset the masters to 1
* and only the slaves' outputs to 0: released while clk was high, both slaves passed the masters' 1 and o rose
* at the release (docs/failures.md, div4).  A separate release latch on clk's falling edge was tried first and
* dropped: its NAND and inverter put three more gates between rstb and flop 1, and a release 76 ps before a
* rising edge missed it at tt (benches/div4_release.py run on that cell, schematic).
* Figures (schematic; benches/div4_release.py, 16 releases a corner): o first rises on the 2nd rising clk edge
* after the release at all 8 phases 125-1875 ps after a rising edge, at tt, ss_hot and ff_cold; no runt; 4 clk
* edges per o period.  Within 0-30 ps of a rising edge the edge taking the release shifts by one: at tt a
* release up to 7.3 ps after the edge's 50 % crossing at the pins is still taken by it (o on the 1st edge
* counted after the release), one 7.7 ps after is not (o on the 2nd), o's delay from its clock edge the same
* within 0.5 ps and no runt (the release deck run by hand at 0.3 ps steps); ss_hot and ff_cold take a release
* 0 ps after.
* Power 39.0 / 34.7 / 43.7 uW at tt / ss_hot / ff_cold, both outputs loaded as in the loop (benches/div4.sp).
* Counter: d1 = not q2 (node d1), d2 = q1; o = not d1 (buffer).  States q1 q2: 00 -> 10 -> 11 -> 01 -> 00.
*
* Sizes: L = 0.13 um.  At 500 MHz the half period is 1 ns and a flop's clk-to-q is ~60 ps even with
* minimum devices, so sizes are set by power (<= 0.3 mW: switched capacitance <= 0.4 pF a clock cycle) and by a
* clean clock edge at the transmission gates: NMOS 0.3 um, PMOS 0.6 um in logic (PMOS/NMOS current ratio ~0.45
* at equal width, gmid_pmos.csv vs gmid_nmos.csv at VGS = vdd), NOR pull-ups 1.0 um stacked, NAND pull-downs
* 0.6 um stacked (two in series ~ one 0.3 um NMOS) under single 0.6 um pull-ups.
.subckt div4 clk rstb o ofb vdd vss
* local clock phases: clkb = not clk, clkd = not clkb; each drives 4 tg gates (~2.4 fF) plus wire
xpc1 clkb clk  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc1 clkb clk  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc2 clkd clkb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc2 clkd clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5/1.0 um clock inverters: fanout ~3 into the tg gates, edges ~40 ps (inv_delay.csv, between the FO1 and
* FO4 rows of the 0.5/1 um inverter)

* reset: rst = not rstb; drives the two slaves' NOR inputs (2 x 1.3 um of gate, ~2 fF), minimum inverter
xpr  rst  rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr  rst  rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------- flop 1: d = d1, q = q1 ----------------
* master input tg, on while clk low (n gate clkb, p gate clkd); 0.3/0.3 um, drives ~1 fF
xn1a a1 clkb d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1a a1 clkd d1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* b1 = NAND(a1, rstb): stacked pull-down 0.6 um each (two in series ~ one 0.3 um NMOS), pull-ups 0.6 um
xp1b1 b1  a1   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp1b2 b1  rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1b1 b1  a1   n1b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1b2 n1b rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* master feedback m1 = not b1 (minimum keeper inverter 0.3/0.3 um, weaker than the input tg's driver)
xp1m m1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1m m1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* master feedback tg, on while clk high (n gate clkd, p gate clkb)
xn1f a1 clkd m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1f a1 clkb m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave input tg, on while clk high
xn1s s1 clkd b1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1s s1 clkb b1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* q1 = NOR(s1, rst): stacked pull-up 1.0 um each (two in series ~ one 0.5 um PMOS ~ one 0.3 um NMOS);
* q1 drives flop 2's input tg and the keeper (~1.5 fF)
xp1q1 p1q s1  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1q2 q1  rst p1q vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1q1 q1  s1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1q2 q1  rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave feedback n1 = not q1, tg on while clk low
xp1n n1 q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1n n1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1g s1 clkb n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1g s1 clkd n1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------- flop 2: d = q1, q = q2 (same sizes as flop 1) ----------------
xn2a a2 clkb q1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2a a2 clkd q1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2b1 b2  a2   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2b2 b2  rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2b1 b2  a2   n2b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2b2 n2b rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2m m2 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2m m2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2f a2 clkd m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2f a2 clkb m2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2s s2 clkd b2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2s s2 clkb b2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2q1 p2q s2  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2q2 q2  rst p2q vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2q1 q2  s2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2q2 q2  rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2n n2 q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2n n2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2g s2 clkb n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2g s2 clkd n2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------- counter feedback and output ----------------
* d1 = not q2: 0.5/1.0 um, drives flop 1's input tg and the output inverter (~3 fF)
xpd d1 q2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd d1 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* o = not d1 = q2: 2.0/4.0 um, drives fb's 150 um of wire (30 fF) into the matched stage beside the PFD (refrx,
* about 10 fF): 20-80 % rises at the stage's input of 58 / 79 / 111 ps at ff_cold / tt / ss_hot (benches/div4.sp),
* near the reference's own ramp at its receiver (89-101 ps), so the two receivers' delays match (RC-6; at
* 1.0/2.0 um fb's edge was 134 ps at ss_hot and the path skew -9 ps; benches/model_pfd_fb.sp)
xpo o d1 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xno o d1 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ofb = not d1: 1.0/2.0 um, the logic's fb over 100 um of wire doubled at the edge (40 fF) into its clock-tree
* buffer (8.6 fF): 20-80 % rises of 95 / 134 / 189 ps at ff_cold / tt / ss_hot (benches/div4.sp), ample for a
* 125 MHz clock; it puts about 3 fF more on d1
xpob ofb d1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnob ofb d1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends div4
