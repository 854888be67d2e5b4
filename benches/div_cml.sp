* div_cml dev deck (tt): the divider driven from a tank-like differential sine through the tank's source
* resistance, its ib pin sunk by the bias cell's ib_div output (60 uA shared with cml2cmos's diode), loaded by
* the real next stage cml2cmos, itself loaded by the first TSPC stage.
* Figures: div_ok (1 when the output is f_in/2 within 0.1%), fout_ghz, swing_mv (op single-ended, peak to
* peak), cm_v (op mean), power_mw (div_cml's supply, ib pin current included), c2c_duty_pct, q1_ghz (TSPC out).
* Cells: bias, div_cml, cml2cmos, tspc.  Parameters (defaults below, params.spice overrides): fin, ampl, vcm.
.include header.spice
.include cells.spice
.param fin=4e9 ampl=0.25 vcm=0.6 nset=40 nmeas=40
.include params.spice
.param tstop={(nset+nmeas)/fin} tstart={nset/fin}
.csparam p_fin={fin} p_tstop={tstop} p_tstart={tstart} p_vdd={vdd}

* supplies: one per cell so each cell's power is its own
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}

* ib_div from the bias cell (powered up); its other outputs sink from diode PMOS like their consumers' pins
vpd pd 0 0
xbias pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdda 0 bias
xlv ib_vco ib_vco vdda vdda sg13_lv_pmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
xlb ib_buf ib_buf vdda vdda sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xlp ib_cpp ib_cpp vdda vdda sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xli ib_cpi ib_cpi vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 120 um from the bias cell to the divider
cw_ib_div ib_div 0 24f

* tank-like drive: differential sine at the tank's common mode, through about 200 Ohm a side (rppd 1 x 0.55 um),
* the order of the tank's parallel resistance seen at one node; ampl is the source's single-ended peak.
vsp sp 0 dc {vcm} sin({vcm} {ampl} {fin} 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {ampl} {fin} 0 0 180)
xrsp sp tp 0 rppd w=1u l=0.55u
xrsn sn tn 0 rppd w=1u l=0.55u
* wire from the oscillator to the divider: 50 um at 0.2 fF/um
cw_tp tp 0 10f
cw_tn tn 0 10f

xdiv tp tn op on ib_div vddd 0 div_cml
* wire div_cml -> cml2cmos: 20 um at 0.2 fF/um
cw_op op 0 4f
cw_on on 0 4f
xc2c op on o ib_div vddc 0 cml2cmos
* wire cml2cmos -> tspc: 20 um at 0.2 fF/um
cw_o o 0 4f
* the first TSPC stage (its q to the second TSPC's clock over 15 um, 3 fF)
xt1 o q1 vdda 0 tspc
cw_q1 q1 0 3f
xt2 q1 q2 vdda 0 tspc

.ic v(xdiv.mp)=0.9 v(xdiv.mn)=1.1 v(xdiv.op)=1.1 v(xdiv.on)=0.9

.control
set num_threads=1
tran 2.5p $&p_tstop 0 2.5p
let vd = v(op) - v(on)
* output period over 10 whole output cycles after settling (the edges are counted, so self-oscillation at
* another frequency gives another period)
meas tran ta when vd=0 rise=20
meas tran tb when vd=0 rise=30
let fout = 10/(tb - ta)
let fout_ghz = fout/1e9
let div_ok = 0
let ferr = abs(fout*2/p_fin - 1)
if ferr < 1e-3
  let div_ok = 1
end
meas tran opmax max v(op) from=$&p_tstart to=$&p_tstop
meas tran opmin min v(op) from=$&p_tstart to=$&p_tstop
meas tran opavg avg v(op) from=$&p_tstart to=$&p_tstop
let swing_mv = (opmax - opmin)*1000
let cm_v = opavg
meas tran iddd avg i(vddd) from=$&p_tstart to=$&p_tstop
meas tran iddc avg i(vddc) from=$&p_tstart to=$&p_tstop
let power_mw = -iddd*$&p_vdd*1000
let c2c_power_mw = -iddc*$&p_vdd*1000
let vh = $&p_vdd/2
meas tran tr1 when v(o)=vh rise=20
meas tran tf1 when v(o)=vh fall=1 from=$&tr1
meas tran tr2 when v(o)=vh rise=21
let c2c_duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
echo "div_ok = $&div_ok"
echo "fout_ghz = $&fout_ghz"
echo "swing_mv = $&swing_mv"
echo "cm_v = $&cm_v"
echo "power_mw = $&power_mw"
echo "c2c_duty_pct = $&c2c_duty_pct"
echo "c2c_power_mw = $&c2c_power_mw"
meas tran tq1 when v(q1)=vh rise=12
meas tran tq2 when v(q1)=vh rise=18
let q1_ghz = 6/(tq2 - tq1)/1e9
echo "q1_ghz = $&q1_ghz"
.endc
.end
