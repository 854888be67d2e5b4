* noise_vco_op: device noise of the oscillator at eight bias points of its cycle (.noise), the tank held by bench
* sources at the values it takes at eight phases of one cycle (read from benches/noise_vco.sp's kicked transient).
* Outputs are currents and sums of currents through 1 ohm transresistances (volts are amperes), or Hz.
* The coil stays across the tank: a DC short between the held nodes, so the holding sources carry (tp - tn)/2.9 ohm
* at a point; its resistors' noise is counted like any device's.
* The trailing 1 of each noise line writes every device's contribution at every frequency.
* Hazard: bfm, the ac source itl and their outputs name the cell's inner nets by ngspice's flattened names
* (xvco.gi1p, xvco.ts, ...); a net renamed in circuits/vco.sp leaves them on a net of their own here.
.include header.spice
.include cells.spice
.include params.spice

.param b0v={vdd*(code - 2*floor(code/2))}
.param b1v={vdd*(floor(code/2) - 2*floor(code/4))}
.param b2v={vdd*floor(code/4)}

vddo vddo 0 {vdd}
vdda vdda 0 {vdd}
vvp vps 0 {vp}
rvp vps vp 7.0k
cvp vp 0 1.0p
vvi vis 0 {vi}
rvi vis vi 1k
cvi vi 0 15p
vb0 b0s 0 {b0v}
rb0 b0s b0 1k
vb1 b1s 0 {b1v}
rb1 b1s b1 1k
vb2 b2s 0 {b2v}
rb2 b2s b2 1k
vpd pds 0 0
rpd pds pd 1k

xbias pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdda 0 bias
xdcpp ib_cpp ib_cpp vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdcpi ib_cpi ib_cpi vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xvco tp tn vp vi b0 b1 b2 ib_vco pd vddo 0 vco
xcoil tp tn coil
cw_tpr tp 0 20f
cw_tnr tn 0 20f
xdiv tp tn dop don ib_div vdda 0 div_cml
xc2c dop don dco ib_div vdda 0 cml2cmos
cld dco 0 5f
xbuf tp tn ib_buf pd ckout vdda 0 clkbuf
cck ckout 0 200f

* the tank held at a bias point of the cycle; each holding source's current sensed by a zero-volt source
vtp tps 0 dc 0.6 ac 1
vsp tps tp 0
vtn tns 0 dc 0.6
vsn tns tn 0
hsp sp 0 vsp 1
hsn sn 0 vsn 1
* sum of the two: two transresistances in series
hs1 ss sm vsp 1
hs2 sm 0 vsn 1

* frequency deviation (Hz) of the twelve gates: each gate weighted by half its sub-pair's own gain (kg1..kg6,
* Hz/V of the pair's level, gi1 gi2 gi3 gp1 gp2 gp3)
bfm fm 0 v = {kg1/2}*(v(xvco.gi1p)+v(xvco.gi1n)) + {kg2/2}*(v(xvco.gi2p)+v(xvco.gi2n))
+ + {kg3/2}*(v(xvco.gi3p)+v(xvco.gi3n)) + {kg4/2}*(v(xvco.gp1p)+v(xvco.gp1n))
+ + {kg5/2}*(v(xvco.gp2p)+v(xvco.gp2n)) + {kg6/2}*(v(xvco.gp3p)+v(xvco.gp3n))
* the tail's current into the tank (ss) at weight w0 (Hz/A) with the gates' deviation: each device's correlation
* between the two paths
bfc fc 0 v = {w0}*v(ss) + v(fm)
* a current into the tail node, for the transfer from it to ss (ac only)
itl 0 xvco.ts dc 0 ac 0

.csparam tp1={tp1}
.csparam tp2={tp2}
.csparam tp3={tp3}
.csparam tp4={tp4}
.csparam tp5={tp5}
.csparam tp6={tp6}
.csparam tp7={tp7}
.csparam tp8={tp8}
.csparam tn1={tn1}
.csparam tn2={tn2}
.csparam tn3={tn3}
.csparam tn4={tn4}
.csparam tn5={tn5}
.csparam tn6={tn6}
.csparam tn7={tn7}
.csparam tn8={tn8}

.control
set num_threads=1
set filetype=ascii
compose tpv values $&tp1 $&tp2 $&tp3 $&tp4 $&tp5 $&tp6 $&tp7 $&tp8
compose tnv values $&tn1 $&tn2 $&tn3 $&tn4 $&tn5 $&tn6 $&tn7 $&tn8
let k = 0
while k < 8
  let a = tpv[k]
  let b = tnv[k]
  alter vtp dc = $&a
  alter vtn dc = $&b
* each noise run leaves its integrated plot current: the spectrum is the plot before it
  noise v(sp) vtp dec 4 1k 10g 1
  setplot previous
  write nzp$&k
  noise v(sn) vtp dec 4 1k 10g 1
  setplot previous
  write nzn$&k
  noise v(ss) vtp dec 4 1k 10g 1
  setplot previous
  write nzs$&k
  setplot const
  let k = k + 1
end
* both paths at the first bias point (the gates are AC-coupled: the tank's point barely moves them)
alter vtp dc = $&tp1
alter vtn dc = $&tn1
noise v(fm) vtp dec 4 1k 10g 1
setplot previous
write nzfm
noise v(fc) vtp dec 4 1k 10g 1
setplot previous
write nzfc
setplot const
* the transfer from a current into the tail node to ss at 1 kHz, at the same point
alter @vtp[acmag] = 0
alter @itl[acmag] = 1
ac lin 1 1k 1k
let atl = real(v(ss))
echo "a_tail = $&atl"
echo "points_done = 8"
.endc
.end
