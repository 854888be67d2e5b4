* noise_rx: the reference receiver, fb's matched stage and the PFD's input buffers driven by ideal edges, as copies
* of the stages (copy 0 unkicked, copy k kicking its k-th node on both sides; estimates of the edges'
* sensitivities).
* Start: the operating point with both pins low and the PFD in reset (rst high throughout: the flops are cleared,
*   and the buffers drive their clocked gates as in lock).
.include header.spice
.include cells.spice
.param tmax=10p
.include params.spice

vsup vdd 0 dc {vdd} ac 1
vrst rst 0 {vdd}
* the reference from a bench clock through 2 kOhm (noiseless: the reference is not the IP's), 100 ps 10-90 %
* edges; fb as div4's output stage gives it at the matched stage's pin (trf: its 0-100 % ramp), both at fdrv
vref0 refs 0 dc 0 pulse(0 {vdd} 0.5n 125p 125p {0.5/fdrv-125p} {1/fdrv})
vfb0 fbs 0 dc 0 pulse(0 {vdd} 0.5n {trf} {trf} {0.5/fdrv-trf} {1/fdrv})

* receivers alone, copies 0-4: each output into its 20 fF of wire and the PFD's 3 fF input (circuits/pll.sp)
rr0 refs ref0 2k noisy=0
cwr0 ref0 0 4f
xrr0 ref0 refr0 vdd 0 refrx
cwrr0 refr0 0 23f
xrf0 fbs fbr0 vdd 0 refrx
cwfr0 fbr0 0 23f
rr1 refs ref1 2k noisy=0
cwr1 ref1 0 4f
xrr1 ref1 refr1 vdd 0 refrx
cwrr1 refr1 0 23f
xrf1 fbs fbr1 vdd 0 refrx
cwfr1 fbr1 0 23f
rr2 refs ref2 2k noisy=0
cwr2 ref2 0 4f
xrr2 ref2 refr2 vdd 0 refrx
cwrr2 refr2 0 23f
xrf2 fbs fbr2 vdd 0 refrx
cwfr2 fbr2 0 23f
rr3 refs ref3 2k noisy=0
cwr3 ref3 0 4f
xrr3 ref3 refr3 vdd 0 refrx
cwrr3 refr3 0 23f
xrf3 fbs fbr3 vdd 0 refrx
cwfr3 fbr3 0 23f
rr4 refs ref4 2k noisy=0
cwr4 ref4 0 4f
xrr4 ref4 refr4 vdd 0 refrx
cwrr4 refr4 0 23f
xrf4 fbs fbr4 vdd 0 refrx
cwfr4 fbr4 0 23f
* the PFD behind both receivers, copies 0-2 (10 suffix: 10 unkicked, 11 kicks r1 and f1, 12 cku and ckd)
rr10 refs ref10 2k noisy=0
cwr10 ref10 0 4f
xrr10 ref10 refr10 vdd 0 refrx
cwrr10 refr10 0 20f
xrf10 fbs fbr10 vdd 0 refrx
cwfr10 fbr10 0 20f
xp10 refr10 fbr10 rst up10 upb10 dn10 dnb10 vdd 0 pfd
cwup10 up10 0 8f
cwupb10 upb10 0 6f
cwdn10 dn10 0 8f
cwdnb10 dnb10 0 6f
rr11 refs ref11 2k noisy=0
cwr11 ref11 0 4f
xrr11 ref11 refr11 vdd 0 refrx
cwrr11 refr11 0 20f
xrf11 fbs fbr11 vdd 0 refrx
cwfr11 fbr11 0 20f
xp11 refr11 fbr11 rst up11 upb11 dn11 dnb11 vdd 0 pfd
cwup11 up11 0 8f
cwupb11 upb11 0 6f
cwdn11 dn11 0 8f
cwdnb11 dnb11 0 6f
rr12 refs ref12 2k noisy=0
cwr12 ref12 0 4f
xrr12 ref12 refr12 vdd 0 refrx
cwrr12 refr12 0 20f
xrf12 fbs fbr12 vdd 0 refrx
cwfr12 fbr12 0 20f
xp12 refr12 fbr12 rst up12 upb12 dn12 dnb12 vdd 0 pfd
cwup12 up12 0 8f
cwupb12 upb12 0 6f
cwdn12 dn12 0 8f
cwdnb12 dnb12 0 6f

* charge kicks (ka * 5 ps a kick); the ref side's and fb side's kicks of a copy at their own times
ik_rm1 0 xrr1.m1 pulse(0 {ka} {kd_rm1} 5p 5p 0.1p {kp_rm1} {kn_rm1})
ik_rm2 0 xrr2.m2 pulse(0 {ka} {kd_rm2} 5p 5p 0.1p {kp_rm2} {kn_rm2})
ik_rm3 0 xrr3.m3 pulse(0 {ka} {kd_rm3} 5p 5p 0.1p {kp_rm3} {kn_rm3})
ik_rout 0 refr4 pulse(0 {ka} {kd_rout} 5p 5p 0.1p {kp_rout} {kn_rout})
ik_fm1 0 xrf1.m1 pulse(0 {ka} {kd_fm1} 5p 5p 0.1p {kp_fm1} {kn_fm1})
ik_fm2 0 xrf2.m2 pulse(0 {ka} {kd_fm2} 5p 5p 0.1p {kp_fm2} {kn_fm2})
ik_fm3 0 xrf3.m3 pulse(0 {ka} {kd_fm3} 5p 5p 0.1p {kp_fm3} {kn_fm3})
ik_fout 0 fbr4 pulse(0 {ka} {kd_fout} 5p 5p 0.1p {kp_fout} {kn_fout})
ik_r1 0 xp11.r1 pulse(0 {ka} {kd_r1} 5p 5p 0.1p {kp_r1} {kn_r1})
ik_f1 0 xp11.f1 pulse(0 {ka} {kd_f1} 5p 5p 0.1p {kp_f1} {kn_f1})
ik_cku 0 xp12.cku pulse(0 {ka} {kd_cku} 5p 5p 0.1p {kp_cku} {kn_cku})
ik_ckd 0 xp12.ckd pulse(0 {ka} {kd_ckd} 5p 5p 0.1p {kp_ckd} {kn_ckd})


.csparam tstop={tstop}
.csparam tmax={tmax}

.control
set num_threads=1
set filetype=ascii
option method=trap
set wr_singlescale
set wr_vecnames
* trap with a 10 ps ceiling: the copies share every step, so a kicked copy and copy 0 differ by the kick alone
tran 1p $&tstop 0 $&tmax
wrdata rx.dat v(refr0) v(fbr0) v(refr1) v(refr2) v(refr3) v(refr4) v(fbr1) v(fbr2) v(fbr3) v(fbr4) v(xp10.cku)
+ v(xp10.ckd) v(xp11.cku) v(xp11.ckd) v(xp12.cku) v(xp12.ckd) v(ref0) v(fbs) v(xrr0.m1) v(xrr0.m2) v(xrr0.m3)
+ v(xrf0.m1) v(xrf0.m2) v(xrf0.m3) v(refr10) v(xp10.r1) v(fbr10) v(xp10.f1)
echo "rx_done = 1"
.endc
.end
