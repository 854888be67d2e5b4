# pll_ctrl: the logic's description (not built yet)

The sequencer, band search, lock detection, register block and frequency monitor, in SystemVerilog on the
125 MHz reference. This page holds the rules the RTL must keep; each is also a pending row until its cocotb case
passes.

- OFF → BIAS → SEARCH → ACQUIRE → LOCKED, with LOST and a forced-acquire strap, as in the plan of record.
- **Divider released in SEARCH** (DR-1): div_rstb is released on entry to SEARCH so that fb toggles while the
  bands are counted; ACQUIRE pulses it low for at least 2 reference cycles and releases it with pfd_rst on one
  reference edge.
- **Band code direction** (RC-4): band[2:0] = 0 is the slowest band and 7 the fastest; a set bit switches its
  capacitor out. The search raises a bit when the count is too low. The model's band table is indexed by this
  code, from the oscillator bench's figures band<code>_lo_ghz and band<code>_hi_ghz, never by frequency order.
- **Reference loss during a search** (RC-1): a band_valid bit is set only by a successful search or a forced band
  and cleared on entering SEARCH. When the reference returns after ref_lost, the sequencer goes to ACQUIRE if
  band_valid is set, and restarts SEARCH otherwise; after search_fail the loop stays open.
- **Reference-activity detector** (RC-2): a ref-clocked toggle flop is sampled on fb's falling edge, half a
  reference period from the edges the loop aligns, and the clock-tree and data delays of that crossing are
  constrained so that the half-period margin holds at every corner; 4 fb cycles with no toggle raise ref_lost.
