* bias stand-in (behavioural, development aid only): each ib_* output sinks its nominal current
* (docs: Block interfaces, Bias currents). pd is ignored.
.subckt bias pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd vss
ivco ib_vco vss 100u
idiv ib_div vss 60u
ibuf ib_buf vss 50u
icpp ib_cpp vss 40u
icpi ib_cpi vss 20u
rpd pd vss 1meg
.ends bias
