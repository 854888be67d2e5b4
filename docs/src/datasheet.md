# PLL4G0-SG13: 4.0 GHz sampling-clock PLL, IHP SG13G2 — datasheet

Every figure here is from one run, the {run:name} (`make test` on a clean clone of {run:commit}: pytest, the
layout and its extraction, then `signoff run` on signoff/drawn.toml and signoff/pll.toml; docs/runs.md), at the
three corners of the locked limits, and is generated from that run's record (docs/run/) by tools/docs.py: the
tables by tools/datasheet_rows.py's code, the prose's figures from the values the run's benches printed. Each
says whether it comes from the model, the schematic or an extracted layout. Noise and jitter figures are
estimates.

## 1. What it is

An integer-N charge-pump PLL that makes the 4.0 GHz sampling clock of a time-interleaved data converter from a
125 MHz reference (N = 32), in 1.2 V sg13_lv CMOS on IHP SG13G2, with a built-in self-test of frequency and
phase error. An LC oscillator with a 3-bit capacitor bank and two varactor pairs is steered by a dual-path loop:
a proportional pump into an RC node on one pair, and an integral pump onto a cap_cmim on the other, so the
loop's zero comes from the ratio of the two paths and not from a large series capacitor. A synthesisable
controller (pll_ctrl) powers the analog up, picks the band by counting fb, acquires, qualifies and watches lock,
detects loss of the reference, and measures the frequency and phase error through a register port.

| | |
|---|---|
| output | 4.0 GHz CMOS clock into 200 fF (ckout) |
| reference | 125 MHz CMOS, N = 32 |
| supply, temperature | 1.2 V ± 5 %, −40 to 125 °C |
| corners judged | tt (tt, 1.2 V, 27 °C), ss_hot (ss, 1.14 V, 125 °C, wcs passives), ff_cold (ff, 1.26 V, −40 °C, bcs passives) |
| oscillator range over 8 bands (schematic) | lowest frequency {=max([row:pll.vco_covers_low@tt], [row:pll.vco_covers_low@ss_hot], [row:pll.vco_covers_low@ff_cold]):.3f} GHz or below, highest {=min([row:pll.vco_covers_high@tt], [row:pll.vco_covers_high@ss_hot], [row:pll.vco_covers_high@ff_cold]):.3f} GHz or above at every corner; adjacent bands overlap by {=min([row:pll.vco_bands_overlap@tt], [row:pll.vco_bands_overlap@ss_hot], [row:pll.vco_bands_overlap@ff_cold]):.1f} MHz or more |
| loop (model) | bandwidth {=min([row:pll.bandwidth@tt], [row:pll.bandwidth@ss_hot], [row:pll.bandwidth@ff_cold]):.2f}–{=max([row:pll.bandwidth@tt], [row:pll.bandwidth@ss_hot], [row:pll.bandwidth@ff_cold]):.2f} MHz, peaking {=min([row:pll.peaking@tt], [row:pll.peaking@ss_hot], [row:pll.peaking@ff_cold]):.2f}–{=max([row:pll.peaking@tt], [row:pll.peaking@ss_hot], [row:pll.peaking@ff_cold]):.2f} dB |
| jitter, 10 kHz–62.5 MHz (model, estimate; reference noiseless) | {=min([row:pll.jitter@tt], [row:pll.jitter@ss_hot], [row:pll.jitter@ff_cold]):.3f}–{=max([row:pll.jitter@tt], [row:pll.jitter@ss_hot], [row:pll.jitter@ff_cold]):.3f} ps rms |
| lock from cold, band search included (model with the RTL) | {=min([row:pll.cold_start_lock@tt], [row:pll.cold_start_lock@ss_hot], [row:pll.cold_start_lock@ff_cold]):.1f}–{=max([row:pll.cold_start_lock@tt], [row:pll.cold_start_lock@ss_hot], [row:pll.cold_start_lock@ff_cold]):.1f} µs |
| power (transistors, drawn blocks extracted; the analog IP in lock) | {row:pll.power@tt:.2f} mW at tt |
| static phase error (transistors, drawn blocks extracted) | {row:pll.static_phase_error@tt:+.1f} / {row:pll.static_phase_error@ss_hot:+.1f} / {row:pll.static_phase_error@ff_cold:+.1f} ps at tt / ss_hot / ff_cold; {row:pll.static_phase_error_mismatch.min@tt:+.1f} to {row:pll.static_phase_error_mismatch.max@tt:+.1f} ps as mean ± 3σ of 30 mismatch samples at tt; the PFD's path skew with the loop's drives {row:pll.pfd_path_skew_loop@tt:+.2f} / {row:pll.pfd_path_skew_loop@ss_hot:+.2f} / {row:pll.pfd_path_skew_loop@ff_cold:+.2f} ps |
| ckout at each corner with −40/125 °C and 1.14/1.26 V (schematic) | duty {=min([row:pll.ckout_duty.min@tt], [row:pll.ckout_duty.min@ss_hot], [row:pll.ckout_duty.min@ff_cold]):.1f}–{=max([row:pll.ckout_duty.max@tt], [row:pll.ckout_duty.max@ss_hot], [row:pll.ckout_duty.max@ff_cold]):.1f} %, slowest 20–80 % edge {=max([row:pll.ckout_edges.max@tt], [row:pll.ckout_edges.max@ss_hot], [row:pll.ckout_edges.max@ff_cold]):.1f} ps |

Block diagram: README.md. Sources: **schematic** = transistor benches of the kit's devices; **extracted** = the
drawn blocks (pfd, cp_prop, cp_int) from their layouts through signoff's extraction, wiring capacitance included,
the rest schematic; **model** = the sampled z-domain loop model, fed by block benches at the same corner.

## 2. Pins and levels

The IP is two parts: the analog macro (circuits/pll.sp, subcircuit `pll`) and the controller (rtl/, module
`pll_ctrl`), joined by the band, control and flag nets below.

| pin | part | dir | level | meaning |
|---|---|---|---|---|
| ref | pll | in | CMOS 0/vdd, 125 MHz, into a receiver at the macro's edge matched by an identical stage on fb; the benches drive it through a source impedance with slow edges (benches/model_pfd_fb.sp) | reference |
| ckout | pll | out | CMOS 0/vdd, 4.0 GHz, into 200 fF plus its wire: duty {row:pll.ckout_duty.min@tt:.1f}–{row:pll.ckout_duty.max@tt:.1f} / {row:pll.ckout_duty.min@ss_hot:.1f}–{row:pll.ckout_duty.max@ss_hot:.1f} / {row:pll.ckout_duty.min@ff_cold:.1f}–{row:pll.ckout_duty.max@ff_cold:.1f} %, lowest high level {row:pll.ckout_high.min@tt:.1f} / {row:pll.ckout_high.min@ss_hot:.1f} / {row:pll.ckout_high.min@ff_cold:.1f} % and highest low level {row:pll.ckout_low.max@tt:.1f} / {row:pll.ckout_low.max@ss_hot:.1f} / {row:pll.ckout_low.max@ff_cold:.1f} % of vdd, slowest 20–80 % edge {row:pll.ckout_edges.max@tt:.1f} / {row:pll.ckout_edges.max@ss_hot:.1f} / {row:pll.ckout_edges.max@ff_cold:.1f} ps at tt / ss_hot / ff_cold's process and passives over −40/125 °C and 1.14/1.26 V (ckout bench, schematic); held at vss in pd | sampling clock |
| vdd, vss | pll | supply | 1.2 V ± 5 % | one supply for the analog macro |
| b2 b1 b0 | pll | in | CMOS | band code, code 0 the slowest band; a set bit switches its capacitor out |
| pre | pll | in | CMOS | 1: vi preset to mid-rail (search, before acquisition) |
| pfd_rst | pll | in | CMOS | 1: the PFD's outputs held low, pumps idle (vi holds on C_i) |
| div_rstb | pll | in | CMOS | 0: the last divider stage (div4) held in reset, fb stops |
| pd | pll | in | CMOS | 1: analog powered down |
| pe_flag | pll | out | CMOS | high for a reference cycle when the phase error passes the monitor's window (smallest error that flags {pll:monitor.flag_min_ps@tt:.0f} ps at tt) |
| fbo | pll | out | CMOS, 125 MHz in lock, from div4's second output stage (the PFD's fb net carries only its matched stage); loaded in every deck by its wire and the logic's clock-tree input (docs/interfaces.md) | the divided clock for pll_ctrl's fb input: the controller counts it and the reference detector runs on it |
| refclk | pll_ctrl | in | the reference | controller clock |
| rst_n | pll_ctrl | in | asynchronous, active low | reset; release synchronised to refclk and to fb |
| force_acq, force_band[2:0] | pll_ctrl | in | straps | forced acquire with a forced band, sampled at reset release |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0], prdata[7:0] | pll_ctrl | in/out | on refclk | register port (APB-style, no wait states) |
| lock, ref_lost | pll_ctrl | out | flops | lock detected; reference lost |

Levels between blocks (tank swing and common mode, bias currents, control-voltage ranges) are in
docs/interfaces.md.

## 3. Modes and start-up sequence

After reset (docs/logic.md has the whole state table):

1. **OFF** (reset pattern: pd, pre, pfd_rst high, div_rstb low, band 0), to **BIAS** when CTRL.run is 1 (its
   reset value).
2. **BIAS**: pd low for 188 reference cycles: the bias starts from power-up in {=min([row:pll.bias_starts@tt], [row:pll.bias_starts@ss_hot], [row:pll.bias_starts@ff_cold]):.2f}–{=max([row:pll.bias_starts@tt], [row:pll.bias_starts@ss_hot], [row:pll.bias_starts@ff_cold]):.2f} µs
   over the corners (startup bench, schematic) and the oscillator {=min([pll:model.osc_start_ns@tt], [pll:model.osc_start_ns@ss_hot], [pll:model.osc_start_ns@ff_cold]):.0f}–{=max([pll:model.osc_start_ns@tt], [pll:model.osc_start_ns@ss_hot], [pll:model.osc_start_ns@ff_cold]):.0f} ns after pd falls (model bench).
3. **SEARCH**: loop open (pfd_rst and pre high, vi at mid-rail), divider running. Successive approximation on
   the 3 band bits, each trial band held for the settling wait (SETTLE × 8 reference cycles) and counted over 256
   reference cycles, then the neighbour comparison; the band nearest the target count wins. Counts that do not
   rise with the code, or no band within 2 counts of the target, give search_fail: **FAIL**, loop open on the
   nearest band.
4. **ACQUIRE**: pre released; div_rstb low and pfd_rst high for 4 reference cycles, both released together on
   a falling reference edge, so that div4's first fb edge falls near the next rising reference edge.
5. **LOCKED** after 256 cycles in a row without pe_flag and a monitor window within ±1 count of its target.
   **LOST** on more than 8 flagged cycles in a window or a frequency error beyond ±1 count; a new search only
   when CTRL.relock allows it.
6. **Reference loss**: an fb-clocked detector sees no reference toggle for 4 fb cycles, raises ref_lost, forces
   pfd_rst high (vi holds on C_i) and clears lock; on the reference's return the controller goes to ACQUIRE with
   the band it had (or searches again if the band was never valid).
7. **Forced acquire** (force_acq strap): reset goes straight to ACQUIRE with pd and pre low and band =
   force_band; production test and the transistor loop run by its logic use it.

## 4. Register map

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | CTRL | RW | 0x01 | [0] run, [1] relock, [2] restart (write 1), [3] clear lost and wr_err (write 1) |
| 0x1 | FBAND | RW | force_band pins | [2:0] forced band (above 7 refused, wr_err) |
| 0x2 | WINK | RW | 8 | monitor window 2^k reference cycles, k 8–12 (saturates, wr_err) |
| 0x3 | SETTLE | RW | 16 | settling wait before each search window, × 8 reference cycles (0 saturates to 1) |
| 0x4 | STATUS | RO | 0x00 | [0] lock, [1] lost (sticky), [2] ref_lost, [3] search_fail, [6:4] band, [7] band_valid |
| 0x5 | FERR | RO | 0x00 | last window's frequency error in counts, two's complement (one count is 1/2^k of the target) |
| 0x6 | PERR | RO | 0x00 | last window's flagged cycles (phase error beyond the monitor window) |
| 0x7 | STATE | RO | 0x00 | [2:0] state, [3] strap as sampled, [4] wr_err |
| 0x8, 0x9 | SCNTL, SCNTH | RO | 0x00 | last search window's count, 10 bits |
| 0xA–0xF | — | — | — | read 0; a write is refused and sets wr_err |

FERR and PERR are the built-in self-test: the frequency error against 2^k reference cycles, and the count of
cycles whose phase error passed the monitor's window (smallest error that flags {=min([pll:monitor.flag_min_ps@tt], [pll:monitor.flag_min_ps@ss_hot], [pll:monitor.flag_min_ps@ff_cold]):.0f} ps, largest that does
not {=max([pll:monitor.clear_max_ps@tt], [pll:monitor.clear_max_ps@ss_hot], [pll:monitor.clear_max_ps@ff_cold]):.0f} ps over the corners, transistors, pfd extracted).

## 5. Performance by corner

Generated by tools/datasheet_rows.py's table from the run's values (docs/run/NAME/spec/values.csv, as signoff
wrote them); "state" is against the locked limit, stretch rows marked. The drawn rows are the blocks alone on
their extracted layouts (signoff/drawn.toml). Flow rows: the worse of the slow and fast corners (docs/flow.md).
A row with no figure was not in the run.

{{rows}}

Other figures of the run (model bench, transistors, drawn blocks extracted): oscillator power {pll:vco.power_mw@tt:.2f} / {pll:vco.power_mw@ss_hot:.2f} /
{pll:vco.power_mw@ff_cold:.2f} mW (vco bench, schematic), K_p {pll:model.kp_mhz_v@tt:.1f} MHz/V and K_i {pll:model.ki_mhz_v@tt:.1f} MHz/V at the lock point at tt; the pumps'
charge gain near zero offset {pll:model.ip_ua@tt:.1f} µA (proportional) and {pll:model.ii_ua@tt:.1f} µA (integral) at tt, which with R_p {pll:model.rp_kohm@tt:.2f} kΩ set
the bandwidth; PFD reset pulse {pll:model.t_pfd_reset_ps@tt:.0f} / {pll:model.t_pfd_reset_ps@ss_hot:.0f} / {pll:model.t_pfd_reset_ps@ff_cold:.0f} ps; oscillator start after pd {pll:model.osc_start_ns@tt:.0f} / {pll:model.osc_start_ns@ss_hot:.0f} / {pll:model.osc_start_ns@ff_cold:.0f} ns and
band-switch settling {pll:model.band_settle_ns@tt:.0f} / {pll:model.band_settle_ns@ss_hot:.0f} / {pll:model.band_settle_ns@ff_cold:.0f} ns.

### The loop model's parameters by corner

Generated by tools/datasheet_rows.py's model table from the parameters that the model bench saved in the run
(spec/model/CORNER/model/params_CORNER.json; gains from transistor benches, pfd, cp_prop and cp_int extracted,
the rest schematic). I_p and I_i are the pumps' charge per second of phase offset through the real PFD near zero
offset, the loop's small-signal gains; K_det = I/2π refers each pump's noise to the PFD input (section 7).

{{model}}

## 6. Power by block

| part | power at tt | source |
|---|---|---|
| whole analog IP in lock, 200 fF load driven | **{pll:loop.power_mw@tt:.2f} mW** | loop bench, transistors, drawn blocks extracted |
| vco: core, tail, gate levels | {pll:vco.power_mw@tt:.2f} mW | vco bench, schematic |
| div_cml | {pll:divider.div_power_mw@tt:.2f} mW | divider bench, 4.0 GHz in, schematic |
| cml2cmos | {pll:divider.c2c_power_mw@tt:.2f} mW | divider bench, schematic |
| div4 | {=[pll:div4_release.p_uw@tt] / 1000:.3f} mW | div4_release bench, schematic |
| clkbuf, TSPC stages, receivers, PFD, pumps, filter, pemon and the bias cell | {=[pll:loop.power_mw@tt] - [pll:vco.power_mw@tt] - [pll:divider.div_power_mw@tt] - [pll:divider.c2c_power_mw@tt] - [pll:div4_release.p_uw@tt] / 1000:.2f} mW | the whole less the blocks above (each block's figure from its own bench's drive, so this share is approximate) |

The specification's power row (≤ 36 mW at tt) is the analog IP's transistor figure. The logic's power is not in
it (docs/flow.md has the flow's power report, an estimate).

## 7. Phase noise and jitter by source

All noise figures are **estimates**: ngspice has no periodic noise analysis and its devices are silent in
transient, so each source is built from simulated sensitivities and the device noise of .noise at bias points
(benches/noise.py, benches/noise_clock.py), and referred through the model's loop at the corner. The jitter row
takes the reference as noiseless.

The oscillator's sources, each at its own offset: the core and the tank's loss by the impulse sensitivity (kicks
into the tank, .noise at eight points of the cycle, flicker through the sensitivity's DC term); the tail device,
the bias chain and the gate levels by their low-frequency noise through the gains measured at the lock point (the
tail current's K_tail and each varactor sub-pair's own gain), the bias chain as one source through both the tail
and the gate levels, added in amplitude with their signs. The converter clock's own stages (the CML pair, the
four gain stages, stage A, the taper) by charge kicks and .noise with the chain held at points of its cycle, its
AC-coupled gates and bias lines by delay runs; the receivers' four stages and the PFD's input buffers alike. The
CML divider's, cml2cmos's, the TSPC stages' and div4's own edges are not in the estimate yet (signoff/pending,
DR-34).

Jitter by source, ps rms over 10 kHz–62.5 MHz at 4.0 GHz (the run's model bench: each source's PSD from
simulated sensitivities and .noise device noise at the corner, through the model's sampled loop, each pump by its
own K_det = I/2π through its own path; pfd, cp_prop and cp_int extracted, the rest schematic):

{{jitter}}

The output over a wider band and ckout's far-out floor (model, estimate; above f_ref/2 through the continuous
loop, its images left out), the floor also with the clock buffer's sources at the corner's smallest and largest
tank swing of the oscillator's gain runs (band codes 0 and 7 and the lock point):

{{wide}}

The free-running oscillator at 1 MHz by source, dBc/Hz (the same run; against the plan's budget in section 10,
vco_phase_noise):

{{oscillator}}

The reference is taken as noiseless in that row. Its own share, stated apart: for a 125 MHz crystal oscillator
of {{profile}} (an assumed profile, not a measured part; tools/reference_jitter.py), the model's loop with the
run's parameters gives {ref:jitter_fs@tt:.1f} / {ref:jitter_fs@ss_hot:.1f} / {ref:jitter_fs@ff_cold:.1f} fs rms at tt / ss_hot / ff_cold and an output floor of about
{ref:l_out_1mhz_dbc@tt:.1f} dBc/Hz at 1 MHz at tt; added in power to the jitter row, {=rss([row:pll.jitter@tt], [ref:jitter_fs@tt] / 1000):.3f} / {=rss([row:pll.jitter@ss_hot], [ref:jitter_fs@ss_hot] / 1000):.3f} / {=rss([row:pll.jitter@ff_cold], [ref:jitter_fs@ff_cold] / 1000):.3f} ps. The
free-running oscillator's phase noise against the plan's budget is in section 10 (vco_phase_noise).

![phase noise by source at tt](plots/phase_noise_tt.png)

## 8. Tuning curves and lock transient

![tuning curves at tt](plots/vco_tuning.png)

Frequency against vi for the 8 band codes at tt (vco bench, schematic).

![lock transient at tt](plots/lock_tt.png)

{{plots}}

The loop bench (transistors, pfd, cp_prop and cp_int extracted, the rest schematic): a phase step of
{row:pll.lock_start@tt:.0f} ps (fb lagging) after an open-loop pre-run that trims vi near 4.0 GHz; over the last 8 of 40 reference cycles
the error is within {row:pll.lock_hold@tt:.1f} / {row:pll.lock_hold@ss_hot:.1f} / {row:pll.lock_hold@ff_cold:.1f} ps at tt / ss_hot / ff_cold and the output {row:pll.lock_freq@tt:.6g} / {row:pll.lock_freq@ss_hot:.6g} /
{row:pll.lock_freq@ff_cold:.6g} GHz. The model follows these runs within {row:pll.model_agreement@tt:.1f} / {row:pll.model_agreement@ss_hot:.1f} / {row:pll.model_agreement@ff_cold:.1f} % of the step. The 40 cycles end
before the slow path has settled; the loop run by its logic until its lock pin rises (`make loop-logic`) is in
docs/runs.md.

## 9. Layout and areas

![the drawn blocks](plots/layout.png)

Drawn blocks (layout script; DRC and LVS by signoff in the run): pfd {fig:drawn.pfd.area_um2:,.0f} µm², cp_prop
{fig:drawn.cp_prop.area_um2:,.0f} µm², cp_int {fig:drawn.cp_int.area_um2:,.0f} µm². The other analog blocks are schematics with estimated wire loads.

The logic through the kit's stock OpenROAD flow (the run's flow bench): {pll:flow.cells@tt:,.0f} cells, core
{pll:flow.core_area_um2@tt:,.0f} µm², {pll:flow.route_violations@tt:.0f} routing violations, worst setup slack {pll:flow.setup_slack_ns@tt:+.3f} ns and hold slack {pll:flow.hold_slack_ns@tt:+.3f} ns over the slow and
fast corners with a 5 % derate (docs/flow.md).

## 10. What stands open

The rows of signoff/pending, which CI prints, as the file has them; each project row's attempts are in
docs/attempts/. A release is cut only when none stands (`make release`).

{{open_table}}
