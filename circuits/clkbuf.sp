* clkbuf: tank buffer for the converter clock.  Ports: ip in ib pd ckout vdd vss.
* ip/in: the LC tank (4 GHz, common mode 0.45-0.7 V, 0.08-0.3 V peak a side), AC-coupled by cap_cmim into an
* NMOS CML pair biased from an rppd divider; its tail mirrors ib (the bias cell sinks 50 uA from the ib pin's
* diode-connected PMOS).  Then four split-gate gain stages g1-g4: each an inverter whose NMOS gate and PMOS gate
* are AC-coupled from the same input, the PMOS biased as a current source from a mirror of ib (245 uA at tt) and
* the NMOS held by an rppd from its output, so its current is set by the mirror, not by VTn + |VTp| against the
* supply (an inverter held at its own threshold carries only 10-20 uA at ss, -40 C, 1.14 V and gains about 1 at
* 4 GHz: docs: failures).  g1 on each CML output (the on side a dummy, equal loads on the pair).  CML-to-CMOS:
* stage A, an inverter AC-coupled from g4 and held at its own switching threshold by an rppd from output to input,
* no footer: it takes g4's near rail-to-rail swing and centres it on the threshold of the inverter taper that
* follows (same Wp/Wn), into the converter's 200 fF at ckout.
* pd = 1: tail, divider and mirrors off; the gain stages' PMOS gates lifted to vdd and their outputs pulled to
* vss; stage A's feedback rppd opened by a transmission gate and its input lifted to vdd, so its output and ckout
* sit at vss; no static current.
* Devices: as = ad = (ng+1)/2 * (w/ng) * 0.34u, ps = pd = (ng+1)/2 * 2*(w/ng + 0.34u) (single finger:
* w*0.34u and 2*(w+0.34u)); m for multiplicity.
.subckt clkbuf ip in ib pd ckout vdd vss

* ---- power-down inverter: pdb = not pd (minimum logic)
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- bias: ib pin diode (50 uA) -> PMOS mirror 1:1 -> NMOS diode -> tail x16 (800 uA) and the gain stages'
* current mirror (x1 into a PMOS diode, 1:6 to each stage's PMOS)
* diode PMOS: W/L = 20u/0.5u (4 fingers) at 2.5 uA/um holds the pin at vdd - 0.51 V (gmid_pmos L = 0.5u,
* VSG = 0.5 V: 2.0 uA/um, gm/ID 11.5); L = 0.5u for matching with the mirror device
xpib ib ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u
xpm  pm ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u
* series switch: opens the mirror branch in pd (Vds about 20 mV on, 2u wide)
xpsw nb pd pm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS diode 50 uA: 4u/0.26u unit at 12.5 uA/um (gmid_nmos L = 0.26u, VGS about 0.49 V, gm/ID about 10:
* Vdsat about 0.1 V, so the tail stays saturated at a tail node of 0.2 V)
xnd  nb nb vss vss sg13_lv_nmos w=4u l=0.26u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
* pd pulls the mirror gate to vss: tail off
xnsw nb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail: 16 units = 800 uA; L = 0.26u for output resistance (gds/ID 0.46 against 0.9 at L = 0.13u)
xnt  tail nb vss vss sg13_lv_nmos w=4u l=0.26u ng=4 m=16 as=0.85p ad=0.85p ps=6.7u pd=6.7u

* ---- input common mode: vb = 3/4 of vdd (0.9 V at tt) from an rppd divider, 20 uA, opened in pd:
* the pair's VGS (0.67 V) plus 0.2 V for the tail
xph  dv pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rppd w = 0.5u: R = 260 ohm/sq * l/0.506u + 2*70 ohm heads; 28.9u -> 15 kOhm, 87.3u -> 45 kOhm
xrb1 dv vb vss rppd w=0.5u l=28.9u
xrb2 vb vss vss rppd w=0.5u l=87.3u
* vb decoupling: 10u x 10u cap_cmim, 150 fF (holds vb against the pair's common-mode kicks)
xcvb vb vss cap_cmim w=10u l=10u

* ---- AC coupling from the tank: 7u x 7u cap_cmim (74 fF) into the pair's gate (~20 fF): 79% of the swing
* reaches the gate; the tank sees 74 fF in series with ~20 fF, about 16 fF a side (<= 25 fF)
xcip ip gp cap_cmim w=7u l=7u
xcin in gn cap_cmim w=7u l=7u
* gate bias resistors 40 kOhm: R*C = 40k * 94 fF = 3.8 ns, 15 tank periods
xrgp vb gp vss rppd w=0.5u l=77.6u
xrgn vb gn vss rppd w=0.5u l=77.6u

* ---- CML pair: 400 uA a side at balance; W = 12u (gmid_nmos L = 0.13u, VGS 0.67 V: 33 uA/um, gm/ID 8.2,
* cgg 1.66 fF/um = 20 fF): full switching for about 0.3 V differential at the gates
xnp op gp tail vss sg13_lv_nmos w=12u l=0.13u ng=12 as=2.21p ad=2.21p ps=17.42u pd=17.42u
xnn on gn tail vss sg13_lv_nmos w=12u l=0.13u ng=12 as=2.21p ad=2.21p ps=17.42u pd=17.42u
* loads 750 ohm rppd (w = 2u: 260*5.52/2.006 + 2*17.5 = 750 ohm): 0.6 V swing at 800 uA, output common mode
* vdd - 0.3 V; about 35 fF a side (g1's two coupling caps in series with its gates, the pair's drains, wire; an
* estimate) puts the output pole near 6 GHz; at ss, -40 C, 1.14 V (tail 64 % of tt) the pair gains about 1.1 a
* side at 4 GHz (0.14 V p-p at op from 0.08 V peak a side at the tank)
xrlp vdd op vss rppd w=2u l=5.52u
xrln vdd on vss rppd w=2u l=5.52u
* wires from the pair to g1: 10 um each at 0.2 fF/um
cw_op op vss 2f
cw_on on vss 2f

* ---- gain stages' PMOS bias: the stages' 6u PMOS at the diode's VSG take 6 x its 50 uA less their lower VSD
* (about 0.42 V against the diode's 0.78 V): 245 uA at tt, 133 uA at ss, -40 C, 1.14 V, 446 uA at ff, 125 C,
* 1.26 V (schematic, DC point).  pd: xnsw stops the unit, xpbu lifts vbp to vdd (stage PMOS off).
* mirror unit 4u/0.26u, as xnd: 50 uA, the same density as the tail's units
xnbs vbp nb vss vss sg13_lv_nmos w=4u l=0.26u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
* PMOS diode 1u/0.13u: 50 uA/um, VSG 0.80 V at tt (gmid_pmos L = 0.13u); L as the stages' PMOS for the 1:6 ratio
xpbs vbp vbp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pd pull-up of vbp: minimum width, the unit feeding vbp is off in pd
xpbu vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* vbp runs past the five stages: 50 um at 0.2 fF/um
cw_vbp vbp vss 10f

* ---- gain stages g1-g4 (and g1's dummy h1): per stage, two 7u x 7u cap_cmim (74 fF) couple the input to the
* NMOS gate and to the PMOS gate; a 15 kOhm rppd (w = 0.5u, l = 29u: 260*29/0.506 + 70) holds the PMOS gate at
* vbp, another holds the NMOS gate at the stage's output, so the NMOS carries the PMOS's current at its own VGS
* (output 0.77-0.82 V at the DC point).  R*C = 15k * 80 fF = 1.2 ns: a high-pass near 130 MHz, settled within
* about 4 ns of a change in the tank's swing.  In pd xg*d pulls the output (and through the rppd the NMOS gate)
* to vss.
* NMOS 3u/0.13u at 245 uA (82 uA/um, gmid_nmos L = 0.13u: VGS 0.80 V, gm/ID 5.6, ft 44 GHz), PMOS 6u/0.13u
* (41 uA/um, gmid_pmos: VSG 0.76 V, gm/ID 5.5): gm 1.43 + 1.25 mS at tt, 1.07 + 0.99 mS at ss, -40 C, 1.14 V
* (DC point), into about 25 fF (the next stage's coupled gates, own drains): a gain of about 2 a stage at 4 GHz
* there (0.14 V p-p at op -> 0.30 V at o1 -> 0.60 V at o2 at 0.08 V peak a side from the tank).  Four stages,
* so that this swing reaches stage A near rail to rail (docs: failures).
* g1: from op.  Coupling caps 74 fF against each gate's 5-9 fF: 90 % of the swing reaches the gates.
xcg1n op g1n cap_cmim w=7u l=7u
xcg1p op g1p cap_cmim w=7u l=7u
* bias rppds 15 kOhm: 30 times the caps' 0.5 kOhm at 4 GHz, so they shunt little signal; R*C 1.2 ns settles
xrg1n o1 g1n vss rppd w=0.5u l=29u
xrg1p vbp g1p vss rppd w=0.5u l=29u
* NMOS 3u and PMOS 6u: the sizes above; half the width would halve g2's load and g1's drive alike, twice the
* width doubles the current for the same gain
xg1n o1 g1n vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xg1p o1 g1p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* pd pull-down: minimum width, it only holds the output at vss once the PMOS is off
xg1d o1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* h1: g1's dummy on on, the same devices (the CML pair sees equal loads); its output drives nothing
xch1n on h1n cap_cmim w=7u l=7u
xch1p on h1p cap_cmim w=7u l=7u
xrh1n o1d h1n vss rppd w=0.5u l=29u
xrh1p vbp h1p vss rppd w=0.5u l=29u
xh1n o1d h1n vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xh1p o1d h1p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xh1d o1d pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* g2: o1 -> o2, devices as g1
xcg2n o1 g2n cap_cmim w=7u l=7u
xcg2p o1 g2p cap_cmim w=7u l=7u
xrg2n o2 g2n vss rppd w=0.5u l=29u
xrg2p vbp g2p vss rppd w=0.5u l=29u
xg2n o2 g2n vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xg2p o2 g2p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xg2d o2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* g3: o2 -> o3, devices as g1
xcg3n o2 g3n cap_cmim w=7u l=7u
xcg3p o2 g3p cap_cmim w=7u l=7u
xrg3n o3 g3n vss rppd w=0.5u l=29u
xrg3p vbp g3p vss rppd w=0.5u l=29u
xg3n o3 g3n vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xg3p o3 g3p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xg3d o3 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* g4: o3 -> o4, devices as g1
xcg4n o3 g4n cap_cmim w=7u l=7u
xcg4p o3 g4p cap_cmim w=7u l=7u
xrg4n o4 g4n vss rppd w=0.5u l=29u
xrg4p vbp g4p vss rppd w=0.5u l=29u
xg4n o4 g4n vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xg4p o4 g4p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xg4d o4 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- CML-to-CMOS, stage A: an inverter AC-coupled from o4 and held at its own switching threshold by an rppd
* from output to input, no footer.  At ss, -40 C, 1.14 V it carries only about 11 uA at its threshold, so it is
* driven by g4's near rail-to-rail swing, not asked for small-signal gain.  Its threshold is the taper's (same
* 1:2 ratio), so oa is centred on i1 at every corner.  pd: the transmission gate in series with the rppd opens
* and xsau lifts xa to vdd: oa and ckout go to vss with no current in the rppd or the inverter.
* coupling cap 74 fF against stage A's gates (about 15 fF): 83 % of o4's swing reaches xa
xcap o4 xa cap_cmim w=7u l=7u
* feedback rppd 15 kOhm: R*C = 15k * 90 fF = 1.4 ns; its 4 GHz current (oa's swing over 15 kOhm) is about 5 %
* of what the coupling cap carries
xrfa oa fa vss rppd w=0.5u l=29u
* transmission gate 1u NMOS and 2u PMOS: in series with 15 kOhm, it only has to pass DC (xa and fa sit at the
* threshold, where both devices are barely on at ss, -40 C, 1.14 V; the DC loop still settles within 4 ns there)
xsfn fa pdb xa vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsfp fa pd xa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pd pull-up of xa: minimum width, nothing fights it once the gate is open
xsau xa pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* inverter 3/6 um: drives i1 (3/6 um, 16 fF) at fan-out about 1, so oa's edges into the taper stay short
xsap oa xa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xsan oa xa vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* ---- taper oa -> t1 -> t2 -> t3 -> ckout (200 fF + wire); ckout in phase with oa, held at vss in pd.
* 20-80 % edges <= 35 ps at ss_hot need a fan-out of about 1.5 at the last stage: inv_delay.csv gives trise
* 17.3 ps at FO1 and 66.3 ps at FO4 (8/16 um), about 16 ps per unit of fan-out at tt, and ss_hot is slower.
* At 4 GHz a half period is only ~1.8 FO4 delays, so every stage runs at fan-out 2-2.3.  Fingers of 1-2 um;
* Wp/Wn = 2 (the table's balanced ratio: trise/tfall 78.1/75.2 ps at FO4); cin 10.4 fF per 2/4 um.
* i1: 3/6 um (~16 fF)
xi1p t1 oa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xi1n t1 oa vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.765p ad=0.765p ps=5.52u pd=5.52u
* i2: 7/14 um (~36 fF); NMOS 7.5 um: the NMOS widths of i2 and i4 set ckout's duty (each stage's
* tphl - tplh adds to it with the same sign); with 7.5 and 39 um it reads 48.8-51.7 % over the supply and
* temperature combinations, corners and crossings (dev deck, 0.3 V a side), with 7 and 36 um (Wp/Wn = 2)
* 1-3 points higher (54.6 % at ss, -40 C, 1.14 V)
xi2p t2 t1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xi2n t2 t1 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=4 as=1.594p ad=1.594p ps=11.07u pd=11.07u
* i3: 16/32 um (~83 fF)
xi3p t3 t2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 as=5.78p ad=5.78p ps=39.78u pd=39.78u
xi3n t3 t2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
* wire t3 -> last stage: 20 um at 0.2 fF/um
cw_t3 t3 vss 4f
* i4: 36(+3)/72 um (~190 fF), drives 220 fF at fan-out 1.2; NMOS 39 um for the duty (see i2)
xi4p ckout t3 vdd vdd sg13_lv_pmos w=72u l=0.13u ng=36 as=12.58p ad=12.58p ps=86.58u pd=86.58u
xi4n ckout t3 vss vss sg13_lv_nmos w=39u l=0.13u ng=20 as=6.962p ad=6.962p ps=48.09u pd=48.09u
.ends clkbuf
