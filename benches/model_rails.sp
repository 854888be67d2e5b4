* model_rails: the integral node's rails as its pump drives it, for the loop model.
* cp_int fed from the bias cell's ib_cpi (its other outputs loaded by their consumers' diode PMOS), its output
* held by a bench source swept over the whole supply; UP alone on, then DN alone on (static levels through
* 2 kOhm, the PFD's drivers).  The pump's current at each held vi goes to rails.txt; benches/pll_model.py takes
* the rails where the current has fallen to half its value at half the supply.
* Use: python3 -m pllbench.run benches/model_rails.sp --corner tt --cells bias,cp_int
.include header.spice
.include cells.spice
.include params.spice
vsup vdd 0 {vdd}
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl4 ib_cpp ib_cpp vdd vdd sg13_lv_pmos w=5u l=0.5u m=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* gate drives: vu = 1 selects UP, vd = 1 selects DN
vu u0 0 0
vub ub0 0 {vdd}
vd d0 0 0
vdb db0 0 {vdd}
ru u0 up 2k
rub ub0 upb 2k
rd d0 dn 2k
rdb db0 dnb 2k
xdut up upb dn dnb ib_cpi out vdd 0 cp_int
vout out 0 0.6
.csparam vddv={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vs = v(vdd)
set vsv = $&vs
* UP on: the current the pump pushes into the held node is i(vout)
alter vu dc = $vsv
alter vub dc = 0
dc vout 0 $&vddv 0.01
let iup = i(vout)
* DN on
alter vu dc = 0
alter vub dc = $vsv
alter vd dc = $vsv
alter vdb dc = 0
dc vout 0 $&vddv 0.01
let idn = -i(vout)
let iu = dc1.iup
wrdata rails.txt iu idn
echo "sweep_points = $&vddv"
.endc
.end
