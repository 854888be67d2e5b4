* refrx stand-in (behavioural, development aid only): a buffer of 130 ps, the receiver's delay at tt.
.subckt refrx in out vdd vss
aadc [in] [d] bhv_refrx_adc
abuf d q bhv_refrx_buf
adac [q] [out] bhv_refrx_dac
.ends refrx
.model bhv_refrx_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model bhv_refrx_buf d_buffer(rise_delay=110p fall_delay=110p)
.model bhv_refrx_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
