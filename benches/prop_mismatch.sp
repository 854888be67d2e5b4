* prop_mismatch: cp_prop alone, (I_up - I_dn)/mean over out = 0.4-0.8 V, worst signed value, ib fed its 40 uA
* Row cp_prop_mismatch of signoff/drawn.limits.toml (figure prop_mismatch.mismatch_pct, -5 to 5 %), on the
* extracted cp_prop at each corner: `signoff sim signoff/drawn.toml prop_mismatch --corner tt` (--schematic for the
* schematic).  The one cell is xdut.
* ib: a 40 uA sink as the bias cell's ib_cpp (benches/drawn_loads.sp ib_sink: NMOS follower on 8 kOhm, its gate
* held by an OTA), 40 uA within 0.02 % at every corner, and the 12 fF of wire of circuits/pll.sp.
* Switches: each pair from the PFD's own output stage (drawn_loads.sp drv_pfd: the PFD's three stages a
* branch, 12u/6u final drivers), fed by a static level: vyu = 0 turns UP on (up high, upb low),
* vyd = 0 turns DN on.  out: held by vout, swept 0.4-0.8 V in 10 mV steps.
* I_up = i(vout) with UP on and DN dumping (the pump's current into out, which flows into vout's + node);
* I_dn = -i(vout) with DN on and UP dumping.  mismatch_pct is the value of 100 (I_up - I_dn)/((I_up + I_dn)/2)
* over the sweep whose magnitude is largest, with its sign; mm040_pct, mm060_pct, mm080_pct at 0.4, 0.6, 0.8 V;
* ip_ua the mean current at 0.6 V; ioff_na the current into out with both dumping (leakage), worst over the sweep.
* Schematic: mismatch_pct 1.68 / 5.33 / -1.30 % at tt / ss_hot / ff_cold (worst at 0.4, 0.4, 0.8 V); the pump bench's
* DC deck, with the bias cell's own ib_cpp (34.3 uA at ss_hot), gives 1.68 / 4.14 / -0.83 %, and this deck at
* 34.3 uA 4.05 % at ss_hot.
* DC only: no step to check.  A current under 10 uA anywhere in the sweep (a pump off, switches swapped, ib
* open) prints an Error line, so the run is refused rather than judged.
.include drawn_loads.sp
.param vout=0.6

vsup vdd 0 {vdd}

* ---- ib: the bias cell's 40 uA sink, and 60 um of wire ----
xsink ib vdd 0 ib_sink m=2 rx=8k
cw_ib ib 0 12f

* ---- switch drives: the PFD's output stage, static ----
vyu yu 0 {vdd}
vyd yd 0 {vdd}
xdu yu up upb vdd 0 drv_pfd
xdd yd dn dnb vdd 0 drv_pfd

* ---- the cell, its output held ----
xdut up upb dn dnb ib out vdd 0 cp_prop
vout out 0 {vout}

.csparam vddv={vdd}
.control
set num_threads=1
* UP on, DN dumping
alter vyu dc = 0
dc vout 0.4 0.8 0.01
let iu = i(vout)
* DN on, UP dumping
alter vyu dc = $&vddv
alter vyd dc = 0
dc vout 0.4 0.8 0.01
let idn = -i(vout)
* both dumping: what leaks into out
alter vyd dc = $&vddv
dc vout 0.4 0.8 0.01
let ioff = i(vout)
let iu = dc1.iu
let idn = dc2.idn
let mm = 200*(iu - idn)/(iu + idn)
let mmax = vecmax(mm)
let mmin = vecmin(mm)
* the value of largest magnitude, with its sign
let mismatch_pct = (mmax ge -mmin)*mmax + (mmax lt -mmin)*mmin
let mm040_pct = mm[0]
let mm060_pct = mm[20]
let mm080_pct = mm[40]
let ip_ua = 0.5e6*(iu[20] + idn[20])
let ioff_na = 1e9*vecmax(abs(ioff))
* a pump current under 10 uA anywhere in the sweep (a pump off, switches swapped) is an error, not a figure
let iumin = vecmin(iu)
let idmin = vecmin(idn)
if iumin lt 10e-6
  echo "Error: the UP current falls under 10 uA in the sweep"
end
if idmin lt 10e-6
  echo "Error: the DN current falls under 10 uA in the sweep"
end
print mismatch_pct mm040_pct mm060_pct mm080_pct ip_ua ioff_na
.endc
.end
