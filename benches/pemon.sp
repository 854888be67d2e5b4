* pemon dev bench (at the runner's corner): the window detector's two thresholds found by bisection.
* The PFD drives the monitor, as in the loop; ref and fb come from sources through 2 kOhm with 100 ps edges at
* 125 MHz. up, upb, dn and dnb carry the pumps' switch gates (kit devices of their sizes) plus 10 fF of wire
* (50 um), and flag 20 fF of wire and 2 fF of the logic's input, as in the monitor bench (benches/monitor.py).
* Each trial is a run of two cycles at one offset (fb - ref, positive when fb lags); the flag is read half a
* period after the second reference edge. Bisection between lo and hi to 1 ps on each side.
* Figures: th_pos_ps (smallest positive offset that flags), th_neg_ps (negative offset of smallest magnitude
* that flags), and for the run at +150 ps: d_lead_ps (first input edge to dly falling, the D path), d_lag_ps
* (second input edge to ck rising, the clock path); dly falls at the leading edge. This is a design aid; the monitor bench gives the figures
* that are judged.
.include header.spice
.include cells.spice
.param tper=8n tedge=100p t0=1n rsrc=2k off=150p lo=20 hi=300 tmax=2p
.include params.spice

vdd vdd 0 {vdd}
vrst rst 0 0
vr sref 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
vf sfb 0 pulse(0 {vdd} {t0+off} {tedge} {tedge} {tper/2-tedge} {tper})
rr sref ref {rsrc}
rf sfb fb {rsrc}
x1 ref fb rst up upb dn dnb vdd 0 pfd
x2 up dn flag vdd 0 pemon
* the pumps' switch gates as kit devices of their sizes, sources and drains on the held pump output, and wires
vpo po 0 0.6
xgu po up po vdd sg13_lv_pmos w=5u l=0.13u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgub po upb po vdd sg13_lv_pmos w=7u l=0.13u m=2 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xgd po dn po 0 sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgdb po dnb po 0 sg13_lv_nmos w=5.5u l=0.13u as=1.87p ad=1.87p ps=11.68u pd=11.68u
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_flag flag 0 22f

.options method=trap
.csparam vh={vdd/2} t0v={t0} tperv={tper} lov={lo} hiv={hi} tmaxv={tmax}
.control
set num_threads=1
* constants as shell variables: vectors of one run's plot are not seen in the next
let x = vh
set vhs = $&x
let x = 2*vh
set v1s = $&x
let x = t0v
set t0s = $&x
let x = t0v + 1.5*tperv
set tr = $&x
let x = t0v + 1.5*tperv + 0.3n
set ts = $&x
let x = t0v + tperv - 1n
set t9s = $&x
let x = tmaxv
set tm = $&x
let x = lov
set lo0 = $&x
let x = hiv
set hi0 = $&x
* the paths at +150 ps (ref leads: up is the leading input, dn the lagging one)
let x = t0v + 150p
set tf = $&x
alter @vf[pulse] = [ 0 $v1s $tf 100p 100p 3.9n 8n ]
tran 1p $ts 0 $tm
meas tran tlead when v(up)=$vhs rise=1 td=$t9s
meas tran tlag when v(dn)=$vhs rise=1 td=$t9s
meas tran tdly when v(x2.dly)=$vhs fall=1 td=$t9s
meas tran tck when v(x2.ck)=$vhs rise=1 td=$t9s
let d_lead_ps = (tdly - tlead)*1e12
let d_lag_ps = (tck - tlag)*1e12
echo "d_lead_ps = $&d_lead_ps"
echo "d_lag_ps = $&d_lag_ps"
* bisection on each side: lo never flags, hi flags
foreach sgn 1 -1
  set lo = $lo0
  set hi = $hi0
  let gap = $hi - $lo
  while gap > 1
    let mid = floor(($lo + $hi)/2)
    set mids = $&mid
    let tfv = $t0s + $sgn*$mids*1e-12
    set tf = $&tfv
    alter @vf[pulse] = [ 0 $v1s $tf 100p 100p 3.9n 8n ]
    tran 1p $ts 0 $tm
    meas tran fl find v(flag) at=$tr
    if fl > $vhs
      set hi = $mids
    else
      set lo = $mids
    end
    let gap = $hi - $lo
  end
  let th = $sgn*$hi
  if $sgn > 0
    echo "th_pos_ps = $&th"
  else
    echo "th_neg_ps = $&th"
  end
end
.endc
.end
