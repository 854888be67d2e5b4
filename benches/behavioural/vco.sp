* vco stand-in (behavioural, development aid only): f = 3.704 + 0.074*code + 0.2*(vp - 0.6) + 0.37*(vi - 0.6) GHz
* (K_p 200 MHz/V, K_i 370 MHz/V, band step 74 MHz; code 4 gives 4.0 GHz at vp = vi = 0.6 V).  The phase,
* in cycles of the output, is the XSPICE integral of the frequency; the tank ends are driven as a 0.3 V-peak
* sine about 0.6 V (the coil hangs on them as in the IP).
.subckt vco tp tn vp vi b0 b1 b2 ib pd vdd vss
rib vdd ib 4.5k
rpd pd vss 1meg
bdf df vss V = 0.074*((v(b0,vss) > 0.6) + 2*(v(b1,vss) > 0.6) + 4*(v(b2,vss) > 0.6) - 4)
+ + 0.2*(v(vp,vss) - 0.6) + 0.37*(v(vi,vss) - 0.6)
aint df ph bhv_vco_int
btp tp vss V = 0.6 + 0.3*sin(2*pi*(4e9*time + v(ph)))
btn tn vss V = 0.6 - 0.3*sin(2*pi*(4e9*time + v(ph)))
.ends vco
* the integrator's input is the deviation from 4.0 GHz in GHz, its output the phase in cycles
.model bhv_vco_int int(in_offset=0 gain=1e9 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1 out_ic=0)
