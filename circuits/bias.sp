* bias: rppd beta multiplier (constant-gm) with start-up, cascoded NMOS sink outputs, and a V/R stage for the
* pump references. All outputs sink current from the consumer's diode-connected PMOS (pin about vdd - 0.45 V).
*   ib_vco 100 uA, ib_div 60 uA, ib_buf 50 uA: 10 uA unit from the core, NMOS mirrors x10, x6, x5, cascoded.
*   ib_cpp 40 uA, ib_cpi 20 uA: V/R. vref = vdd*4/15 (rppd divider, 0.32 V at 1.2 V) forced across R_x by a
*   PMOS-input OTA and an NMOS follower; R_x is rppd w=1u l=30.86u (8.0 kOhm), the geometry of the loop
*   filter's R_p, and ib_cpi sees 2 R_x (same width, twice the body). I_cp*R_p then tracks vdd only.
* pd = 1: core gates forced to the zero-current state, start-up off, every output gate pulled to vss (no sink
* current), divider and OTAs off.
* Single-finger devices: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u); m for multiplicity.
.subckt bias pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd vss

* ---- power-down inverter (pdb = not pd); minimum logic, no DC path
xpdi_p pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdi_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- beta multiplier core, 10 uA a branch at tt
* MN1 diode and MN2 = 4 x MN1 with Rs: gm(MN1) ~ (1 - 1/sqrt 4)*2/Rs, so gm, not I, is held by rppd.
* 10 uA in 4u/2u = 2.5 uA/um at L = 2u, about the gmid_nmos L = 1u row at VGS 0.40 V at half its 4.1 uA/um
* (gm/ID about 11, moderate inversion; the bench puts ng at 0.385 V). L = 2u keeps lambda small.
xmn1 ng ng vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 pg ng rs vss sg13_lv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Rs: rppd w = 1u, 9.6 kOhm, sets the unit current (trimmed on the dev deck to 10 uA at tt)
xrs rs vss vss rppd w=1u l=37.0u
* PMOS 1:1 mirror, diode on the MN2 side: 10 uA in 6u/2u = 1.7 uA/um, half the gmid_pmos L = 1u row at
* VSG 0.625 V (3.5 uA/um, gm/ID 6.8): strong enough inversion for matching; pg sits at vdd - 0.62 V
xmp1 pg pg vdd vdd sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmp2 ng pg vdd vdd sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---- start-up: weak always-on PMOS charges su; the running core (ng high) pulls su low.
* With the core off (ng = 0) su is high and xsu3 injects current from pg into ng.
* xsu1: W/L = 0.3u/20u; gmid_pmos L = 1u row at VSG 1.2 V gives 27.9 uA/um, so at most about 0.4 uA here
xsu1 su pd vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* xsu2: 1u/0.5u at ng = 0.385 V sinks about 4 uA (gmid_nmos L = 0.5u row VGS 0.375 V: 3.9 uA/um), ten times
* xsu1, so su sits at about 10 mV in operation
xsu2 su ng vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* xsu3: injector, off in operation (gate 10 mV, source ng 0.385 V); the bench shows that ff_cold does not
* start without it
xsu3 pg su ng vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pd: su low, core forced off (pg to vdd, ng to vss)
xsu4 su pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd1 pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2 ng pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- sink-mirror reference: 10 uA into a wide-swing cascode diode (same Vds as the outputs' mirror devices)
xmp3 nm pg vdd vdd sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* unit mirror device: W/L = 2u/1u at 10 uA = 5 uA/um (gmid_nmos L = 1u row VGS 0.425 V: 5.3 uA/um, gm/ID 9.9);
* its cascode 2u/0.5u at 5 uA/um (L = 0.5u row VGS 0.40 V: 5.4 uA/um) holds it at VDS 0.29 V
xmnr na nm vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmncr nm vc na vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode bias: 10 uA into a narrow diode (0.5u/2u, 20 uA/um at L = 2u, strong inversion): vc 0.71 V at tt,
* Vgs(cascode) + 0.29 V; outputs keep their current down to about 0.45 V at the pin
xmp4 vc pg vdd vdd sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmncb vc vc vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pd: mirror gate and cascode gate to vss
xpd3 nm pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd4 vc pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* noise filter on the output mirrors' gate line: 50 kOhm rppd (w = 0.5u) and 1.0 pF cap_cmim, corner 3 MHz, so
* the reference branch's noise reaches the VCO tail and the consumers filtered; tau = 50 ns keeps start-up short.
* No DC current flows in xrf.
xrf nm nmf vss rppd w=0.5u l=97.6u
xcf nmf vss cap_cmim w=26u l=26u
xpd7 nmf pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- outputs: m copies of the unit mirror and its cascode
xmo_vco ov nmf vss vss sg13_lv_nmos w=2u l=1u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc_vco ib_vco vc ov vss sg13_lv_nmos w=2u l=0.5u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo_div od nmf vss vss sg13_lv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc_div ib_div vc od vss sg13_lv_nmos w=2u l=0.5u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo_buf ob nmf vss vss sg13_lv_nmos w=2u l=1u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc_buf ib_buf vc ob vss sg13_lv_nmos w=2u l=0.5u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- V/R reference voltage: vdd*4/15 by an rppd divider (w = 0.5u; 11:4 in length, 235 kOhm, 5 uA); the
* ratio holds over rsh and temperature (the heads, 24 Ohm each, move it by 0.1 %). Two long instances rather
* than 15 unit segments: each rppd brings a thermal node of 1 pS, and many of them made the first DC
* iteration singular. xdsw opens the divider in pd (Ron about 1 kOhm, 0.4 % of the chain, in Ra's share).
xrda vdd vref vss rppd w=0.5u l=330u
xrdb vref dsw vss rppd w=0.5u l=120u
xdsw dsw pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- ib_cpp: OTA A forces x1 = vref across R_x (8.0 kOhm) through follower xvr1
* PMOS input pair (vref = 0.32 V is below an NMOS pair's range); tail 5 uA from pg (3u/2u, half of xmp1)
xta ta pg vdd vdd sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* input pair: 8u/2u at 2.5 uA = 0.31 uA/um, near the gmid_pmos L = 1u row at VSG 0.45 V at half its
* 0.64 uA/um (gm/ID 14); L = 2u for gain, so the drains' 0.1 V difference costs about 1.5 mV of offset
xia1 la vref ta vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xia2 ga x1 ta vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* NMOS mirror load, cascoded from vc so both load devices sit at one VDS (ga sits 0.1-0.3 V from la);
* 0.5u/4u at 2.5 uA = 5 uA/um at L = 4u (about the L = 1u row at VGS 0.60 V, 20 uA/um: gm/ID 5.6) puts la at
* 0.57 V, above ca (0.31 V) by the cascode's headroom
xla1 ca1 la vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xla2 ca2 la vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xka1 la vc ca1 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xka2 ga vc ca2 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* follower: 20u/0.5u at 40 uA = 2 uA/um (gmid_nmos L = 0.5u row VGS 0.325 V: 1.7 uA/um, gm/ID 18, weak
* inversion): ga = x1 + 0.34 V = 0.66 V stays inside the OTA's swing; pin compliance x1 + 0.1 V
xvr1 ib_cpp ga x1 vss sg13_lv_nmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrx1 x1 vss vss rppd w=1u l=30.86u
* compensation: 0.5 pF cap_cmim at the OTA output, the dominant pole (unity gain about 20 MHz, below the
* load mirror's pole near 120 MHz); without it the loop rang on start-up (40 % overshoot)
xca ga vss cap_cmim w=18u l=18u
xpd5 ga pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- ib_cpi: OTA B forces x2 = vref across 2 R_x
xtb tb pg vdd vdd sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xib1 lb vref tb vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xib2 gb x2 tb vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlb1 cb1 lb vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlb2 cb2 lb vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkb1 lb vc cb1 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb2 gb vc cb2 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* follower: half the width at half the current, the same density as xvr1
xvr2 ib_cpi gb x2 vss sg13_lv_nmos w=10u l=0.5u m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 R_x as one rppd of R_p's width and twice its body (61.81u: 16.0 kOhm, one head less than two in series;
* a series pair's middle node made the first DC iteration singular)
xrx2 x2 vss vss rppd w=1u l=61.81u
xcb gb vss cap_cmim w=18u l=18u
xpd6 gb pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias
