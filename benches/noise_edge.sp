* noise_edge: edge jitter of the PFD's input buffers and of the clock buffer's self-biased stage (estimates).
* A node's own devices, at the DC point where the node crosses, give a noise current i_n that the node's
* capacitance C integrates while the edge passes: sigma_v^2 = (S_i / C^2) t_r / 2, with S_i / C^2 read from
* .noise as S_v(f) (2 pi f)^2 above the node's pole (at f = 1/(2 pi t_r)), t_r = VDD/slew, and
* sigma_t = sigma_v / slew (benches/noise.py).  This deck gives the spectra and the edges.
* PFD: ref and fb from bench clocks through 2 kOhm (noiseless: the reference's own noise is not the IP's),
* 100 ps (10-90 %) edges, the loop's wire loads, both pumps on up and dn (outputs held at VDD/2).  A DC sweep
* finds the input level at which the first buffer stage's output (xpfd.r1) crosses VDD/2; ref is held there with
* fb at 0 V and rst at VDD (both flops held cleared: a defined DC state), and the noise of r1 and of the second
* stage's output cku (the flop's clock) is written by device; then the same on the fb side (f1, ckd).
* Clock buffer: bias cell -> clkbuf, its inputs from a bench tank stand-in (0.52 V common mode) through 150 ohm
* each, the converter's 200 fF at ckout.  Its stage A (an AC-coupled inverter held at its own threshold by an
* rppd) sits at its crossing at the DC point: the noise of its output oa by device.
* A transient from the DC point (clocks rising at 1 ns; the tank stand-in a 4 GHz, 0.3 V-a-side sine) gives the
* edges.
* Parameters: none beyond the corner's vdd.
* Figures: pfd_vin_v, pfd_fin_v (the crossing levels), pfd_r1_v, pfd_f1_v (first stage outputs there), buf_oa_v.
* Output: files nzr1, nzcku, nzf1, nzckd, nzoa (ASCII raw, spectrum by device, V/sqrt(Hz), 1 kHz - 100 GHz);
*   edge.dat (time, v(xpfd.r1), v(xpfd.cku), v(xpfd.f1), v(xpfd.ckd), v(xbuf.oa)).
* Use: python3 -m pllbench.run benches/noise_edge.sp --corner tt --cells bias,pfd,cp_prop,cp_int,clkbuf
.include header.spice
.include cells.spice
.include params.spice

vsup vdd 0 dc {vdd} ac 1
vpd pd 0 0
xb pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd 0 bias
xl1 ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_div ib_div vdd vdd sg13_lv_pmos w=10u l=0.5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- PFD with both pumps as its load; the pumps' outputs held at VDD/2
vref0 ref0 0 pulse(0 {vdd} 1n 125p 125p 3.875n 8n)
vfb0 fb0 0 pulse(0 {vdd} 1n 125p 125p 3.875n 8n)
* DC levels in series with the clocks (0 V in the transient; a crossing's level for .noise)
vrefdc ref1 ref0 0
vfbdc fb1 fb0 0
rref ref1 ref 2k noisy=0
rfb fb1 fb 2k noisy=0
cw_ref ref 0 40f
cw_fb fb 0 40f
* rst holds the flops cleared through the operating points and falls at 0.5 ns, before the clocks rise: with
* rst low at DC their state is not defined and each operating point took about 3000 iterations (6 of the run's
* 20 CPU-s at tt); the edges' jitter read the same to 0.002 % (benches/noise.py, extracted pfd, working tree)
vrst rst0 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rrst rst0 rst 2k noisy=0
xpfd ref fb rst up upb dn dnb vdd 0 pfd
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
wrdata edge.dat v(xpfd.r1) v(xpfd.cku) v(xpfd.f1) v(xpfd.ckd) v(xbuf.oa)
* the DC points below hold the PFD in reset (rst = 1: both flops cleared, a defined state; the input buffers are
* static and see the same gates)
alter vrst dc = $vds
* clock buffer at its DC point (inputs equal): stage A at its threshold
op
noise v(xbuf.oa) vsup dec 10 1k 100g 1
setplot previous
write nzoa
* PFD, ref side: the input level of the first stage's crossing, fb at 0 V
dc vrefdc 0.4 0.85 1m
meas dc vin when v(xpfd.r1)=$vhs
set vinv = $&vin
echo "pfd_vin_v = $vinv"
alter vrefdc dc = $vinv
op
let r1 = v(xpfd.r1)
echo "pfd_r1_v = $&r1"
noise v(xpfd.r1) vsup dec 10 1k 100g 1
setplot previous
write nzr1
noise v(xpfd.cku) vsup dec 10 1k 100g 1
setplot previous
write nzcku
* fb side, ref at 0 V
alter vrefdc dc = 0
op
dc vfbdc 0.4 0.85 1m
meas dc fin when v(xpfd.f1)=$vhs
set finv = $&fin
echo "pfd_fin_v = $finv"
alter vfbdc dc = $finv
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
