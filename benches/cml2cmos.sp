* cml2cmos dev deck (tt): the converter fed by a CML-like differential sine through div_cml's load resistance
* (rppd 1.6 kOhm a side, the source impedance of div_cml's outputs), at div_cml's output common mode and swing,
* its ib pin sunk by the bias cell's ib_div output, loaded by the first TSPC stage (and the second behind it).
* div_cml's own diode PMOS on the ib net (12 um, 40 uA) stands beside it so that the 60 uA splits as in the PLL.
* Figures: duty_pct (o, at vdd/2), o_min_v, o_max_v, trise_ps, tfall_ps (o, 20-80%), q1_ghz (TSPC out),
* power_mw (cml2cmos's supply, ib pin current included).
* Cells: bias, cml2cmos, tspc.  Parameters (defaults below, params.spice overrides): fin (the CML frequency),
* ampl (source single-ended peak), vcm.
.include header.spice
.include cells.spice
.param fin=2e9 ampl=0.3 vcm=0.87 nset=30 nmeas=40
.include params.spice
.param tstop={(nset+nmeas)/fin} tstart={nset/fin}
.csparam p_tstop={tstop} p_tstart={tstart} p_vdd={vdd}

vddc vddc 0 {vdd}
vdda vdda 0 {vdd}

* ib_div from the bias cell (powered up); its other outputs sink from diode PMOS like their consumers' pins
vpd pd 0 0
xbias pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdda 0 bias
xlv ib_vco ib_vco vdda vdda sg13_lv_pmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
xlb ib_buf ib_buf vdda vdda sg13_lv_pmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xlp ib_cpp ib_cpp vdda vdda sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xli ib_cpi ib_cpi vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* div_cml's diode PMOS on the shared ib_div net (40 uA share)
xld ib_div ib_div vdda vdda sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 120 um from the bias cell to the divider
cw_ib_div ib_div 0 24f

* CML-like drive: sine at div_cml's output common mode through its 1.6 kOhm loads (rppd 1 x 5.9 um)
vsp sp 0 dc {vcm} sin({vcm} {ampl} {fin} 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {ampl} {fin} 0 0 180)
xrsp sp ip 0 rppd w=1u l=5.9u
xrsn sn in 0 rppd w=1u l=5.9u
* wire div_cml -> cml2cmos: 20 um at 0.2 fF/um
cw_ip ip 0 4f
cw_in in 0 4f

xc2c ip in o ib_div vddc 0 cml2cmos
* wire cml2cmos -> tspc: 20 um at 0.2 fF/um
cw_o o 0 4f
xt1 o q1 vdda 0 tspc
* 15 um to the second TSPC
cw_q1 q1 0 3f
xt2 q1 q2 vdda 0 tspc

.control
set num_threads=1
tran 2.5p $&p_tstop 0 2.5p
let vh = $&p_vdd/2
let v20 = $&p_vdd*0.2
let v80 = $&p_vdd*0.8
* one whole period after settling: rise, fall, next rise at vdd/2
meas tran tr1 when v(o)=vh rise=32
meas tran tf1 when v(o)=vh fall=1 from=$&tr1
meas tran tr2 when v(o)=vh rise=33
let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
* average over ten periods too, so one odd cycle is seen
meas tran tr10 when v(o)=vh rise=42
meas tran tf10 when v(o)=vh fall=1 from=$&tr10
let duty_pct_later = 100*(tf10 - tr10)/(tr2 - tr1)
* edges of the same period: the fall after tr1, the rise before tr2
meas tran fa when v(o)=v80 fall=1 from=$&tr1
meas tran fb when v(o)=v20 fall=1 from=$&fa
meas tran ra when v(o)=v20 rise=1 from=$&fb
meas tran rb when v(o)=v80 rise=1 from=$&ra
let trise_ps = (rb - ra)*1e12
let tfall_ps = (fb - fa)*1e12
meas tran o_max_v max v(o) from=$&p_tstart to=$&p_tstop
meas tran o_min_v min v(o) from=$&p_tstart to=$&p_tstop
meas tran tq1 when v(q1)=vh rise=16
meas tran tq2 when v(q1)=vh rise=21
let q1_ghz = 5/(tq2 - tq1)/1e9
meas tran iddc avg i(vddc) from=$&p_tstart to=$&p_tstop
let power_mw = -iddc*$&p_vdd*1000
echo "duty_pct = $&duty_pct"
echo "duty_pct_later = $&duty_pct_later"
echo "o_min_v = $&o_min_v"
echo "o_max_v = $&o_max_v"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
echo "q1_ghz = $&q1_ghz"
echo "power_mw = $&power_mw"
.endc
.end
