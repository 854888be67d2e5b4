* noise_vco: impulse sensitivity of the oscillator, from small charge kicks into tp in one transient.
* Start: `.ic` without `uic` holds tp and tn at cm0 +- dv0/2 for the operating point (the coil's steady peak
* current at a zero crossing of tp - tn; DR-12).
* Hazard: the period drifts by about 0.1 % over the kicks as the oscillator settles from its start, enough to walk
* a fixed spacing past one period, so the run stops before each kick and places it from the tank's last crossings.
* A level altered in a stopped run sets no breakpoints: the kick is a raised cosine, smooth at the 2 ps ceiling.
.include header.spice
.include cells.spice
.include params.spice
* KLU in place of the kit's default Sparse 1.3: the same figures to the digits printed, 5-13 % less CPU
* (benches/pll_model.py model and loop at tt and ss_hot, schematic)
.option klu

.param b0v={vdd*(code - 2*floor(code/2))}
.param b1v={vdd*(floor(code/2) - 2*floor(code/4))}
.param b2v={vdd*floor(code/4)}

vddo vddo 0 {vdd}
vdda vdda 0 {vdd}
* control voltages through the loop filter's own impedances (R_p with C_p on vp, C_i on vi)
vvp vps 0 {vp}
rvp vps vp 7.0k
cvp vp 0 1.0p
vvi vis 0 {vi}
rvi vis vi 1k
cvi vi 0 15p
* band bits and power-down from logic drivers through 1 kOhm (static)
vb0 b0s 0 {b0v}
rb0 b0s b0 1k
vb1 b1s 0 {b1v}
rb1 b1s b1 1k
vb2 b2s 0 {b2v}
rb2 b2s b2 1k
vpd pds 0 0
rpd pds pd 1k

xbias pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdda 0 bias
* the pumps' ib pins, stood in by their diode PMOS so that the bias cell runs at its own operating point
xdcpp ib_cpp ib_cpp vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdcpi ib_cpi ib_cpi vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xvco tp tn vp vi b0 b1 b2 ib_vco pd vddo 0 vco
xcoil tp tn coil
* 100 um of Metal5 from the tank to each receiver, 0.2 fF/um
cw_tpr tp 0 20f
cw_tnr tn 0 20f
xdiv tp tn dop don ib_div vdda 0 div_cml
xc2c dop don dco ib_div vdda 0 cml2cmos
* the first TSPC stage's clock input
cld dco 0 5f
xbuf tp tn ib_buf pd ckout vdda 0 clkbuf
cck ckout 0 200f

* the charge kicks into tp (the test charge of this bench): qk in a raised cosine of wk from v(tk) ns
vtk tk 0 1e6
bkick 0 tp i = {qk/wk}*(1 - cos(2*pi*(time - v(tk)*1e-9)/{wk}))*u(time - v(tk)*1e-9)*u(v(tk)*1e-9 + {wk} - time)

.ic v(tp)={cm0 + dv0/2} v(tn)={cm0 - dv0/2}
.csparam nkick={nkick}
.csparam mcyc={mcyc}
.csparam twarm={twarm}
.csparam wk={wk}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
* from half the warm-up on (the bias points and the first kick's before-line); the run ends at its last stop
let tsave = twarm/2
let tend = twarm + (nkick + 2)*(mcyc + 1)*300p
stop when time > $&twarm
tran 1p $&tend $&tsave 2p
* kick k at phase (k + 1/2)/nkick of the cycle after the last rising crossing, the period read over the last four;
* the next stop mcyc - 1 periods after it, so that kicks fall mcyc + 1/nkick periods apart
let k = 0
while k < nkick
  let vd = v(tp) - v(tn)
  let now = time[length(time) - 1]
  meas tran tl when vd=0 rise=LAST
  let tw = now - 1.6n
  meas tran ta when vd=0 rise=1 td=$&tw
  meas tran tb when vd=0 rise=5 td=$&tw
  let tper = (tb - ta)/4
  let tc = tl + (1 + (k + 0.5)/nkick)*tper
  let tkns = (tc - wk/2)*1e9
  alter vtk dc = $&tkns
  let tcps = tc*1e12
  echo "kick$&k = $&tcps"
  if k < nkick - 1
    let tnext = tc + (mcyc - 1)*tper
  else
    let tnext = tc + 5.1*tper
  end
  delete all
  stop when time > $&tnext
  resume
  let k = k + 1
end
wrdata isf.dat v(tp) v(tn)
echo "kicks_done = $&nkick"
.endc
.end
