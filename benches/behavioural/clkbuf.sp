* clkbuf stand-in (behavioural, development aid only): CMOS level of ip - in into the load, 20 ps edges.
.subckt clkbuf ip in ib pd ckout vdd vss
rib vdd ib 9k
rpd pd vss 1meg
bd d vss V = 0.6 + v(ip,in)
aadc [d] [dd] bhv_buf_adc
adac [dd] [ckout] bhv_buf_dac
.ends clkbuf
.model bhv_buf_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=30p fall_delay=30p)
.model bhv_buf_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
