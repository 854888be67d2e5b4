* cp_int: integral charge pump, current steering, I_i = 20 uA (x1 of the 20 uA that bias sinks from ib).
* UP: long-channel PMOS source (L = 4 um, low gds) steered by a PMOS pair to out or to the dump node.
* DN: long-channel NMOS source with a self-biased cascode (NMOS gds/ID at L = 4 um still moves the current 7 %
*     over 0.35-0.85 V, so the NMOS side is cascoded), steered by an NMOS pair to out or to the dump node.
* The UP and DN dump switches share one dump node; it is held at out by a unity-gain buffer (NMOS-input
* five-transistor OTA), so the steering node sees nearly the same voltage whichever way it is switched.
* Make-before-break: each steering switch has its own local driver, skewed so that a switch turns on fast and
* off slowly.  With the PFD's 100 ps edges driving the switches directly, a PMOS switch whose source sits near
* out conducts only while its gate is below about 0.2 V, so both switches of a pair were off for about 50 ps at
* each edge; the source's current piled up on the steering node, reached out only partly before the pulse
* ended, and the rest went to the dump (0.9 fC a cycle lost on the UP side, 0.4 fC on the DN side).  With the
* pair overlapping, no current is stored; the turn-on edges (up and upb rising for the UP pair, dnb and dn
* falling for the DN pair) come from identical drivers, so the steered width follows the PFD's pulse width.
* Dummies on out (0.3 um, about half a switch), driven by the other driver of their pair, take up part of the
* switches' gate feed-through edge by edge (their net charge over a cycle is zero).
* Single finger: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u); ng fingers: ng/2 drain and ng/2 + 1 source regions of
* wf x 0.34 um (shared); m for multiplicity.
.subckt cp_int up upb dn dnb ib out vdd vss

* ---- UP reference and source ----
* ib pin: diode PMOS, W/L = 60u/4u at 20 uA: 0.33 uA/um, gm/ID about 10 (gmid_pmos L = 1 um row at
* gm/ID 11, 1.19 uA/um, scaled by 1/L); VSG about 0.52 V, pin about vdd - 0.52 V.  Six 10 um fingers with
* shared drains: the steering node's junction is half that of six single devices.
xmp0 ib ib vdd vdd sg13_lv_pmos w=60u l=4u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u
* UP source: same device at the same density; VSD = vdd - out, 0.35-0.85 V, against 0.52 V in the diode
xmpu su ib vdd vdd sg13_lv_pmos w=60u l=4u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u
* copy of 20 uA into the NMOS reference
xmp1 nu ib vdd vdd sg13_lv_pmos w=60u l=4u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u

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

* ---- local switch drivers: make-before-break ----
* UP pair (PMOS switches, on while the gate is low): fast fall, slow rise.  NMOS 1u/0.13u (inv_delay row
* wn 1: about 20 ps into the 4 fF of a switch, a dummy and wire), PMOS 0.5u/0.26u, about a quarter of the
* unit pull-up: its rise is some 4x slower and its threshold about 0.45 V, so the turning-off switch lags.
* gpo = not up (out switch on while up), gpd = not upb (dump switch on while upb).
xdup1p gpo up vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdup1n gpo up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdup2p gpd upb vdd vdd sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdup2n gpd upb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* DN pair (NMOS switches, on while the gate is high): fast rise, slow fall.  PMOS 2u/0.13u (inv_delay row
* wp 2), NMOS 0.3u/0.26u, about a quarter of the unit pull-down: threshold about 0.75 V.
* gno = not dnb (out switch on while dn), gnx = not dn (dump switch on while dnb).
xddn1p gno dnb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xddn1n gno dnb vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xddn2p gnx dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xddn2n gnx dn vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- steering switches: 0.5 um, the least that carries 20 uA over the range ----
* Each edge of a switch's gate couples its gate-source charge into the large steering node (the source's drain),
* and the source's current that refills it goes wherever the pair then steers it: at 2 um (PMOS) and 1 um
* (NMOS) this left -0.3 fC a cycle at out = 0.85 V and +0.3 fC at 0.35 V; at 0.5 um about a third of that.
* PMOS W/L = 0.5u/0.13u: at out = 0.35 V it runs saturated as a cascode (about 40 uA/um needs |VGS| near
* 0.8 V, gmid_pmos L = 0.13 um), so su sits near 0.8 V, below vdd - 0.3 V that the source needs: on to out while up = 1
xmpsw out gpo su vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpdu dmp gpd su vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half-size dummy on out (drain and source both on out), driven by the pair's other driver
xmpdm out gpd out vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* NMOS W/L = 0.5u/0.13u: above out = 0.5 V it runs saturated (sd about 0.5 V, held by its own VGS), below
* in triode: on to out while dn = 1
xmnsw out gno sd vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmndd dmp gnx sd vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmndm out gnx out vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- dump buffer: five-transistor OTA in unity gain, in+ = out, in- = output = dmp ----
* Its error e = dmp - out moves a steering node by e at each pulse while its switch is in triode (about 25 fF
* of charge a mV).  The error of this OTA is set by its input pair's unequal VDS (bx against dmp), not by its
* gain: about -30 mV per V of out about the point where dmp = bx; so bx is placed near 0.75 V, where the PMOS
* switch (triode above 0.6 V) needs it, and e stays within +11 / -3 mV over 0.35-0.85 V (benches/cp_int.sp).
* tail: W/L = 12u/2u from nw, a copy of the DN main: 20 uA (19-23 uA over 0.35-0.85 V)
xmbt bt nw vss vss sg13_lv_nmos w=4u l=2u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair: W/L = 48u/2u at 10 uA each, 0.1 uA/um (0.2 at L = 1 um), gm/ID about 25, VGS about 0.23 V
* (gmid_nmos L = 1 um, vgs 0.2-0.225 rows): gm 250 uS, so 0.4 uA of pump mismatch moves dmp by 1.6 mV; the
* tail keeps 0.13 V at out = 0.35 V
xmb1 bx out bt vss sg13_lv_nmos w=8u l=2u m=6 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb2 dmp dmp bt vss sg13_lv_nmos w=8u l=2u m=6 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS mirror load: W/L = 20u/1u at 10 uA, 0.5 uA/um, gm/ID about 15, VSG about 0.45 V (gmid_pmos L = 1 um,
* vgs 0.45 row): bx about 0.75 V; at 4u/1u (bx 0.6 V) the pair's drain on the bx side fell below its source at
* out = 0.85 V and e reached -29 mV
xmbl1 bx bx vdd vdd sg13_lv_pmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbl2 dmp bx vdd vdd sg13_lv_pmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* dump node capacitance: 1.0 pF cap_cmim (26 x 26 um, 1.5 fF/um2) with the pair's 0.8 pF of gate sets the
* buffer's dominant pole (gm 250 uS: about 20 MHz, against about 75 MHz at bx) and absorbs the 20 uA steps while
* UP and DN pulses differ in width (0.4 fC in 20 ps: 0.2 mV)
xcd dmp vss cap_cmim w=26u l=26u
.ends cp_int
