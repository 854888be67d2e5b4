* Delay of a sg13_lv inverter, L = 0.13 um, in a chain of identical inverters at fan-out fo.
* An ideal pulse feeds a shaping inverter, which drives the driver; the driver drives the inverter under test
* (dut), which drives fo identical load inverters.  The shaping stage and the driver carry fo - 1 dummy
* inverters besides their next stage, so every edge is a real edge of the same fan-out.
* The dut's input current runs through vsense; its charge over the input's rising and falling half-periods,
* over 2 vdd, is the dut's effective input capacitance (gate, overlap with its Miller swing, as in use).
* Period 1 ns, far above any delay here; measured on the second period.
* Parameters: wn, wp (um), nfn, nfp (fingers), fo (1 or more).
.include header.spice
.include cells.spice
.include params.spice

.option method=trap
.param tper=1n

* inverter; k identical inverters in parallel (the kit's device multiplier m).  Fingers of at most 1 um, as in
* the gm/ID tables; as, ad, ps, pd left to the kit, which shares the diffusions between fingers
.subckt tinv a y vdd k=1
xn y a 0 0 sg13_lv_nmos w={wn*1u} l=0.13u ng={nfn} m={k}
xp y a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng={nfp} m={k}
.ends

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 20p 20p {tper/2-20p} {tper})
xs in a vdd tinv
xd a b vdd tinv
vsense b bi 0
xdut bi c vdd tinv
xload c d vdd tinv k={fo}
.if (fo > 1)
xsl a as vdd tinv k={fo-1}
xdl b bs vdd tinv k={fo-1}
.endif

.control
set num_threads=1
tran 0.1p 2.2n 0 0.1p
let vh = v(vdd)[0]
let v20 = 0.2*vh
let v50 = 0.5*vh
let v80 = 0.8*vh
* the input pulse rises at 1.1 ns (second period) and falls at 1.6 ns
meas tran tphl trig v(bi) val=$&v50 rise=2 targ v(c) val=$&v50 fall=2
meas tran tplh trig v(bi) val=$&v50 fall=2 targ v(c) val=$&v50 rise=2
meas tran tfall trig v(c) val=$&v80 fall=2 targ v(c) val=$&v20 fall=2
meas tran trise trig v(c) val=$&v20 rise=2 targ v(c) val=$&v80 rise=2
meas tran qrise integ i(vsense) from=1.05n to=1.55n
meas tran qfall integ i(vsense) from=1.55n to=2.05n
let cin = (qrise - qfall)/(2*vh)
print tphl tplh tfall trise qrise qfall cin vh
.endc
.end
