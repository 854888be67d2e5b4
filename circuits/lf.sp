* lf: loop filter. R_p || C_p from vp to vpref; C_i from vi to vss; vpref = vdd/2 from an rppd divider,
* decoupled by cap_cmim; preset transmission gate tying vi to vpref while pre = 1.
* The divider's Thevenin resistance (1 kOhm) is in series with R_p below its decoupling corner (16 MHz), so the
* drawn R_p is 4.5 kOhm and the proportional path sees 5.5 kOhm at loop frequencies; all three are rppd, so
* I_p*R_eff tracks the bias cell's V/R reference.  R_p is 0.69 of the plan's 8 kOhm: through the real PFD the
* pumps' charge per cycle near zero offset is about 1.7 times their DC current (model bench, tt), so with
* 8 kOhm the loop's bandwidth in lock read 6.25 MHz at tt and 6.92 MHz at ff_cold (limit 5 MHz); 5.5 kOhm puts
* it near 3.9 MHz at tt and 4.4 MHz at ff_cold (model, the same gains rescaled; docs/failures.md, model).
* Single finger: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u).
.subckt lf vp vi pre vdd vss
* R_p: rppd w = 1 um, 4.49 kOhm at tt (sheet 260 Ohm/sq, 35 Ohm.um a head: 260 * 17.0 + 70)
xrp vp vpref vss rppd w=1u l=17.0u
* C_p: 1.00 pF cap_cmim, 25.8 x 25.8 um (1.5 fF/um2 + 0.04 fF/um of edge): with the varactor's 0.5 pF the pole
* 1/(2 pi R_p C_p) stays near 19 MHz, about 5 times the bandwidth
xcp vp vpref cap_cmim w=25.8u l=25.8u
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
