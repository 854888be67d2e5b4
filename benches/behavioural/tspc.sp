* tspc stand-in (behavioural, development aid only): divide-by-2 toggling on the rising clock edge.
.subckt tspc clk q vdd vss
aadc [clk] [cd] bhv_tspc_adc
apu one bhv_tspc_pu
aff one cd NULL NULL qd qbd bhv_tspc_ff
adac [qd] [q] bhv_tspc_dac
.ends tspc
.model bhv_tspc_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model bhv_tspc_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.model bhv_tspc_ff d_tff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=5p fall_delay=5p)
.model bhv_tspc_pu d_pullup(load=1f)
