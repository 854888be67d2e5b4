* noise_rx_op: device noise of the receivers and the PFD's input buffers (.noise) with copy 0 and copy 10 of
* benches/noise_rx.sp held at its transient state at the kicks' phases: the noise current into each kicked node.
* Start: held.raw (benches/noise_clock.py writes it from that deck's run): one vector a held node, one value a point,
*   and sel, the node whose current is read there; the PFD in reset (rst high) as in the transient.
* Hazard: each holding source reaches its node through rh_*, 1 TOhm at the first operating point and 1 mOhm after.
.include header.spice
.include cells.spice
.include params.spice

vsup vdd 0 dc {vdd} ac 1
vrst rst 0 {vdd}
* the reference from a bench clock through 2 kOhm (noiseless: the reference is not the IP's), 100 ps 10-90 %
* edges; fb as div4's output stage gives it at the matched stage's pin (trf: its 0-100 % ramp), both at fdrv
vref0 refs 0 dc 0 pulse(0 {vdd} 0.5n 125p 125p {0.5/fdrv-125p} {1/fdrv})
vfb0 fbs 0 dc 0 pulse(0 {vdd} 0.5n {trf} {trf} {0.5/fdrv-trf} {1/fdrv})

* the receivers alone, copy 0: each output into its 20 fF of wire and the PFD's 3 fF input (circuits/pll.sp)
rr0 refs ref0 2k noisy=0
cwr0 ref0 0 4f
xrr0 ref0 refr0 vdd 0 refrx
cwrr0 refr0 0 23f
xrf0 fbs fbr0 vdd 0 refrx
cwfr0 fbr0 0 23f
* the PFD behind both receivers, copy 10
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


* holding sources on copy 0 (the receivers') and copy 10 (the PFD's buffers)
vh_rm1 h_rm1 0 0
rh_rm1 h_rm1 xrr0.m1 1T noisy=0
vh_rm2 h_rm2 0 0
rh_rm2 h_rm2 xrr0.m2 1T noisy=0
vh_rm3 h_rm3 0 0
rh_rm3 h_rm3 xrr0.m3 1T noisy=0
vh_rout h_rout 0 0
rh_rout h_rout refr0 1T noisy=0
vh_fm1 h_fm1 0 0
rh_fm1 h_fm1 xrf0.m1 1T noisy=0
vh_fm2 h_fm2 0 0
rh_fm2 h_fm2 xrf0.m2 1T noisy=0
vh_fm3 h_fm3 0 0
rh_fm3 h_fm3 xrf0.m3 1T noisy=0
vh_fout h_fout 0 0
rh_fout h_fout fbr0 1T noisy=0
vh_pref h_pref 0 0
rh_pref h_pref refr10 1T noisy=0
vh_r1 h_r1 0 0
rh_r1 h_r1 xp10.r1 1T noisy=0
vh_cku h_cku 0 0
rh_cku h_cku xp10.cku 1T noisy=0
vh_pfb h_pfb 0 0
rh_pfb h_pfb fbr10 1T noisy=0
vh_f1 h_f1 0 0
rh_f1 h_f1 xp10.f1 1T noisy=0
vh_ckd h_ckd 0 0
rh_ckd h_ckd xp10.ckd 1T noisy=0
* the noise current into each kicked node of copy 0 or 10 (1 ohm transresistances), one picked by ksel
hs_rm1 s_rm1 0 vh_rm1 1
hs_rm2 s_rm2 0 vh_rm2 1
hs_rm3 s_rm3 0 vh_rm3 1
hs_rout s_rout 0 vh_rout 1
hs_fm1 s_fm1 0 vh_fm1 1
hs_fm2 s_fm2 0 vh_fm2 1
hs_fm3 s_fm3 0 vh_fm3 1
hs_fout s_fout 0 vh_fout 1
hs_r1 s_r1 0 vh_r1 1
hs_f1 s_f1 0 vh_f1 1
hs_cku s_cku 0 vh_cku 1
hs_ckd s_ckd 0 vh_ckd 1
vsel ksel 0 0
bsel so 0 v = v(s_rm1)*u(0.5-abs(v(ksel)-0)) + v(s_rm2)*u(0.5-abs(v(ksel)-1)) + v(s_rm3)*u(0.5-abs(v(ksel)-2))
+ + v(s_rout)*u(0.5-abs(v(ksel)-3)) + v(s_fm1)*u(0.5-abs(v(ksel)-4)) + v(s_fm2)*u(0.5-abs(v(ksel)-5))
+ + v(s_fm3)*u(0.5-abs(v(ksel)-6)) + v(s_fout)*u(0.5-abs(v(ksel)-7)) + v(s_r1)*u(0.5-abs(v(ksel)-8))
+ + v(s_f1)*u(0.5-abs(v(ksel)-9)) + v(s_cku)*u(0.5-abs(v(ksel)-10)) + v(s_ckd)*u(0.5-abs(v(ksel)-11))


.control
set num_threads=1
set filetype=ascii
op
load held.raw
set hp = $curplot
setplot const
foreach n rm1 rm2 rm3 rout fm1 fm2 fm3 fout pref r1 cku pfb f1 ckd ref fb sel
  let hv_$n = {$hp}.$n
end
destroy $hp
let npt = length(hv_sel)
setplot const
foreach r rh_rm1 rh_rm2 rh_rm3 rh_rout rh_fm1 rh_fm2 rh_fm3 rh_fout rh_pref rh_r1 rh_cku rh_pfb rh_f1 rh_ckd
  alter $r = 1m
end
let k = 0
while k < npt
  foreach n rm1 rm2 rm3 rout fm1 fm2 fm3 fout pref r1 cku pfb f1 ckd
    let a = hv_$n[k]
    alter vh_$n dc = $&a
  end
  let a = hv_ref[k]
  alter vref0 dc = $&a
  let a = hv_fb[k]
  alter vfb0 dc = $&a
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
