* int_charge: cp_int alone, net charge into out per 8 ns period with equal 150 ps UP and DN pulses
* Row cp_int_net_charge of signoff/drawn.limits.toml (figure int_charge.qnet_fc, -0.3 to 0.3 fC), on the
* extracted cp_int at each corner: `signoff sim signoff/drawn.toml int_charge --corner tt` (--schematic for the
* schematic).  The one cell is xdut.
* Inputs: up/upb and dn/dnb from the PFD's own output stage (benches/drawn_loads.sp drv_pfd: the PFD's three
* stages a branch, 12u/6u final drivers), each pair fed by an ideal PWL edge (yu, yd) shaped as the PFD's
* flop node ybu: falling over 100 ps and rising over 60 ps (0-100 %; pfd_skew bench, tt: 64 and 36 ps 20-80 %),
* yu and yd identical, every 8 ns.  Each pin also carries the rest of its load in the loop: cp_prop's switch
* gates (channels at 0.6 V), pemon's input gates (up, dn), the PFD's own balancing dummies and 6 fF of wire
* (circuits/pll.sp), so the pins see the PFD's edges.  With the real PFD in place of these drivers (a trial deck,
* tt, schematic) the charge at 0.85 V was -0.279 fC against -0.276 fC here at the same pulse width.
* Width: the drivers narrow a short pulse (the three-stage drivers: 200 ps of PWL gave 141 ps at the pins at
* ss_hot, and 160 ps did not reach half swing there), so two short runs of the first pulse alone at 200 and 260 ps
* of PWL set the PWL width wy at which the mean half-swing width of up and dn is 150 ps (the straight line through
* the two); the measured cycle's pins then read 147-154 ps (wup_ps, wdn_ps; extracted cp_int, three corners).
* up and dn are not trimmed apart: their widths differ (wdiff_ps, +2 ps at tt on the schematic) as their loads,
* cp_int's own inputs among them, make them differ in the loop.
* ib: a 20 uA sink as the bias cell's ib_cpi (drawn_loads.sp ib_sink: NMOS follower on 16 kOhm, its gate held
* by an OTA), and the 12 fF of wire of circuits/pll.sp.  out: held by vout at 0.35, 0.6 and 0.85 V, one run each.
* Charge: the integral of i(vout) (the current that the pump drives into out flows into vout's + node) over one
* whole period [t0 + 2.5 tper, t0 + 3.5 tper] around the fourth pulse, after three warm-up periods.  Steady state
* (schematic, 0.85 V, windows 1-6): tt -0.314 -0.346 -0.336 -0.335 -0.3345 -0.3343 fC, ss_hot -0.285 -0.318
* -0.321 -0.319 -0.317 -0.317, ff_cold -0.178 -0.191 -0.186 -0.186 -0.186 -0.186 (at an older pin width): the
* fourth is within 0.003 fC of the sixth.
* Step: trap, at most tmax = 2 ps (each PWL corner a breakpoint).  Halving it (1 ps) moved the charge at 0.85 V
* by 0.0021 fC at tt, 0.0002 fC at ss_hot, 0.0012 fC at ff_cold (schematic), and qnet_fc by 0.0009 fC on the
* extracted cell at tt (commit 2bf94dc, -0.3108 against -0.3099 fC); 5 ps moved it by 0.007 fC and 20 ps
* gave garbage, so 2 ps stays.  About 30-50 CPU-s a corner on the schematic, 70 on the extracted cell.
* Check: a DC run at out = 0.6 V with each pair held on (vsu, vsd) prints iup060_ua and idn060_ua; under 10 uA
* (a dead pump, an open pin) is an error, so that a dead pump never reads as a charge of zero.
* Figures: qnet_fc, the level's charge of largest magnitude with its sign (positive: net charge into out, as an
* UP excess); q035_fc, q060_fc, q085_fc at each level; wy_ps the PWL width used, wcal1_ps and wcal2_ps the trial
* widths at the pins; wup_ps, wupb_ps, wdn_ps, wdnb_ps the pins' half-swing widths (0.6 V run; upb and dnb low),
* wdiff_ps = wup_ps - wdn_ps, skew_ps = t(dn rise) - t(up rise).
* Extracted cp_int (switches 1.5u/0.4u and 1u/1u, gpo's pull-up 1.3u/0.18u, gno's pull-down 0.84u/0.19u;
* signoff run signoff/drawn.toml): qnet_fc +0.044 / -0.080 / +0.073 fC at tt / ss_hot / ff_cold.
.include drawn_loads.sp
.param tper=8n t0=2n tf=100p tr=60p wy=150p tmax=2p
* where each PWL edge starts: the fall at tk, the rise so that the half-swing width is wy
.param tra={wy+tf/2-tr/2}

vsup vdd 0 {vdd}
* the pumps' output and dump level, under cp_prop's switch channels
vsw sw 0 0.6

* ---- ib: the bias cell's 20 uA sink, and 60 um of wire ----
xsink ib vdd 0 ib_sink m=1 rx=16k
cw_ib ib 0 12f

* ---- PFD-edge drivers: four pulses, at t0 + k tper ----
.param tk0={t0} tk1={t0+tper} tk2={t0+2*tper} tk3={t0+3*tper}
vyu yu0 0 pwl(0 {vdd} {tk0} {vdd} {tk0+tf} 0 {tk0+tra} 0 {tk0+tra+tr} {vdd}
+ {tk1} {vdd} {tk1+tf} 0 {tk1+tra} 0 {tk1+tra+tr} {vdd}
+ {tk2} {vdd} {tk2+tf} 0 {tk2+tra} 0 {tk2+tra+tr} {vdd}
+ {tk3} {vdd} {tk3+tf} 0 {tk3+tra} 0 {tk3+tra+tr} {vdd})
vyd yd0 0 pwl(0 {vdd} {tk0} {vdd} {tk0+tf} 0 {tk0+tra} 0 {tk0+tra+tr} {vdd}
+ {tk1} {vdd} {tk1+tf} 0 {tk1+tra} 0 {tk1+tra+tr} {vdd}
+ {tk2} {vdd} {tk2+tf} 0 {tk2+tra} 0 {tk2+tra+tr} {vdd}
+ {tk3} {vdd} {tk3+tf} 0 {tk3+tra} 0 {tk3+tra+tr} {vdd})
* vsu, vsd: 0 V in the transients; the DC check below holds a pair on through them
vsu yu yu0 0
vsd yd yd0 0
xdu yu up upb vdd 0 drv_pfd
xdd yd dn dnb vdd 0 drv_pfd

* ---- the rest of the pins' load in the loop ----
xlcpp up upb dn dnb sw vdd 0 ld_cpp
xlpem up dn vdd 0 ld_pem
xlpfd up upb dn dnb vdd 0 ld_pfd
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f

* ---- the cell, its output held ----
xdut up upb dn dnb ib out vdd 0 cp_int
vout out 0 0.6

.options method=trap
.csparam vh={vdd/2} vddv={vdd} tmaxv={tmax} tcal={t0+1n}
.csparam tstopv={t0+3.5*tper} ta={t0+2.5*tper} tb={t0+3.5*tper}
.control
set num_threads=1
save i(vout) v(up) v(dn) v(upb) v(dnb)
set vhs = $&vh
set tas = $&ta
set tbs = $&tb
* Results pass from one analysis to the next as variables (set x = $&v: six significant digits), since each
* analysis makes a plot of its own.
* ---- the width at the pins: wy (the PWL's half-swing width) such that the mean half-swing width of up and dn
* (the PFD's UP and DN pulse widths) is 150 ps: the first pulse alone at two trial widths, and the straight line
* through them ----
set wya = 200e-12
set wyb = 260e-12
alterparam wy = $wya
reset
tran 1p $&tcal 0 $&tmaxv
meas tran wa1 trig v(up) val=$vhs rise=1 targ v(up) val=$vhs fall=1
meas tran wa2 trig v(dn) val=$vhs rise=1 targ v(dn) val=$vhs fall=1
let wma = (wa1 + wa2)/2
set wma = $&wma
alterparam wy = $wyb
reset
tran 1p $&tcal 0 $&tmaxv
meas tran wb1 trig v(up) val=$vhs rise=1 targ v(up) val=$vhs fall=1
meas tran wb2 trig v(dn) val=$vhs rise=1 targ v(dn) val=$vhs fall=1
let wmb = (wb1 + wb2)/2
set wmb = $&wmb
if $wmb - $wma lt 10e-12
  echo "Error: the pins' pulse width does not follow the drive's width"
end
let wyc = $wya + (150e-12 - $wma)*($wyb - $wya)/($wmb - $wma)
set wyc = $&wyc
alterparam wy = $wyc
reset
* ---- three runs at that width, out held at 0.35, 0.6, 0.85 V ----
alter vout dc = 0.35
tran 1p $&tstopv 0 $&tmaxv
meas tran q035 integ i(vout) from=$tas to=$tbs
set q035 = $&q035
alter vout dc = 0.6
tran 1p $&tstopv 0 $&tmaxv
meas tran q060 integ i(vout) from=$tas to=$tbs
meas tran twu trig v(up) val=$vhs rise=1 td=$tas targ v(up) val=$vhs fall=1 td=$tas
meas tran twub trig v(upb) val=$vhs fall=1 td=$tas targ v(upb) val=$vhs rise=1 td=$tas
meas tran twd trig v(dn) val=$vhs rise=1 td=$tas targ v(dn) val=$vhs fall=1 td=$tas
meas tran twdb trig v(dnb) val=$vhs fall=1 td=$tas targ v(dnb) val=$vhs rise=1 td=$tas
meas tran tud trig v(up) val=$vhs rise=1 td=$tas targ v(dn) val=$vhs rise=1 td=$tas
set q060 = $&q060
set twu = $&twu
set twub = $&twub
set twd = $&twd
set twdb = $&twdb
set tud = $&tud
alter vout dc = 0.85
tran 1p $&tstopv 0 $&tmaxv
meas tran q085 integ i(vout) from=$tas to=$tbs
set q085 = $&q085
* ---- the pump's currents at out = 0.6 V, each pair held on by a static level through vsu or vsd: printed, and
* under 10 uA (a dead pump, an open pin) an error, so that such a pump gives no charge of zero ----
alter vout dc = 0.6
alter vsu dc = -$&vddv
op
let iup = i(vout)
set iup = $&iup
alter vsu dc = 0
alter vsd dc = -$&vddv
op
let idn = -i(vout)
set idn = $&idn
alter vsd dc = 0
if $iup lt 10e-6
  echo "Error: the UP current at 0.6 V is under 10 uA"
end
if $idn lt 10e-6
  echo "Error: the DN current at 0.6 V is under 10 uA"
end
* ---- figures ----
let q035_fc = $q035*1e15
let q060_fc = $q060*1e15
let q085_fc = $q085*1e15
let qmax = max(max(q035_fc, q060_fc), q085_fc)
let qmin = min(min(q035_fc, q060_fc), q085_fc)
let qnet_fc = (qmax ge -qmin)*qmax + (qmax lt -qmin)*qmin
let iup060_ua = $iup*1e6
let idn060_ua = $idn*1e6
let wy_ps = $wyc*1e12
let wcal1_ps = $wma*1e12
let wcal2_ps = $wmb*1e12
let wup_ps = $twu*1e12
let wupb_ps = $twub*1e12
let wdn_ps = $twd*1e12
let wdnb_ps = $twdb*1e12
let wdiff_ps = ($twu - $twd)*1e12
let skew_ps = $tud*1e12
print qnet_fc q035_fc q060_fc q085_fc iup060_ua idn060_ua
print wy_ps wcal1_ps wcal2_ps wup_ps wupb_ps wdn_ps wdnb_ps wdiff_ps skew_ps
.endc
.end
