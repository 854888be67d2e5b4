* spur bench, ripple: the PFD, both pumps and the filter at the static offset, vi free on C_i.
* The blocks are the pump bench's own (benches/pump_tran.sp): benches/spur.py writes its sections into the run
* folder as pump_core.spice (bias, pumps, filter and their wires) and pump_pfd.spice (the reference receiver,
* fb's matched stage, the PFD and their wires), and the run's sources as pump_pwl.spice (the reference vref0, and
* vfb0: fb's edge as div4 gave it in the bench's own run of benches/pump_fb.sp), so that both benches simulate one
* netlist.  `signoff sim signoff/pll.toml spur --corner tt` runs the bench.
.include header.spice
.include cells.spice
.param tstop=60n
.include params.spice
.options method=trap
.include pump_core.spice
.include pump_pwl.spice
.include pump_pfd.spice
* DC point of vi: 1 GOhm to a 0.6 V bench source (time constant 15 ms against a 0.1 us run)
vvi0 vi0 0 0.6
rvi0 vi0 vi 1G
.ic v(vi)=0.6
.csparam tstopv={tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $&tstopv
wrdata rip.txt v(vp) v(vi) v(up) v(dn)
echo "points_written = 1"
.endc
.end
