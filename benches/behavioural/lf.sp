* lf stand-in (behavioural, development aid only): R_p 8 kOhm to vpref 0.6 V with C_p 1.3 pF (the drawn 0.8 pF
* plus the proportional varactor), C_i 15 pF, and a preset of vi to 0.6 V through 1 kOhm while pre is high.
.subckt lf vp vi pre vdd vss
vref vpref vss 0.6
rp vp vpref 8k
cp vp vss 1.3p
ci vi vss 15p
bpre vi vpref I = v(pre,vss)/1.2*v(vi,vpref)/1k
.ends lf
