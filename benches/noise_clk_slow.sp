* noise_clk_slow: the clock buffer's slow nodes at their DC point (.noise): the timing sum of their voltages, each
* weighted by its sensitivity (s/V), at the three swings whose sensitivities the transients gave (estimates).
.include header.spice
.include cells.spice
.include params.spice

vsup vdd 0 dc {vdd} ac 1
vpd pd 0 0
* the bias cell, its other sinks returned to vdd; ib_buf over its 180 um of wire (circuits/pll.sp)
xbias pd ibv ibd ib ibp ibi vdd 0 bias
vrv ibv vdd 0
vrd ibd vdd 0
vrp ibp vdd 0
vri ibi vdd 0
cw_ib ib 0 36f
* the tank stand-in at its common mode (noiseless)
vsp sp 0 dc {vcm}
vsn sn 0 dc {vcm}
rsp sp ip 150 noisy=0
rsn sn in 150 noisy=0
cw_ip ip 0 4f
cw_in in 0 4f
xbuf ip in ib pd ckout vdd 0 clkbuf
cck ckout 0 200f
cw_ck ckout 0 20f

* each slow node through a noiseless second-order low-pass (two RCs) at its coupling's corner: above it a gate
* follows its driver through the coupling, and that fast part is the kicked nodes' (the pair's gates 40 kOhm x 94 fF,
* 42 MHz; the gain stages' gates 15 kOhm x 80 fF and xa 15 kOhm x 90 fF, 120-130 MHz; nb taken with them)
e_gp b_gp 0 xbuf.gp 0 1
r_gp b_gp m_gp 1k noisy=0
c_gp m_gp 0 {1/(2*3.14159265*1e3*42e6)}
e2_gp d_gp 0 m_gp 0 1
r2_gp d_gp l_gp 1k noisy=0
c2_gp l_gp 0 {1/(2*3.14159265*1e3*42e6)}
e_gn b_gn 0 xbuf.gn 0 1
r_gn b_gn m_gn 1k noisy=0
c_gn m_gn 0 {1/(2*3.14159265*1e3*42e6)}
e2_gn d_gn 0 m_gn 0 1
r2_gn d_gn l_gn 1k noisy=0
c2_gn l_gn 0 {1/(2*3.14159265*1e3*42e6)}
e_g1n b_g1n 0 xbuf.g1n 0 1
r_g1n b_g1n m_g1n 1k noisy=0
c_g1n m_g1n 0 {1/(2*3.14159265*1e3*130e6)}
e2_g1n d_g1n 0 m_g1n 0 1
r2_g1n d_g1n l_g1n 1k noisy=0
c2_g1n l_g1n 0 {1/(2*3.14159265*1e3*130e6)}
e_g1p b_g1p 0 xbuf.g1p 0 1
r_g1p b_g1p m_g1p 1k noisy=0
c_g1p m_g1p 0 {1/(2*3.14159265*1e3*130e6)}
e2_g1p d_g1p 0 m_g1p 0 1
r2_g1p d_g1p l_g1p 1k noisy=0
c2_g1p l_g1p 0 {1/(2*3.14159265*1e3*130e6)}
e_g2n b_g2n 0 xbuf.g2n 0 1
r_g2n b_g2n m_g2n 1k noisy=0
c_g2n m_g2n 0 {1/(2*3.14159265*1e3*130e6)}
e2_g2n d_g2n 0 m_g2n 0 1
r2_g2n d_g2n l_g2n 1k noisy=0
c2_g2n l_g2n 0 {1/(2*3.14159265*1e3*130e6)}
e_g2p b_g2p 0 xbuf.g2p 0 1
r_g2p b_g2p m_g2p 1k noisy=0
c_g2p m_g2p 0 {1/(2*3.14159265*1e3*130e6)}
e2_g2p d_g2p 0 m_g2p 0 1
r2_g2p d_g2p l_g2p 1k noisy=0
c2_g2p l_g2p 0 {1/(2*3.14159265*1e3*130e6)}
e_g3n b_g3n 0 xbuf.g3n 0 1
r_g3n b_g3n m_g3n 1k noisy=0
c_g3n m_g3n 0 {1/(2*3.14159265*1e3*130e6)}
e2_g3n d_g3n 0 m_g3n 0 1
r2_g3n d_g3n l_g3n 1k noisy=0
c2_g3n l_g3n 0 {1/(2*3.14159265*1e3*130e6)}
e_g3p b_g3p 0 xbuf.g3p 0 1
r_g3p b_g3p m_g3p 1k noisy=0
c_g3p m_g3p 0 {1/(2*3.14159265*1e3*130e6)}
e2_g3p d_g3p 0 m_g3p 0 1
r2_g3p d_g3p l_g3p 1k noisy=0
c2_g3p l_g3p 0 {1/(2*3.14159265*1e3*130e6)}
e_g4n b_g4n 0 xbuf.g4n 0 1
r_g4n b_g4n m_g4n 1k noisy=0
c_g4n m_g4n 0 {1/(2*3.14159265*1e3*130e6)}
e2_g4n d_g4n 0 m_g4n 0 1
r2_g4n d_g4n l_g4n 1k noisy=0
c2_g4n l_g4n 0 {1/(2*3.14159265*1e3*130e6)}
e_g4p b_g4p 0 xbuf.g4p 0 1
r_g4p b_g4p m_g4p 1k noisy=0
c_g4p m_g4p 0 {1/(2*3.14159265*1e3*130e6)}
e2_g4p d_g4p 0 m_g4p 0 1
r2_g4p d_g4p l_g4p 1k noisy=0
c2_g4p l_g4p 0 {1/(2*3.14159265*1e3*130e6)}
e_xa b_xa 0 xbuf.xa 0 1
r_xa b_xa m_xa 1k noisy=0
c_xa m_xa 0 {1/(2*3.14159265*1e3*130e6)}
e2_xa d_xa 0 m_xa 0 1
r2_xa d_xa l_xa 1k noisy=0
c2_xa l_xa 0 {1/(2*3.14159265*1e3*130e6)}
e_nb b_nb 0 xbuf.nb 0 1
r_nb b_nb m_nb 1k noisy=0
c_nb m_nb 0 {1/(2*3.14159265*1e3*130e6)}
e2_nb d_nb 0 m_nb 0 1
r2_nb d_nb l_nb 1k noisy=0
c2_nb l_nb 0 {1/(2*3.14159265*1e3*130e6)}

* the timing sums at the lock swing (1), the smallest (2) and the largest (3)
bs1 st1 0 v = {s1_gp}*v(l_gp) + {s1_gn}*v(l_gn) + {s1_g1n}*v(l_g1n) + {s1_g1p}*v(l_g1p)
+ + {s1_g2n}*v(l_g2n) + {s1_g2p}*v(l_g2p) + {s1_g3n}*v(l_g3n) + {s1_g3p}*v(l_g3p)
+ + {s1_g4n}*v(l_g4n) + {s1_g4p}*v(l_g4p) + {s1_xa}*v(l_xa) + {s1_nb}*v(l_nb)
bs2 st2 0 v = {s2_gp}*v(l_gp) + {s2_gn}*v(l_gn) + {s2_g1n}*v(l_g1n) + {s2_g1p}*v(l_g1p)
+ + {s2_g2n}*v(l_g2n) + {s2_g2p}*v(l_g2p) + {s2_g3n}*v(l_g3n) + {s2_g3p}*v(l_g3p)
+ + {s2_g4n}*v(l_g4n) + {s2_g4p}*v(l_g4p) + {s2_xa}*v(l_xa) + {s2_nb}*v(l_nb)
bs3 st3 0 v = {s3_gp}*v(l_gp) + {s3_gn}*v(l_gn) + {s3_g1n}*v(l_g1n) + {s3_g1p}*v(l_g1p)
+ + {s3_g2n}*v(l_g2n) + {s3_g2p}*v(l_g2p) + {s3_g3n}*v(l_g3n) + {s3_g3p}*v(l_g3p)
+ + {s3_g4n}*v(l_g4n) + {s3_g4p}*v(l_g4p) + {s3_xa}*v(l_xa) + {s3_nb}*v(l_nb)

.control
set num_threads=1
set filetype=ascii
op
noise v(st1) vsup dec 4 1k 1g 1
setplot previous
write nzslow1
noise v(st2) vsup dec 4 1k 1g 1
setplot previous
write nzslow2
noise v(st3) vsup dec 4 1k 1g 1
setplot previous
write nzslow3
echo "slow_done = 3"
.endc
.end
