* noise_clk_op: device noise of the clock buffer (.noise): the noise current into each stage output with the chain
* held at its transient state at the kicks' phases (estimates).
* Start: the bias points come from held.raw (benches/noise_clock.py writes it from the baseline run of
*   benches/noise_clk_tran.sp): one vector a held node, one value a point, and sel, the stage output whose noise
*   current is read there.
* Hazard: each holding source reaches its node through rh_*, 1 TOhm at the first operating point and 1 mOhm after;
*   the noise plots are destroyed after each point is written (with them kept, each point took ten times longer:
*   41 against 5 CPU-s for 76 points at tt).
.include header.spice
.include cells.spice
.include params.spice

vsup vdd 0 dc {vdd} ac 1
vpd pd 0 0
* ib_buf as in the transient (the bias cell's noise is the slow nodes', benches/noise_clk_slow.sp)
iib ib 0 {ibuf}
* the tank stand-in at a point of its sine (noiseless, as in the transient)
vsp sp 0 dc {vcm}
vsn sn 0 dc {vcm}
rsp sp ip 150 noisy=0
rsn sn in 150 noisy=0
cw_ip ip 0 4f
cw_in in 0 4f
xbuf ip in ib pd ckout vdd 0 clkbuf
cck ckout 0 200f
cw_ck ckout 0 20f

* holding sources: the AC-coupled gates and the switching nodes
vh_gp  h_gp  0 0
rh_gp  h_gp  xbuf.gp  1T noisy=0
vh_gn  h_gn  0 0
rh_gn  h_gn  xbuf.gn  1T noisy=0
vh_op  h_op  0 0
rh_op  h_op  xbuf.op  1T noisy=0
vh_on  h_on  0 0
rh_on  h_on  xbuf.on  1T noisy=0
vh_g1n h_g1n 0 0
rh_g1n h_g1n xbuf.g1n 1T noisy=0
vh_g1p h_g1p 0 0
rh_g1p h_g1p xbuf.g1p 1T noisy=0
vh_o1  h_o1  0 0
rh_o1  h_o1  xbuf.o1  1T noisy=0
vh_h1n h_h1n 0 0
rh_h1n h_h1n xbuf.h1n 1T noisy=0
vh_h1p h_h1p 0 0
rh_h1p h_h1p xbuf.h1p 1T noisy=0
vh_o1d h_o1d 0 0
rh_o1d h_o1d xbuf.o1d 1T noisy=0
vh_g2n h_g2n 0 0
rh_g2n h_g2n xbuf.g2n 1T noisy=0
vh_g2p h_g2p 0 0
rh_g2p h_g2p xbuf.g2p 1T noisy=0
vh_o2  h_o2  0 0
rh_o2  h_o2  xbuf.o2  1T noisy=0
vh_g3n h_g3n 0 0
rh_g3n h_g3n xbuf.g3n 1T noisy=0
vh_g3p h_g3p 0 0
rh_g3p h_g3p xbuf.g3p 1T noisy=0
vh_o3  h_o3  0 0
rh_o3  h_o3  xbuf.o3  1T noisy=0
vh_g4n h_g4n 0 0
rh_g4n h_g4n xbuf.g4n 1T noisy=0
vh_g4p h_g4p 0 0
rh_g4p h_g4p xbuf.g4p 1T noisy=0
vh_o4  h_o4  0 0
rh_o4  h_o4  xbuf.o4  1T noisy=0
vh_xa  h_xa  0 0
rh_xa  h_xa  xbuf.xa  1T noisy=0
vh_oa  h_oa  0 0
rh_oa  h_oa  xbuf.oa  1T noisy=0
vh_t1  h_t1  0 0
rh_t1  h_t1  xbuf.t1  1T noisy=0
vh_t2  h_t2  0 0
rh_t2  h_t2  xbuf.t2  1T noisy=0
vh_t3  h_t3  0 0
rh_t3  h_t3  xbuf.t3  1T noisy=0
vh_ck  h_ck  0 0
rh_ck  h_ck  ckout    1T noisy=0

* the noise current into each stage output (1 ohm transresistances), one of them picked by sel's level
hs_op s_op 0 vh_op 1
hs_o1 s_o1 0 vh_o1 1
hs_o2 s_o2 0 vh_o2 1
hs_o3 s_o3 0 vh_o3 1
hs_o4 s_o4 0 vh_o4 1
hs_oa s_oa 0 vh_oa 1
hs_t1 s_t1 0 vh_t1 1
hs_t2 s_t2 0 vh_t2 1
hs_t3 s_t3 0 vh_t3 1
hs_ck s_ck 0 vh_ck 1
vsel ksel 0 0
bsel so 0 v = v(s_op)*u(0.5-abs(v(ksel))) + v(s_o1)*u(0.5-abs(v(ksel)-1)) + v(s_o2)*u(0.5-abs(v(ksel)-2))
+ + v(s_o3)*u(0.5-abs(v(ksel)-3)) + v(s_o4)*u(0.5-abs(v(ksel)-4)) + v(s_oa)*u(0.5-abs(v(ksel)-5))
+ + v(s_t1)*u(0.5-abs(v(ksel)-6)) + v(s_t2)*u(0.5-abs(v(ksel)-7)) + v(s_t3)*u(0.5-abs(v(ksel)-8))
+ + v(s_ck)*u(0.5-abs(v(ksel)-9))

.control
set num_threads=1
set filetype=ascii
op
load held.raw
set hp = $curplot
setplot const
foreach n gp gn op on g1n g1p o1 h1n h1p o1d g2n g2p o2 g3n g3p o3 g4n g4p o4 xa oa t1 t2 t3 ck ip in sel
  let hv_$n = {$hp}.$n
end
destroy $hp
foreach r rh_gp rh_gn rh_op rh_on rh_g1n rh_g1p rh_o1 rh_h1n rh_h1p rh_o1d rh_g2n rh_g2p rh_o2
  alter $r = 1m
end
foreach r rh_g3n rh_g3p rh_o3 rh_g4n rh_g4p rh_o4 rh_xa rh_oa rh_t1 rh_t2 rh_t3 rh_ck
  alter $r = 1m
end
let npt = length(hv_sel)
let k = 0
while k < npt
  foreach n gp gn op on g1n g1p o1 h1n h1p o1d g2n g2p o2 g3n g3p o3 g4n g4p o4 xa oa t1 t2 t3 ck
    let a = hv_$n[k]
    alter vh_$n dc = $&a
  end
  let a = hv_ip[k]
  alter vsp dc = $&a
  let a = hv_in[k]
  alter vsn dc = $&a
  let a = hv_sel[k]
  alter vsel dc = $&a
  noise v(so) vsup dec 1 1k 1g 1
  setplot previous
  write nzh$&k
  setplot const
  destroy all
  let k = k + 1
end
echo "points = $&npt"
.endc
.end
