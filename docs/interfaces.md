# Block interfaces

What each block may assume of its neighbours. Ports are in the order of the cell table; supplies last.
Nominal values are at tt (1.2 V, 27 °C); each block's bench shows its own at its corner.

## Polarity and codes
- UP raises vp and vi; the oscillator's frequency rises with vp and with vi (K_p > 0, K_i > 0).
- fb lagging ref gives UP pulses. Phase error is t(fb edge) − t(ref edge), positive when fb lags.
- Band code band[2:0] = b2 b1 b0, binary, **code 0 is the slowest band and code 7 the fastest**: a set bit
  switches its capacitor out of the tank (its switch is driven by the bit's inverse inside the vco cell). The
  oscillator bench prints its table indexed by this code, never by frequency order.
- pd = 1 powers a block down; pre = 1 presets vi to mid-rail; rst = 1 holds the PFD's outputs low;
  rstb = 0 holds div4 in its reset state; rstb may rise at any phase of div4's 500 MHz clock, and its output
  first rises on the 2nd rising clock edge after the release (div4_release bench, DR-15).

## Bias currents
Every ib_* output of `bias` **sinks** its current from the consumer's ib pin; each consumer holds its ib pin with
a diode-connected sg13_lv_pmos to vdd (pin voltage vdd − 0.45 to vdd − 0.65 V; the outputs hold their current from pin 0.55 to 0.9 V) and mirrors from it.

| output | nominal sink | consumer |
|---|---|---|
| ib_vco | 100 µA | vco (tail) |
| ib_div | 60 µA | div_cml (40 µA share) and cml2cmos (20 µA share): both diode pmos on one net, sized 2:1 |
| ib_buf | 50 µA | clkbuf |
| ib_cpp | 40 µA, V/R from an rppd matched to R_p | cp_prop (×7 → I_p = 280 µA) |
| ib_cpi | 20 µA, V/R from an rppd matched to R_p | cp_int (×1 → I_i = 20 µA) |

## Signal levels
| net | from → to | level |
|---|---|---|
| tp, tn | vco → div_cml, clkbuf | tank, 4 GHz, common mode 0.45–0.7 V, ≥ 0.25 V peak single-ended at the three corners (at ss, −40 °C, 1.14 V the oscillator gives only 0.13–0.16 V today: signoff/pending vco_ss_cold); receivers AC-couple inside if they need another common mode, and each presents ≤ 25 fF a side. The receivers work from less: clkbuf keeps ckout's duty within 50 ± 3 % from 0.05 V peak a side at ss, −40 °C, 1.14 V (within 45–55 % from 0.04 V; benches/clkbuf.sp, schematic); the divider chain divides from 0.085 V |
| op, on | div_cml → cml2cmos | CML, 2 GHz, resistive loads to vdd, ≥ 0.25 V single-ended swing |
| o | cml2cmos → tspc #1 clk | CMOS rail to rail, 2 GHz |
| q | tspc #1 → tspc #2, tspc #2 → div4 clk | CMOS, 1 GHz and 500 MHz |
| ref | pin → refrx (the reference's receiver at the macro's edge) | CMOS 0/vdd, 125 MHz; the benches drive it through 2 kΩ with 100 ps edges; the pin carries the receiver's input and 4 fF of stub (about 15 fF) |
| refr | refrx → pfd ref | CMOS, 20 fF of wire; identical to fbr |
| o | div4 → refrx (fb's matched stage beside the PFD) (fb) | CMOS, 125 MHz, over 150 µm (30 fF), nothing else on the net; the phase error is read between ref and fb at the two receivers' inputs |
| ofb | div4 → pll's port fbo → pll_ctrl fb | CMOS, 125 MHz, div4's second output stage (DR-35): 100 µm to the logic, doubled at the macro's edge (40 fF), and the logic's clock-tree buffer (8.6 fF, sg13g2_buf_8's input) in every deck that holds div4; 20–80 % rises 95 / 134 / 189 ps at ff_cold / tt / ss_hot |
| fbr | refrx → pfd fb | CMOS, 20 fF of wire (as long as refr's); identical to refr |
| up, upb, dn, dnb | pfd → cp_prop, cp_int, pemon (up, dn) | CMOS complements |
| vp | cp_prop → lf, vco | 0.4–0.8 V, vpref = 0.6 V in lock |
| vi | cp_int → lf, vco | 0.35–0.85 V usable |
| ckout | clkbuf → converter | CMOS, 200 fF load (and 20 fF of wire): duty 45–55 %, high ≥ 90 % and low ≤ 10 % of vdd (a phase's level is its median over the middle half of the phase, not the switching overshoot), 20–80 % edges ≤ 40 ps at every corner with −40/125 °C and 1.14/1.26 V (locked rows; plan's budget 50 ± 3 %, 35 ps) |
| flag | pemon → logic | CMOS, high for a cycle when the UP–DN lead exceeds the window |

## Wire loads
Every net between blocks carries a plain capacitor named cw_NET with its assumed length in a comment
(0.2 fF/µm on Metal3–Metal5), doubled where it crosses the macro. They live in circuits/pll.sp and in each
bench that stands a block between its neighbours.
