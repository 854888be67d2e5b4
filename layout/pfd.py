"""pfd: placement and wires of the phase-frequency detector (circuits/pfd.sp), from layout/devices.py.

Floor plan (x left to right, one PMOS row over one NMOS row, columns on a px grid):

    [ring][UP loads][dummy][final drivers][pre-drivers][inverter, TG][ref buffer][flop][keeper, qu inverter][rppd]
    [reset logic] ... mirrored

The DN half is the UP half's cell placed mirrored about the reset logic's axis (the middle of NAND ra), so the
ref and fb paths have the same devices and the same wires, one the mirror image of the other; the flops and
their qu inverters sit next to the reset logic (short qu, qd and rsti). The pumps' balancing loads (nmos on
up/upb, pmos on dn/dnb, as the schematic has them) sit outside each half, in mirrored columns. The reset delay's rppd
lies along x in the NMOS row between the UP half and NAND ra, its EXTBlock 0.31 um (EXTB_c) from the rail tie's pSD
and the PMOS pSD; the delay's PMOS capacitor on rsti fills the PMOS row above it. Each half ends
outside in a shorted dummy pair (gate, source and drain on its rail; LVS drops it), so both halves' outer
devices see a neighbour as the inner ones do.

Columns: source/drain contacts on even columns, gates on odd ones (the keeper's long gate takes two), so that
every pin has its own Metal2 column; a chain of fingers sharing diffusion takes consecutive columns and chains
are two columns apart. Gates are contacted in the channel between the rows (NMOS-only gates in the lower pad
row, PMOS-only and shared gates in the upper one). A net's pins go up a Metal2 column each to its own Metal3
track, which the tables HALF_TRACKS and TOP_TRACKS name: tracks and columns are the designer's, checked
here for crossings (Mn_b) as they are drawn. Supplies are Metal1 rails with Metal2 and Metal3 straps over them,
stitched by via arrays, over a full-length substrate tie (vss) and well tie (vdd); a substrate-tie ring closes the
block. Ports are labelled on Metal3 over their tracks (ref fb rst up upb dn dnb) and on the rails' Metal2.
"""
import math

import gdstk

from devices import (LayoutError, label, mos, need, ntap, poly_contact, ptap, rect, strap, via_stack, snap)
import passives as P

NAME = "pfd"


def _up(v):
    return math.ceil(v / 0.005 - 1e-6) * 0.005


class Frame:
    """The column grid and the row heights, from the kit's rules."""

    def __init__(self, kit):
        r = kit.rule
        # column pitch: one Metal2 column per pin (Mn_a + Mn_b), vias side by side (V1_a + V1_b, Vn_a + Vn_b),
        # and a Via1 pad (V1_a + 2 V1_c) beside a Metal1 strip (Cnt_a) at M1_b
        self.px = _up(max(r("Mn_a") + r("Mn_b"), r("V1_a") + r("V1_b"), r("Vn_a") + r("Vn_b"),
                          (r("V1_a") + 2 * r("V1_c")) / 2 + r("M1_b") + r("Cnt_a") / 2) + 0.005)
        self.x0 = 3.0
        # vss rail (Metal1 + Metal2) from 0 to rail, its substrate tie in the middle
        self.rail = 1.0
        # NMOS Activ tops aligned at yn (widest 2 um finger), its strips M1_b + margin above the rail
        self.wn_max = 2.0
        self.yn = self.rail + 0.25 + self.wn_max
        # lower pad row: Cont on GatPoly Cnt_e from the NMOS Activ
        pad_half = r("Cnt_a") / 2 + r("Cnt_d")
        self.y_lo = _up(self.yn + r("Cnt_e") + r("Cnt_a") / 2 + 0.01)
        # upper pad row: Metal1 pads (0.43 tall for M1_d) M1_b apart, poly pads Gat_b apart
        m1_pad = 0.43
        self.y_hi = _up(self.y_lo + m1_pad + r("M1_b"))
        need(kit, (self.y_hi - pad_half) - (self.y_lo + pad_half), "Gat_b", "pfd pad rows")
        # PMOS Activ bottoms aligned at yp: Cnt_e above the upper pads, NW_c + NW_d above the NMOS
        self.yp = _up(max(self.y_hi + r("Cnt_e") + r("Cnt_a") / 2, self.yn + r("NW_c") + r("NW_d")) + 0.01)
        self.wp_max = 4.0            # the output drivers' 4 um PMOS fingers
        # vdd rail above the widest PMOS, its well tie pSD_d1 from the PMOS pSD
        self.v0 = _up(self.yp + self.wp_max + 0.25)
        self.v1 = self.v0 + self.rail
        # Metal3 tracks: pitch px (Mn_a + Mn_b), Mn_e (wide metal) clear of the Metal2 rails
        first = self.rail + r("Mn_e") + (r("Vn_a") / 2 + r("Vn_c1")) + 0.05
        self.tracks = [round(first + i * self.px, 3) for i in range(16)]
        while self.tracks and self.tracks[-1] + r("Vn_a") / 2 + r("Vn_c1") + r("Mn_e") > self.v0 - EPS:
            self.tracks.pop()

    def x(self, col):
        return round(self.x0 + col * self.px, 4)


EPS = 1e-6

# ---------------------------------------------------------------------------------------------------------
# the UP half: chains (row, first column, finger width, gate length, [sd, gate, sd, gate, sd ...]);
# '~net' is a series node (no contact); the long-gate keeper takes two columns a side.
HALF_CHAINS = [
    # shorted dummy pair at the outer edge (gates on the rails)
    ("p", -18, 1.0, 0.13, ["vdd", "vdd", "vdd"]),
    ("n", -18, 0.5, 0.13, ["vss", "vss", "vss"]),
    # final drivers xmoud (pu -> up, three fingers) and xmoue (pb -> upb, three fingers), one chain
    ("p", -14, 4.0, 0.13, ["up", "pu", "vdd", "pu", "up", "pu", "vdd", "pb", "upb", "pb", "vdd", "pb", "upb"]),
    ("n", -14, 2.0, 0.13, ["up", "pu", "vss", "pu", "up", "pu", "vss", "pb", "upb", "pb", "vss", "pb", "upb"]),
    # pre-drivers xmoup (ouc -> pu) and xmoub (otu -> pb), back to back on one source
    ("p", 0, 4.0, 0.13, ["pu", "ouc", "vdd", "otu", "pb"]),
    ("n", 0, 2.0, 0.13, ["pu", "ouc", "vss", "otu", "pb"]),
    # complement inverter xmouc
    ("p", 6, 1.0, 0.13, ["ouc", "ybu", "vdd"]),
    ("n", 6, 0.7, 0.13, ["ouc", "ybu", "vss"]),
    # transmission gate (always on): xmoutp gate vss, xmoutn gate vdd
    ("p", 10, 1.0, 0.13, ["otu", "vss", "ybu"]),
    ("n", 12, 0.5, 0.13, ["ybu", "vdd", "otu"]),
    # input buffer: unit inverter, then twice the unit
    ("p", 16, 1.0, 0.13, ["vdd", "ref", "r1"]),          # xmbr1p
    ("n", 16, 0.5, 0.13, ["vss", "ref", "r1"]),          # xmbr1n
    ("p", 20, 2.0, 0.13, ["vdd", "r1", "cku"]),          # xmbr2p
    ("n", 20, 1.0, 0.13, ["vss", "r1", "cku"]),          # xmbr2n
    # flop stage 1: xmu1 + xmu2 in series, xmu3
    ("p", 24, 1.0, 0.13, ["vdd", "rsti", "~nu1", "cku", "xu"]),
    ("n", 24, 2.0, 0.13, ["vss", "rsti", "xu"]),
    # flop stage 2: xmu5 + xmu6 in series, xmu4
    ("n", 30, 1.0, 0.13, ["ybu", "cku", "~nu2", "xu", "vss"]),
    ("p", 32, 3.0, 0.13, ["ybu", "xu", "vdd"]),
    # keeper xmu7 (0.15/0.5)
    ("p", 36, 0.15, 0.5, ["ybu", "qu", "vdd"]),
    # qu inverter xmu8, next to the reset logic
    ("p", 42, 3.0, 0.13, ["vdd", "ybu", "qu"]),
    ("n", 42, 1.5, 0.13, ["vss", "ybu", "qu"]),
]
HALF_COLS = 45          # columns 0..44 (and the final drivers' -14..-2, the dummy's -18..-16); the reset logic
                        # lies beyond column 44
OUTER = -19             # the half's outer edge column (its outputs' tracks reach it)

# Metal3 track of each routed net of the half: (track index, (first, last) column the track must reach or None)
HALF_TRACKS = {
    "ref": (8, (15, None)),             # its port over the track at column 15
    "r1": (3, None),
    "cku": (4, None),
    "xu": (3, None),
    "ybu": (9, None),
    "otu": (3, None),
    "ouc": (4, None),
    "pu": (5, None),
    "pb": (6, None),
    "rsti": (10, (None, HALF_COLS)),    # to the reset logic
    "qu": (11, (None, HALF_COLS)),
    "up": (1, (OUTER, None)),           # to the loads outside
    "upb": (2, (OUTER, None)),
}

# top cell, absolute columns: the UP half at its own columns, the DN half's column c at RIGHT - c
AXIS = 60
RIGHT = 2 * AXIS
# the pumps' balancing loads as the schematic sizes them, (finger width, fingers): xmbu 7.52u on up, xmbub 5.5u on
# upb (NMOS row, at most wn_max a finger, 10 nm steps), xmbd and xmbdb 7u m=2 on dn and dnb (PMOS row, at most
# wp_max)
UP_LOAD, UPB_LOAD, DN_LOAD, DNB_LOAD = (1.88, 4), (1.1, 5), (3.5, 4), (3.5, 4)
LOAD_CHAINS = [   # UP side's loads outside the UP half; the DN side's in the mirrored columns
    ("n", OUTER - 1 - 2 * UP_LOAD[1], UP_LOAD[0], 0.13, ["vss", "up"] * UP_LOAD[1] + ["vss"]),
    ("n", OUTER - 3 - 2 * (UP_LOAD[1] + UPB_LOAD[1]), UPB_LOAD[0], 0.13, ["vss", "upb"] * UPB_LOAD[1] + ["vss"]),
    ("p", RIGHT - OUTER + 1, DN_LOAD[0], 0.13, ["vdd", "dn"] * DN_LOAD[1] + ["vdd"]),
    ("p", RIGHT - OUTER + 3 + 2 * DN_LOAD[1], DNB_LOAD[0], 0.13, ["vdd", "dnb"] * DNB_LOAD[1] + ["vdd"]),
]
# the outermost columns (the ring's inner edge is placed from them), the same on both sides
FIRST = OUTER - 3 - 2 * max(UP_LOAD[1] + UPB_LOAD[1], DN_LOAD[1] + DNB_LOAD[1])
LAST = RIGHT - FIRST
# the reset delay's rppd xrs (rs0 -> rsti), one instance (rppd in series can leave the first DC iteration
# singular), along x in the NMOS row left of NAND ra: head a (rs0) at column RES_COL, head b (rsti) at RES_COL +
# RES_COLS, so the body is RES_COLS columns less the two heads' offsets long; the capacitor xmcr (CAP_NF fingers of
# CAP_W) in the PMOS row above it
RES_W, RES_COL, RES_COLS = 0.5, 46, 6
CAP_W, CAP_NF = 2.4, 5
CENTRE_CHAINS = [
    # NAND ra = not(qu and qd), centred on the axis: xmra1, xmra2; xmra3 + xmra4
    ("p", AXIS - 2, 1.0, 0.13, ["vdd", "qu", "ra", "qd", "vdd"]),
    ("n", AXIS - 2, 2.0, 0.13, ["ra", "qu", "~nra", "qd", "vss"]),
    # NAND rs0 = not(ra and rstb): xmrs1, xmrs2 in parallel; xmrs3 + xmrs4 in series
    ("p", AXIS + 4, 4.0, 0.13, ["vdd", "ra", "rs0", "rstb", "vdd"]),
    ("n", AXIS + 4, 2.0, 0.13, ["rs0", "ra", "~nrs", "rstb", "vss"]),
    # rstb = not rst: xmrbp, xmrbn
    ("p", AXIS + 10, 1.0, 0.13, ["vdd", "rst", "rstb"]),
    ("n", AXIS + 10, 0.5, 0.13, ["vss", "rst", "rstb"]),
    # the reset delay's capacitor xmcr on rsti (PMOS, source, drain and bulk on vdd), above the rppd
    ("p", RES_COL, CAP_W, 0.13, ["vdd", "rsti"] * CAP_NF + ["vdd"]),
]
RES_Y = 2.45                 # top edge of the body: body 1.95-2.45, its EXTBlock 1.75-2.65 (EXTB_c to both pSD)
RST_PORT = AXIS + 14
TOP_TRACKS = {
    # nets with pins in the top cell; a half's track is continued from where it ends
    "qu": (11, (HALF_COLS - 1, None)),
    "qd": (11, (None, RIGHT - HALF_COLS + 1)),
    "rsti": (10, (HALF_COLS - 1, RIGHT - HALF_COLS + 1)),
    "rs0": (1, None),
    "ra": (6, None),
    "rstb": (13, None),
    "rst": (8, (None, RST_PORT)),
    "up": (1, (None, OUTER + 1)),
    "upb": (2, (None, OUTER + 1)),
    "dn": (1, (RIGHT - OUTER - 1, None)),
    "dnb": (2, (RIGHT - OUTER - 1, None)),
}


class Board:
    """One cell's devices and wires on the frame: pins collected per net, then each net routed to its track."""

    def __init__(self, kit, fr, cell):
        self.kit, self.fr, self.cell = kit, fr, cell
        self.pins = {}          # net -> list of (col, 'sd' (y0, y1) | 'pad' y)
        self.m2 = {}            # col -> list of (y0, y1, net)
        self.tracks = {}        # track -> list of (x0, x1, net)

    # ---- devices
    def chain(self, row, col, w, l, nets):
        kit, fr = self.kit, self.fr
        a = kit.rule("Cnt_a")
        span = 2 if l > 0.2 else 1                 # columns from a contact to its gate
        gap = span * fr.px - a / 2 - l / 2
        nf = (len(nets) - 1) // 2
        sds, gates = nets[0::2], nets[1::2]
        pad_h = a + 2 * kit.rule("Cnt_c")         # a narrow finger's contact pads stay inside the row
        y = fr.yp if row == "p" else fr.yn - w
        if w < pad_h:
            y += (pad_h - w) / 2 if row == "p" else -(pad_h - w) / 2
        x = fr.x(col) - a / 2 - kit.rule("Cnt_c")
        m = mos(self.cell, kit, "pmos" if row == "p" else "nmos", x, y, w, l, nf=nf, gap=gap,
                pitch=2 * span * fr.px, contacts=[not s.startswith("~") for s in sds], implant=False,
                well=False)
        for i, (s, sd) in enumerate(zip(sds, m.sd)):
            if sd is None:
                continue
            c = col + 2 * span * i
            xc, y0, y1 = sd
            if abs(xc - fr.x(c)) > 1e-4:
                raise LayoutError(f"pfd: contact column {c} at {xc} off the grid {fr.x(c)}")
            if s in ("vdd", "vss"):
                self.to_rail(c, s, y0, y1)
            else:
                self.pins.setdefault(s, []).append((c, "sd", (y0, y1), row))
        for i, g in enumerate(gates):
            c = col + span + 2 * span * i
            self.gate(c, g, row, l, m.poly)
        return m

    def to_rail(self, col, net, y0, y1):
        x, a = self.fr.x(col), self.kit.rule("Cnt_a")
        if net == "vss":
            strap(self.cell, self.kit, "Metal1", x - a / 2, self.fr.rail - 0.1, x + a / 2, y1)
        else:
            strap(self.cell, self.kit, "Metal1", x - a / 2, y0, x + a / 2, self.fr.v0 + 0.1)

    def gate(self, col, net, row, l, poly):
        """GatPoly from the finger to its pad in the channel; one pad for a gate shared by both rows."""
        fr, kit = self.fr, self.kit
        x = fr.x(col)
        key = ("g", col)
        yp = fr.y_lo if row == "n" else fr.y_hi
        if row == "n":
            rect(self.cell, kit, "GatPoly", x - l / 2, poly[1] - 0.01, x + l / 2, fr.y_lo)
        else:
            rect(self.cell, kit, "GatPoly", x - l / 2, fr.y_hi, x + l / 2, poly[0] + 0.01)
        prev = self.pins.get(key)
        if prev is not None:             # the other row's finger on the same column
            if prev[0] != net:
                # different nets: both pads stay (N low, P high)
                pass
            else:
                # shared gate: join the two polys, keep one pad (the upper)
                rect(self.cell, kit, "GatPoly", x - l / 2, fr.y_lo, x + l / 2, fr.y_hi)
                if prev[1] == "n":
                    self._drop_pad(net, col)
                    yp = fr.y_hi
                else:
                    return
        self.pins[key] = (net, row)
        self._pads.append((col, yp, net, l))
        if net in ("vdd", "vss"):
            self.tie(col, yp, net)
        else:
            self.pins.setdefault(net, []).append((col, "pad", yp, row))

    _pads = None

    def _drop_pad(self, net, col):
        self._pads = [p for p in self._pads if p[0] != col]
        self.pins[net] = [p for p in self.pins.get(net, []) if not (p[0] == col and p[1] == "pad")]

    def draw_pads(self):
        for col, y, net, l in self._pads:
            poly_contact(self.cell, self.kit, self.fr.x(col), y)

    def tie(self, col, y, net):
        """A gate on a rail: its pad's Metal2 column down to the vss strap or up to the vdd strap."""
        y1 = self.fr.rail - 0.1 if net == "vss" else self.fr.v0 + 0.1
        self.m2_seg(col, y, y1, net, via_at=[y])

    # ---- wires
    def m2_seg(self, col, ya, yb, net, via_at=(), via2_at=()):
        kit, fr = self.kit, self.fr
        x = fr.x(col)
        e = kit.rule("V1_a") / 2 + kit.rule("Vn_c1")         # M2.c1 endcap beyond a via's centre
        y0, y1 = min(ya, yb) - e, max(ya, yb) + e
        lmin = _up(kit.rule("Mn_d") / kit.rule("Mn_a"))
        if y1 - y0 < lmin:
            mid = (y0 + y1) / 2
            y0, y1 = snap(mid - lmin / 2), snap(mid - lmin / 2) + lmin
        y0, y1 = snap(y0), _up(y1)
        for (o0, o1, other) in self.m2.get(col, []):
            if other != net and y0 < o1 + kit.rule("Mn_b") - EPS and o0 < y1 + kit.rule("Mn_b") - EPS:
                raise LayoutError(f"pfd: Metal2 of {net} and {other} cross in column {col}")
        self.m2.setdefault(col, []).append((y0, y1, net))
        hw = kit.rule("Mn_a") / 2
        strap(self.cell, kit, "Metal2", x - hw, y0, x + hw, y1)
        for y in via_at:
            via_stack(self.cell, kit, x, y, "Metal1", "Metal2", pads=False)
            self.m1_landing(x, y)
        for y in via2_at:
            via_stack(self.cell, kit, x, y, "Metal2", "Metal3", pads=False)

    def m1_landing(self, x, y):
        """Metal1 under a Via1: V1_c at the sides, V1_c1 endcaps."""
        kit = self.kit
        hs = _up(kit.rule("V1_a") / 2 + kit.rule("V1_c"))
        he = _up(kit.rule("V1_a") / 2 + kit.rule("V1_c1"))
        rect(self.cell, kit, "Metal1", x - hs, y - he, x + hs, y + he)

    def route(self, net, track, reach=None, join_m1=True):
        """Each pin of net up or down its Metal2 column to Metal3 track number 'track'; the track runs from the
        first pin's column to the last (or to reach = (col_min, col_max) where given)."""
        kit, fr = self.kit, self.fr
        pins = self.pins.get(net, [])
        ty = fr.tracks[track]
        cols = {}
        for p in pins:
            cols.setdefault(p[0], []).append(p)
        # same column, both rows: join the strips with Metal1 through the channel
        for c, ps in cols.items():
            sds = [p for p in ps if p[1] == "sd"]
            if len(sds) == 2 and join_m1:
                y0 = min(p[2][0] for p in sds)
                y1 = max(p[2][1] for p in sds)
                x, a = fr.x(c), kit.rule("Cnt_a")
                strap(self.cell, kit, "Metal1", x - a / 2, y0, x + a / 2, y1)
                cols[c] = [(c, "sd", (y0, y1), "np")] + [p for p in ps if p[1] != "sd"]
        e = kit.rule("V1_a") / 2 + kit.rule("V1_c1")
        for c, ps in cols.items():
            if len(ps) != 1:
                raise LayoutError(f"pfd: net {net} has {len(ps)} pins in column {c}")
            p = ps[0]
            if p[1] == "sd":
                y0, y1 = p[2]
                vy = min(max(ty, y0 + e), y1 - e)
                vy = snap(vy)
            else:
                vy = p[2]
            self.m2_seg(c, vy, ty, net, via_at=[vy], via2_at=[ty])
        lo = min(cols) if cols else None
        hi = max(cols) if cols else None
        if reach:
            lo = reach[0] if reach[0] is not None else lo
            hi = reach[1] if reach[1] is not None else hi
        e3 = kit.rule("Vn_a") / 2 + kit.rule("Vn_c1")
        x0, x1 = snap(fr.x(lo) - e3), _up(fr.x(hi) + e3)
        for (o0, o1, other) in self.tracks.get(track, []):
            if other != net and x0 < o1 + kit.rule("Mn_b") - EPS and o0 < x1 + kit.rule("Mn_b") - EPS:
                raise LayoutError(f"pfd: Metal3 track {track} holds {net} and {other} over one span")
        self.tracks.setdefault(track, []).append((x0, x1, net))
        hw = kit.rule("Mn_a") / 2
        strap(self.cell, kit, "Metal3", x0, ty - hw, x1, ty + hw)
        return x0, x1, ty


def _board(kit, fr, name):
    b = Board(kit, fr, gdstk.Cell(name))
    b._pads = []
    return b


def draw_half(kit, fr):
    """The UP half (ref path) as its own cell; the DN half is this cell mirrored."""
    b = _board(kit, fr, "pfd_half")
    for ch in HALF_CHAINS:
        b.chain(*ch)
    b.draw_pads()
    for net, (t, reach) in HALF_TRACKS.items():
        b.route(net, t, reach)
    return b.cell


def draw(kit):
    fr = Frame(kit)
    half = draw_half(kit, fr)
    top = _board(kit, fr, NAME)
    cell = top.cell
    axis_x = fr.x(AXIS)
    cell.add(gdstk.Reference(half, (0, 0)))
    cell.add(gdstk.Reference(half, (2 * axis_x, 0), rotation=math.pi, x_reflection=True))

    # loads and reset logic
    for ch in LOAD_CHAINS + CENTRE_CHAINS:
        top.chain(*ch)
    top.draw_pads()
    _resistors(top)
    # pins that the halves bring to their inner edge: the tracks continue from there
    for net, (t, reach) in TOP_TRACKS.items():
        top.route(net, t, reach)

    # ---- rails, ties, wells, implant, ring
    r = kit.rule
    left, right = snap(fr.x(FIRST) - 1.0), _up(fr.x(LAST) + 1.0)   # inner edge of the ring
    ring_w = 0.6
    l0, r0 = left - ring_w, right + ring_w
    tie_h = r("Cnt_a") + 2 * r("Cnt_c")
    # supplies: Metal1 + Metal2 + Metal3 rails, 1 um wide (about 0.031 ohm/sq with the three in parallel: 2.2 ohm
    # over the block's 70 um; the pfd draws 52 uA on average at 125 MHz, 1.24 mA at the peak of an edge, at tt
    # extracted, so the mean drop end to end is 0.1 mV)
    # vss: rails from 0 to rail over a substrate tie that is also the ring's bottom side
    strap(cell, kit, "Metal1", l0, 0, r0, fr.rail)
    strap(cell, kit, "Metal2", l0, 0, r0, fr.rail)
    yt0 = snap(fr.rail / 2 - tie_h / 2)
    ptap(cell, kit, l0, yt0, r0, yt0 + tie_h)
    strap(cell, kit, "Metal3", l0, 0, r0, fr.rail)
    _stitch(cell, kit, left, right, 0, fr.rail)
    _stitch(cell, kit, left, right, 0, fr.rail, "Via2")
    # vdd: rails over the well tie
    strap(cell, kit, "Metal1", left + 0.4, fr.v0, right - 0.4, fr.v1)
    strap(cell, kit, "Metal2", left + 0.4, fr.v0, right - 0.4, fr.v1)
    ymid = (fr.v0 + fr.v1) / 2
    yn0 = snap(ymid - tie_h / 2)
    ntap(cell, kit, left + 0.9, yn0, right - 0.9, yn0 + tie_h, well=False)
    strap(cell, kit, "Metal3", left + 0.4, fr.v0, right - 0.4, fr.v1)
    _stitch(cell, kit, left + 0.9, right - 0.9, fr.v0, fr.v1)
    _stitch(cell, kit, left + 0.9, right - 0.9, fr.v0, fr.v1, "Via2")
    # one NWell over the PMOS row and the well tie (NW_c, NW_e); one pSD over the PMOS row (pSD_i)
    nw0 = _up(fr.yp - r("NW_c"))
    nw_top = _up(yn0 + tie_h + r("NW_e") + 0.06)
    rect(cell, kit, "NWell", left + 0.4, nw0, right - 0.4, nw_top)
    rect(cell, kit, "pSD", fr.x(FIRST) - 0.35, fr.yp - r("pSD_i"), fr.x(LAST) + 0.35,
         fr.yp + fr.wp_max + r("pSD_i"))
    # substrate ring: sides and top, NW_f clear of the NWell, closed on the rail's tie
    top_y = _up(nw_top + r("NW_f") + 0.16)
    for xa in (l0, right):
        ptap(cell, kit, xa, fr.rail, xa + ring_w, top_y)
        rect(cell, kit, "Activ", xa, yt0, xa + ring_w, fr.rail)
        rect(cell, kit, "pSD", xa - r("pSD_c"), yt0, xa + ring_w + r("pSD_c"), fr.rail)
        strap(cell, kit, "Metal1", xa, 0, xa + ring_w, fr.rail)
    ptap(cell, kit, l0, top_y, r0, top_y + ring_w)

    # ---- ports, in the schematic's order: ref fb rst up upb dn dnb vdd vss (labels on Metal3 pins over
    # the tracks, and on the rails' Metal2)
    hw = r("Mn_a") / 2

    def port(text, col, track):
        y = fr.tracks[track]
        x = fr.x(col)
        label(cell, kit, "Metal3", text, snap(x - 0.3), y - hw, _up(x + 0.3), y + hw)

    port("ref", 15, HALF_TRACKS["ref"][0])
    port("fb", RIGHT - 15, HALF_TRACKS["ref"][0])
    port("rst", RST_PORT, TOP_TRACKS["rst"][0])
    port("up", OUTER, HALF_TRACKS["up"][0])
    port("upb", OUTER, HALF_TRACKS["upb"][0])
    port("dn", RIGHT - OUTER, HALF_TRACKS["up"][0])
    port("dnb", RIGHT - OUTER, HALF_TRACKS["upb"][0])
    label(cell, kit, "Metal2", "vdd", left + 0.4, fr.v0, left + 1.4, fr.v1)
    label(cell, kit, "Metal2", "vss", left, 0, left + 1.0, fr.rail)
    return cell


def _resistors(top):
    """The reset delay's rppd, rotated to run along x: head a at column RES_COL, head b at RES_COL + RES_COLS; each head
    becomes a pad pin of its net (rs0, rsti) for routing."""
    kit, fr, cell = top.kit, top.fr, top.cell
    probe = P.rppd(kit, RES_W, 1.0, name="pfd_rppd_probe")
    off = -(probe.pins["a"][1][1] + probe.pins["a"][1][3]) / 2     # a head's contact centre beyond the body
    l = snap(fr.x(RES_COL + RES_COLS) - fr.x(RES_COL) - 2 * off)
    r = P.rppd(kit, RES_W, l, name="pfd_rppd")
    # rotated by -90 degrees, (u, v) -> (v, -u): the body runs along x from ox to ox + l, across y from oy - w to oy
    ox, oy = snap(fr.x(RES_COL) + off), RES_Y
    cell.add(gdstk.Reference(r.cell, (ox, oy), rotation=-math.pi / 2))
    yc = snap(oy - RES_W / 2)
    for term, net, col, grow in (("a", "rs0", RES_COL, -0.2), ("b", "rsti", RES_COL + RES_COLS, 0.2)):
        u0, v0, u1, v1 = r.pins[term][1]
        x0, x1, y0, y1 = ox + v0, ox + v1, oy - u1, oy - u0
        if abs((x0 + x1) / 2 - fr.x(col)) > 1e-3:
            raise LayoutError(f"pfd: rppd head {term} at {(x0 + x1) / 2} off column {col}")
        # the head's Metal1 pad grown outward (away from the body) to Metal1's minimum area (M1_d)
        need(kit, x1 - x0, "M1_a", "pfd rppd head")
        rect(cell, kit, "Metal1", snap(min(x0, x0 + grow)), snap(y0), snap(max(x1, x1 + grow)), snap(y1))
        top.pins.setdefault(net, []).append((col, "pad", yc, "n"))
    return l


def _stitch(cell, kit, x0, x1, y0, y1, via="Via1"):
    """Via array joining a rail to the strap over it: Via1 (V1_a at V1_b1 spacing, V1_c1 inside) or Via2
    (Vn_a at Vn_b1, Vn_c1)."""
    if via == "Via1":
        a, s, e = kit.rule("V1_a"), kit.rule("V1_b1"), kit.rule("V1_c1")
    else:
        a, s, e = kit.rule("Vn_a"), kit.rule("Vn_b1"), kit.rule("Vn_c1")
    pitch = a + s
    ny = int((y1 - y0 - 2 * e + s) / pitch + 1e-6)
    nx = int((x1 - x0 + s) / pitch + 1e-6)
    yb = snap(y0 + (y1 - y0 - (ny * pitch - s)) / 2)
    xb = snap(x0 + (x1 - x0 - (nx * pitch - s)) / 2)
    for i in range(nx):
        for j in range(ny):
            xv, yv = xb + i * pitch, yb + j * pitch
            rect(cell, kit, via, xv, yv, xv + a, yv + a)
