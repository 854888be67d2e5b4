* monitor bench: the PFD and pemon on transistors, the phase error ramped over ncyc reference cycles.
* ref and fb come from PWL sources through 2 kOhm with 100 ps edges at 125 MHz; the sources' points are in
* monitor_pwl.spice (vr and vf), which benches/monitor.py writes into the run folder for each direction
* (three cycles at zero error, then 0, 4, ..., 260 ps with fb lagging, or leading); run both directions and
* read the figures with `python3 benches/monitor.py --corner tt`.
* up, upb, dn and dnb carry the pumps' switch gates (kit devices of their sizes) and 50 um of wire each; flag
* carries 100 um of wire to the logic and 2 fF of its input.
* Trap; the step is at most tmax (a PWL corner is a breakpoint, so each edge starts on a point of its own),
* one thread.
.include header.spice
.include cells.spice
.param tper=8n t0=2n rsrc=2k ncyc=69 tmax=10p
.include params.spice
.include monitor_pwl.spice

vdd vdd 0 {vdd}
vrst rst 0 0
rr sref ref {rsrc}
rf sfb fb {rsrc}
x1 ref fb rst up upb dn dnb vdd 0 pfd
x2 up dn flag vdd 0 pemon
* the pumps' switch gates (cp_prop and cp_int, cells not in this bench): kit devices of the same sizes, their
* sources and drains on the pump output held at 0.6 V; and 50 um wires at 0.2 fF/um
vpo po 0 0.6
xgu po up po vdd sg13_lv_pmos w=5u l=0.13u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgub po upb po vdd sg13_lv_pmos w=7u l=0.13u m=2 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xgd po dn po 0 sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgdb po dnb po 0 sg13_lv_nmos w=5.5u l=0.13u as=1.87p ad=1.87p ps=11.68u pd=11.68u
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
* flag: 100 um wire to the logic and its input
cw_flag flag 0 20f
cl_flag flag 0 2f

.options method=trap
* the run ends half a period and 0.5 ns after the last reference edge
.csparam tstopv={t0+(ncyc-1)*tper+tper/2+0.5n} tmaxv={tmax}
.control
set num_threads=1
save v(ref) v(fb) v(flag)
tran 1p $&tstopv 0 $&tmaxv
set wr_singlescale
set wr_vecnames
wrdata monitor.txt v(ref) v(fb) v(flag)
let stop_ns = $&tstopv * 1e9
echo "stop_ns = $&stop_ns"
.endc
.end
