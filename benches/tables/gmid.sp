* gm/ID table of one sg13_lv_nmos and one sg13_lv_pmos, W = 1 um, one finger, at one length.
* VDS = 0.6 V, source tied to bulk, VGS from 0 to 1.2 V in 25 mV steps.  At each point an AC run at 1 MHz
* gives the operating point (ids, gm, gds from the PSP model) and the total gate capacitance cgg from the gate
* source's current, drain and source at AC ground: cgg = -Im(i(vg))/(2 pi f).  That cgg holds the intrinsic,
* overlap and fringe parts, so fT = gm/(2 pi cgg) is the short-circuit current-gain cut-off.
* Points are appended to gmid.txt as rows under a header line.  Parameters: lg (um).
.include header.spice
.include cells.spice
.include params.spice

.param wg=1
* junction areas and perimeters of one finger with 0.34 um source and drain regions
.param ajun={wg*0.34*1e-12} pjun={2*(wg+0.34)*1e-6}

vdn dn 0 0.6
vgn gn 0 0 ac 1
xm1 dn gn 0 0 sg13_lv_nmos w={wg*1u} l={lg*1u} ng=1 as={ajun} ad={ajun} ps={pjun} pd={pjun}

* PMOS mirrored about the supply: source and bulk at vdd, drain at vdd - 0.6 V, gate source referred to the
* source node so that its value is -VGS
vsp sp 0 {vdd}
vdp dp 0 {vdd-0.6}
vgp gp sp 0 ac 1
xm2 dp gp sp sp sg13_lv_pmos w={wg*1u} l={lg*1u} ng=1 as={ajun} ad={ajun} ps={pjun} pd={pjun}

.control
set num_threads=1
echo "vgs ids_n gm_n gds_n cgg_n ids_p gm_p gds_p cgg_p" > gmid.txt
let n = 0
while n < 49
  let vv = n*0.025
  let vpg = -vv
  alter vgn dc = $&vv
  alter vgp dc = $&vpg
  ac lin 1 1e6 1e6
  let vv = n*0.025
  let idn = @n.xm1.nsg13_lv_nmos[ids]
  let gmn = @n.xm1.nsg13_lv_nmos[gm]
  let gdn = @n.xm1.nsg13_lv_nmos[gds]
  let cgn = -imag(i(vgn))/(2*pi*1e6)
  let idp = @n.xm2.nsg13_lv_pmos[ids]
  let gmp = @n.xm2.nsg13_lv_pmos[gm]
  let gdp = @n.xm2.nsg13_lv_pmos[gds]
  let cgp = -imag(i(vgp))/(2*pi*1e6)
  echo $&vv $&idn $&gmn $&gdn $&cgn $&idp $&gmp $&gdp $&cgp >> gmid.txt
  let n = n + 1
end
echo "points = 49"
.endc
.end
