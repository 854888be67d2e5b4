* divider range bench: div_cml -> cml2cmos -> tspc -> tspc at one input frequency (fin) and amplitude (ampl).
* The divider is driven from a tank-like differential sine (ampl peak a side at the tank's 0.6 V common mode,
* through about 200 Ohm a side), the bias cell's ib_div feeding div_cml and cml2cmos, the first TSPC stage as the
* converter's load; ampl = 0 holds the tank at its common mode (the self-oscillation run).  The run lasts
* nset + nmeas input cycles; benches/divider.py reads div.txt over the last nmeas and runs every frequency.
* Trap, the step at most tmax, one thread.
* Use: python3 -m pllbench.run benches/divider.sp --corner tt --cells bias,div_cml,cml2cmos,tspc -p fin=4e9
.include header.spice
.include cells.spice
.param fin=4e9 ampl=0.25 vcm=0.6 nset=60 nmeas=96 tmax=4p
.include params.spice
.param tstop={(nset+nmeas)/fin}
.csparam p_tstop={tstop} p_tmax={tmax}

vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddt vddt 0 {vdd}
vddb vddb 0 {vdd}
* bias cell powered up; its other outputs sink from diode PMOS like their consumers' pins
vpd pd 0 0
xbias pd ib_vco ib_div ib_buf ib_cpp ib_cpi vddb 0 bias
xlv ib_vco ib_vco vddb vddb sg13_lv_pmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
xlb ib_buf ib_buf vddb vddb sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xlp ib_cpp ib_cpp vddb vddb sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xli ib_cpi ib_cpi vddb vddb sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 120 um from the bias cell to the divider
cw_ib_div ib_div 0 24f

* tank-like drive: about 200 Ohm a side (rppd 1 x 0.55 um)
vsp sp 0 dc {vcm} sin({vcm} {ampl} {fin} 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {ampl} {fin} 0 0 180)
xrsp sp tp 0 rppd w=1u l=0.55u
xrsn sn tn 0 rppd w=1u l=0.55u
* 50 um from the tank to the divider
cw_tp tp 0 10f
cw_tn tn 0 10f
xdiv tp tn op on ib_div vddd 0 div_cml
* 20 um each
cw_op op 0 4f
cw_on on 0 4f
xc2c op on c2 ib_div vddc 0 cml2cmos
* 20 um
cw_c2 c2 0 4f
xt1 c2 c1 vddt 0 tspc
* 15 um, and the second TSPC's clock input
cw_c1 c1 0 3f
xt2 c1 c500 vddt 0 tspc
cw_c500 c500 0 3f

* a small imbalance so that a free-running latch pair starts
.ic v(xdiv.mp)=0.9 v(xdiv.mn)=1.1 v(xdiv.op)=1.1 v(xdiv.on)=0.9

.options method=trap
.control
set num_threads=1
* only what is read: storing every node at every point costs CPU
save v(tp) v(op) v(on) v(c2) v(c1) i(vsp) i(vddd) i(vddc)
tran 2p $&p_tstop 0 $&p_tmax
set wr_singlescale
set wr_vecnames
wrdata div.txt v(tp) v(op) v(on) v(c2) v(c1) i(vsp) i(vddd) i(vddc)
echo "points_written = 1"
.endc
.end
