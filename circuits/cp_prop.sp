* cp_prop: proportional charge pump, current steering with cascoded sources, I_p = 280 uA = 7 x the 40 uA that
* bias sinks from ib. The reference branches are self-biased cascodes (an rppd between the cascode's drain and
* the main device's gate sets the main device's VDS to about I*R), so the reference and output devices sit at
* one VDS and the 1:7 ratio holds over out = 0.4-0.8 V. No extra bias branch and no zero-current state.
* ib pin: the PMOS reference's gate node is I*R above the pin; the pin sits at about vdd - 0.64 V (0.56 V at
* 1.2 V), so the bias cell's sink needs 0.45 V of compliance there.
* UP and DN dump switches share one node, held at out by a unity-gain buffer (NMOS-input OTA).
* Single finger: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u); m for multiplicity.
.subckt cp_prop up upb dn dnb ib out vdd vss

* ---- PMOS reference: vdd -> main -> cascode -> R -> ib ----
* main: W/L = 25u/0.5u at 40 uA, 1.6 uA/um, gm/ID about 13, VSG about 0.48 V (gmid_pmos L = 0.5 um, vgs 0.475)
xmp0 pa pg vdd vdd sg13_lv_pmos w=5u l=0.5u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* cascode: W/L = 25u/0.26u, gm/ID about 15 (gmid_pmos L = 0.26 um, vgs 0.45-0.5 rows)
xmp0c pg ib pa vdd sg13_lv_pmos w=5u l=0.26u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* R = 3.9 kOhm rppd: I*R = 0.16 V, the main devices' VSD
xrp pg ib vss rppd w=1u l=15u
* UP source x7: W/L = 175u/0.5u and its cascode
xmpu pu pg vdd vdd sg13_lv_pmos w=5u l=0.5u m=35 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpuc su ib pu vdd sg13_lv_pmos w=5u l=0.26u m=35 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* copy x1 into the NMOS reference
xmp1 p1 pg vdd vdd sg13_lv_pmos w=5u l=0.5u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmp1c nu ib p1 vdd sg13_lv_pmos w=5u l=0.26u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- NMOS reference: nu -> R -> nw -> cascode -> main -> vss ----
xrn nu nw vss rppd w=1u l=15u
* main: W/L = 6u/0.5u at 40 uA, 6.7 uA/um, gm/ID about 11 (gmid_nmos L = 0.5 um, vgs 0.425 row)
xmn0 cn0 nw vss vss sg13_lv_nmos w=2u l=0.5u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode: W/L = 6u/0.26u, gm/ID about 14 (gmid_nmos L = 0.26 um, vgs 0.4 row)
xmn0c nw nu cn0 vss sg13_lv_nmos w=2u l=0.26u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* DN source x7 and its cascode
xmnd cnd nw vss vss sg13_lv_nmos w=2u l=0.5u m=21 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmndc sd nu cnd vss sg13_lv_nmos w=2u l=0.26u m=21 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- steering switches, triode: about 0.05 V at 280 uA ----
* PMOS W/L = 12u/0.13u (gmid_pmos L = 0.13 um, vgs 0.775: 43 uA/um saturated, so 23 uA/um is deep triode)
xmpsw out upb su vdd sg13_lv_pmos w=6u l=0.13u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpdu dmp up su vdd sg13_lv_pmos w=6u l=0.13u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* NMOS W/L = 4u/0.13u (gmid_nmos L = 0.13 um: 74 uA/um at vgs 0.775)
xmnsw out dn sd vss sg13_lv_nmos w=2u l=0.13u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmndd dmp dnb sd vss sg13_lv_nmos w=2u l=0.13u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- dump buffer: five-transistor OTA in unity gain, in+ = out, output = in- = dmp ----
* tail: W/L = 2u/0.5u from nw, about 13 uA (1/3 of the reference's width): more than the pumps' mismatch
xmbt bt nw vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: W/L = 8u/0.5u at 6.5 uA each, 0.8 uA/um, gm/ID about 22, VGS about 0.28 V (gmid_nmos L = 0.5 um)
xmb1 bx out bt vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb2 dmp dmp bt vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS mirror load: W/L = 2u/0.5u at 6.5 uA, 3.3 uA/um, gm/ID about 9 (gmid_pmos L = 0.5 um, vgs 0.55 row)
xmbl1 bx bx vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbl2 dmp bx vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dump node: 0.5 pF cap_cmim (18 x 18 um), buffer pole about 30 MHz, absorbs 280 uA for tens of ps
xcd dmp vss cap_cmim w=18u l=18u
.ends cp_prop
