* noise_pump_on: on-state current noise of both pumps (.noise), for the charge-pump noise method.
* Bias cell -> ib_cpp, ib_cpi -> cp_prop and cp_int, each output held by a grounded VDD/2 source whose current is
* sensed (1 ohm transresistance: volts are amperes).  The switches are held by static levels through 2 kOhm, in
* three states: UP on, DN on, both on (the PFD's reset overlap).  Each state's short-circuit noise current of
* both held outputs is written with every device's contribution, so benches/noise.py splits each pump's own
* noise from the bias cell's.
* Parameters: none beyond the corner's vdd.
* Output: files nzcpp_up, nzcpp_dn, nzcpp_both, nzcpi_up, nzcpi_dn, nzcpi_both (ASCII raw, the spectrum plot:
*   onoise_spectrum and each device's onoise_<device>, A/sqrt(Hz)), 1 kHz to 1 GHz, 4 points a decade.
* Use: python3 -m pllbench.run benches/noise_pump_on.sp --corner tt --cells bias,cp_prop,cp_int
.include header.spice
.include cells.spice
.include params.spice

vsup vdd 0 dc {vdd} ac 1
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
cw_ib_cpp ib_cpp 0 12f
cw_ib_cpi ib_cpi 0 12f

* switch levels through 2 kOhm (logic drivers), static: vu = 1 selects UP, vd = 1 selects DN
vu u0 0 0
vub ub0 0 {vdd}
vdn d0 0 0
vdb db0 0 {vdd}
ru u0 up 2k
rub ub0 upb 2k
rdn d0 dn 2k
rdb db0 dnb 2k
xcpp up upb dn dnb ib_cpp vp vdd 0 cp_prop
xcpi up upb dn dnb ib_cpi vi vdd 0 cp_int
* outputs held at VDD/2; currents sensed
vhp vps 0 {vdd/2}
vsp vps vp 0
vhi vis 0 {vdd/2}
vsi vis vi 0
hsp sp 0 vsp 1
hsi si 0 vsi 1

.control
set num_threads=1
set filetype=ascii
op
let vs = v(vdd)
set vsv = $&vs
* UP on
alter vu dc = $vsv
alter vub dc = 0
noise v(sp) vsup dec 4 1k 1g 1
setplot previous
write nzcpp_up
noise v(si) vsup dec 4 1k 1g 1
setplot previous
write nzcpi_up
* both on
alter vdn dc = $vsv
alter vdb dc = 0
noise v(sp) vsup dec 4 1k 1g 1
setplot previous
write nzcpp_both
noise v(si) vsup dec 4 1k 1g 1
setplot previous
write nzcpi_both
* DN on
alter vu dc = 0
alter vub dc = $vsv
noise v(sp) vsup dec 4 1k 1g 1
setplot previous
write nzcpp_dn
noise v(si) vsup dec 4 1k 1g 1
setplot previous
write nzcpi_dn
echo "states_done = 3"
.endc
.end
