* bias start-up: supply ramped 0 -> vdd in 1 us through 2 Ohm, pd held high (it follows the supply) and falling
* at 2 us with a 50 ps edge through 1 kOhm; 10 us. No .ic, no uic: the operating point at t = 0 is the
* unpowered circuit, and every output has to find its own way out of the zero-current state.
* Loads: the consumers' diode-connected sg13_lv_pmos, units of W/L = 10u/0.5u, one per 10 uA nominal, on the
* same ramped supply. Read by benches/startup.py (waveforms in startup.dat).
.include header.spice
.include cells.spice
.include params.spice

vsup vs 0 pwl(0 0 1u {vdd})
rsup vs vdd 2
vpd pds 0 pwl(0 0 1u {vdd} 2u {vdd} 2.00005u 0)
rpd pds pd 1k

xb pd p_vco p_div p_buf p_cpp p_cpi vdd 0 bias
xl_vco n_vco n_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_div n_div n_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_buf n_buf n_buf vdd vdd sg13_lv_pmos w=10u l=0.5u m=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_cpp n_cpp n_cpp vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_cpi n_cpi n_cpi vdd vdd sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* wire loads of the ib nets to their consumers: 300 um each on Metal3-Metal5 at 0.2 fF/um
cw_ib_vco p_vco 0 60f
cw_ib_div p_div 0 60f
cw_ib_buf p_buf 0 60f
cw_ib_cpp p_cpp 0 60f
cw_ib_cpi p_cpi 0 60f
vm_vco n_vco p_vco 0
vm_div n_div p_div 0
vm_buf n_buf p_buf 0
vm_cpp n_cpp p_cpp 0
vm_cpi n_cpi p_cpi 0

.control
set num_threads=1
option method=trap
* 1 ns print step, at most 1 ns a step (no node here is faster than a few ns): 10000 steps or more
tran 1n 10u 0 1n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(pd) i(vm_vco) i(vm_div) i(vm_buf) i(vm_cpp) i(vm_cpi)
.endc
.end
