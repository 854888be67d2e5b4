* clkbuf: tank buffer for the converter clock.  Ports: ip in ib pd ckout vdd vss.
* ip/in: the LC tank (4 GHz, common mode 0.5-0.7 V, >= 0.25 V peak a side), AC-coupled by cap_cmim into an
* NMOS CML pair biased from an rppd divider; a second, DC-coupled CML stage with a larger swing follows; both
* tails mirror ib (the bias cell sinks 50 uA from the ib pin's diode-connected PMOS).  CML-to-CMOS: an
* AC-coupled self-biased inverter (held at its own switching threshold by an rppd from output to input, so the
* crossing sits at the signal's mean at every corner), a DC-coupled replica of it (same threshold), then an
* inverter taper into the converter's 200 fF at ckout; the qn side carries matched dummies so that the second
* stage sees equal loads.
* pd = 1: tails, divider and mirror off; the self-biased stages' footers open and their outputs are lifted to
* vdd, the replica's output is pulled to vss, so ckout is held at vss; no static current.
* Devices: as = ad = (ng+1)/2 * (w/ng) * 0.34u, ps = pd = (ng+1)/2 * 2*(w/ng + 0.34u) (single finger:
* w*0.34u and 2*(w+0.34u)); m for multiplicity.
.subckt clkbuf ip in ib pd ckout vdd vss

* ---- power-down inverter: pdb = not pd (minimum logic)
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- bias: ib pin diode (50 uA) -> PMOS mirror 1:1 -> NMOS diode -> tails x16 (800 uA) and x20 (1.0 mA)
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
* vdd - 0.3 V; with ~45 fF a side (the second pair's 26 fF, drains, wire) the output pole is 4.7 GHz, so the
* swing at 4 GHz is about 0.45 V p-p a side, still twice what switches the second pair fully
xrlp vdd op vss rppd w=2u l=5.52u
xrln vdd on vss rppd w=2u l=5.52u
* wires from the pair to the second stage: 10 um each at 0.2 fF/um
cw_op op vss 2f
cw_on on vss 2f

* ---- CML stage 2: the self-biased inverters alone gave only 1.2-1.6x at 4 GHz at ss_hot (docs: failures), so
* the swing into them comes from a second CML stage.  Its gates take op/on directly (common mode vdd - 0.3 V:
* 0.84 V at ss_hot, 0.95 V at tt).  Tail: 20 units of the 4u/0.26u mirror device = 1.0 mA.
xnt2 tail2 nb vss vss sg13_lv_nmos w=4u l=0.26u ng=4 m=20 as=0.85p ad=0.85p ps=6.7u pd=6.7u
* pair W = 16u: 500 uA a side at balance is 31 uA/um (gmid_nmos L = 0.13u, VGS 0.66 V, gm/ID 8.5, cgg 1.65
* fF/um = 26 fF on op/on): full switching for about 0.35 V differential, and the tail node stays at 0.17-0.26 V
xn2p qp on tail2 vss sg13_lv_nmos w=16u l=0.13u ng=16 as=2.89p ad=2.89p ps=22.78u pd=22.78u
xn2n qn op tail2 vss sg13_lv_nmos w=16u l=0.13u ng=16 as=2.89p ad=2.89p ps=22.78u pd=22.78u
* loads 700 ohm rppd (w = 2u: 260*5.13/2.006 + 35 = 700 ohm): 0.7 V swing at 1.0 mA, the low level vdd - 0.7 V
* still above the tail node; with ~30 fF a side (coupling cap and inverter, drains, wire) the pole is 7.6 GHz
xr2p vdd qp vss rppd w=2u l=5.13u
xr2n vdd qn vss rppd w=2u l=5.13u
* wires from the second stage to the inverters: 10 um each at 0.2 fF/um
cw_qp qp vss 2f
cw_qn qn vss 2f

* ---- CML-to-CMOS, stage A: each second-stage output is AC-coupled (7u x 7u cap_cmim, 74 fF) into an inverter
* whose input is tied to its output by a 30 kOhm rppd (w = 0.5u, l = 58u; R*C = 30k * 90 fF = 2.7 ns, 11
* periods): it sits at its own switching threshold and amplifies the swing around it.  pd: an NMOS footer (gate
* pdb) opens the stage and a PMOS (gate pdb) lifts its output and (through the rppd) its input to vdd: no static
* current.
* Stage sizes 3/6 um input NMOS/PMOS with a 6 um footer (the stack about as strong as a 4 um NMOS, so the
* threshold sits near vdd/2 with PMOS 6 um: gmid tables, PMOS about 0.7x NMOS current at VSG = VGS = 0.6 V),
* fan-out about 1.5 into the replica: at 4 GHz a stage's gain is set by gm/(2 pi C) (docs: failures).
xcap qp xa cap_cmim w=7u l=7u
xcan qn xb cap_cmim w=7u l=7u
xrfa oa xa vss rppd w=0.5u l=58u
xrfb ob xb vss rppd w=0.5u l=58u
xsap oa xa  vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xsan oa xa  fa  vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xsaf fa pdb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xsau oa pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* qn side: the same stage, its output loaded like oa (dummy replica below), so the second stage sees equal loads
xsbp ob xb  vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xsbn ob xb  fb  vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xsbf fb pdb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xsbu ob pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- i0: a replica of stage A (same 3/6 um with the 6 um footer, gate pdb), DC-coupled from oa.  Its
* threshold is stage A's, and oa's mean is stage A's threshold (set by xrfa), so oa is centred on i0 at every
* corner.  A plain inverter here has a lower threshold than the footed stage and sat off centre (docs:
* failures).  pd: the footer opens and xi0d pulls oc to vss (oa is at vdd, so the PMOS is off: no current).
xi0p oc oa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xi0n oc oa fc  vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xi0f fc pdb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xi0d oc pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* dummy replica on ob: the same devices, output unloaded
xi9p od ob vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xi9n od ob fd  vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xi9f fd pdb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xi9d od pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- taper oc -> t1 -> t2 -> t3 -> ckout (200 fF + wire); ckout = oc, held at vss in pd.
* 20-80 % edges <= 35 ps at ss_hot need a fan-out of about 1.5 at the last stage: inv_delay.csv gives trise
* 17.3 ps at FO1 and 66.3 ps at FO4 (8/16 um), about 16 ps per unit of fan-out at tt, and ss_hot is slower.
* At 4 GHz a half period is only ~1.8 FO4 delays, so every stage runs at fan-out 2-2.3.  Fingers of 1-2 um;
* Wp/Wn = 2 (the table's balanced ratio: trise/tfall 78.1/75.2 ps at FO4); cin 10.4 fF per 2/4 um.
* i1: 3/6 um (~16 fF)
xi1p t1 oc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xi1n t1 oc vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.765p ad=0.765p ps=5.52u pd=5.52u
* i2: 7/14 um (~36 fF); NMOS 7.5 um: the NMOS widths of i2 and i4 set ckout's duty (each stage's
* tphl - tplh adds to it with the same sign); Wp/Wn = 2 (7 and 36 um) gave 53.1 % at ss_hot and 51.0 % at
* tt, 8 and 42 um gave 46.5 and 47.9 % (docs: failures)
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
