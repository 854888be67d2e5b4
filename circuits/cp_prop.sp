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

* ---- steering switches: each out switch is in triode only at its own end of out's range ----
* An NMOS switch's gate is at vdd, so as out (its drain) rises it leaves triode and sd settles at vdd less the
* VGS of 280 uA; a PMOS switch's gate is at 0 V, so as out falls su settles at the VSG of 280 uA. Each cascode's
* headroom is short only where its switch is in triode: DN at out = 0.4 V, UP at out = 0.8 V, and at ss_hot
* the cascodes keep only 0.09 V (UP) and 0.16 V (DN) there, so each switch's drop is what is sized. Figures: the prop_mismatch
* bench's operating points on this schematic, tt/ss_hot/ff_cold.
* Three fingers a switch (layout SW_M = 3); the UP and DN pairs are drawn alike, their widths set apart.
* PMOS W/L = 15u/0.13u (3 x 5u): 19 uA/um at 280 uA against 76 uA/um saturated at VSG 0.9 V (gmid_pmos
* L = 0.13 um), so triode at out = 0.8 V: drops 0.079/0.093/0.063 V, leaving the UP cascode 0.17/0.09/0.26 V
* (12u drops 0.11 V at ss_hot: -3.0 % at 0.8 V with the DN pair below, -2.0 % with 15u). At out = 0.4 V
* saturated, su at 0.73/0.75/0.70 V. Gate 22 fF on upb and on up (cgg 1.47 fF/um), +4.4 fF against 12u.
xmpsw out upb su vdd sg13_lv_pmos w=5u l=0.13u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpdu dmp up su vdd sg13_lv_pmos w=5u l=0.13u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* NMOS W/L = 7.5u/0.13u (3 x 2.5u): 37 uA/um against 140 uA/um saturated at VGS 0.9 V (gmid_nmos
* L = 0.13 um), so triode at out = 0.4 V: drops 0.062/0.091/0.044 V, leaving the DN cascode 0.21/0.16/0.24 V
* (4u dropped 0.155 V at ss_hot, 0.10 V on the cascode, which left saturation: +5.3 % at 0.4 V; 8u raises sd
* by 2 mV more). At out = 0.8 V saturated, sd at 0.47/0.40/0.54 V. Gate 13 fF on dn and on dnb (cgg 1.76 fF/um),
* +6.2 fF against 4u; with the PFD's balancing loads following, each of its 3u/1.5u drivers carries about
* 10 fF more (fan-out about 6). Channel charge about 22 fF x 0.45 V = 10 fC a PMOS switch and 13 fF x 0.5 V
* = 6.5 fC an NMOS one, against the 45 fC of a 160 ps pulse of 280 uA.
xmnsw out dn sd vss sg13_lv_nmos w=2.5u l=0.13u m=3 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmndd dmp dnb sd vss sg13_lv_nmos w=2.5u l=0.13u m=3 as=0.85p ad=0.85p ps=5.68u pd=5.68u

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
