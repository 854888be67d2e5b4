* pfd: tri-state phase-frequency detector with a reset delay (sg13_lv, 1.2 V).
* Two dynamic resettable flops (D tied high through the reset input), identical input buffers on ref and fb,
* AND of the two flop outputs (NAND, then NAND with rstb) into the flops' reset; rst = 1 holds both outputs low.
* The reset delay is five sized gates and an RC: qu -> NAND ra -> NAND rs0 -> rppd into rsti (and its capacitor)
* -> flop reset -> ybu. The gates alone change 2.1x in delay from ff_cold to ss_hot, the RC about 1.3x, so the RC's
* share narrows the pulse's spread over the corners (extracted, behind the old 4x drivers: five gates alone 148 to
* 306 ps, 2.07x; with the RC 120 to 217 ps, 1.80x; behind the 12x drivers 125 to 231 ps, 1.85x).
* Reset pulse (the overlap of UP and DN in phase, half-swing width at the pins), extracted layout,
* benches/pfd_skew.sp (signoff sim; the pumps' loads of cp_prop's 15u/7.5u switches and cp_int's drivers): 168 ps
* at tt, 231 ps at ss_hot, 125 ps at ff_cold (plan budget 100-250 ps). Schematic, same bench: 150 / 199 / 115 ps
* (it lacks the wires).
* The ref and fb paths are mirror images up to the pumps' inputs: identical buffers and flops, and each output
* carrying the same gates (the pumps' own and, as dummies, the other side's; see the end of the cell).
* Ref-to-fb path skew (row pfd_path_skew, +-5 ps), extracted layout, same bench: +0.05 ps at tt, -0.00 ps at
* ss_hot, -0.01 ps at ff_cold. Schematic: +2.1 / +2.8 / +1.5 ps (its pre_layout = 1 devices carry the overlap
* estimate that the extracted devices drop; the balancing loads are sized on the extracted cell).
* Outputs in the loop (benches/pump.py, extracted pfd, cp_prop, cp_int; vi 0.6 V): up and dn peak at 1.233 and
* 1.227 V of 1.2 V at tt, 1.169 and 1.165 V of 1.14 V at ss_hot, 1.293 and 1.287 V of 1.26 V at ff_cold; upb and
* dnb fall to -0.01 V (both inputs driven alike, an earlier pump bench). With the PFD driven as the loop drives it
* (the reference receiver and fb's matched stage, circuits/refrx.sp; pump bench of the CI of cb81ea3): the
* proportional pump's zero spp_ps +4.3 / +0.9 / +5.4 ps, the integral pump's spe_ps +7.7 / +7.1 / -2.8 ps at
* tt / ss_hot / ff_cold.
* Junctions: as = ad = w*0.34u, ps = pd = 2*(w+0.34u), one finger each.
* Sizes from the project's delay table (inv_delay: unit inverter Wn 0.5 um / Wp 1 um, L 0.13 um) and the
* gm/ID tables (Wp/Wn = 2 for equal rise and fall at minimum length).
.subckt pfd ref fb rst up upb dn dnb vdd vss

* ---- input buffers, identical on ref and fb ----
* first stage small: a unit inverter's 3 fF of input (inv_delay unit row) behind the 2 kOhm source is 6 ps of RC
xmbr1p r1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbr1n r1 ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* second stage twice the unit (5.7 fF of input, inv_delay), so the first stage runs at fan-out 2; it drives the
* flop's two clocked gates (1 um pmos and 1 um nmos, about 3.5 fF at 1.5-1.7 fF/um, gmid tables cgg)
xmbr2p cku r1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbr2n cku r1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbf1p f1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbf1n f1 fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbf2p ckd f1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbf2n ckd f1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- UP flop (clocked by ref) ----
* stage 1: xu precharged high while cku is low and rsti is low; pulled low by rsti. Series pmos at 1 um each
* (two in series: each twice the unit pmos width so the stack matches the unit pull-up)
xmu1 nu1 rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu2 xu cku nu1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset pull-down of xu: 2 um, so that xu falls within 25 ps of rsti at ff_cold and the reset time is set by the
* rppd below, not by this gate (1 um: 36 ps at tt)
xmu3 xu rsti vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* stage 2: ybu = 0 on the clock's rising edge when xu is high; pulled high by xu low (reset): 3 um, the fifth
* gate of the reset loop (2 um: 38 ps at tt into ybu's 15 fF)
xmu4 ybu xu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* two nmos in series, each twice the unit nmos, so the clock-to-Q fall equals a unit inverter's
xmu5 ybu cku nu2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu6 nu2 xu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak keeper: holds ybu high while the clock is low (qu = 0); 0.15 um at L 0.5 um, ~1/10 of the pull-down
xmu7 ybu qu vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* qu = UP inside the cell, into the reset NAND (4.5 fF of gate, 3.6 fF of wire): 3x unit, the slowest gate of the
* reset loop at 1x (67 ps at tt, extracted)
xmu8p qu ybu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmu8n qu ybu vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- DN flop (clocked by fb), identical ----
xmd1 nd1 rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2 xd ckd nd1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd3 xd rsti vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd4 ybd xd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd5 ybd ckd nd2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd6 nd2 xd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd7 ybd qd vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd8p qd ybd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmd8n qd ybd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- reset: ra = NAND(qu, qd); rsti = NAND(ra, rstb) = (qu.qd) OR rst ----
* NAND2: pmos 1 um each in parallel; nmos 2 um each in series (4x unit: the stack falls fast into rsti's NAND,
* 2 x 4 um of gate)
xmra1 ra qu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmra2 ra qd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmra3 ra qu nra vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmra4 nra qd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rstb = NOT rst: unit inverter (static path, speed does not matter)
xmrbp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrbn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rs0 = NAND(ra, rstb), into rsti through the rppd below: pmos 4 um each, so that its on-resistance (under 1 kOhm
* at tt) is a small part of the RC (3 um: 235 / 128 ps at ss_hot / ff_cold with the capacitor below, on the
* extracted netlist resized by hand; 4 um: 215 / 120 ps); nmos 2 um in series (the release edge, not timed)
xmrs1 rs0 ra vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrs2 rs0 rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrs3 rs0 ra nrs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrs4 nrs rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the reset delay's RC: rppd in series into rsti, and a PMOS capacitor on rsti. The gates of the loop change 2.1x in
* delay from ff_cold to ss_hot, rppd 1.26x (234 to 286 Ohm/sq over the res corners, tc1 170 ppm/K), so an RC share
* of the pulse narrows its spread across the corners. The capacitor makes the RC's capacitance a device: without
* it, half of it was rsti's 10 fF of wire (Magic), which the schematic lacks, and the schematic's pulse ran 105 /
* 131 / 79 ps against the extracted 161 / 211 / 118 ps at tt / ss_hot / ff_cold, its outputs reaching 69 % of vdd
* at ff_cold. PMOS 5 x 2.4u (about 18 fF, gmid tables cgg 1.5 fF/um), source, drain and bulk on vdd: inverted over
* the 0 to 0.5 V of rsti's rise that times the flops' reset pull-down. rppd 0.5u x 1.93u (about 1.1 kOhm at tt), one
* instance (rppd in series can leave the first DC iteration singular), the heads six columns apart; each um of
* length adds about 18 ps at ss_hot and 16 ps at ff_cold (extracted).
xrs rs0 rsti vss rppd w=0.5u l=1.93u
xmcr vdd rsti vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=5 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* ---- matched output paths, UP side ----
* The outputs are taken from ybu, not qu: qu also drives the reset NAND, whose Miller charge slows the lagging
* flop's qu by ~15 ps; taken from ybu the lagging edge keeps the leading edge's delay (no gain error).
* Two branches of three stages from ybu: the always-on transmission gate (nmos 0.5 um + pmos 1 um) and an
* inverter; each then a pre-driver and a final driver. Each output is taken from the other branch, so the
* polarities stay: up = not ybu through the inverter branch (ouc -> pu -> up), upb = ybu through the gate branch
* (otu -> pb -> upb). The pumps need up and upb (dn and dnb) to cross together: both steer with a switch on each
* of the pair, so a complement early or late at an edge trades the proportional pump's charge against the
* integral pump's.
xmoutn otu vdd ybu vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoutp otu vss ybu vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoucp ouc ybu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the inverter's nmos 0.7 um, not 0.5: ybu's reset edge is fast (3 um pull-up) and the gate passes it at once,
* while a 0.5 um pull-down made ouc fall 87 ps after ybu against otu's 51 ps, so upb rose 36 ps before up fell
* (pfd_skew bench, ss_hot, extracted); pump bench at ss_hot: spe_ps -60.8, spp_ps +31.3. With 1 um up fell 23 ps
* first; 0.75 um: upb within -2 to +7 ps of up at both edges at the three corners (extracted). At 0.6 um
* (upb 14 ps early at the reset edge) spe_ps -43.4 and spp_ps +12.7 at ss_hot (pump bench, extracted): each
* 0.1 um moves spe by about +15 ps and spp by about -12 ps. 0.7 um centres the integral pump's static phase
* error with cp_int's gno pull-down at 0.5u/0.3u: at 0.75 um the pump bench read spe_ps +8.2 / +10.4 / +3.2 ps at
* tt / ss_hot / ff_cold (CI of 3a1e6e5, extracted) and the 30 mismatch samples at tt -37.3 to +49.0 ps (row
* limit +-50).
xmoucn ouc ybu vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* pre-drivers: 4x unit (nmos 2 um, pmos 4 um; inv_delay cin 10.4 fF at 2/4 um): fan-out 3.5 from the first
* stage, 3 into the final driver. The old stage (a unit stage straight into a 4x driver into the ~55 fF of each
* output, fan-out 4 and 5) let up reach only 82-85 % of vdd in the reset pulse (extracted; pump bench ss_hot: up
* 0.83 V, dn 0.74 V of 1.14 V, spp_ps -60.3)
xmoupp pu ouc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoupn pu ouc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoubp pb otu vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoubn pb otu vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* final drivers: 12x unit, three fingers of 4/2 um (about 30 fF of input, inv_delay cin 19.9 fF at 4/8 um) into
* the ~55 fF each output carries (cp_prop's 15u PMOS or 7.5u NMOS switch gate, cp_int's local inverter, pemon's
* gate, the balancing dummies below, wire): fan-out under 2, so the edges are short against the reset pulse:
* pu -> up 60-63 ps at ss_hot and full swing in a 231 ps pulse (pfd_skew bench, extracted)
xmoudp up pu vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoudn up pu vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmouep upb pb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmouen upb pb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- matched output paths, DN side (identical: dn through odc -> pn, dnb through odt -> pm) ----
xmodtn odt vdd ybd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmodtp odt vss ybd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmodcp odc ybd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmodcn odc ybd vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xmodpp pn odc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmodpn pn odc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmodbp pm odt vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmodbn pm odt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoddp dn pn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoddn dn pn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmodep dnb pm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoden dnb pm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- balancing loads: the pumps hang PMOS switch gates on up and upb and NMOS ones on dn and dnb ----
* cp_prop: up and upb each a 15u/0.13u PMOS switch (3 x 5u), dn and dnb each a 7.5u/0.13u NMOS switch (3 x 2.5u);
* cp_int: a local inverter on each pin (up: 1.3u/0.18u PMOS + 2u NMOS, upb: 1u/0.26u + 2u; dn: 4u PMOS +
* 0.68u/0.26u NMOS, dnb: 4u + 0.84u/0.19u); pemon on up and dn. Each output gets the other side's gates as dummies, sources, drains and
* bulk on a rail: NMOS of cp_prop's DN switch width (7.5u) on up, PMOS on dn and dnb. Sized on the extracted cell
* (its devices carry pre_layout = 0, no overlap estimate), benches/pfd_skew.sp: PMOS 14u on dn and dnb puts the
* rise skew at -0.4 ps (tt; 10u: -4.8, 12u: -2.6); 5.5u NMOS on upb (not 7.5u) centres the complements' fall
* skew (upb/dnb: -0.1 ps; 7.5u: -2.7). Each 2u of PMOS on dn moves the rise skew by +2.2 ps (with the 4x
* drivers). Behind the 12x drivers the same loads give rise skew +0.05 / -0.00 / -0.01 ps and complements' skew
* -0.06 / -0.34 / +0.21 ps at tt / ss_hot / ff_cold (extracted), so they stay. The fall skew (reset edge,
* dn - up) is -1.1 / -1.8 / -0.6 ps: UP is 1-2 ps the wider pulse.
xmbu vss up vss vss sg13_lv_nmos w=7.52u l=0.13u ng=1 as=2.557p ad=2.557p ps=15.72u pd=15.72u
xmbub vss upb vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u
xmbd vdd dn vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 m=2 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmbdb vdd dnb vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 m=2 as=2.38p ad=2.38p ps=14.68u pd=14.68u
.ends pfd
