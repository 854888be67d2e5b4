* pemon: phase-error window detector (sg13_lv, 1.2 V).
* lead = OR(up, dn) rises at the leading edge; lag = AND(up, dn) rises at the lagging edge (the PFD's reset start).
* A static master-slave flop clocked by lag samples lead delayed by a fixed window: if the lagging edge comes
* more than the window after the leading one, the delayed lead is already high and flag goes high, for either
* sign of the error; flag holds until the next lagging edge, so it is high for the cycle after the error.
* It does not depend on the PFD's reset pulse, only on the two leading edges.
* Window = delay chain + OR path - AND path + flop set-up: about 100 ps at tt (60-170 ps over corners).
* Junctions: as = ad = w*0.34u, ps = pd = 2*(w+0.34u), one finger each.
* Sizes from the project's delay table (inv_delay: unit inverter Wn 0.5 um / Wp 1 um, L 0.13 um) and the
* gm/ID tables (Wp/Wn = 2 for equal rise and fall).
.subckt pemon up dn flag vdd vss

* ---- OR and AND of the inputs: NOR2/NAND2 then an inverter each, the same stage count on both paths ----
* NOR2: pmos in series at 2 um each (twice a unit pmos per series device), nmos 0.5 um in parallel
xmo1 no1 up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2 orb dn no1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo3 orb up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo4 orb dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NAND2: pmos 1 um in parallel, nmos in series at 1 um each
xma1 andb up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma2 andb dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma3 andb up na1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma4 na1 dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* lead = NOT orb: unit inverter into the delay chain (fan-out 1)
xmo5p lead orb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo5n lead orb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ck = NOT andb: 2x unit, drives six clocked gates of the flop and the ckb inverter (fan-out about 3)
xma5p ck andb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma5n ck andb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ckb = NOT ck: unit inverter, fan-out 2
xmckp ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmckn ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- fixed delay: two unit inverters (inv_delay unit row, fan-out 1); with the OR path and the flop set-up
* against the AND path it makes a window of about 90 ps at tt ----
xmdl1p d1 lead vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdl1n d1 lead vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdl2p dly d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdl2n dly d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
* s2 = NOT s1 (= D): unit inverter
xms2p s2 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2n s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* slave keeper, on while ck = 0: weak inverter through a minimum gate
xms3p s3 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xms3n s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xms4n s1 ckb s3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xms4p s1 ck s3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* flag = NOT s1: 2x unit driver for the logic's input and its wire (about 10 fF)
xmfp flag s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfn flag s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pemon
