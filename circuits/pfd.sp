* pfd: tri-state phase-frequency detector with a reset delay (sg13_lv, 1.2 V).
* Two dynamic resettable flops (D tied high through the reset input), identical input buffers on ref and fb,
* AND of the two flop outputs (NAND, then NAND with rstb) into the flops' reset; rst = 1 holds both outputs low.
* The reset delay is made of sized stages: the loop qu -> NAND -> NAND -> flop reset -> qu sets the pulse.
* Outputs up/upb and dn/dnb are complements from matched paths: Yb -> inverter -> driver, and Yb -> always-on
* transmission gate -> driver, so that the true and the complement leave their drivers within a few ps.
* Reset pulse (the overlap of UP and DN in phase) = qu of the later flop + NAND + NAND + reset of the flop:
* 169 ps at tt (2 ps step), 234 ps at ss_hot, 120 ps at ff_cold (5 ps step), loaded by both pumps and the monitor
* (benches/pfd.sp, schematic; target 100-250 ps).
* The ref and fb paths are mirror images up to the pumps' inputs: identical buffers and flops, and each output
* carrying the same gates (the pumps' own and, as dummies, the other side's; see the end of the cell).
* Ref-to-fb path skew (offset of zero net UP-DN width): -0.5 ps at tt (2 ps step), -0.3 ps at ss_hot and 0.0 ps
* at ff_cold (5 ps step), same bench. Open: the net width exceeds the offset by 18-27 ps at +-100 ps (failures.md).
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
* reset pull-down of xu: one unit nmos (it sets half of the reset pulse's fall path)
xmu3 xu rsti vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* stage 2: ybu = 0 on the clock's rising edge when xu is high; pulled high by xu low (reset)
xmu4 ybu xu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* two nmos in series, each twice the unit nmos, so the clock-to-Q fall equals a unit inverter's
xmu5 ybu cku nu2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu6 nu2 xu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak keeper: holds ybu high while the clock is low (qu = 0); 0.15 um at L 0.5 um, ~1/10 of the pull-down
xmu7 ybu qu vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* qu = UP inside the cell: unit inverter, fan-out 3 (output paths and reset NAND)
xmu8p qu ybu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu8n qu ybu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- DN flop (clocked by fb), identical ----
xmd1 nd1 rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2 xd ckd nd1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd3 xd rsti vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd4 ybd xd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd5 ybd ckd nd2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd6 nd2 xd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd7 ybd qd vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd8p qd ybd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd8n qd ybd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
* rsti = NAND(ra, rstb): drives four reset gates (about 5 fF); pmos 2 um each, nmos 2 um in series
xmrs1 rsti ra vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrs2 rsti rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrs3 rsti ra nrs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrs4 nrs rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- matched output paths, UP side ----
* The outputs are taken from ybu, not qu: qu also drives the reset NAND, whose Miller charge slows the lagging
* flop's qu by ~15 ps; taken from ybu the lagging edge keeps the leading edge's delay (no gain error).
* true path: transmission gate (on; nmos 0.5 um + pmos 1 um, its RC into the driver matches a unit
* inverter's delay); complement path: unit inverter. Both end in the same driver.
xmoutn otu vdd ybu vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoutp otu vss ybu vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoucp ouc ybu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoucn ouc ybu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drivers: 3x unit (nmos 1.5 um, pmos 3 um, about 8.5 fF of input: inv_delay cin 5.7 fF at 1/2 um) into about
* 42 fF each (pump switch gates and their balancing dummies below, 30 um of wire, the pemon input): fan-out
* about 5 (inv_delay FO4 row)
xmoudp up otu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmoudn up otu vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmouep upb ouc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmouen upb ouc vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- matched output paths, DN side ----
xmodtn odt vdd ybd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmodtp odt vss ybd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmodcp odc ybd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmodcn odc ybd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoddp dn odt vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmoddn dn odt vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmodep dnb odc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmoden dnb odc vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- balancing loads: the pumps hang PMOS switch gates on up and upb and NMOS ones on dn and dnb ----
* cp_prop and cp_int switch gates: up 15 um PMOS (12 + 2 + 1 dummy), upb 14 um PMOS (12 + 2), dn 5 um NMOS (4 + 1),
* dnb 5.5 um NMOS (4 + 1 + 0.5 dummy); about 1.5 fF/um PMOS and 1.7 fF/um NMOS (gmid tables, cgg at 1.2 V, L 0.13).
* Left alone, up and upb carry about 15 fF more than dn and dnb and the ref path was 20 ps slower than the fb path
* (benches/pfd.sp, tt). Each output gets the other side's gates as dummies, sources, drains and bulk on a rail:
* NMOS of the pumps' widths on up and upb; PMOS on dn and dnb, 8 um each rather than 15 and 14 um, because a PMOS
* with its source on vdd is inverted over the whole 0-0.6 V half of the swing, where the pumps' switches (source
* near the 0.6 V output) are mostly off: 15 um put the fb path 9 ps behind, 8 um leaves 2 ps at tt.
* The dummies follow the pumps' switch sizes.
xmbu vss up vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbub vss upb vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u
xmbd vdd dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbdb vdd dnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends pfd
