* noise_clk_bias: the bias cell's sink currents into the clock buffer and the divider at their DC point, for the
* transient benches of benches/noise_clock.py (their ideal sinks stand in for the cell, which would double their CPU).
.include header.spice
.include cells.spice
.include params.spice
.option klu

vsup vdd 0 {vdd}
vpd pd 0 0
xbias pd ibv ibd ibb ibp ibi vdd 0 bias
vrv ibv vdd 0
vrp ibp vdd 0
vri ibi vdd 0
* each consumer's pin through a sensing source, with its wire (circuits/pll.sp)
vsb ibb ib_buf 0
cw_ib_buf ib_buf 0 36f
vsd ibd ib_div 0
cw_ib_div ib_div 0 24f
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xbuf tp tn ib_buf pd ckout vdd 0 clkbuf
cck ckout 0 220f
xdcml tp tn d2p d2n ib_div vdd 0 div_cml
xc2c d2p d2n c2 ib_div vdd 0 cml2cmos

.control
set num_threads=1
op
let ib = i(vsb)
let id = i(vsd)
echo "ib_buf_a = $&ib"
echo "ib_div_a = $&id"
let vv = v(vdd)
echo "vdd_v = $&vv"
.endc
.end
