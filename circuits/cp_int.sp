* cp_int: integral charge pump, current steering, I_i = 20 uA (x1 of the 20 uA that bias sinks from ib).
* UP: long-channel PMOS source (L = 4 um, low gds) steered by a PMOS pair to out or to the dump node.
* DN: long-channel NMOS source with a self-biased cascode (NMOS gds/ID stays high at long L, so the NMOS side
*     is cascoded), steered by an NMOS pair to out or to the dump node.
* The UP and DN dump switches share one dump node, held at out by a two-stage unity-gain buffer, so the steering
* node sits at nearly the same voltage whichever way it is switched and little charge moves with it.
* Charge a cycle: a steering node of capacitance C that sits dV apart in its two states hands C*dV to out at
* each pulse (the charge is drawn through the out switch as it turns on, and given back through the dump switch).
* Where a switch pair runs in triode, dV is the buffer's error plus I times the pair's on-resistance difference;
* where it saturates, the pair's VT difference moves the current by gm*dVT for the whole pulse (the steering
* node settles far more slowly than a pulse lasts).  At 20 uA each fC is 50 ps of static phase error, so
* matching sets the sizes: switches of 0.6-1 um2 at a low gm (sigma dVT 2.8-3.9 mV, against 9-15 mV at
* 0.5u/0.13u), a buffer
* whose error does not move with out (within 1.5 mV over the range and corners), sources of 96-480 um2.
* Make-before-break: each steering switch has its own local driver, skewed so that a switch turns on fast and
* off slowly, so the source's current is never stored on the steering node while both switches are off; the
* turn-on edges (up and upb rising for the UP pair, dnb and dn falling for the DN pair) come from identical
* drivers, so the steered width follows the PFD's pulse width.  The skew is not free: a switch conducts only in
* the part of its gate's swing beyond its source's level plus VT (the bottom 0.25-0.5 V of gpo's swing, the top
* 0.4-0.7 V of gno's), so a slow edge moves the pair's steering instant by tens of ps at ss_hot.  The slow
* edges are sized so that UP and DN steer the same charge with the PFD's full-swing pulses at the pins.
* Dummies on out (half a switch), driven by the other driver of their pair, take up part of the switches' gate
* feed-through edge by edge (their net charge over a cycle is zero).
* Single finger: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u); ng fingers: ng/2 drain and ng/2 + 1 source regions of
* wf x 0.34 um (shared); m for multiplicity.
.subckt cp_int up upb dn dnb ib out vdd vss

* ---- UP reference and source ----
* ib pin: diode PMOS, W/L = 120u/4u at 20 uA: 0.17 uA/um, as the gmid_pmos L = 1 um row at 0.67 uA/um (scaled
* by 1/L): vgs 0.45 row, gm/ID about 14, so VSG about 0.45 V and the source saturates from about 0.15 V.  At
* 60u/4u (gm/ID 10) the source had 0.16 V at out = 0.85 V at ss_hot and ran 8.6 % low.  480 um2 each: sigma
* dVT 0.1 mV, 0.15 % of current.  Twelve 10 um fingers with shared drains.
xmp0 ib ib vdd vdd sg13_lv_pmos w=120u l=4u ng=12 as=23.8p ad=20.4p ps=144.76u pd=124.08u
* UP source: same device at the same density; VSD = vdd - out less the switch's drop
xmpu su ib vdd vdd sg13_lv_pmos w=120u l=4u ng=12 as=23.8p ad=20.4p ps=144.76u pd=124.08u
* copy of 20 uA into the NMOS reference
xmp1 nu ib vdd vdd sg13_lv_pmos w=120u l=4u ng=12 as=23.8p ad=20.4p ps=144.76u pd=124.08u

* ---- DN reference: self-biased cascode, nu -> R -> nw -> cascode -> main ----
* R = 9 kOhm rppd: I*R = 0.18 V sets the main device's VDS (about I*R less the cascode's body effect)
xrn nu nw vss rppd w=1u l=34.5u
* main: W/L = 24u/4u at 20 uA, 0.83 uA/um, as the gmid_nmos L = 1 um row at 3.3 uA/um (vgs 0.375, gm/ID
* about 12).  96 um2: sigma dVT 0.4 mV, 0.5 % of current (at 12u/2u it was 0.8 mV, 1 %; the pair of mains set
* most of the UP/DN current spread)
xmn0 cn0 nw vss vss sg13_lv_nmos w=4u l=4u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cascode: W/L = 24u/1u, 0.83 uA/um, gm/ID about 17 (gmid_nmos L = 1 um, vgs 0.3 row): Vdsat about 0.1 V.
* At 12u/0.5u its own gds let the DN current rise 2 % over the range (gmid_nmos gds/ID 0.3-0.5 /V at L = 0.5-1 um)
xmn0c nw nu cn0 vss sg13_lv_nmos w=8u l=1u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* DN source and its cascode, copies of the reference pair
xmnd cnd nw vss vss sg13_lv_nmos w=4u l=4u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmndc sd nu cnd vss sg13_lv_nmos w=8u l=1u m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- local switch drivers: make-before-break ----
* UP pair (PMOS switches, on while the gate is low): fast fall, slow rise.  NMOS 2u/0.13u (inv_delay row
* wn 2: about 20 ps into the 6 fF of a switch, a dummy and wire).  gpo = not up (out switch on while up),
* gpd = not upb (dump switch on while upb).
* gpo's pull-up 1.3u/0.18u: about 160 uA (gmid_pmos vgs 1.2 rows, 173 and 90 uA/um at L = 0.13 and 0.26 um)
* against the pull-down's 700 uA (gmid_nmos L = 0.13 um, 350 uA/um), so the out switch turns off after the dump
* switch is on.  The out switch stops conducting where gpo passes su - VT, and su follows out (0.74 to 0.97 V
* over out 0.35-0.85 V at ff, 125 C, 1.14 V), so this edge's slope sets how far the UP charge moves with out:
* about 56 ps/V into gpo's 9 fF (the switch's 1.5u/0.4u gate, gmid_pmos cgg 4.5 fF/um, and drains), against
* 100 ps/V at 1u/0.26u.  Gate area 0.23 um2, about that of gpd's pull-up (0.26), so up's load stays near upb's and
* the PFD's outputs see the loads they are balanced for.
xdup1p gpo up vdd vdd sg13_lv_pmos w=1.3u l=0.18u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xdup1n gpo up vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdup2p gpd upb vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdup2n gpd upb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* DN pair (NMOS switches, on while the gate is high): fast rise.  PMOS 4u/0.13u (inv_delay row wp 4, about
* 20 ps into the 8 fF of a switch and a dummy).
* gno = not dnb (out switch on while dn), gnx = not dn (dump switch on while dnb).
* gno's pull-down NMOS 0.84u/0.19u: about 270 uA (gmid_nmos vgs 1.2 rows, 352 and 298 uA/um at L = 0.13 and
* 0.26 um) against the 4u PMOS's 700 uA (gmid_pmos L = 0.13 um, 173 uA/um), so the DN out switch turns off
* after the dump switch is on.  It stops conducting where gno passes sd + VT, and sd follows out (0.22 to 0.48 V
* over out 0.35-0.85 V at ff, 125 C, 1.14 V): about 48 ps/V into gno's 13 fF (the switch's 1u/1u gate,
* gmid_nmos cgg 11.4 fF/um, and drains), against 87 ps/V at 0.53u/0.3u.  The two out switches' slow edges move
* the net charge with out the same way (UP longer and DN shorter at high out); with these two sizes the
* charge stays within +-0.14 fC at the three corners and the crossings (int_charge, extracted; docs, attempts
* at the net charge).  Gate area 0.16 um2, about that of gnx's pull-down (0.18), so dnb's load stays near dn's.
xddn1p gno dnb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xddn1n gno dnb vss vss sg13_lv_nmos w=0.84u l=0.19u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
* gnx's pull-down about a quarter (0.68u/0.26u, threshold about 0.75 V): the DN dump switch turns off slowly,
* after the out switch is on (make-before-break at the leading edge)
xddn2p gnx dn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xddn2n gnx dn vss vss sg13_lv_nmos w=0.68u l=0.26u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u

* ---- steering switches ----
* Matching: while a pair saturates (UP at low out, DN at high out), a switch's VT error changes its current by
* gm*dVT until its steering node follows, and that node (su 110-130 fF, sd about 40 fF with wiring) settles in
* several hundred ps, far longer than the 160 ps pulse, so the pulse carries about gm*dVT*T_pulse of error (pump
* bench, extracted, tt: 0.9 ps of static phase error per mV on the UP out switch at out = 0.35 V, 0.8 ps per mV
* on the DN out switch at 0.85 V, with or without su's and sd's wiring).  So the pairs are sized for a low gm
* (long L at the same current) and twice the area: sigma of gm*dVT about half that of the 1.5u/0.2u and 1u/0.5u
* pairs (30 mismatch samples at tt: docs, attempts at the static phase error).
* PMOS W/L = 1.5u/0.4u, 13 uA/um: gm/ID about 5.5 (gmid_pmos L = 0.26-0.5 um, vgs 0.7-0.75 rows, 13 uA/um),
* against about 7.5 at 1.5u/0.2u; saturated below out = 0.6 V, triode above, where its larger drop costs the UP
* source headroom: the UP current runs 4.8 % below DN at ss_hot over 0.35-0.85 V (pump bench int_mismatch_pct,
* extracted; 2.7 % with 1.5u/0.2u), about 0.2 fC of a 230 ps overlap.  0.6 um2: sigma dVT 2.8 mV.  At
* 2.1u/0.28u (same W/L and gm, twice the area) the larger channel charge moved the net charge by -0.12 fC at
* out = 0.85 V against 0.35 V (int_charge, tt), which widened the static phase error's spread over vi and left
* the worst of the three levels no better.
xmpsw out gpo su vdd sg13_lv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpdu dmp gpd su vdd sg13_lv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* half-size dummy on out (drain and source both on out), driven by the pair's other driver
xmpdm out gpd out vdd sg13_lv_pmos w=0.75u l=0.4u as=0.255p ad=0.255p ps=2.18u pd=2.18u
* NMOS W/L = 1u/1u: 20 uA/um, vgs about 0.6 V (gmid_nmos L = 1 um, vgs 0.6 row: 19.6 uA/um, gm/ID 5.6, against
* 7.1 at L = 0.5 um), about 0.68 V with body effect, so triode below out = 0.55 V and a cascode above it (sd
* about 0.52 V).  1 um2: sigma dVT 3.9 mV (5.5 mV at 1u/0.5u; 15 mV at 0.5u/0.13u).  At 1.4u/0.7u (same W/L)
* the worst level's spread was no better (see the PMOS note).
xmnsw out gno sd vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndd dmp gnx sd vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndm out gnx out vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- dump buffer: two-stage OTA in unity gain, in+ = out, in- = output = dmp ----
* A five-transistor OTA here erred by -30 to -57 mV per V of out: its input pair's drains sat at bx (fixed)
* and dmp (= out), and NMOS gds/ID stays 0.3-0.5 /V at long L.  Here the first stage drives the gate of a
* PMOS common-source stage at the mirror's own current density, so both of the pair's drains and both
* loads sit at one VSG from vdd whatever out is: the error is the pair's and loads' matching alone.
* tail: W/L = 24u/4u from nw, a copy of the DN main: 20 uA
xmbt bt nw vss vss sg13_lv_nmos w=4u l=4u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair: W/L = 48u/2u at 10 uA each, 0.1 uA/um (0.2 at L = 1 um), gm/ID about 25, VGS about 0.23 V
* (gmid_nmos L = 1 um, vgs 0.2-0.225 rows): gm 250 uS; 96 um2, sigma dVT 0.4 mV.  Polarity: dmp on the
* diode side, out on the stage-two side, for negative feedback through the inverting second stage.
xmb1 o1 out bt vss sg13_lv_nmos w=8u l=2u m=6 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb2 bx dmp bt vss sg13_lv_nmos w=8u l=2u m=6 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS mirror load: W/L = 20u/1u at 10 uA, 0.5 uA/um, gm/ID about 15, VSG about 0.45 V (gmid_pmos L = 1 um,
* vgs 0.45 row)
xmbl1 bx bx vdd vdd sg13_lv_pmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbl2 o1 bx vdd vdd sg13_lv_pmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* second stage: PMOS W/L = 40u/1u at 20 uA, the loads' 0.5 uA/um, so o1 sits at bx; gm about 300 uS.  Its
* VSD is vdd - out, 0.29 V at out = 0.85 V and 1.14 V, against about 0.1 V that it needs at gm/ID 15
xmbo dmp o1 vdd vdd sg13_lv_pmos w=10u l=1u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* its sink: W/L = 24u/4u from nw, 20 uA, also taking the pumps' dump-current difference (under 1 uA)
xmbs dmp nw vss vss sg13_lv_nmos w=4u l=4u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Miller compensation: 1.9 pF cap_cmim (36 x 36 um, 1.5 fF/um2) puts the unity gain at gm1/(2 pi Cc), about
* 20 MHz, half the output pole (gm2 over about 1.2 pF on dmp); rppd 4.9 kOhm (w = 1 um, 19 um, as the
* 9 kOhm of xrn at 34.5 um) in series, above 1/gm2, moves the zero into the left half-plane near that pole
xrz o1 oz vss rppd w=1u l=19u
xcc oz dmp cap_cmim w=36u l=36u
* dump node capacitance: 0.5 pF cap_cmim (18 x 18 um) with the pair's gate absorbs the 20 uA steps while UP
* and DN pulses differ in width (0.4 fC in 20 ps: under 0.5 mV)
xcd dmp vss cap_cmim w=18u l=18u
.ends cp_int
