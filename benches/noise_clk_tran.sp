* noise_clk_tran: the clock buffer driven from a noiseless stand-in of the tank, with charge kicks into its stage
* outputs and slow current steps into its AC-coupled gates and the tail's bias (estimates of the edge's sensitivities).
* Start: the operating point with each sine at its common mode; the couplings settle while the first kick waits.
* Hazard: the baseline run (every kick and step at zero amplitude) must keep the same pulse timings as the
*   perturbed run, so that both take the same time steps: the edges differ by tens of fs when a zero-amplitude
*   source is left out.
.include header.spice
.include cells.spice
.param tmax=5p
.include params.spice
* KLU: the kit's Sparse 1.3 gives the same edges, slower
.option klu

vsup vdd 0 {vdd}
vpd pd 0 0
* the bias cell's ib_buf as an ideal sink at its operating-point current (benches/noise_clk_op.sp carries the
* cell itself): the cell doubles the run's CPU and sets only this DC current
iib ib 0 {ibuf}
* the tank: a differential sine through the tank's 150 ohm a side, noiseless (its noise is the oscillator's)
vsp sp 0 sin({vcm} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {amp} {fin} 0 0 180)
rsp sp ip 150 noisy=0
rsn sn in 150 noisy=0
* 20 um of stub from the tank's bus to the buffer's pins, each side (circuits/pll.sp)
cw_ip ip 0 4f
cw_in in 0 4f
xbuf ip in ib pd ckout vdd 0 clkbuf
* the converter's 200 fF and the 50 um wire to the macro's pin, doubled at the edge
cck ckout 0 200f
cw_ck ckout 0 20f

* charge kicks: triangles of 5 ps rise and fall (ka * 5 ps), the n kicks of a node every kp from kd
ik_op  0 xbuf.op  pulse(0 {ka} {kd_op}  5p 5p 0.1p {kp_op}  {kn_op})
ik_o1  0 xbuf.o1  pulse(0 {ka} {kd_o1}  5p 5p 0.1p {kp_o1}  {kn_o1})
ik_o2  0 xbuf.o2  pulse(0 {ka} {kd_o2}  5p 5p 0.1p {kp_o2}  {kn_o2})
ik_o3  0 xbuf.o3  pulse(0 {ka} {kd_o3}  5p 5p 0.1p {kp_o3}  {kn_o3})
ik_o4  0 xbuf.o4  pulse(0 {ka} {kd_o4}  5p 5p 0.1p {kp_o4}  {kn_o4})
ik_oa  0 xbuf.oa  pulse(0 {ka} {kd_oa}  5p 5p 0.1p {kp_oa}  {kn_oa})
ik_t1  0 xbuf.t1  pulse(0 {ka} {kd_t1}  5p 5p 0.1p {kp_t1}  {kn_t1})
ik_t2  0 xbuf.t2  pulse(0 {ka} {kd_t2}  5p 5p 0.1p {kp_t2}  {kn_t2})
ik_t3  0 xbuf.t3  pulse(0 {ka} {kd_t3}  5p 5p 0.1p {kp_t3}  {kn_t3})
ik_ck  0 ckout    pulse(0 {ka} {kd_ckout} 5p 5p 0.1p {kp_ckout} {kn_ckout})

* slow current steps (0.2 ns ramps), one node after another, after the kicks
ij_gp  0 xbuf.gp  pulse(0 {ja_gp}  {jd_gp}  0.2n 0.2n {jw_gp}  {jp_gp}  {jn_gp})
ij_gn  0 xbuf.gn  pulse(0 {ja_gn}  {jd_gn}  0.2n 0.2n {jw_gn}  {jp_gn}  {jn_gn})
ij_g1n 0 xbuf.g1n pulse(0 {ja_g1n} {jd_g1n} 0.2n 0.2n {jw_g1n} {jp_g1n} {jn_g1n})
ij_g1p 0 xbuf.g1p pulse(0 {ja_g1p} {jd_g1p} 0.2n 0.2n {jw_g1p} {jp_g1p} {jn_g1p})
ij_g2n 0 xbuf.g2n pulse(0 {ja_g2n} {jd_g2n} 0.2n 0.2n {jw_g2n} {jp_g2n} {jn_g2n})
ij_g2p 0 xbuf.g2p pulse(0 {ja_g2p} {jd_g2p} 0.2n 0.2n {jw_g2p} {jp_g2p} {jn_g2p})
ij_g3n 0 xbuf.g3n pulse(0 {ja_g3n} {jd_g3n} 0.2n 0.2n {jw_g3n} {jp_g3n} {jn_g3n})
ij_g3p 0 xbuf.g3p pulse(0 {ja_g3p} {jd_g3p} 0.2n 0.2n {jw_g3p} {jp_g3p} {jn_g3p})
ij_g4n 0 xbuf.g4n pulse(0 {ja_g4n} {jd_g4n} 0.2n 0.2n {jw_g4n} {jp_g4n} {jn_g4n})
ij_g4p 0 xbuf.g4p pulse(0 {ja_g4p} {jd_g4p} 0.2n 0.2n {jw_g4p} {jp_g4p} {jn_g4p})
ij_xa  0 xbuf.xa  pulse(0 {ja_xa}  {jd_xa}  0.2n 0.2n {jw_xa}  {jp_xa}  {jn_xa})
ij_nb  0 xbuf.nb  pulse(0 {ja_nb}  {jd_nb}  0.2n 0.2n {jw_nb}  {jp_nb}  {jn_nb})

.csparam tstop={tstop}
.csparam tmax={tmax}

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(ckout) v(xbuf.gp) v(xbuf.gn) v(xbuf.op) v(xbuf.on) v(xbuf.tail) v(xbuf.g1n) v(xbuf.g1p)
+ v(xbuf.o1) v(xbuf.h1n) v(xbuf.h1p) v(xbuf.o1d) v(xbuf.g2n) v(xbuf.g2p) v(xbuf.o2) v(xbuf.g3n) v(xbuf.g3p)
+ v(xbuf.o3) v(xbuf.g4n) v(xbuf.g4p) v(xbuf.o4) v(xbuf.xa) v(xbuf.fa) v(xbuf.oa) v(xbuf.t1) v(xbuf.t2)
+ v(xbuf.t3) v(xbuf.nb) v(xbuf.vbp) v(xbuf.vb) v(ib)
* trap with a 5 ps ceiling (50 steps a period at 4 GHz): two runs' edges agree to about 0.1 fs where the kicks
* leave them alike, against 10-40 fs of shift at the kicks' peaks (0.1 fC)
tran 1p $&tstop 0 $&tmax
wrdata clk.dat v(ip) v(in) v(ckout) v(xbuf.gp) v(xbuf.gn) v(xbuf.op) v(xbuf.on) v(xbuf.tail) v(xbuf.g1n)
+ v(xbuf.g1p) v(xbuf.o1) v(xbuf.h1n) v(xbuf.h1p) v(xbuf.o1d) v(xbuf.g2n) v(xbuf.g2p) v(xbuf.o2) v(xbuf.g3n)
+ v(xbuf.g3p) v(xbuf.o3) v(xbuf.g4n) v(xbuf.g4p) v(xbuf.o4) v(xbuf.xa) v(xbuf.fa) v(xbuf.oa) v(xbuf.t1)
+ v(xbuf.t2) v(xbuf.t3) v(xbuf.nb) v(xbuf.vbp) v(xbuf.vb) v(ib)
echo "clk_done = 1"
.endc
.end
