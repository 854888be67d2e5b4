* noise_vco_op: device noise of the oscillator at eight bias points of its cycle (.noise), for the impulse
* sensitivity of benches/noise_vco.sp.  The same cells as that deck (bias, vco, coil, the tank's receivers), with
* tp and tn held by bench sources at the values the tank takes at eight phases of one cycle (read from the
* kicked transient by benches/noise.py).  At each point, three noise outputs (1 ohm transresistances, so volts
* are amperes): the short-circuit noise current of the holding source on tp (sp), on tn (sn), and their sum
* (ss), which gives the correlation of the two.  Every device's contribution is written with the totals.
* The coil stays across the tank: a DC short between the held nodes, so the holding sources carry
* (tp - tn)/2.9 ohm at a point; its resistors' noise is counted like any device's.
* Parameters (params.spice, all required): vi, vp (V), code (band 0..7), tp1..tp8, tn1..tn8 (V), kp, ki (Hz/V:
*   the oscillator's gains, for the gates' frequency modulation).
* The trailing 1 of each noise line writes every device's contribution at every frequency.
* Output: files nzp<k>, nzn<k>, nzs<k> (k = 0..7, ASCII raw, the spectrum plot: onoise_spectrum and each
*   device's onoise_<device>, A/sqrt(Hz)), from 1 kHz to 10 GHz, 4 points a decade; nzfm, the same for v(fm)
*   (Hz/sqrt(Hz)) at the first point.
* Use: python3 -m pllbench.run benches/noise_vco_op.sp --corner tt --cells bias,vco,div_cml,cml2cmos,clkbuf
*       -p vi=0.6 -p vp=0.6 -p code=4 -p tp1=0.9 ... -p tn8=0.3 -p kp=200e6 -p ki=370e6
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

* frequency modulation by the varactors' gate levels: each varactor's capacitance follows its gate-to-control
* voltage, so a gate moving by dv moves the frequency as its control moving by -dv would.  The three sub-pairs of
* each path are taken to share its gain equally (each gate -K/6: a sub-pair's two gates together -K/3), so
* v(fm) is the frequency deviation in Hz of the twelve gates' noise
bfm fm 0 v = -{ki}/6*(v(xvco.gi1p)+v(xvco.gi1n)+v(xvco.gi2p)+v(xvco.gi2n)+v(xvco.gi3p)+v(xvco.gi3n))
+ -{kp}/6*(v(xvco.gp1p)+v(xvco.gp1n)+v(xvco.gp2p)+v(xvco.gp2n)+v(xvco.gp3p)+v(xvco.gp3n))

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
* the gates' frequency modulation at the first bias point (the gates are AC-coupled: the tank's point barely moves them)
alter vtp dc = $&tp1
alter vtn dc = $&tn1
noise v(fm) vtp dec 4 1k 10g 1
setplot previous
write nzfm
echo "points_done = 8"
.endc
.end
