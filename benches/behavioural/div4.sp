* div4 stand-in (behavioural, development aid only): two toggle flops, both cleared while rstb is low.
.subckt div4 clk rstb o ofb vdd vss
aadc [clk rstb] [cd rd] bhv_div4_adc
apu one bhv_div4_pu
ainv rd rst bhv_div4_inv
aff1 one cd NULL rst q1 q1b bhv_div4_ff
aff2 one q1b NULL rst q2 q2b bhv_div4_ff
adac [q2 q2] [o ofb] bhv_div4_dac
.ends div4
.model bhv_div4_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model bhv_div4_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p)
.model bhv_div4_ff d_tff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=5p fall_delay=5p)
.model bhv_div4_inv d_inverter(rise_delay=5p fall_delay=5p)
.model bhv_div4_pu d_pullup(load=1f)
