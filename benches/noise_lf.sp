* noise_lf: noise voltage of the loop filter's proportional node vp (R_p, the vpref divider and their
* capacitors; .noise), for the R_p source of benches/noise.py.  The pumps' outputs are current sources of high
* impedance and stay out; vi is held by a bench source at VDD/2 (C_i's node has no DC path of its own); a bench
* capacitor cvar on vp stands in for the proportional varactor pair, so that vp carries the loop's C_p.
* Parameters (params.spice, all required): cvar (F).
* Output: file nzlf (ASCII raw, the spectrum plot: onoise_spectrum and each device's onoise_<device>, V/sqrt(Hz)),
*   1 kHz to 1 GHz, 4 points a decade.
* Use: python3 -m pllbench.run benches/noise_lf.sp --corner tt --cells lf -p cvar=0.5p
.include header.spice
.include cells.spice
.include params.spice
vsup vdd 0 dc {vdd} ac 1
vpre pre 0 0
xlf vp vi pre vdd 0 lf
vhi vi 0 {vdd/2}
cvar vp 0 {cvar}
.control
set num_threads=1
set filetype=ascii
noise v(vp) vsup dec 4 1k 1g 1
setplot previous
write nzlf
echo "lf_done = 1"
.endc
.end
