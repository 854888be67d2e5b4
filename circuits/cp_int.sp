* cp_int: integral charge pump, current steering, I_i = 20 uA (x1 of the 20 uA that bias sinks from ib).
* UP: long-channel PMOS source (L = 4 um, low gds) steered by a PMOS pair to out or to the dump node.
* DN: long-channel NMOS source with a self-biased cascode (NMOS gds/ID at L = 4 um still moves the current 7 %
*     over 0.35-0.85 V, so the NMOS side is cascoded), steered by an NMOS pair to out or to the dump node.
* The UP and DN dump switches share one dump node; it is held at out by a unity-gain buffer (NMOS-input
* five-transistor OTA, covers 0.35-0.85 V), so the steering node sees the same voltage whichever way it is
* switched and no charge is shared. Half-size dummy switches on out, driven by the complements, cancel the
* channel charge and the overlap feed-through of the out switches.
* Single finger: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u); m for multiplicity.
.subckt cp_int up upb dn dnb ib out vdd vss

* ---- UP reference and source ----
* ib pin: diode PMOS, W/L = 60u/4u at 20 uA: 0.33 uA/um, gm/ID about 10 (gmid_pmos L = 1 um row at
* gm/ID 11, 1.19 uA/um, scaled by 1/L); VSG about 0.52 V, pin about vdd - 0.52 V
xmp0 ib ib vdd vdd sg13_lv_pmos w=10u l=4u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* UP source: same device at the same density; VSD = vdd - out, 0.35-0.85 V, against 0.52 V in the diode
xmpu su ib vdd vdd sg13_lv_pmos w=10u l=4u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* copy of 20 uA into the NMOS reference
xmp1 nu ib vdd vdd sg13_lv_pmos w=10u l=4u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- DN reference: self-biased cascode, nu -> R -> nw -> cascode -> main ----
* R = 9 kOhm rppd: I*R = 0.18 V sets the main device's VDS (about I*R less the cascode's body effect)
xrn nu nw vss rppd w=1u l=34.5u
* main: W/L = 12u/2u at 20 uA, 1.7 uA/um, gm/ID about 12 (gmid_nmos L = 1 um, vgs 0.325-0.35 rows, scaled by 1/L)
xmn0 cn0 nw vss vss sg13_lv_nmos w=4u l=2u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cascode: W/L = 12u/0.5u, 1.7 uA/um, gm/ID about 17 (gmid_nmos L = 0.5 um, vgs 0.325 row): Vdsat about 0.1 V
xmn0c nw nu cn0 vss sg13_lv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* DN source and its cascode, copies of the reference pair
xmnd cnd nw vss vss sg13_lv_nmos w=4u l=2u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmndc sd nu cnd vss sg13_lv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- steering switches: small (charge), in triode; Ron about 1-2 kOhm gives 20-40 mV at 20 uA ----
* PMOS W/L = 2u/0.13u (gmid_pmos L = 0.13 um: tens of uA/um at |VGS| > 0.7 V): on to out while up = 1
xmpsw out upb su vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdu dmp up su vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half-size dummy on out, gate driven by the complement (drain and source both on out)
xmpdm out up out vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NMOS W/L = 1u/0.13u: on to out while dn = 1
xmnsw out dn sd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndd dmp dnb sd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndm out dnb out vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- dump buffer: five-transistor OTA in unity gain, in+ = out, in- = output = dmp ----
* tail: W/L = 2u/2u from nw, about 3.3 uA (1/6 of the DN main's width)
xmbt bt nw vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: W/L = 4u/1u at 1.7 uA each, 0.4 uA/um, gm/ID about 23, VGS about 0.25 V (gmid_nmos L = 1 um,
* vgs 0.25 row): common mode reaches down to about 0.35 V
xmb1 bx out bt vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2 dmp dmp bt vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS mirror load: W/L = 1u/1u at 1.7 uA, gm/ID about 9 (gmid_pmos L = 1 um, vgs 0.55 row)
xmbl1 bx bx vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbl2 dmp bx vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dump node capacitance: 0.3 pF cap_cmim (14 x 14 um, 1.5 fF/um2) sets the buffer's dominant pole
* (gm 40 uS: about 20 MHz) and absorbs the 20 uA steps while UP and DN pulses differ in width
xcd dmp vss cap_cmim w=14u l=14u
.ends cp_int
