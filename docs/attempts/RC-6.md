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

## Attempt 2: fb's tap to the logic on its own stage, the matched stage re-centred (DR-35)

Changed: fb leaves the macro (circuits/pll.sp port fbo) from a second output stage in div4 (ofb, 1.0/2.0 µm on d1),
over 100 µm doubled at the edge (cw_fbo, 40 fF) into the logic's clock-tree buffer (sg13g2_buf_8's input, 8.6 fF,
cfbo in every deck that holds div4 or pll), so that div4's o drives the matched stage alone as before; the matched
stage's and the reference receiver's stage-1 NMOS 6 → 5 µm. Runs: benches/model_pfd_fb.sp and benches/model_pump.sp
by hand (pllbench's corner header with the temperature and supply replaced, as `python3 -m pllbench.run --temp
--vdd`; pfd, cp_prop and cp_int from make pex, the rest schematic; vi held at 0.6 V), run folders build/fb/skew.
Figures: dref − dfb with the loop's drives, and the row's figure, that less dref − dfb with both inputs driven alike
(model_pump.sp: −2.02 / −2.86 / −1.26 ps at tt / ss_hot / ff_cold, −1.25 ps at ff, 125 °C, 1.26 V).

| stage-1 NMOS | tt | ss_hot | ff_cold | ff, 125 °C, 1.26 V |
|---|---|---|---|---|
| 6 µm, tap loaded on its own stage | +0.41 (row +2.43) | −2.69 (+0.17) | +0.01 (+1.27) | −6.17 (−4.92) |
| 5.5 µm | | | | −5.19 (−3.94) |
| **5 µm (taken)** | **+0.60 (row +2.62)** | **−3.22 (−0.36)** | **+1.19 (+2.45)** | **−4.21 (−2.96)** |
| 4 µm | +0.67 (+2.69) | −3.90 (−1.04) | +2.21 (+3.47) | −2.38 (−1.13) |

Gave: the row within ±5 ps at the three corners and at ff, 125 °C, 1.26 V (worst −2.96 ps there), so
signoff/pending's crossing_pfd_skew_loop_ff_hot_high is met on these runs. With 6 µm and the tap on its own stage
the skew stayed within 0.5 ps of attempt 1's at the three corners (+0.41 / −2.69 / +0.01 against +0.8 / −2.2 / +0.2
ps, that with the pfd alone extracted), where 20 and 40 fF on fb itself had moved ss_hot by −1.5 and −2.4 ps
(DR-35): the tap's load reaches the PFD's edge only through the 3 fF its stage adds on d1. Why: a narrower stage-1 NMOS compensates less for the reference's slower ramp, which lifts the hot,
high-supply points (where fb's edge is fastest and 6 µm over-compensated) and the fast corner; 4 µm lifts ff_cold
past +3 ps and under-compensates ss_hot; 5 µm keeps every point checked within ±4.4 ps (table below). 5.5 µm gave
+4.50 ps at ss, −40 °C, 1.26 V against +4.36 ps at 5 µm, so nothing lies between.

The row's figure at both ends of supply and temperature with the 5 µm stage (the same runs: dref − dfb with the
loop's drives less the same driven alike, each at its own point; ss with ss_hot's passives, ff with ff_cold's):

| process and passives | −40 °C 1.14 V | −40 °C 1.26 V | 125 °C 1.14 V | 125 °C 1.26 V |
|---|---|---|---|---|
| tt | +3.83 ps | +4.44 ps | +0.98 ps | −0.17 ps |
| ss (wcs) | +0.67 ps | +4.36 ps | −0.36 ps (ss_hot) | +1.00 ps |
| ff (bcs) | +4.37 ps | +2.45 ps (ff_cold) | −0.47 ps | −2.96 ps |

All twelve within ±5 ps (tt at 27 °C, 1.2 V: +2.62 ps); the cold points now carry the least margin (+4.44 ps at tt,
−40 °C, 1.26 V), where fb's edge is fastest against the reference's fixed ramp and the narrower NMOS compensates
less.

The pump bench with these cells (`signoff sim signoff/pll.toml pump`, pfd and pumps extracted, fb's edge recorded
once a bench run and replayed; cp_int's layout was being reworked meanwhile, so tt and its samples ran on one
extraction and ss_hot and ff_cold on a later one): static phase error 8.05 ps at tt (7.67 before on the same drawn
cells), 1.98 / 4.09 ps at ss_hot / ff_cold; the 30 mismatch samples at tt mean ± 3σ −26.9 to +41.4 ps (σ 11.4 ps;
before, CI of cb81ea3: −29.3 to +37.9 ps). The samples cannot be compared one by one: a seed's draws follow the
netlist's devices, and the charge runs no longer hold div4. The reference spur at tt (spur bench, same fb replay) rose from −71.1 dBc with the 6 µm stage
to −64.1 dBc with 5 µm (runs by hand on one frozen set of extracted cells; −72.5 dBc with div4 clocked in each run
and 6 µm), within the plan's −60 dBc budget.
