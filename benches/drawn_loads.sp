* drawn_loads: what the drawn blocks' benches (pfd_skew, prop_mismatch, int_charge; signoff/drawn.toml) put around
* the one block each holds, as devices of the loop's own sizes, so that every block sees its neighbours' real
* loads and real drivers without their cells.  Included by the decks (signoff reads it in); no cell is
* instantiated here.  Sizes copied from circuits/cp_prop.sp, cp_int.sp, pemon.sp and pfd.sp: when one of those
* changes its switch, driver, input or dummy sizes, change them here too.
* Junctions as in the cells: as = ad = w*0.34u, ps = pd = 2*(w + 0.34u), one finger each.
* These are the kit's schematic devices (the model's default pre_layout = 1, gate overlap capacitance included),
* as the pumps' and the monitor's schematics are; signoff simulates an extracted cell's devices with pre_layout = 0
* (less overlap capacitance, which its extracted wiring is to make up).

* ---- the PFD's output stage as a bench driver (circuits/pfd.sp, "matched output paths") ----
* y stands for the flop's node ybu (or ybd): an ideal PWL edge from the deck.  Two branches of three stages, each
* output taken from the other branch: the unit inverter (nmos 0.7u, pmos 1u) into a 4u/2u pre-driver into a
* 12u/6u final driver (three 4u/2u fingers), o = not y (up, dn); the always-on transmission gate (nmos 0.5u,
* pmos 1u) into the same pre-driver and final driver, ob = y (upb, dnb).  So the pins get the PFD's own edges and
* source impedance.
.subckt drv_pfd y o ob vdd vss
xtn ot vdd y vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp ot vss y vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp oc y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn oc y vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xpp po oc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpn po oc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqp pob ot vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqn pob ot vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp o po vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn o po vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xep ob pob vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xen ob pob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends drv_pfd

* ---- cp_prop's switch gates on up, upb, dn, dnb (circuits/cp_prop.sp, "steering switches") ----
* Each switch's channel (drain and source) on sw, the level that the deck holds for the pump's output and dump
* node (the dump buffer holds dmp at out), bulk on its rail.  In the pump the steering nodes sit apart from out
* (su 0.70-0.78 V at out 0.4 V, sd 0.40-0.54 V at out 0.8 V: cp_prop.sp's notes), so a channel on sw is the gate
* load of a switch at out's level, not of each switch at its own bias.
.subckt ld_cpp up upb dn dnb sw vdd vss
* upb: PMOS out switch 15u/0.13u; up: PMOS dump switch 15u/0.13u (three 5u fingers each)
xpsw sw upb sw vdd sg13_lv_pmos w=5u l=0.13u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpdu sw up sw vdd sg13_lv_pmos w=5u l=0.13u m=3 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* dn: NMOS out switch 7.5u/0.13u; dnb: NMOS dump switch 7.5u/0.13u (three 2.5u fingers each)
xnsw sw dn sw vss sg13_lv_nmos w=2.5u l=0.13u m=3 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xndd sw dnb sw vss sg13_lv_nmos w=2.5u l=0.13u m=3 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends ld_cpp

* ---- cp_int's inputs (circuits/cp_int.sp, "local switch drivers"): each pin drives a skewed local inverter,
* whose output drives the steering switch (and the out dummy) that it drives in the cell, channels on sw ----
.subckt ld_cpi up upb dn dnb sw vdd vss
* up -> gpo (UP out switch 1.5u/0.4u); upb -> gpd (UP dump switch 1.5u/0.4u and the 0.75u/0.4u out dummy)
xdup1p gpo up vdd vdd sg13_lv_pmos w=1.3u l=0.18u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xdup1n gpo up vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdup2p gpd upb vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdup2n gpd upb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsw sw gpo sw vdd sg13_lv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpdu sw gpd sw vdd sg13_lv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpdm sw gpd sw vdd sg13_lv_pmos w=0.75u l=0.4u as=0.255p ad=0.255p ps=2.18u pd=2.18u
* dnb -> gno (DN out switch 1u/1u); dn -> gnx (DN dump switch 1u/1u and the 0.5u/1u out dummy)
xddn1p gno dnb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xddn1n gno dnb vss vss sg13_lv_nmos w=0.84u l=0.19u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xddn2p gnx dn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xddn2n gnx dn vss vss sg13_lv_nmos w=0.68u l=0.26u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
xnsw sw gno sw vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndd sw gnx sw vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndm sw gnx sw vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ld_cpi

* ---- pemon's input gates on up and dn (circuits/pemon.sp, "OR and AND of the inputs") ----
* NOR2 (orb) and NAND2 (andb) as drawn in the cell; their own loads as capacitors: orb drives the lead inverter
* (1u/0.5u at L 0.22u, about 5 fF), andb the ck inverter (2u/1u, about 6 fF; inv_delay cin 5.7 fF at 1/2 um)
.subckt ld_pem up dn vdd vss
xmo1 no1 up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo2 orb dn no1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo3 no2 dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo4 orb up no2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo5 orb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo6 orb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma1 andb up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma2 andb dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma3 andb up na1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma4 na1 dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma5 andb dn na2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma6 na2 up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
corb orb vss 5f
candb andb vss 6f
.ends ld_pem

* ---- the PFD's own balancing dummies on its outputs (circuits/pfd.sp, "balancing loads"): in the loop the
* PFD's drivers carry them, so a bench that stands in for those drivers carries them too ----
.subckt ld_pfd up upb dn dnb vdd vss
xmbu vss up vss vss sg13_lv_nmos w=7.52u l=0.13u ng=1 as=2.557p ad=2.557p ps=15.72u pd=15.72u
xmbub vss upb vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u
xmbd vdd dn vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 m=2 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmbdb vdd dnb vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 m=2 as=2.38p ad=2.38p ps=14.68u pd=14.68u
.ends ld_pfd

* ---- a pump's bias sink as the bias cell feeds it (circuits/bias.sp, "ib_cpp" and "ib_cpi") ----
* An NMOS follower (10u/0.5u a unit; m = 2 for ib_cpp, 1 for ib_cpi) whose source sits on rx, its gate held by
* an OTA (35 uS: 2.5 uA a side at gm/ID 14, as OTA A and B; 500 MOhm out; the cell's 0.5 pF cap_cmim) that forces
* the source to vref = 0.32 V.  rx is an ideal resistor, so the sink is vref/rx within 0.02 % at every corner
* (8 kOhm: 40 uA, 16 kOhm: 20 uA), and its output impedance is the follower's drain with that degeneration, as in
* the loop.
.subckt ib_sink ib vdd vss params: m=1 rx=16k
xf ib g s vss sg13_lv_nmos w=10u l=0.5u m={m} as=3.4p ad=3.4p ps=20.68u pd=20.68u
rs s vss {rx}
vr r vss 0.32
gota vss g r s 35u
rota g vss 500meg
cota g vss 0.5p
.ends ib_sink
