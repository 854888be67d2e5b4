* pfd stand-in (behavioural, development aid only): tri-state PFD of two XSPICE flops with D high, reset by
* AND(up, dn) through 110 ps, so the UP/DN overlap is about 150 ps; rst = 1 holds both outputs low.
.subckt pfd ref fb rst up upb dn dnb vdd vss
aadc [ref fb rst] [rd fd xd] bhv_pfd_adc
apu one bhv_pfd_pu
aand [uq dq] rr bhv_pfd_and
aor [rr xd] rsti bhv_pfd_or
aup one rd NULL rsti uq uqb bhv_pfd_ff
adn one fd NULL rsti dq dqb bhv_pfd_ff
adac [uq uqb dq dqb] [up upb dn dnb] bhv_pfd_dac
.ends pfd
.model bhv_pfd_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model bhv_pfd_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.model bhv_pfd_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=5p fall_delay=5p)
.model bhv_pfd_and d_and(rise_delay=110p fall_delay=10p)
.model bhv_pfd_or d_or(rise_delay=5p fall_delay=5p)
.model bhv_pfd_pu d_pullup(load=1f)
