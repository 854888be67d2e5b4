* noise_vco_gain: the oscillator's frequency at its lock point against DC perturbations of its tail and gate levels.
* Start: `.ic` without `uic` holds tp and tn at cm0 +- dv0/2 for each run's operating point (the coil's steady peak
* current at a zero crossing of tp - tn; DR-12), so every run starts from the same tank state with its own
* perturbation already in the operating point.
* Hazard: the perturbing current sources sit at the top level on the cell's inner nets by ngspice's flattened
* names (xvco.ts, xvco.gi1p, ...); a net renamed in circuits/vco.sp leaves its source on a new net of its own here.
.include header.spice
.include cells.spice
.include params.spice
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

* the perturbations, off until a run sets one: a current into the tail node, and into each varactor gate, which
* its 26 kOhm gate resistor turns into a shift of that gate's level
itail 0 xvco.ts dc 0
igi1p 0 xvco.gi1p dc 0
igi1n 0 xvco.gi1n dc 0
igi2p 0 xvco.gi2p dc 0
igi2n 0 xvco.gi2n dc 0
igi3p 0 xvco.gi3p dc 0
igi3n 0 xvco.gi3n dc 0
igp1p 0 xvco.gp1p dc 0
igp1n 0 xvco.gp1n dc 0
igp2p 0 xvco.gp2p dc 0
igp2n 0 xvco.gp2n dc 0
igp3p 0 xvco.gp3p dc 0
igp3n 0 xvco.gp3n dc 0

.ic v(tp)={cm0 + dv0/2} v(tn)={cm0 - dv0/2}
.csparam tstop={tstop}
.csparam it={itail}
.csparam ig={igate}
.csparam vddc={vdd}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(xvco.gi1p) v(xvco.gi1n) v(xvco.gi2p) v(xvco.gi2n) v(xvco.gi3p) v(xvco.gi3n) v(xvco.gp1p) v(xvco.gp1n) v(xvco.gp2p) v(xvco.gp2n) v(xvco.gp3p) v(xvco.gp3n)
setplot const
* run 0: the lock point as it is; 1: the tail; 2-7: the sub-pairs gi1 gi2 gi3 gp1 gp2 gp3 (both gates of a pair);
* 8 and 9: band codes 0 and 7 at the same vi and vp
let k = 0
while k < 10
  if k = 1
    alter itail dc = $&it
  end
  if k = 2
    alter itail dc = 0
    alter igi1p dc = $&ig
    alter igi1n dc = $&ig
  end
  if k = 3
    alter igi1p dc = 0
    alter igi1n dc = 0
    alter igi2p dc = $&ig
    alter igi2n dc = $&ig
  end
  if k = 4
    alter igi2p dc = 0
    alter igi2n dc = 0
    alter igi3p dc = $&ig
    alter igi3n dc = $&ig
  end
  if k = 5
    alter igi3p dc = 0
    alter igi3n dc = 0
    alter igp1p dc = $&ig
    alter igp1n dc = $&ig
  end
  if k = 6
    alter igp1p dc = 0
    alter igp1n dc = 0
    alter igp2p dc = $&ig
    alter igp2n dc = $&ig
  end
  if k = 7
    alter igp2p dc = 0
    alter igp2n dc = 0
    alter igp3p dc = $&ig
    alter igp3n dc = $&ig
  end
  if k = 8
    alter igp3p dc = 0
    alter igp3n dc = 0
    alter vb0 dc = 0
    alter vb1 dc = 0
    alter vb2 dc = 0
  end
  if k = 9
    alter vb0 dc = $&vddc
    alter vb1 dc = $&vddc
    alter vb2 dc = $&vddc
  end
* 5 ps ceiling: 50 points a cycle, enough for frequency differences between runs of one step control
  tran 5p $&tstop 0 5p
  wrdata gain$&k v(tp) v(tn) v(xvco.gi1p) v(xvco.gi1n) v(xvco.gi2p) v(xvco.gi2n) v(xvco.gi3p) v(xvco.gi3n) v(xvco.gp1p) v(xvco.gp1n) v(xvco.gp2p) v(xvco.gp2n) v(xvco.gp3p) v(xvco.gp3n)
  destroy all
  let k = k + 1
end
echo "gain_runs = 10"
.endc
.end
