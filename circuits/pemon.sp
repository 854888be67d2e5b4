* pemon: phase-error window detector (sg13_lv, 1.2 V).
* lead = OR(up, dn) rises at the leading edge; lag = AND(up, dn) rises at the lagging edge (the PFD's reset start).
* A static master-slave flop clocked by lag samples lead delayed by a fixed window: if the lagging edge comes
* more than the window after the leading one, the delayed lead has already arrived and flag goes high, for either
* sign of the error; flag holds until the next lagging edge, so it is high for the cycle after the error.
* It does not depend on the PFD's reset pulse, only on the two leading edges.
* Window = D path (NOR, two inverters) - clock path (NAND, inverter) + the flop's set-up, target 100 ps at tt and
* 60-170 ps over corners: 92-112 ps at tt, 136-164 ps at ss_hot, 68-84 ps at ff_cold (monitor bench, schematic;
* the spread between the signs follows the PFD's up and dn rise skew under the bench's loads: it changed sign
* between plain capacitors and the pumps' gate stand-ins, benches/pemon.sp and benches/monitor.py).
* The D path is three stages and D falls at the leading edge: a falling D passes the master's NMOS, which closes
* on ckb, an inverter after ck, so the set-up is short.
* Both gates are symmetric in up and dn (each series stack split in two with the inputs in both orders), so the
* cell's own window is the same for either sign of the error.
* Junctions: as = ad = w*0.34u, ps = pd = 2*(w+0.34u), one finger each.
* Sizes from the project's delay table (inv_delay: unit inverter Wn 0.5 um / Wp 1 um, L 0.13 um, 27 ps at FO1,
* 3 fF of input) and the gm/ID tables (Wp/Wn = 2 for equal rise and fall).
.subckt pemon up dn flag vdd vss

* ---- OR and AND of the inputs ----
* NOR2: the timed edge is orb falling (a leading input rising): nmos 1 um each in parallel, twice the unit, so one
* device pulls down the gate's own drains and the lead inverter (about 5 fF) at FO1 speed. Its rise (reset) has
* the whole period: two series pmos stacks of 0.5 um, inputs in both orders, small so that orb carries little
* junction and no inner node shares charge into it differently for up or dn.
xmo1 no1 up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo2 orb dn no1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo3 no2 dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo4 orb up no2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo5 orb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo6 orb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NAND2: the timed edge is andb falling (the lagging input rising): two series nmos stacks of 1 um, inputs in
* both orders (each stack pulls down like a unit nmos, the pair like a 2x one); pmos 0.5 um in parallel (its rise,
* at reset, opens the master and has the whole period)
xma1 andb up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma2 andb dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma3 andb up na1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma4 na1 dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma5 andb dn na2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma6 na2 up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ck = NOT andb: 2x unit, drives six clocked gates of the flop and the ckb inverter (about 12 fF, fan-out 2)
xmckap ck andb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmckan ck andb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ckb = NOT ck: unit inverter, fan-out 2
xmckp ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmckn ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- fixed delay: lead = NOT orb, dly = NOT lead (falls at the leading edge). Both are unit widths at L = 0.22 um:
* about 0.6 of the drive and 1.7 times the input of a unit inverter (inv_delay unit row; gmid tables, current
* density falling about as 1/L). At tt (benches/pemon.sp) unit stages at L 0.13 um gave a 46-61 ps window and
* both at L 0.26 um 103-118 ps: the stage delay grows about as L^2 here, so L 0.22 um aims at about 90 ps ----
xmdl1p lead orb vdd vdd sg13_lv_pmos w=1u l=0.22u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdl1n lead orb vss vss sg13_lv_nmos w=0.5u l=0.22u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdl2p dly lead vdd vdd sg13_lv_pmos w=1u l=0.22u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdl2n dly lead vss vss sg13_lv_nmos w=0.5u l=0.22u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- retiming flop: static master-slave, positive edge of ck, D = dly ----
* master input gate, on while ck = 0: unit transmission gate (nmos 0.5 um, pmos 1 um)
xmm1n m1 ckb dly vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmm1p m1 ck dly vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* m2 = NOT m1: unit inverter
xmm2p m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmm2n m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* master keeper, on while ck = 1: weak inverter (L 0.26 um, minimum width) through a minimum gate
xmm3p m3 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmm3n m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmm4n m1 ck m3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmm4p m1 ckb m3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave input gate, on while ck = 1: unit transmission gate
xms1n s1 ck m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1p s1 ckb m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* s2 = NOT s1 (= D, low when the leading edge came in time): unit inverter
xms2p s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2n s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* slave keeper, on while ck = 0: weak inverter through a minimum gate
xms3p s3 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms3n s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xms4n s1 ckb s3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xms4p s1 ck s3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* flag = NOT s2 (= NOT D, high when the leading edge came more than the window early): 2x unit driver for the
* logic's input and its wire (about 22 fF)
xmfp flag s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfn flag s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pemon
