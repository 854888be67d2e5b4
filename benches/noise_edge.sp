* noise_edge: edge jitter of the reference path (the reference receiver and the PFD's input buffers), of fb's
* matched stage and the PFD's fb buffers, and of the clock buffer's self-biased stage (estimates).
* A node's own devices, at the DC point where the node crosses, give a noise current i_n that the node's
* capacitance C integrates while the edge passes: sigma_v^2 = (S_i / C^2) t_r / 2, with S_i / C^2 read from
* .noise as S_v(f) (2 pi f)^2 above the node's pole (at f = 1/(2 pi t_r)), t_r = VDD/slew, and
* sigma_t = sigma_v / slew (benches/noise.py).  This deck gives the spectra and the edges.
* Inputs as in the loop (circuits/pll.sp): the reference from a bench clock through 2 kOhm (noiseless: the
* reference's own noise is not the IP's), 100 ps (10-90 %) edges, into its receiver (xrxr) at the pin and over
* 20 fF of wire to the PFD; fb alike through fb's matched stage (xrxf) (the deck drives fb from a bench clock
* through 2 kOhm: div4's own edge noise is not modelled); both pumps on up and dn (outputs held at VDD/2).
* Each side has two DC points: (1) a DC sweep of the pin's level finds where the receiver's first stage output
* (m1) crosses VDD/2, and the noise of m1 and of the second stage's output m2 is written by device; (2) a DC
* source between the receiver's output and the PFD's input (0 V in the transient) is swept with the pin low until
* the PFD's first buffer stage (r1, f1) crosses, and the noise of it and of the flop's clock (cku, ckd) is
* written.  The other side's pin at 0 V and rst at VDD (both flops held cleared: a defined DC state).
* Clock buffer: bias cell -> clkbuf, its inputs from a bench tank stand-in (0.52 V common mode) through 150 ohm
* each, the converter's 200 fF at ckout.  Its stage A (an AC-coupled inverter held at its own threshold by an
* rppd) sits at its crossing at the DC point: the noise of its output oa by device.
* A transient from the DC point (clocks rising at 1 ns; the tank stand-in a 4 GHz, 0.3 V-a-side sine) gives the
* edges.
* Parameters: none beyond the corner's vdd.
* Figures: rx_vin_v, rx_fin_v (the pins' crossing levels), rx_r1_v, rx_f1_v (the receivers' stage-1 outputs
* there), pfd_vin_v, pfd_fin_v (the DC offsets at the PFD's inputs), pfd_r1_v, pfd_f1_v, buf_oa_v.
* Not modelled: the receivers' stages 3 and 4 (their edges are 30-35 ps, behind stage 2's).
* Output: files nzxr1, nzxr2, nzr1, nzcku, nzxf1, nzxf2, nzf1, nzckd, nzoa (ASCII raw, spectrum by device,
* V/sqrt(Hz), 1 kHz - 100 GHz); edge.dat (time, v(xrxr.m1), v(xrxr.m2), v(xpfd.r1), v(xpfd.cku), v(xrxf.m1),
* v(xrxf.m2), v(xpfd.f1), v(xpfd.ckd), v(xbuf.oa)).
* Use: python3 -m pllbench.run benches/noise_edge.sp --corner tt --cells bias,refrx,pfd,cp_prop,cp_int,clkbuf
.include header.spice
.include cells.spice
.include params.spice

vsup vdd 0 dc {vdd} ac 1
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- receivers and the PFD with both pumps as its load; the pumps' outputs held at VDD/2
vref0 ref0 0 pulse(0 {vdd} 1n 125p 125p 3.875n 8n)
vfb0 fb0 0 pulse(0 {vdd} 1n 125p 125p 3.875n 8n)
* DC levels in series with the clocks (0 V in the transient; a crossing's level for .noise)
vrefdc ref1 ref0 0
vfbdc fb1 fb0 0
rref ref1 ref 2k noisy=0
rfb fb1 fb 2k noisy=0
cw_ref ref 0 4f
cw_fb fb 0 4f
xrxr ref refr vdd 0 refrx
xrxf fb fbr vdd 0 refrx
cw_refr refr 0 20f
cw_fbr fbr 0 20f
* DC offsets between each receiver and the PFD (0 V in the transient; the PFD stage's crossing for .noise)
vrpdc refp refr 0
vfpdc fbp fbr 0
* rst holds the flops cleared through the operating points and falls at 0.5 ns, before the clocks rise: with
* rst low at DC their state is not defined and each operating point took about 3000 iterations (6 of the run's
* 20 CPU-s at tt); the edges' jitter read the same to 0.002 % (benches/noise.py, extracted pfd, working tree)
vrst rst0 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rrst rst0 rst 2k noisy=0
xpfd refp fbp rst up upb dn dnb vdd 0 pfd
cw_up up 0 8f
cw_upb upb 0 6f
cw_dn dn 0 8f
cw_dnb dnb 0 6f
xcpp up upb dn dnb ib_cpp vp vdd 0 cp_prop
xcpi up upb dn dnb ib_cpi vi vdd 0 cp_int
vhp vp 0 {vdd/2}
vhi vi 0 {vdd/2}

* ---- clock buffer from a tank stand-in, 200 fF load
vtk tkp 0 dc 0.52 sin(0.52 0.3 4g)
vtkn tkn 0 dc 0.52 sin(0.52 -0.3 4g)
rtkp tkp ip 150 noisy=0
rtkn tkn in 150 noisy=0
cw_ip ip 0 20f
cw_in in 0 20f
xbuf ip in ib_buf pd ckout vdd 0 clkbuf
cck ckout 0 200f

.control
set num_threads=1
set filetype=ascii
option method=trap
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)/2
set vhs = $&vh
let vv = v(vdd)
set vds = $&vv
let oam = v(xbuf.oa)
echo "buf_oa_v = $&oam"
tran 5p 5.9n
wrdata edge.dat v(xrxr.m1) v(xrxr.m2) v(xpfd.r1) v(xpfd.cku) v(xrxf.m1) v(xrxf.m2) v(xpfd.f1) v(xpfd.ckd) v(xbuf.oa)
* the DC points below hold the PFD in reset (rst = 1: both flops cleared, a defined state; the input buffers are
* static and see the same gates)
alter vrst dc = $vds
* clock buffer at its DC point (inputs equal): stage A at its threshold
op
noise v(xbuf.oa) vsup dec 10 1k 100g 1
setplot previous
write nzoa
* ---- ref side, fb's pin at 0 V
* (1) the pin's level at the receiver's stage-1 crossing
dc vrefdc 0 1.2 1m
meas dc vin when v(xrxr.m1)=$vhs
set vinv = $&vin
echo "rx_vin_v = $vinv"
alter vrefdc dc = $vinv
op
let xr1 = v(xrxr.m1)
echo "rx_r1_v = $&xr1"
noise v(xrxr.m1) vsup dec 10 1k 100g 1
setplot previous
write nzxr1
noise v(xrxr.m2) vsup dec 10 1k 100g 1
setplot previous
write nzxr2
* (2) the pin low, the PFD's first stage at its crossing
alter vrefdc dc = 0
op
dc vrpdc 0.4 0.85 1m
meas dc pin when v(xpfd.r1)=$vhs
set pinv = $&pin
echo "pfd_vin_v = $pinv"
alter vrpdc dc = $pinv
op
let r1 = v(xpfd.r1)
echo "pfd_r1_v = $&r1"
noise v(xpfd.r1) vsup dec 10 1k 100g 1
setplot previous
write nzr1
noise v(xpfd.cku) vsup dec 10 1k 100g 1
setplot previous
write nzcku
alter vrpdc dc = 0
* ---- fb side, ref's pin at 0 V
op
dc vfbdc 0 1.2 1m
meas dc fin when v(xrxf.m1)=$vhs
set finv = $&fin
echo "rx_fin_v = $finv"
alter vfbdc dc = $finv
op
let xf1 = v(xrxf.m1)
echo "rx_f1_v = $&xf1"
noise v(xrxf.m1) vsup dec 10 1k 100g 1
setplot previous
write nzxf1
noise v(xrxf.m2) vsup dec 10 1k 100g 1
setplot previous
write nzxf2
alter vfbdc dc = 0
op
dc vfpdc 0.4 0.85 1m
meas dc pfin when v(xpfd.f1)=$vhs
set pfinv = $&pfin
echo "pfd_fin_v = $pfinv"
alter vfpdc dc = $pfinv
op
let f1 = v(xpfd.f1)
echo "pfd_f1_v = $&f1"
noise v(xpfd.f1) vsup dec 10 1k 100g 1
setplot previous
write nzf1
noise v(xpfd.ckd) vsup dec 10 1k 100g 1
setplot previous
write nzckd
.endc
.end
