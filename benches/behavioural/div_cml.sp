* div_cml stand-in (behavioural, development aid only): toggles on each rising zero crossing of ip - in;
* CML outputs 0.9/1.2 V.  The ib pin is loaded like its diode pmos (40 uA share of ib_div).
.subckt div_cml ip in op on ib vdd vss
rib vdd ib 11k
bd d vss V = 0.6 + v(ip,in)
aadc [d] [dd] bhv_dcml_adc
apu one bhv_dcml_pu
aff one dd NULL NULL q qb bhv_dcml_ff
adac [q qb] [op on] bhv_dcml_dac
.ends div_cml
.model bhv_dcml_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model bhv_dcml_dac dac_bridge(out_low=0.9 out_high=1.2 out_undef=1.05 t_rise=20p t_fall=20p)
.model bhv_dcml_ff d_tff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=5p fall_delay=5p)
.model bhv_dcml_pu d_pullup(load=1f)
