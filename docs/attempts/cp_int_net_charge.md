# cp_int_net_charge: integral pump net charge a cycle with equal 150 ps pulses (±0.3 fC, extracted)

The row is the int_charge bench (benches/int_charge.sp, `signoff sim signoff/drawn.toml int_charge`): cp_int
alone, extracted, its pins driven by copies of the PFD's output stage with equal 150 ps pulses, out held at 0.35,
0.6 and 0.85 V; `qnet_fc` is the level of largest magnitude. Before this work (CI of 00e2b82): +0.249 / +0.103 /
+0.251 fC at tt / ss_hot / ff_cold, a margin of 16 %; the project wants ±0.24 fC (20 %).

## What sets the offset

Levels of that cell (`signoff sim signoff/drawn.toml int_charge --corner tt,ss_hot,ff_cold`, extracted, fC at
0.35 / 0.6 / 0.85 V): tt +0.229 / +0.249 / +0.168, ss_hot −0.054 / +0.086 / +0.103, ff_cold +0.242 / +0.251 /
+0.167. About +0.04 fC of it is the pins' own width difference (up 2.0 ps wider than dn at tt, `wdiff_ps`, times
20 µA); the rest is the make-before-break steering: how long each out switch shares its source's current with its
dump switch in the slow edge of its gate (gpo's slow rise, gno's slow fall) and the steering node's charge. The
offset does not sit on the loop's static phase error one to one: with this cell the loop's zero was +4.3 / +4.1 /
−3.3 ps (pump bench, CI of 00e2b82), where +0.25 fC alone would put it near −9 ps; the PFD's complement timing
(its complement inverter's NMOS, 0.7u) was set to centre the loop, so moving cp_int's charge moves the loop's zero
by about 37 ps per fC unless the PFD is moved with it.

## Attempts

Development runs: signoff's int_charge deck of each corner (build/h_pump/ic_base) run by hand with an edited
cp_int netlist (extracted, fingers merged; the unedited merged netlist gives +0.2487 fC at tt, as signoff's
finger-by-finger run). The steering-pair attempts of the static phase error row (docs: attempts at the static
phase error with mismatch) moved this row too:

| # | change | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | both pairs twice the area at the same W/L, drivers 1.4 times as wide | +0.257 | | |
| 2 | DN pair 1.4u/0.7u, its drivers 1.4 times as wide | +0.268 | | |
| 3 | DN pair 1.4u/0.7u, drivers kept | +0.389 | +0.174 | |
| 4 | UP pair 1.5u/0.4u, DN pair 1u/1u (the static phase error row's design) | +0.161 | −0.186 | +0.234 |
| 4 (signoff) | as 4, laid out: `signoff run signoff/drawn.toml` (finger by finger) | +0.148 | −0.196 | +0.242 |
| 5 | as 4, gpo's pull-up 1.2u/0.26u | | −0.361 | +0.162 |
| 6 | as 4, gnx's pull-down 0.7u/0.26u | | −0.273 | +0.153 |
| 7 | as 4, gnx's pull-down 0.675u/0.26u and gno's pull-down 0.525u/0.3u | +0.143 | −0.185 | +0.190 |

With the new pairs the worst level is 0.35 V at ss_hot and ff_cold, and the two corners sit on opposite sides
(−0.196 and +0.242 fC): a level-independent shift cannot take both inside ±0.24 with room. The drivers' slow
edges act more at ss_hot than at ff_cold (attempt 5: −0.165 fC at ss_hot for −0.080 at ff_cold), and gnx's
pull-down about alike at both (attempt 6: −0.077 and −0.089 fC); a stronger gno pull-down raises ss_hot most
(0.5u/0.3u → 0.6u/0.26u with the old switches: +0.37 fC at ss_hot, +0.07 at ff_cold, circuits/cp_int.sp's note).
Attempt 7 combines the two: gnx's pull-down a little stronger lowers both corners, gno's a little stronger lifts
ss_hot back. Drawn on the 10 nm finger grid as 0.68u/0.26u and 0.53u/0.3u.

## Result of the design taken (attempt 7 at 0.68u and 0.53u), extracted layout

`signoff run signoff/drawn.toml` (DRC, LVS, extraction and the three drawn rows; run folder build/h_pump/drawn_f,
verdict SIGNOFF PASS; extracted, finger by finger): int_charge **+0.146 / −0.175 / +0.190 fC** at tt / ss_hot /
ff_cold (levels 0.35 / 0.6 / 0.85 V: tt +0.010 / +0.122 / +0.146, ss_hot −0.175 / −0.070 / +0.171, ff_cold
+0.190 / +0.126 / +0.169), a margin of 37 % (was 16 %). The same run: pfd_skew +0.11 / +0.07 / +0.03 ps (reset
172 / 237 / 128 ps), prop_mismatch −1.13 / +2.36 / −1.87 % (unchanged), DRC zero errors and LVS matched for all
three cells. The loop's zero moved with it: pump bench, extracted, spe_ps +4.7 / −5.7 / −3.1 ps (was +4.3 / +4.1
/ −3.3; `signoff sim signoff/pll.toml pump --corner tt,ss_hot,ff_cold --samples 0`, build/h_pump/pump_f).

## The crossing ff_hot_low (ff, 125 °C, 1.14 V, bcs passives)

With the design above, make pex's merged extraction gave +0.302 fC there (levels −0.130 / +0.048 / +0.302 at 0.35
/ 0.6 / 0.85 V; signoff's own extraction +0.30191), the row's limit ±0.3 fC. The charge rose 0.43 fC from out
0.35 to 0.85 V; at ss_hot it rose 0.35 fC, at tt 0.14, at ff_cold −0.02.

**Not leakage.** The int_charge deck at ff_hot_low with a 0 V source in series with each out switch and each out
dummy (merged extraction, development run in /tmp): the UP out switch carried 3.333 / 3.341 / 3.518 fC a cycle at
0.35 / 0.6 / 0.85 V, the DN out switch −3.468 / −3.295 / −3.220 fC, the dummies under 0.002 fC; in the 3.8 ns
before the pulse the UP switch passed +0.0005 fC. The whole spread lies in the pulse.

**Cause: the out switches' slow turn-off edges.** gpo's slow rise ends the UP pulse where gpo passes su − VT, and
su follows out (0.74 / 0.81 / 0.97 V at 0.35 / 0.6 / 0.85 V, ff_hot_low); gno's slow fall ends the DN pulse where
gno passes sd + VT, and sd follows out (0.22 / 0.39 / 0.48 V). A higher out lengthens UP and shortens DN: both move
the net charge up with out. The dump switches' slow turn-off at the leading edge would move it the other way,
but in a 150 ps pulse gpd does not finish its rise (at out 0.85 V it peaked at 0.47 V, below su − VT), so it does
not cancel. The drivers are slowest at 125 °C and 1.14 V, hence the two hot corners.

**Attempts** (merged extraction, each device edited in the netlist; fC, the worst level, at ff_hot_low / ss_hot /
tt / ff_cold; levels 0.35 / 0.6 / 0.85 V where given):

| # | change (pull-ups and pull-downs of the switch drivers) | ff_hot_low | ss_hot | tt | ff_cold |
|---|---|---|---|---|---|
| 0 | as drawn (gpo's pull-up 1u/0.26u, gno's pull-down 0.53u/0.3u) | +0.302 | −0.175 | +0.146 | +0.190 |
| 1 | all four slow edges 1.5x (gpo, gpd pull-ups 1.5u; gno 0.8u, gnx 1.02u) | +0.257 | −0.134 | +0.179 | +0.162 |
| 2 | gpo's pull-up 1.5u/0.26u alone | −0.387 | −0.516 | | |
| 3 | gpd's pull-up 1.5u/0.26u alone | +0.473 | +0.309 | | |
| 4 | gno's pull-down 0.8u/0.3u alone | +0.564 | +0.542 | | |
| 5 | gnx's pull-down 1.02u/0.26u alone | −0.348 | −0.416 | | |
| 6 | gpo 1.5u/0.26u, gno 0.8u/0.3u | +0.207 | +0.090 | +0.114 | +0.180 |
| 7 | gpo 2u/0.26u, gno 1.0u/0.3u (drawn and extracted: signoff +0.072 / −0.083 / +0.133 at tt / ss_hot / ff_cold, +0.103 at ff_hot_low) | +0.103 | −0.083 | +0.072 | +0.133 |
| 8 | gpo 1.3u/0.18u, gno 0.84u/0.19u (the gate areas of 1u/0.26u and 0.53u/0.3u) | +0.120 | −0.097 | +0.034 | +0.077 |
| 9 | gpo 1.2u/0.2u, gno 0.84u/0.19u | +0.277 | +0.193 | +0.151 | +0.159 |

The single edits (2 to 5) show the two turn-off edges (gpo's rise, gno's fall) cut the spread over out by about
0.1 fC each for 1.5x, and move the level in opposite directions (gpo down, gno up), so together they cut the
spread and keep the level. Attempt 7 adds gate on up and dnb (0.26 and 0.14 µm² more); with drawn_loads.sp's
copy of cp_int's inputs resized alike, pfd_skew moved by −0.83 / −1.13 / −0.62 ps at tt / ss_hot / ff_cold, so
the PFD's outputs would no longer see the loads they are balanced for. Attempt 8 keeps the gate areas (0.23 and
0.16 µm² against 0.26 and 0.16) at about attempt 7's strengths (gm/ID tables), and was taken.

Charge gain at tt (the int_charge deck at out 0.6 V with UP's drive 25 ps shorter and 25 ps longer than DN's,
slope of the charge a cycle, merged extraction; the model bench's ii_ua takes the same slope through the real
PFD at ±20 ps): 27.8 µA as drawn before, 26.5 µA with attempt 8 (−4.6 %), 27.2 µA with attempt 7 (−2.3 %), 26.8
µA with attempt 9. The pump's DC currents do not move (iup060_ua 19.91, idn060_ua 20.18 at tt). Through the real
PFD at the lock point the gain did not move: the model bench with attempt 8 drawn (`signoff sim signoff/pll.toml
model --corner tt`, pfd, cp_prop and cp_int on signoff's extraction, the working tree of 189df07 with other
blocks' changes in progress) gave ii_ua 27.665 µA, ki 500.4 MHz/V, bandwidth 3.538 MHz, peaking 0.646 dB, jitter
0.805 ps (model, estimate), against 27.581 µA, 500.4 MHz/V, 3.529 MHz, 0.647 dB and 0.806 ps in the CI of cb81ea3.

## Result (attempt 8), extracted layout

`signoff run signoff/drawn.toml` (DRC, LVS and the fault clean, the three drawn rows; signoff's extraction,
finger by finger): int_charge **+0.044 / −0.080 / +0.073 fC** at tt / ss_hot / ff_cold (levels tt −0.025 /
+0.044 / +0.012, ss_hot −0.071 / −0.080 / +0.022, ff_cold +0.073 / +0.034 / +0.041); pfd_skew and
prop_mismatch unchanged (+0.109 / +0.070 / +0.028 ps; −1.13 / +2.36 / −1.87 %). At the crossings
(`tools/crossings.py --benches "pfd_skew int_charge"`, make pex's merged extraction): qnet_fc −0.135 / +0.130 /
+0.085 / −0.060 / −0.049 / +0.043 fC at ss_cold / ff_hot_low / sf / fs / tt_wcs / tt_bcs.
