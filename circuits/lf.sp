* lf: loop filter. R_p || C_p from vp to vpref; C_i from vi to vss; vpref = vdd/2 from an rppd divider,
* decoupled by cap_cmim; preset transmission gate tying vi to vpref while pre = 1.
* The divider's Thevenin resistance (1 kOhm) is in series with R_p below its decoupling corner (16 MHz), so the
* drawn R_p is 6.0 kOhm and the proportional path sees 7.0 kOhm at loop frequencies; all three are rppd, so
* I_p*R_eff tracks the bias cell's V/R reference.  R_p sets the bandwidth with the pumps' charge gain through the
* real PFD near zero offset (model bench): behind the PFD's earlier runt pulses that gain was about 1.7 times the
* pumps' DC current and 8 kOhm read 6.25 / 6.92 MHz at tt / ff_cold (limit 5 MHz), so R_p went to 5.5 kOhm;
* with the full-swing PFD (extracted pfd and pumps) the gain is 1.25-1.35 times, and 5.5 kOhm read 2.88 / 2.65 /
* 2.96 MHz at tt / ss_hot / ff_cold (jitter 1.18 / 1.28 / 1.00 ps, estimate); 7.0 kOhm moves the bandwidth
* toward the middle of the 2-5 MHz row (about 3.4-3.8 MHz, the same gains rescaled) and lowers the oscillator's
* in-band noise.  The pole 1/(2 pi R_p (C_p + the varactor's 0.5 pF)) is then near 15 MHz, about 4 times the
* bandwidth.
* Single finger: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u).
.subckt lf vp vi pre vdd vss
* R_p: rppd w = 1 um, 5.99 kOhm at tt (sheet 260 Ohm/sq, 35 Ohm.um a head: 260 * 22.8 + 70)
xrp vp vpref vss rppd w=1u l=22.8u
* C_p: 1.00 pF cap_cmim, 25.8 x 25.8 um (1.5 fF/um2 + 0.04 fF/um of edge): with the varactor's 0.5 pF the pole
* 1/(2 pi R_p C_p) near 15 MHz (above)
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
