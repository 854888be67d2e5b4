* cml2cmos: CML (div_cml's op/on, 1.65-2.4 GHz) to a rail-to-rail CMOS clock for the first TSPC stage.
* Ports: ip in (CML in), o (CMOS out), ib (bias pin, 20 uA of ib_div sunk by the bias cell), vdd vss.
* Topology: NMOS differential pair with a PMOS mirror load (differential to single-ended, tail mirrored from ib),
* then a cap_cmim coupling into an inverter self-biased by an rppd from its output to its input, then two
* inverters. The feedback resistor holds the first inverter's input at the mean of its output, so the duty cycle
* is pulled toward 50% whatever the pair's output level and the inverter's threshold at a corner.
* Sizes from the gm/ID table (gmid_nmos.csv, gmid_pmos.csv at VDS = 0.6 V) and the delay table (inv_delay.csv):
* NMOS L = 0.13 um at VGS = 0.75 V about 65 uA/um; PMOS L = 0.5 um at VSG = 0.55-0.6 V 3.4-5.2 uA/um;
* PMOS L = 0.13 um at VSG = 0.7 V about 28 uA/um.
* Junctions: single finger, as = ad = w*0.34u, ps = pd = 2*(w+0.34u).
.subckt cml2cmos ip in o ib vdd vss

* ---- bias: ib pin diode PMOS, half of div_cml's 12 um (20 uA of the 60 uA ib_div) ----
xmpd ib ib vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 1:1 mirror: 20 uA into the tail's NMOS diode
xmpm nb ib vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* NMOS diode: 20 uA at about 65 uA/um (VGS about 0.75 V) -> 0.3 um; L as the tail's for the 5:1 ratio
xmnb nb nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- differential pair with PMOS mirror load ----
* tail 5 x 0.3 um = 1.5 um: 100 uA
xmt tl nb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* pair 2 um: 50 uA a side at balance (25 uA/um, gm/ID about 9); div_cml's 1 V peak-to-peak differential swing
* steers the whole tail, so x slews at 100 uA into about 10 fF (10 V/ns).
xm1 d1 ip tl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 x in tl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS mirror 2 um, L = 0.13 um: 50 uA at VSG about 0.65 V (gmid_pmos.csv L = 0.13, about 25 uA/um); short L
* keeps the mirror pole (gm about 0.5 mS on about 6 fF) above 10 GHz.
xm3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 x d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- coupling and self-biased inverter ----
* 49 fF (5.7 x 5.7 um) against about 3 fF of inverter gate: 94% of x's swing reaches the inverter.
xcc x g1 cap_cmim w=5.7u l=5.7u
* 49 kOhm (0.5 x 96 um): with the inverter's gain of about 5 its input sees about 8 kOhm, a high-pass at
* 0.4 GHz against 49 fF, well under 1.65 GHz; the loop averages over about 1 ns.
xrf g1 y1 vss rppd w=0.5u l=96u
* inverter 1: NMOS 1 um, PMOS 2 um (the PMOS carries about half the NMOS's current a um: inv_delay.csv ratio 2),
* threshold near vdd/2; about 20-40 uA standing current at its threshold.
xn1 y1 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 y1 g1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inverter 2: same size (fan-out 2 from inverter 1 into inverter 3 is taken here)
xn2 y2 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 y2 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inverter 3 (output): 2/4 um drives the TSPC clock input and its wire (about 10 fF) with edges near 20 ps
xn3 o y2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp3 o y2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cml2cmos
