* pll: top level of the 4.0 GHz integer-N sampling-clock PLL (125 MHz reference, N = 32).
* The thirteen blocks (the receiver twice) and the coil, ports in the architecture's order (supplies last).  Included by the decks,
* never listed as a cell.  Internal nets carry plain names (fb, up, dn, vp, vi, tp, tn, ...) so that benches
* probe and .ic them as xpll.NET.
* Wire loads: cw_NET is the estimated wire capacitance of a net between blocks, 0.2 fF/um on Metal3-Metal5,
* lengths from the floorplan estimate (oscillator and coil at the centre, divider beside the tank, PFD, pumps
* and filter at the reference corner, bias between them); doubled where the net crosses the macro's edge.
*
* Ports: ref 125 MHz reference in; ckout 4.0 GHz clock out (200 fF converter load outside); pe_flag phase-error
* flag to the logic; fbo fb to the logic (DR-35; the logic's clock-tree input outside); b0 b1 b2 band code (code 0
* slowest); pre presets vi to mid-rail; pfd_rst holds the PFD outputs low; div_rstb low holds div4 in reset; pd
* powers the analog down.
.subckt pll ref ckout pe_flag fbo b0 b1 b2 pre pfd_rst div_rstb pd vdd vss

* ---- bias: one sink output a consumer ----
xbias pd ib_vco ib_div ib_buf ib_cpp ib_cpi vdd vss bias
* 150 um to the oscillator's tail mirror
cw_ib_vco ib_vco vss 30f
* 120 um to the divider (div_cml and cml2cmos on one net)
cw_ib_div ib_div vss 24f
* 180 um to the clock buffer at the macro's output edge
cw_ib_buf ib_buf vss 36f
* 60 um to each pump
cw_ib_cpp ib_cpp vss 12f
cw_ib_cpi ib_cpi vss 12f

* ---- phase detector, pumps, filter ----
* reference receiver at the macro's edge (RC-6): 10 um of stub from the pin, doubled at the edge; then 100 um of
* wire to the PFD
xrxr ref refr vdd vss refrx
cw_ref ref vss 4f
cw_refr refr vss 20f
* fb's matched stage, the same cell beside the PFD at the end of fb's wire, its output wire drawn as long as the
* receiver's (100 um, folded beside the PFD), so that both PFD inputs are driven alike
xrxf fb fbr vdd vss refrx
cw_fbr fbr vss 20f
xpfd refr fbr pfd_rst up upb dn dnb vdd vss pfd
* 30 um from the PFD to both pumps and the monitor
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
xcpp up upb dn dnb ib_cpp vp vdd vss cp_prop
xcpi up upb dn dnb ib_cpi vi vdd vss cp_int
xlf vp vi pre vdd vss lf
* 80 um from the pumps and filter to the oscillator's varactor inputs
cw_vp vp vss 16f
cw_vi vi vss 16f
xpem up dn pe_flag vdd vss pemon

* ---- oscillator and coil ----
xvco tp tn vp vi b0 b1 b2 ib_vco pd vdd vss vco
xcoil tp tn coil
* the vco cell's own tank bus (its cw_tp, cw_tn) runs to both receivers; here the two 10 um stubs from that
* bus into the divider's and the buffer's input pins, each side: 20 um
cw_tp tp vss 4f
cw_tn tn vss 4f

* ---- divider: 4 GHz -> 2 GHz (CML) -> 2 GHz CMOS -> 1 GHz -> 500 MHz -> 125 MHz ----
xdcml tp tn d2p d2n ib_div vdd vss div_cml
* 20 um each: divider and converter side by side
cw_d2p d2p vss 4f
cw_d2n d2n vss 4f
xc2c d2p d2n c2 ib_div vdd vss cml2cmos
* 20 um
cw_c2 c2 vss 4f
xt1 c2 c1 vdd vss tspc
* 15 um
cw_c1 c1 vss 3f
xt2 c1 c500 vdd vss tspc
* 15 um
cw_c500 c500 vss 3f
xdiv4 c500 div_rstb fb fbo vdd vss div4
* 150 um back from the divider to fb's matched stage beside the PFD; fb carries nothing else
cw_fb fb vss 30f

* ---- output buffer ----
xbuf tp tn ib_buf pd ckout vdd vss clkbuf
* 50 um to the macro's pin, doubled at the edge (the 200 fF converter load is outside)
cw_ckout ckout vss 20f

* ---- control and flag nets from and to the logic: 100 um each, doubled at the edge ----
cw_pe_flag pe_flag vss 40f
* fb to the logic from div4's second output stage, along div_rstb's route back (the logic's pins stand where its
* other nets leave)
cw_fbo fbo vss 40f
cw_b0 b0 vss 40f
cw_b1 b1 vss 40f
cw_b2 b2 vss 40f
cw_pre pre vss 40f
cw_pfd_rst pfd_rst vss 40f
cw_div_rstb div_rstb vss 40f
cw_pd pd vss 40f
.ends pll
