* cml2cmos stand-in (behavioural, development aid only): CMOS level of ip - in, 20 ps edges.
.subckt cml2cmos ip in o ib vdd vss
rib vdd ib 22k
bd d vss V = 0.6 + v(ip,in)
aadc [d] [dd] bhv_c2c_adc
adac [dd] [o] bhv_c2c_dac
.ends cml2cmos
.model bhv_c2c_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=10p fall_delay=10p)
.model bhv_c2c_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
