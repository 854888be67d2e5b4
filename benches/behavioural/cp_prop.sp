* cp_prop stand-in (behavioural, development aid only): I_p = 280 uA into out while UP is high, out of it while
* DN is high (architecture: loop table). The ib pin is loaded like a diode pmos (40 uA at about 0.45 V).
.subckt cp_prop up upb dn dnb ib out vdd vss
rib vdd ib 11k
bp vss out I = 280u*(v(up,vss) - v(dn,vss))/1.2
.ends cp_prop
