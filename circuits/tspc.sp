* tspc: true single-phase clock divide-by-2 (Yuan-Svensson flop, its inverted output fed back as D).
* Ports: clk q vdd vss.  q toggles on every rising edge of clk; q drives the next tspc (or div4) and a wire.
* Two instances in the chain: 2 GHz -> 1 GHz and 1 GHz -> 500 MHz; it must toggle up to 2.6 GHz at ss_hot.
*
* Stage 1 (p-latch, transparent while clk is low):  n1 = not qb
* Stage 2 (precharged high while clk is low, evaluates while clk is high):  n2 = not n1
* Stage 3 (n-latch, transparent while clk is high):  qb = not n2;  then q = not qb, and qb is the D input.
*
* Storage nodes for .ic (DR-5): n1, n2, qb, q, and the stack nodes x, y, z.
* Known state "q low, clk low, next rising edge of clk takes q high":
*   .ic v(X.qb)=vdd v(Q)=0 v(X.n1)=0 v(X.n2)=vdd v(X.x)=0 v(X.y)=0 v(X.z)=0
* (X = the instance path, e.g. xdiv1; Q = the net on its q port, which has no inner name).  The opposite state is qb=0 q=vdd n1=vdd n2=vdd x=vdd y=0 z=0.
*
* Sizes: L = 0.13 um (the kit's minimum) everywhere; speed at 2.6 GHz, ss_hot sets them.  A clock edge must
* ripple through stages 2 and 3 (two stacked pull-downs in series) within half a clock period (190 ps at
* 2.6 GHz); each stacked pull-down is made 1.0 um so that one stage's fall time stays near 2x the
* inverter-delay-table fall delay of a 1.0/2.0 um inverter at fanout 2 (inv_delay.csv, ss_hot row).
* The stacked pull-ups in stage 1 are 1.2 um each (PMOS/NMOS current ratio ~0.45 at equal width,
* gmid_pmos.csv vs gmid_nmos.csv at VGS = vdd); stage 1 has a whole clock-low half period to settle.
* Clock load presented by clk: P2 + P3 + N3 + N4 = 4.4 um of gate, about 5 fF.
.subckt tspc clk q vdd vss
* stage 1: p-latch
xp1 x   qb  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* P1: D = qb input device, stacked with P2; 1.2 um so the stack charges n1 in < 100 ps at ss_hot
xp2 n1  clk x   vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* P2: clock device of the p-latch, same width as P1 (equal stack)
xn1 n1  qb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* N1: pulls n1 low when qb is high; single device, half width is enough (no stack), keeps qb's load low
* stage 2: precharge / evaluate
xp3 n2  clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* P3: precharges n2 in the clock-low half; single device, 1.0 um charges ~4 fF in < 60 ps
xn2 n2  n1  y   vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 y   clk vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* N2, N3: evaluate stack; the critical path after the rising clock edge, 1.0 um each (see header)
* stage 3: n-latch output
xp4 qb  n2  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* P4: raises qb when n2 falls; single PMOS driving qb (P1, N1 and the output inverter: ~3 fF), 1.5 um
xn4 qb  clk z   vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn5 z   n2  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* N4, N5: stacked pull-down of qb on the rising clock edge; the other half of the critical path, 1.0 um each
* output inverter: isolates qb (the dynamic node) from the next stage's clock load and the wire
xp6 q   qb  vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn6 q   qb  vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1.0/2.0 um inverter: drives the next clk (~5 fF) plus ~4 fF of wire at fanout ~3 (inv_delay.csv)
.ends tspc
