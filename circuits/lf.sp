* lf: loop filter. R_p || C_p from vp to vpref; C_i from vi to vss; vpref = vdd/2 from an rppd divider,
* decoupled by cap_cmim; preset transmission gate tying vi to vpref while pre = 1.
* The divider's Thevenin resistance (1 kOhm) is in series with R_p below its decoupling corner (16 MHz), so the
* drawn R_p is 7 kOhm and the proportional path sees 8 kOhm at loop frequencies; all three are rppd, so
* I_p*R_eff tracks the bias cell's V/R reference.
* Single finger: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u).
.subckt lf vp vi pre vdd vss
* R_p: rppd w = 1 um, 7.0 kOhm at tt (sheet 260 Ohm/sq, 35 Ohm.um a head)
xrp vp vpref vss rppd w=1u l=26.8u
* C_p: 0.80 pF cap_cmim, 23 x 23 um (1.5 fF/um2 + 0.04 fF/um of edge)
xcp vp vpref cap_cmim w=23u l=23u
* C_i: 15.0 pF cap_cmim, four 50 x 50 um plates
xci vi vss cap_cmim w=50u l=50u m=4
* vpref: two 2.0 kOhm rppd (w = 2 um), 0.3 mA from vdd, Thevenin 1 kOhm
xrd1 vdd vpref vss rppd w=2u l=15.2u
xrd2 vpref vss vss rppd w=2u l=15.2u
* decoupling: 10 pF cap_cmim (four 41 x 41 um plates): corner 16 MHz with the divider's 1 kOhm
xcd vpref vss cap_cmim w=41u l=41u m=4
* preset: inverter for preb (unit sizes, inv_delay unit row), then the transmission gate.
xpi_p preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi_n preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gate: L = 0.5 um for low off-state leakage at 125 C (gmid tables: subthreshold current falls with L);
* Ron about 10 kOhm, so C_i presets with a 150 ns time constant
xtg_n vi pre vpref vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtg_p vi preb vpref vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lf
