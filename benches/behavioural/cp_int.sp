* cp_int stand-in (behavioural, development aid only): I_i = 20 uA steered by UP and DN.
.subckt cp_int up upb dn dnb ib out vdd vss
rib vdd ib 22k
bi vss out I = 20u*(v(up,vss) - v(dn,vss))/1.2
.ends cp_int
