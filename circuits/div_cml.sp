* div_cml: CML master-slave divide-by-2 driven from the LC tank (4 GHz in, 2 GHz out).
* Ports: ip in (tank, AC-coupled inside), op on (CML out to cml2cmos), ib (bias pin, 40 uA of ib_div sunk by
* the bias cell), vdd vss.
* Topology: two tail-less CML latches (track pair + cross-coupled hold pair, each pair switched by its own clock
* NMOS with source at vss). The clock NMOS are the tails: their gates are AC-coupled to the tank by cap_cmim and
* held at the gate voltage of an NMOS diode fed 40 uA by the PMOS mirror of ib, so each clock NMOS carries about
* 4.2x that current (0.17 mA) at zero input. The tank common mode (0.5-0.7 V) therefore does not set the current.
* Sizes from the gm/ID table (gmid_nmos.csv, gmid_pmos.csv at VDS = 0.6 V): NMOS L = 0.13 um at VGS = 0.75 V runs
* about 65 uA/um at gm/ID about 6.5; PMOS L = 0.5 um at VSG = 0.55-0.6 V runs 3.4-5.2 uA/um.
* Junctions: single finger, as = ad = w*0.34u, ps = pd = 2*(w+0.34u).
.subckt div_cml ip in op on ib vdd vss

* ---- bias: ib pin diode PMOS (2:1 with cml2cmos's on the shared ib_div net: 40 uA of 60 uA) ----
* L = 0.5 um for mirror accuracy; 12 um at about 3.4 uA/um puts the pin near vdd - 0.55 V (gmid_pmos.csv, L = 0.5).
xmpd ib ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 1:1 mirror: 40 uA into the clock-bias diode.
xmpm nb ib vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* clock-bias NMOS diode: 40 uA at about 65 uA/um (VGS about 0.75 V, gmid_nmos.csv L = 0.13) -> 0.6 um; same L as
* the clock NMOS so that the 2.5:0.6 ratio holds.
xmnb nb nb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* decoupling of the bias node against clock feed-through through the 10 kOhm resistors: 0.1 pF (8 x 8 um)
xcnb nb vss cap_cmim w=8u l=8u

* ---- input: AC coupling and clock bias ----
* 97 fF (8 x 8 um, 1.5 fF/um^2) in series with about 9 fF of clock gates (2 x 2.5 um at 1.7 fF/um, gmid_nmos.csv
* cgg) plus their Miller part: the tank sees about 12 fF a side, the gates keep about 90% of the tank swing. 10 kOhm (0.5 x 19 um, 260 Ohm/sq) with 97 fF: high-pass at 165 MHz.
xccp ip ckp cap_cmim w=8u l=8u
xccn in ckn cap_cmim w=8u l=8u
xrbp nb ckp vss rppd w=0.5u l=19u
xrbn nb ckn vss rppd w=0.5u l=19u

* ---- master latch: transparent while ckp is high; D = slave output inverted (on, op) ----
* loads: 1.6 kOhm (1 x 5.9 um, 260 Ohm/sq plus contacts): 0.5 V single-ended swing at 0.33 mA a latch. With the
* pairs at gm/ID about 11 (83 uA a side at zero input on 6 um, 14 uA/um: gmid_nmos.csv L = 0.13, VGS 0.55-0.6 V)
* the hold loop gain gm*R is about 1.5 at balance and about 2 while its clock is high, so the latch regenerates
* at every corner (a gain near 1 left the balanced state stable: see the failure notes).
xrml vdd mp vss rppd w=1u l=5.9u
xrmr vdd mn vss rppd w=1u l=5.9u
* track pair: 6 um (see loads); switches fully on the 1 V differential swing of the other latch.
xm1 mn on smt vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xm2 mp op smt vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* hold pair: same size as the track pair, so the held state regenerates as fast as the tracked one settles.
xm3 mn mp smh vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xm4 mp mn smh vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* clock NMOS (tails): 2.5 um, 0.17 mA each at zero input (65 uA/um at VGS 0.75 V, gm/ID 6.5); the 0.22 V peak of
* clock at the gates swings them from about 5 to 130 uA/um, so each pair is steered fully on and off.
xm5 smt ckp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm6 smh ckn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ---- slave latch: transparent while ckn is high; D = master output (mp, mn) ----
xrsl vdd op vss rppd w=1u l=5.9u
xrsr vdd on vss rppd w=1u l=5.9u
xm7 on mp sst vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xm8 op mn sst vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xm9 on op ssh vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xm10 op on ssh vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xm11 sst ckn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm12 ssh ckp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends div_cml
