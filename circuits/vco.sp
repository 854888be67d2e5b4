* vco: NMOS/PMOS cross-coupled LC oscillator core, PMOS tail mirrored from ib, proportional and integral
* varactor pairs AC-coupled to the tank, 3-bit binary switched cap_cmim bank.  The coil is outside this cell:
* the level above connects `xcoil tp tn coil` (pi model, 1.2 nH differential, Q 10 at 4 GHz).
* Ports: tp tn (tank), vp (proportional control), vi (integral control), b0 b1 b2 (band code, code 0 slowest,
*   code 7 fastest: a set bit switches its capacitor out), ib (bias pin: diode PMOS, 100 uA sunk by bias),
*   pd (1 = tail off, oscillator stopped), vdd vss.
* Frequency rises with vp and with vi: each control sits on the varactors' source/drain/bulk side, so a higher
* control lowers the gate-to-channel voltage and the varactor's capacitance.
* Sizes cite the gm/ID tables (gmid_nmos.csv, gmid_pmos.csv: |VDS| = 0.6 V, W = 1 um) and the delay table
* (inv_delay.csv).  Multi-finger junctions: fingers of wf, ng/2+1 source and ng/2 drain regions, each wf x 0.34 um
* (ps, pd: 2*(wf + 0.34 um) a region); single finger: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u).
.subckt vco tp tn vp vi b0 b1 b2 ib pd vdd vss

* ---- estimated wire loads on the long inner nets --------------------------------------------------------------
* tank bus from the core to the bank, varactors and the two receivers: 200 um a side on Metal5, 0.2 fF/um
cw_tp tp vss 40f
cw_tn tn vss 40f
* control lines from the cell edge to the varactor pairs: 100 um each
cw_vp vp vss 20f
cw_vi vi vss 20f

* ---- power down: pdb = not pd (inv_delay.csv row wn 0.5 / wp 1: static, minimum size) ------------------------
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- tail: ib diode and 20x mirror ----------------------------------------------------------------------------
* diode: 100 uA at 5.0 uA/um (gmid_pmos.csv L = 0.26, VSG = 0.55 V, gm/ID 10) -> 20 um; pin near vdd - 0.55 V.
* L = 0.26 um (2x minimum) for mirror accuracy and output resistance.
xmib ib ib vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
* pd switch: transmission gate ib -> tg (on at pd = 0, no DC current), tg pulled to vdd at pd = 1.
xpsw tg pd ib vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnsw tg pdb ib vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpup tg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail gate decoupling: 1.0 pF (26 x 26 um, 1.5 fF/um^2) with the switch's resistance filters bias noise
xctg tg vdd cap_cmim w=26u l=26u
* tail: 24 x diode = 2.4 mA at 5.0 uA/um (gmid_pmos.csv L = 0.26, VSG 0.550, gm/ID 10): Vdsat about 0.2 V.  In
* oscillation the tail node sits at 0.95 V, 0.25 V below vdd (benches/vco.sp, tt): saturated.
xmt ts tg vdd vdd sg13_lv_pmos w=480u l=0.26u ng=48 as=85p ad=81.6p ps=517u pd=496.3u

* ---- core: cross-coupled pairs, drains on the tank ---------------------------------------------------------------
* NMOS 32 um: 1.2 mA each at balance is 37 uA/um, VGS about 0.68 V (gmid_nmos.csv L = 0.13, VGS 0.650-0.700,
* gm/ID about 8, gm 10 mS).  Kept narrow so that the tank's common mode, which the NMOS pair sets, stays at or
* above 0.5 V for the receivers (0.52 V in oscillation, benches/vco.sp tt; 160 um gave 0.38 V).
* PMOS 240 um: 5.0 uA/um, VSG about 0.51 V (gmid_pmos.csv L = 0.13, VGS 0.500-0.525, gm/ID 13.5, gm 16 mS): wide
* for a low VSG, which leaves the tail its headroom.  gm_n + gm_p = 26 mS against 2/Rp = 6.6 mS for the coil's
* 302 ohm: start-up margin about 4.
xmn1 tp tn vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xmn2 tn tp vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xmp1 tp tn ts vdd sg13_lv_pmos w=240u l=0.13u ng=24 as=44.2p ad=40.8p ps=268.8u pd=248.2u
xmp2 tn tp ts vdd sg13_lv_pmos w=240u l=0.13u ng=24 as=44.2p ad=40.8p ps=268.8u pd=248.2u
* tail node: 2f common-mode filter, 0.5 pF (18 x 18 um)
xcts ts vdd cap_cmim w=18u l=18u

* ---- varactor gate biases from threshold-tracking replicas, three levels ------------------------------------
* Each varactor pair is split in three sub-pairs whose gates sit at three bias levels about 0.19 V apart, so that
* their C-V steps fall at vi (vp) about 0.43, 0.64 and 0.81 V and the sum tunes nearly linearly over 0.35-0.85 V.  The
* step is sharp on its high-vi side and slow on its low side, so the top level carries the largest integral
* sub-pair, and the middle one the smallest (with equal ones the gain peaked at 527 MHz/V mid-range, 270 at 0.85).
* The top replica's current source has about 0.15 V across it: its current, and VGS by log, fall a little.
* Ladder of rppd (w = 0.5 um, about 520 ohm per um of length at 260 ohm/sq, 70 ohm a head) from vdd: taps
* r3 0.85 V, r2 0.675 V, r1 0.47 V at 20-29 uA, each tap also taking its replica's 3 uA.
xrl4 vdd r3 vss rppd w=0.5u l=33.4u
xrl3 r3 r2 vss rppd w=0.5u l=14.4u
xrl2 r2 r1 vss rppd w=0.5u l=14.9u
xrl1 r1 vss vss rppd w=0.5u l=30.9u
* replicas: 3 uA each from the tail mirror (0.6/20 of the diode's width at the same L), into a diode-connected
* copy of the varactor device (L = 0.5 um, source and bulk tied like the varactors') at 0.6 uA/um (gmid_nmos.csv
* L = 0.5, VGS 0.275 V): the varactors' C-V step.  V_vbk = rk + VGS(replica), so each step stays at vi = rk - 0.04 V
* as the threshold moves with process and temperature.
xmr1 vb1 tg vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmr2 vb2 tg vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmr3 vb3 tg vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrep1 vb1 vb1 r1 r1 sg13_lv_nmos w=5u l=0.5u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrep2 vb2 vb2 r2 r2 sg13_lv_nmos w=5u l=0.5u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrep3 vb3 vb3 r3 r3 sg13_lv_nmos w=5u l=0.5u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* bias decoupling: 0.73 pF (22 x 22 um) on each level
xcb1 vb1 vss cap_cmim w=22u l=22u
xcb2 vb2 vss cap_cmim w=22u l=22u
xcb3 vb3 vss cap_cmim w=22u l=22u

* ---- integral varactor pair: three sub-pairs ------------------------------------------------------------------
* sg13_lv_nmos, rfmode=1, L = 0.5 um, 44 / 30 / 56 um on levels 1 / 2 / 3 (4 fingers); C_max about 14 fF/um^2 of
* gate: 0.31 / 0.21 / 0.39 pF.  Coupling cap_cmim 32 / 28 / 36 um square = 1.54 / 1.18 / 1.94 pF, each >= 5 x C_max.
* Gate bias through rppd 0.5 x 50 um (about 26 kOhm).
xci1p tp gi1p cap_cmim w=32u l=32u
xci1n tn gi1n cap_cmim w=32u l=32u
xri1p vb1 gi1p vss rppd w=0.5u l=50u
xri1n vb1 gi1n vss rppd w=0.5u l=50u
xvi1p vi gi1p vi vi sg13_lv_nmos w=44u l=0.5u ng=4 rfmode=1 as=11.22p ad=7.48p ps=68.04u pd=45.36u
xvi1n vi gi1n vi vi sg13_lv_nmos w=44u l=0.5u ng=4 rfmode=1 as=11.22p ad=7.48p ps=68.04u pd=45.36u
xci2p tp gi2p cap_cmim w=28u l=28u
xci2n tn gi2n cap_cmim w=28u l=28u
xri2p vb2 gi2p vss rppd w=0.5u l=50u
xri2n vb2 gi2n vss rppd w=0.5u l=50u
xvi2p vi gi2p vi vi sg13_lv_nmos w=30u l=0.5u ng=4 rfmode=1 as=7.65p ad=5.1p ps=47.04u pd=31.36u
xvi2n vi gi2n vi vi sg13_lv_nmos w=30u l=0.5u ng=4 rfmode=1 as=7.65p ad=5.1p ps=47.04u pd=31.36u
xci3p tp gi3p cap_cmim w=36u l=36u
xci3n tn gi3n cap_cmim w=36u l=36u
xri3p vb3 gi3p vss rppd w=0.5u l=50u
xri3n vb3 gi3n vss rppd w=0.5u l=50u
xvi3p vi gi3p vi vi sg13_lv_nmos w=56u l=0.5u ng=4 rfmode=1 as=14.28p ad=9.52p ps=86.04u pd=57.36u
xvi3n vi gi3n vi vi sg13_lv_nmos w=56u l=0.5u ng=4 rfmode=1 as=14.28p ad=9.52p ps=86.04u pd=57.36u

* ---- proportional varactor pair: three sub-pairs ----------------------------------------------------------------
* 12 / 14 / 18 um (2 fingers), L = 0.5 um: C_max 84 / 98 / 126 fF; 44 um in all for K_p about 200 MHz/V at vpref
* (60 um gave 293 MHz/V).  Coupling cap_cmim 17 / 18.5 / 21 um square = 0.43 / 0.51 / 0.66 pF, each >= 5 x C_max.
* Gate bias through rppd 0.5 x 50 um.
xcp1p tp gp1p cap_cmim w=17u l=17u
xcp1n tn gp1n cap_cmim w=17u l=17u
xrp1p vb1 gp1p vss rppd w=0.5u l=50u
xrp1n vb1 gp1n vss rppd w=0.5u l=50u
xvp1p vp gp1p vp vp sg13_lv_nmos w=12u l=0.5u ng=2 rfmode=1 as=4.08p ad=2.04p ps=25.36u pd=12.68u
xvp1n vp gp1n vp vp sg13_lv_nmos w=12u l=0.5u ng=2 rfmode=1 as=4.08p ad=2.04p ps=25.36u pd=12.68u
xcp2p tp gp2p cap_cmim w=18.5u l=18.5u
xcp2n tn gp2n cap_cmim w=18.5u l=18.5u
xrp2p vb2 gp2p vss rppd w=0.5u l=50u
xrp2n vb2 gp2n vss rppd w=0.5u l=50u
xvp2p vp gp2p vp vp sg13_lv_nmos w=14u l=0.5u ng=2 rfmode=1 as=4.76p ad=2.38p ps=29.36u pd=14.68u
xvp2n vp gp2n vp vp sg13_lv_nmos w=14u l=0.5u ng=2 rfmode=1 as=4.76p ad=2.38p ps=29.36u pd=14.68u
xcp3p tp gp3p cap_cmim w=21u l=21u
xcp3n tn gp3n cap_cmim w=21u l=21u
xrp3p vb3 gp3p vss rppd w=0.5u l=50u
xrp3n vb3 gp3n vss rppd w=0.5u l=50u
xvp3p vp gp3p vp vp sg13_lv_nmos w=18u l=0.5u ng=2 rfmode=1 as=6.12p ad=3.06p ps=37.36u pd=18.68u
xvp3n vp gp3n vp vp sg13_lv_nmos w=18u l=0.5u ng=2 rfmode=1 as=6.12p ad=3.06p ps=37.36u pd=18.68u

* ---- fixed padding: 0.41 pF across the tank (16.5 x 16.5 um), 0.82 pF a side: centres the bands on 4 GHz with
* the 1.2 nH coil, and dilutes the nonlinear device capacitance (less drift with supply and temperature).
xcpad tp tn cap_cmim w=16.5u l=16.5u

* ---- 3-bit binary bank: tp - C - x - switch - y - C - tn --------------------------------------------------------
* A set bit turns its switch off (gate = bit's inverse): the capacitor leaves the tank and the frequency rises.
* LSB: 9 x 9 um = 122 fF a side; switch 40 um (Ron about 25 ohm, branch Q about 40 at 4 GHz; off, the branch
* leaves about 22 fF).  Bits 1 and 2 are 2x and 4x in capacitor and switch.
* Off: x and y held at vdd by long weak PMOS (0.3/3 um: no loss path across the tank); on: at vss by 1 um NMOS.
* Inverters: static, wn 0.5 / wp 1 (inv_delay.csv first row) is enough.
xi0p g0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi0n g0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc0p tp x0 cap_cmim w=9u l=9u
xc0n tn y0 cap_cmim w=9u l=9u
xs0 x0 g0 y0 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xd0x x0 g0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd0y y0 g0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu0x x0 g0 vdd vdd sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu0y y0 g0 vdd vdd sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

xi1p g1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n g1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1p tp x1 cap_cmim w=9u l=18u
xc1n tn y1 cap_cmim w=9u l=18u
xs1 x1 g1 y1 vss sg13_lv_nmos w=80u l=0.13u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
xd1x x1 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1y y1 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu1x x1 g1 vdd vdd sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu1y y1 g1 vdd vdd sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

xi2p g2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n g2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc2p tp x2 cap_cmim w=18u l=18u
xc2n tn y2 cap_cmim w=18u l=18u
xs2 x2 g2 y2 vss sg13_lv_nmos w=160u l=0.13u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u
xd2x x2 g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2y y2 g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2x x2 g2 vdd vdd sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu2y y2 g2 vdd vdd sg13_lv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends vco
