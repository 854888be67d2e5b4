* lf dev deck: vpref, the proportional path's resistance (drawn R_p plus the divider's Thevenin), vpref's
* movement under pump pulses, and the preset switch's off-state leakage with vi at 0.35 and 0.85 V.
* Run at tt for the loop numbers and at ss_hot (125 C) for the leakage row.
* Pump stand-in for the pulse check: a 280 uA current pulse of 0.5 ns (50 ps edges) into vp every 8 ns, the
* proportional pump's full current for a 500 ps UP pulse; the pump's own output is in the pump bench.
.include header.spice
.include cells.spice
.include params.spice
vsup vdd 0 {vdd}
* filter 1: DC and pulse checks (vi on its C_i, preset off)
xlf vp vi pre vdd 0 lf
vpre pre 0 0
itest 0 vp dc 0 pulse(0 280u 2n 50p 50p 450p 8n)
* filter 2: leakage, vi held
xlf2 vp2 vi2 0 vdd 0 lf
vhold vi2 0 0.35
.ic v(vi)=0.6
.control
set num_threads=1
op
let vref0 = v(xlf.vpref)
let vpre_v = vref0
echo "vpref_v = $&vpre_v"
* the first operating point of a run is not used for the leakage: solved again with vi2 held
alter vhold dc = 0.35
op
let il1 = abs(i(vhold)) * 1e9
echo "leak035_na = $&il1"
alter vhold dc = 0.85
op
let il2 = abs(i(vhold)) * 1e9
echo "leak085_na = $&il2"
alter itest dc = 10u
op
let va = v(vp)
set vav = $&va
alter itest dc = -10u
op
let vb = v(vp)
set vbv = $&vb
let rk = ($vav - $vbv) / 20u / 1000
echo "rp_kohm = $&rk"
alter itest dc = 0
tran 5p 34n
meas tran vrmax max v(xlf.vpref) from=24n to=32n
meas tran vrmin min v(xlf.vpref) from=24n to=32n
meas tran vpmax max v(vp) from=24n to=32n
let dv = (vrmax - vrmin) * 1000
let dvp = (vpmax - vrmin) * 1000
echo "vpref_pp_mv = $&dv"
echo "vp_peak_mv = $&dvp"
.endc
.end
