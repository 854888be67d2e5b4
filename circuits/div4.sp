* div4: static CMOS divide-by-4, a 2-bit Johnson counter of two positive-edge master-slave flops with
* asynchronous reset.  Ports: clk rstb o vdd vss.  500 MHz in, o = fb at 125 MHz, duty 50% by construction
* (both edges of o follow rising edges of clk).
*
* Flop k (k = 1, 2), transmission-gate master-slave, positive edge:
*   master: tg (on while clk low) d -> ak;  bk = NOR(ak, rst);  feedback ak <- inv(bk) = mk through a tg on
*           while clk high
*   slave:  tg (on while clk high) bk -> sk;  qk = NOR(sk, rst);  feedback sk <- inv(qk) = nk through a tg on
*           while clk low
* Counter: d1 = not q2 (node d1), d2 = q1; o = not d1 (buffer).  States q1 q2: 00 -> 10 -> 11 -> 01 -> 00.
* Reset: rstb = 0 forces b1 = b2 = 0 and q1 = q2 = 0 (state 00, o low) whatever clk does.
* After rstb rises (clk low, release >= 100 ps before the next rising edge): the 1st rising clk edge sets
* q1, the 2nd rising clk edge sets q2 and o rises; o falls on the 4th and rises again on the 6th.
*
* Storage nodes for .ic (DR-5), state 00 with clk low and rstb high (the state just after reset):
*   .ic v(X.a1)=vdd v(X.b1)=0 v(X.m1)=vdd v(X.s1)=vdd v(X.q1)=0 v(X.n1)=vdd
*   .ic v(X.a2)=0 v(X.b2)=vdd v(X.m2)=0 v(X.s2)=vdd v(X.q2)=0 v(X.n2)=vdd v(X.d1)=vdd v(O)=0
*   .ic v(X.clkb)=vdd v(X.clkd)=0 v(X.rst)=0
* (X = the instance path; O = the net on its o port, which has no inner name).  From it, o rises at the 2nd rising edge of clk.
*
* Sizes: L = 0.13 um.  At 500 MHz the half period is 1 ns and a flop's clk-to-q is ~60 ps even with
* minimum devices, so sizes are set by power (<= 0.3 mW: switched capacitance <= 0.4 pF a clock cycle) and by a
* clean clock edge at the transmission gates: NMOS 0.3 um, PMOS 0.6 um in logic (PMOS/NMOS current ratio ~0.45
* at equal width, gmid_pmos.csv vs gmid_nmos.csv at VGS = vdd), NOR pull-ups 1.0 um stacked.
.subckt div4 clk rstb o vdd vss
* local clock phases: clkb = not clk, clkd = not clkb; each drives 4 tg gates (~2.4 fF) plus wire
xpc1 clkb clk  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc1 clkb clk  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc2 clkd clkb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc2 clkd clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5/1.0 um clock inverters: fanout ~3 into the tg gates, edges ~40 ps (inv_delay.csv, fanout 3 row)
* reset: rst = not rstb; drives four NOR inputs (~2 fF), minimum inverter
xpr  rst  rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr  rst  rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------- flop 1: d = d1, q = q1 ----------------
* master input tg, on while clk low (n gate clkb, p gate clkd); 0.3/0.3 um, drives ~1 fF
xn1a a1 clkb d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1a a1 clkd d1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* b1 = NOR(a1, rst): stacked pull-up 1.0 um each (two in series ~ one 0.5 um PMOS ~ one 0.3 um NMOS)
xp1b1 p1b a1  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1b2 b1  rst p1b vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1b1 b1  a1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1b2 b1  rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* master feedback m1 = not b1 (minimum keeper inverter 0.3/0.3 um, weaker than the input tg's driver)
xp1m m1 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1m m1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* master feedback tg, on while clk high (n gate clkd, p gate clkb)
xn1f a1 clkd m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1f a1 clkb m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave input tg, on while clk high
xn1s s1 clkd b1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1s s1 clkb b1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* q1 = NOR(s1, rst), same sizes as b1's gate; q1 drives flop 2's input tg and the keeper (~1.5 fF)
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
xp2b1 p2b a2  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2b2 b2  rst p2b vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2b1 b2  a2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2b2 b2  rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
* o = not d1 = q2: 1.0/2.0 um, drives the PFD's fb input buffer (~5 fF) plus ~100 um of wire (~20 fF) with
* ~50 ps edges (inv_delay.csv, fanout 8 row)
xpo o d1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno o d1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends div4
