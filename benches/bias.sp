* bias dev deck: output currents into consumer-like diode PMOS loads, power, compliance 0.55-0.9 V, I_cpp*R_p.
* Loads: diode-connected sg13_lv_pmos, units of W/L = 10u/0.5u, one unit per 10 uA of nominal current (about
* 1 uA/um at |Vgs| = 0.45 V, so the pin sits near vdd - 0.45 V at tt, as each consumer holds its ib pin), on their own supply so that power_mw is the bias cell's alone.
* Supply through 1 Ohm, pd driven through 1 kOhm. Run: python3 -m pllbench.run benches/bias.sp --cells bias
.include header.spice
.include cells.spice
.include params.spice

vsup vs 0 {vdd}
rsup vs vdd_b 1
vsupl vsl 0 {vdd}
rsupl vsl vddl 1
vpd pds 0 0
rpd pds pd 1k

* instance 1: consumer-like loads; vm_* measure the sunk current (positive into the bias pin)
xb1 pd p_vco p_div p_buf p_cpp p_cpi vdd_b 0 bias
xl_vco n_vco n_vco vddl vddl sg13_lv_pmos w=10u l=0.5u m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_div n_div n_div vddl vddl sg13_lv_pmos w=10u l=0.5u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_buf n_buf n_buf vddl vddl sg13_lv_pmos w=10u l=0.5u m=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_cpp n_cpp n_cpp vddl vddl sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl_cpi n_cpi n_cpi vddl vddl sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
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

* instance 2: every output held at vpin (compliance sweep), its own supply
vsup2 vdd2 0 {vdd}
xb2 0 q_vco q_div q_buf q_cpp q_cpi vdd2 0 bias
vpin pin 0 0.55
vq_vco pin q_vco 0
vq_div pin q_div 0
vq_buf pin q_buf 0
vq_cpp pin q_cpp 0
vq_cpi pin q_cpi 0

* an 8 kOhm rppd of R_p's geometry (w = 1u, l = 30.86u) at 0.32 V, the V/R stage's voltage
vrp rpn 0 0.32
xrp rpn 0 0 rppd w=1u l=30.86u

.control
set num_threads=1
op
let i_vco = i(vm_vco)*1e6
let i_div = i(vm_div)*1e6
let i_buf = i(vm_buf)*1e6
let i_cpp = i(vm_cpp)*1e6
let i_cpi = i(vm_cpi)*1e6
let pw = -i(vsup)*v(vs)*1e3
let r_p = 0.32/(-i(vrp))
let r_pk = r_p/1000
let ipr_cpp = i(vm_cpp)*r_p
let ipr_cpi = i(vm_cpi)*r_p
let pin_vco = v(n_vco)
let pin_cpp = v(n_cpp)
let pin_cpi = v(n_cpi)
let vsv = v(vs)
set vdd_s = $&vsv
let vref = v(xb1.vref)
let vx1 = v(xb1.x1)
echo "i_vco_ua = $&i_vco"
echo "i_div_ua = $&i_div"
echo "i_buf_ua = $&i_buf"
echo "i_cpp_ua = $&i_cpp"
echo "i_cpi_ua = $&i_cpi"
echo "power_mw = $&pw"
echo "r_p_kohm = $&r_pk"
echo "ipr_cpp_v = $&ipr_cpp"
echo "ipr_cpi_v = $&ipr_cpi"
echo "pin_vco_v = $&pin_vco"
echo "pin_cpp_v = $&pin_cpp"
echo "pin_cpi_v = $&pin_cpi"
echo "vref_v = $&vref"
echo "vx1_v = $&vx1"
* compliance: pins held 0.55 V to 0.9 V; change = I(0.9) - I(0.55), in uA and in % of I(0.55),
* and the worst deviation from I(0.55) anywhere in the range
dc vpin 0.55 0.9 0.05
let n = length(pin) - 1
foreach o vco div buf cpp cpi
  let ii = i(vq_$o)*1e6
  let d = ii[n] - ii[0]
  let dp = 100*d/ii[0]
  let dw = 100*vecmax(abs(ii - ii[0]))/ii[0]
  echo "dcomp_ua_$o = $&d"
  echo "dcomp_pct_$o = $&dp"
  echo "dcomp_worst_pct_$o = $&dw"
end
* pd = 1: every output must sink (almost) nothing, the cell must draw (almost) nothing
alter vpd = $vdd_s
op
foreach o vco div buf cpp cpi
  let ioff = 1e6*i(vm_$o)
  echo "pd_ua_$o = $&ioff"
end
let pw_off = -i(vsup)*$vdd_s*1e6
echo "pd_power_uw = $&pw_off"
.endc
.end
