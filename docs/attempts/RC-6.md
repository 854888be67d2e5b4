# RC-6: the PFD's path skew with the loop's drives, on top of the pump bench's static phase error

The static phase error row is the pump bench's (`benches/pump.py`): the PFD and both pumps at the zero of the
integral pump's net charge, with ref and fb driven alike (PWL through 2 kΩ, 100 ps edges, 40 fF of wire each). In
the loop the two inputs are not driven alike: ref comes through its 2 kΩ source with a slow edge (129 ps 20–80 %
at ff_cold), fb from div4 with a fast one (59 ps). The PFD's input stages then delay them differently, and the loop
settles where the pumps balance, not where the edges at the PFD's inputs coincide.

| # | what | run | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 0 | the skew measured: ref → up minus fb → dn with fb from div4 (benches/model_pfd_fb.sp, in the model bench; pfd extracted, the rest schematic, cells of 1866de1) | model bench, build/h_model runs | 19.4 ps | 9.1 ps | 24.3 ps |
| 0 | the same read from the closed loop's own waveforms (loop bench, 40 cycles) | loop_ff, loop_ss, loop_tt | within 1.5 ps of the above | | |
| 0 | the loop run by its logic, settled (benches/loop_logic.py, tt, falling-edge release) | build/h_dr3/neg_tt | about +22 ps at 1.9 µs | | |

## Attempt 0: the finding and its size (analysis, no design change yet)

Changed: nothing in the design; the model bench's new deck measures the skew and the model carries it (the model's
agreement with the transistor loop went from 16.6 to 1.27 % at ff_cold with it; docs/attempts/model_agreement.md).
Gave: the loop's static phase error at the PFD's inputs is about the pump bench's figure plus this skew. With the
pump bench's 30 mismatch samples at tt (−32.8 to +37.2 ps, cp_int of ed21eca) that is about −13 to +57 ps, past
+50 ps (an estimate: the skew was measured on nominal cells, not with the samples' mismatch). Why it was not seen:
the pump bench drives both inputs through the same source, and the pfd_skew bench (drawn.toml) times coincident
edges of equal slew.

Next attempt: a reference receiver at the macro's edge (so that the PFD sees a sharp edge whatever the source's
impedance) with a matched stage on fb, then the pump bench driven as the loop drives the PFD (fb from a div4-like
driver), so that the row measures what the loop holds.

## Attempt 1: a reference receiver at the macro's edge and a matched stage on fb

Changed: a new cell, circuits/refrx.sp (four inverters), at the reference pin and again on fb beside the PFD,
each driving 20 fF of wire into the PFD (circuits/pll.sp: the pin now carries 4 fF of stub and the receiver's
input, the 100 um of wire moved behind the receiver); div4's output stage 1.0/2.0 um -> 2.0/4.0 um. The pump bench
now drives the PFD as the loop does (benches/pump_tran.sp: ref from its 2 kOhm, 100 ps source into the receiver;
fb from div4, clocked so that fb lands at the asked offset, over its 150 um into the matched stage), and every
offset is the one measured at the receivers' inputs. Runs: benches/model_pfd_fb.sp by hand (python3 -m
pllbench.run, pfd extracted from make pex, the rest schematic), figures dref - dfb (ref pin -> up less fb -> dn);
the sizing runs in build/x_rx (development copies of the deck with edge and stage delays measured beside).

| receiver and fb driver | tt | ss_hot | ff_cold |
|---|---|---|---|
| two stages (unit, then 2/4 um), div4 1/2 um | -21.6 ps | -42.3 ps | -5.8 ps |
| four stages, stage 1 the unit inverter, div4 1/2 um | -14.0 ps | -31.0 ps | |
| four stages, stage 1 NMOS 2.5 um under 1 um PMOS, div4 1/2 um | -4.7 ps | -12.8 ps | +0.5 ps |
| the same, stage 1 NMOS 4 um | -3.3 ps | -9.3 ps | -0.1 ps |
| stage 1 NMOS 2 um, div4 2/4 um | +1.0 ps | -5.5 ps | +4.4 ps |
| stage 1 NMOS 4 um, div4 1.5/3 um | -0.3 ps | -5.4 ps | +1.6 ps |
| stage 1 NMOS 4 um, div4 2/4 um | +1.3 ps | -3.1 ps | +2.6 ps |
| **stage 1 NMOS 6 um, div4 2/4 um (taken)** | **+0.8 ps** | **-2.2 ps** | **+0.2 ps** |

Gave: what was left after the receiver was the difference of one stage's delay between the two input edges: the
reference's ramp at the pin (61-101 ps 20-80 %, set by the source and the receiver's own input) against fb's edge
from div4 over 150 um (55 ps at ff_cold, 134 ps at ss_hot behind the 1/2 um output stage). A slower input edge
made the first stage slower by about 0.2-0.8 ps a ps of edge; a threshold below mid-supply (a wide NMOS) lets a
rising input begin the switch before it reaches mid-supply, which offsets most of it, and a stronger fb driver
brings fb's edge to the reference's span. Why it works: the PFD now sees two identical stages into identical
loads, and the first stages are nearly blind to the edges that still differ.

The pump bench with these drives (python3 benches/pump.py, pfd and pumps extracted, the rest schematic):
static phase error spe_ps +7.67 / +7.06 / -2.77 ps at tt / ss_hot / ff_cold (the alike-driven bench gave
-11.3 / -20.2 / -10.7 before, cells of that time). In the clean-clone CI of cb81ea3: the row pfd_path_skew_loop (the model bench's
figure, less the PFD's own skew with both inputs driven alike) 2.81 / 0.64 / 1.42 ps; static_phase_error 7.67 /
7.06 / -2.77 ps; its 30 mismatch samples at tt mean +- 3 sigma -29.3 to +37.9 ps against +-50 (docs/runs.md; the
samples themselves -18.1 to +21.4 ps in a signoff sim run of the working tree, build/h_pump/mc).

The skew at both ends of supply and temperature and at the crossings (model_pfd_fb.sp by hand, python3 -m
pllbench.run --temp/--vdd, pfd extracted, the rest schematic; dref - dfb, before the alike-driven PFD's own skew
is taken off, which is within 0.2 ps):

| process and passives | -40 C 1.14 V | -40 C 1.26 V | 125 C 1.14 V | 125 C 1.26 V | own corner |
|---|---|---|---|---|---|
| tt | +3.1 ps | +3.0 ps | -1.4 ps | -3.1 ps | +0.8 ps |
| ss (wcs) | +0.2 ps (ss_cold) | +3.4 ps | -2.2 ps (ss_hot) | -1.3 ps | -2.2 ps; -1.5 ps at 27 C 1.14 V |
| ff (bcs) | +3.1 ps | +0.2 ps (ff_cold) | -3.5 ps (ff_hot_low) | **-6.8 ps** | +0.2 ps |
| sf / fs (27 C, 1.2 V) | | | | | +3.2 / -1.5 ps |

Within 5 ps everywhere but ff at 125 C and 1.26 V (-6.8 ps: fb's edge 59 ps against the reference's 86 ps, and
the wide stage-1 NMOS, strongest there, now over-compensates; signoff/pending crossing_pfd_skew_loop_ff_hot_high).
Hot points lean negative (fb slower), cold ones positive, since fb's edge follows its driver and the reference's
does not.
