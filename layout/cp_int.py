"""cp_int: the integral charge pump's layout (schematic circuits/cp_int.sp), drawn from layout/devices.py and
layout/passives.py.

Floorplan, bottom to top, every row in its own guard ring (ptap to vss under NMOS and the resistors, ntap to
vdd in one NWell over the PMOS rows):
    rppd row       xrn (9 kOhm, 1u x 34.5u) and xrz (4.9 kOhm, 1u x 19u), laid along x
    NMOS mains     xmn0, xmnd, xmbt, xmbs (4u/4u, 6 fingers each) in two rows of 12 gates, drain pairs ordered
                   C A B B A D / D C A B C D (A xmn0, B xmnd: the DN mirror pair at centroids 3.3 and 3.7 of
                   six), a vss dummy at each end
    NMOS cascodes  xmn0c, xmndc (8u/1u, 3 fingers) and the buffer's input pair xmb1, xmb2 (8u/2u, 6 fingers,
                   drain pairs A B B A A B on the common tail bt), dummies at the ends
    NMOS small     the DN steering pair xmnsw/xmndd on a shared sd beside its out dummy and its own drivers,
                   then the UP drivers' NMOS; drains and sources above the Activ, facing the PMOS row
    PMOS small     the UP steering pair xmpsw/xmpdu on a shared su beside its out dummy and its own drivers,
                   then the DN drivers' PMOS (drawn as the DN side is: dummy | out, source, dmp | drivers);
                   the four switch-gate nets cross the gap between the two rows on short Metal3 columns
    PMOS buffer    mirror xmbl1/xmbl2 common-centroid (A B B A), the second stage xmbo (4 fingers)
    PMOS sources   xmp0, xmpu, xmp1 (10u/4u, 12 fingers each) in two rows of 9 drain pairs, A B C A B C A B C
                   over C B A C B A C B A (common centroid), a vdd dummy at each end
Dummies have drain, gate and source on one net, so LVS drops them. Left of the rows a channel holds one Metal3
column a net; every row's nets run to it on Metal2 tracks (drains and sources below the Activ, gates above; the
small NMOS row the other way round), and the MIM capacitors left of the channel reach it on Metal4. The ports
are labelled on their Metal3 columns in the schematic's order: up upb dn dnb ib out vdd vss.
Supplies: 2 um Metal3 columns labelled at their middle, 0.8 um Metal2 tracks, three Via2 a track: about 0.55 mV
at most from a port to a source at the pump's DC currents (some 100 uA a rail), by hand from the sheet values of
Magic's IHP extraction (Metal2/Metal3 103 mOhm/sq, Metal1 135 mOhm/sq, 9 Ohm a via).
"""
import math

import gdstk

import devices as D
import passives as P

PORTS = ["up", "upb", "dn", "dnb", "ib", "out", "vdd", "vss"]
SUPPLIES = ("vdd", "vss")

T_SIG, T_SUP = 0.3, 0.8        # Metal2 track widths: signal, supply
T_SPACE = 0.4                  # Metal2 track edge to edge (Mn_b 0.21 with room for via pads)
RING_IN = 0.8                  # ring's inner edge to the nearest track or Activ
ACT_GAP = 0.7                  # last source/drain track edge to the Activ, Activ to the first gate track edge
SEG_GAP = 1.2                  # Activ to Activ between segments of a row
ROW_GAP = 1.0                  # ring to ring between rows (2.0 across the NWell edge)
COL_W, COL_PITCH = 0.4, 0.8    # channel Metal3 columns (signal)
PHASE_GAP = 1.2                # extra space between fast nets of opposite phase
SUP_W = 2.0                    # channel Metal3 columns (supply)


def _g(v):
    return round(round(v / D.GRID) * D.GRID, 4)


class Block:
    def __init__(self, kit):
        self.kit = kit
        self.cell = gdstk.Cell("cp_int")
        self.tracks = []       # (net, y, x_left, x_right, width) on Metal2, to the net's column
        self.stubs = []        # (net, y, x_left) on Metal4, from the capacitors to the channel
        self.x_left = 0.0      # rings' outer left edge
        self.x_right = 0.0
        self.nwell = []        # ring boxes of PMOS rows
        self.rings = []        # ring boxes of all rows

    # ---- a row of transistors -----------------------------------------------------------------------------
    def row(self, base, kind, segments, gate_order=(), sd_order=(), flip=False, xs=None):
        """segments: [(w, l, gates, sds)] left to right, Activ bottoms aligned, at the offsets xs from the
        ring's inner edge (default one after the other).  Metal2 tracks: drains and sources below the Activ and
        gates above it, or the other way round with flip.  gate_order and sd_order name the nets whose tracks
        come nearest the Activ, in that order (a None for a wider gap between nets that switch in opposite
        phases); the supply's track is the outermost.  Returns the ring's top."""
        kit, cell = self.kit, self.cell
        supply = "vss" if kind == "nmos" else "vdd"
        rw = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
        sd_nets = list(dict.fromkeys(n for *_, sds in segments for n in sds if n is not None and n != supply))
        gate_nets = list(dict.fromkeys(n for _, _, gates, _ in segments for n in gates))
        sd_nets = [n for n in sd_order if n is None or n in sd_nets] + [n for n in sd_nets if n not in sd_order]
        sd_nets.append(supply)
        gate_nets = [n for n in gate_order if n is None or n in gate_nets] + \
            [n for n in gate_nets if n not in gate_order]
        below, above = (gate_nets, sd_nets) if flip else (sd_nets, gate_nets)

        def height(nets):
            return sum(PHASE_GAP if n is None else (T_SUP if n in SUPPLIES else T_SIG) + T_SPACE for n in nets)

        def stack(nets, start, sign):
            """Track centres from start outwards (sign -1 down, +1 up), nearest first."""
            at, y = {}, start
            for n in nets:
                if n is None:
                    y += sign * PHASE_GAP
                    continue
                w = T_SUP if n in SUPPLIES else T_SIG
                at[n] = _g(y + sign * w / 2)
                y += sign * (w + T_SPACE)
            return at

        y_act = _g(base + rw + RING_IN + height(below) - T_SPACE + ACT_GAP)
        x0 = self.x_left + rw + RING_IN
        x, top_act, placed = x0, y_act, []
        for k, (w, l, gates, sds) in enumerate(segments):
            if xs is not None:
                x = x0 + xs[k]
            m = D.mos(cell, kit, kind, _g(x), y_act, w, l, nf=len(gates), contacts=[s is not None for s in sds],
                      well=False)
            placed.append((m, w, l, gates, sds))
            x = m.box[2] + SEG_GAP
            top_act = max(top_act, y_act + w)
        lo, hi = stack(below, y_act - ACT_GAP, -1), stack(above, top_act + ACT_GAP, +1)
        sd_y, g_y = (hi, lo) if flip else (lo, hi)
        top_inner = top_act + ACT_GAP + height(above) - T_SPACE + RING_IN
        spans = {}
        a = kit.rule("Cnt_a")
        for m, w, l, gates, sds in placed:
            for col, n in zip(m.sd, sds):
                if n is None:
                    continue
                xc, m0, m1 = col
                yt = sd_y[n]
                D.rect(cell, kit, "Metal1", xc - a / 2, min(yt, m0), xc + a / 2, max(yt, m1))
                D.via_stack(cell, kit, xc, yt, "Metal1", "Metal2")
                _extend(spans, (yt, n), xc)
            for xg, n in zip(m.gates, gates):
                yt = g_y[n]
                D.rect(cell, kit, "GatPoly", _g(xg - l / 2), min(yt, y_act + w), _g(xg + l / 2), max(yt, y_act))
                D.poly_contact(cell, kit, xg, yt)
                D.via_stack(cell, kit, xg, yt, "Metal1", "Metal2")
                _extend(spans, (yt, n), xg)
        x_ring1 = _g(max(m.box[2] for m, *_ in placed) + RING_IN + rw)
        for (y, n), (xl, xr) in spans.items():
            self.tracks.append((n, y, _g(xl - 0.3), _g(xr + 0.3), T_SUP if n in SUPPLIES else T_SIG))
        if (sd_y[supply], supply) not in spans:
            self.tracks.append((supply, sd_y[supply], self.x_left, _g(self.x_left + rw + 0.5), T_SUP))
        return self._ring(kind, base, _g(top_inner + rw), x_ring1, supply,
                          [sd_y[supply]] + ([g_y[supply]] if supply in g_y else []))

    def _ring(self, kind, y0, y1, x1, supply, supply_ys):
        kit, cell = self.kit, self.cell
        y1 = _ring_height(kit, y0, y1)
        D.guard_ring(cell, kit, "p" if kind == "nmos" else "n", self.x_left, y0, x1, y1)
        rw = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
        for y in supply_ys:      # the ring's left side to the supply's track
            D.via_stack(cell, kit, _g(self.x_left + rw / 2), y, "Metal1", "Metal2")
        if kind == "pmos":
            self.nwell.append((self.x_left, y0, x1, y1))
        self.rings.append((self.x_left, y0, x1, y1))
        self.x_right = max(self.x_right, x1)
        return y1

    # ---- the resistors ------------------------------------------------------------------------------------
    def resistors(self, base, items):
        """items: [(w, l, net_a, net_b)], each laid along x; heads reach Metal2 tracks above. Returns the ring's
        top."""
        kit, cell = self.kit, self.cell
        rw = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
        margin = 1.5            # ring inside the rppd's pSD/EXTBlock by more than EXTB_c
        y = base + rw + RING_IN
        y_vss = _g(y + T_SUP / 2)
        y = y + T_SUP + margin
        x = self.x_left + rw + margin + 0.5
        heads, top = [], y
        for w, l, na, nb in items:
            r = P.rppd(kit, w, l)
            head = max(abs(r.pins["a"][1][1]), r.pins["b"][1][3] - l)
            # rotated by +90 degrees: (u, v) -> (-v, u); the body runs x from x0 to x0 + l, heads beyond
            ox = _g(x + head + l + 0.3)
            oy = _g(y + 0.3)
            cell.add(gdstk.Reference(r.cell, (ox, oy), rotation=math.pi / 2))
            for term, net in (("a", na), ("b", nb)):
                u0, v0, u1, v1 = r.pins[term][1]
                heads.append((net, (_g(ox - v1), _g(oy + u0), _g(ox - v0), _g(oy + u1))))
            top = max(top, oy + w + 0.5)
            x = ox + head + 0.3 + 2.0
        nets = []
        for n, _ in heads:
            if n not in nets:
                nets.append(n)
        y = top + margin
        ty = {}
        for n in nets:
            ty[n] = _g(y + T_SIG / 2)
            y += T_SIG + T_SPACE
        for n, (x0, y0, x1, y1) in heads:
            xc = _g((x0 + x1) / 2)
            D.rect(cell, kit, "Metal1", x0, y1 - 0.1, x1, ty[n])
            D.via_stack(cell, kit, xc, ty[n], "Metal1", "Metal2")
            self.tracks.append((n, ty[n], _g(xc - 0.3), _g(xc + 0.3), T_SIG))
        self.tracks.append(("vss", y_vss, self.x_left, _g(self.x_left + rw + 0.5), T_SUP))
        x1 = _g(x + 0.5)
        return self._ring("nmos", base, _g(y - T_SPACE + RING_IN + rw), x1, "vss", [y_vss])

    # ---- the channel --------------------------------------------------------------------------------------
    def channel(self, nets):
        """One Metal3 column a net left of the rows; returns {net: x centre}."""
        x = self.x_left - 1.2
        cols = {}
        for n in nets:
            w = SUP_W if n in SUPPLIES else COL_W
            cols[n] = _g(x - w / 2)
            x -= w + (COL_PITCH - COL_W)
        return cols

    def wire_channel(self, cols, local):
        """Metal2 tracks to their net's Metal3 column: a channel column (cols) or a local column beside the
        devices (local, for the fast nets of the drivers and switches); Metal4 stubs from the capacitors; the
        ports labelled at their column's top end, in the schematic's order."""
        kit, cell = self.kit, self.cell
        span = {}

        def column(n):
            if n in local:
                return local[n], COL_W, "y"
            return cols[n], (SUP_W if n in SUPPLIES else COL_W), "x"

        for n, y, xl, xr, w in self.tracks:
            xc, cw, long = column(n)
            D.strap(cell, kit, "Metal2", _g(min(xl, xc - cw / 2)), _g(y - w / 2), _g(max(xr, xc + cw / 2)),
                    _g(y + w / 2))
            for xv in _vias_across(xc, cw):
                D.via_stack(cell, kit, xv, y, "Metal2", "Metal3", long=long)
            span.setdefault(n, []).append(y)
        for n, y, xl in self.stubs:
            xc, cw, long = column(n)
            w = T_SUP if n in SUPPLIES else T_SIG
            D.strap(cell, kit, "Metal4", xl, _g(y - w / 2), _g(xc + cw / 2), _g(y + w / 2))
            for xv in _vias_across(xc, cw):
                D.via_stack(cell, kit, xv, y, "Metal3", "Metal4", long=long)
            span.setdefault(n, []).append(y)
        for n, ys in span.items():
            xc, cw, _ = column(n)
            D.strap(cell, kit, "Metal3", _g(xc - cw / 2), _g(min(ys) - 0.5), _g(xc + cw / 2), _g(max(ys) + 0.5))
        for n in PORTS:      # a supply's port at the middle of its column, the others at the top end
            xc, cw, _ = column(n)
            top = _g((min(span[n]) + max(span[n])) / 2 + 0.5) if n in SUPPLIES else _g(max(span[n]) + 0.5)
            D.label(cell, kit, "Metal3", n, _g(xc - cw / 2), _g(top - 1.0), _g(xc + cw / 2), top)

    # ---- the capacitors -----------------------------------------------------------------------------------
    def capacitor(self, x_right, y0, w, l, top_net, bottom_net):
        """A cap_cmim whose Metal5 plate's right edge is at x_right, bottom at y0; both plates reach Metal4
        stubs to the channel. Returns the top of its Metal5 plate."""
        kit, cell = self.kit, self.cell
        m5 = kit.rule("Mim_c")
        sw = kit.rule("TM1_a") + 0.36                    # strap width: 2 um
        c = P.cap_cmim(kit, w, l, strap=("E", _g(sw)))
        ox, oy = _g(x_right - m5 - w - 6.0), _g(y0 + m5)
        cell.add(gdstk.Reference(c.cell, (ox, oy)))
        sx0, sy0, sx1, sy1 = c.pins["top_strap"][1]
        pad = P.top_via(cell, kit, _g(ox + sx0), _g(oy + sy0), _g(ox + sx1), _g(oy + sy1))
        px, py = _g((pad[0] + pad[2]) / 2), _g((pad[1] + pad[3]) / 2)
        D.via_stack(cell, kit, px, py, "Metal4", "Metal5", long="x")
        self.stubs.append((top_net, py, _g(px - 0.3)))
        # the bottom plate's tab, clear of the MIM by Mim_c and of the strap's island
        tx0 = _g(ox + w + m5)
        ty = _g(oy + 1.5)
        D.strap(cell, kit, "Metal5", tx0 - 0.5, _g(ty - 1.0), _g(tx0 + 3.0), _g(ty + 1.0))
        for dx in (1.0, 2.0):
            D.via_stack(cell, kit, _g(tx0 + dx), ty, "Metal4", "Metal5", long="x")
        self.stubs.append((bottom_net, ty, _g(tx0 + 0.7)))
        return oy + l + m5


def _ring_height(kit, y0, y1):
    """The least top edge from y1 up at which devices.guard_ring's side contact columns end at least Cnt_b from
    the contact rows of its top and bottom strips (the side column is centred on its strip, the rows on
    theirs): with the ring's width w, a side column's end contact must keep Cnt_b - (w/2 - Cnt_a/2) more
    than Cnt_c from its strip's end."""
    a, b, c = kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c")
    w = a + 2 * c
    need_margin = b - (w / 2 - a / 2)
    while True:
        side = y1 - y0 - 2 * w
        n = int(math.floor((side - 2 * c + b) / (a + b) + 1e-6))
        margin = (side - (n * a + (n - 1) * b)) / 2
        if margin >= need_margin + D.GRID - 1e-6:     # one grid step for the snap of the column's start
            return y1
        y1 = _g(y1 + D.GRID)


def _extend(spans, key, x):
    x0, x1 = spans.get(key, (x, x))
    spans[key] = (min(x0, x), max(x1, x))


def _vias_across(xc, cw):
    """Via positions across a column of width cw: one for a signal, a row at 0.6 um for a supply."""
    if cw <= COL_W + 1e-6:
        return [xc]
    n = int((cw - 0.4) / 0.6) + 1
    x0 = xc - (n - 1) * 0.3
    return [_g(x0 + i * 0.6) for i in range(n)]


def _pairs(order, drains, source, gate_of, dummy):
    """Gates and source/drain columns of a row of drain pairs (S G D G S), a dummy gate on the source at each
    end: gates and columns for devices.mos."""
    gates, sds = [dummy], [source, source]
    for u in order:
        gates += [gate_of[u], gate_of[u]]
        sds += [drains[u], source]
    gates.append(dummy)
    sds.append(source)
    return gates, sds


def draw(kit):
    b = Block(kit)
    b.x_left = 0.0
    y = 0.0
    # rppd: nu -> nw (xrn), o1 -> oz (xrz)
    y = b.resistors(y, [(1.0, 34.5, "nu", "nw"), (1.0, 19.0, "o1", "oz")]) + ROW_GAP
    # NMOS mains: A xmn0 (cn0), B xmnd (cnd), C xmbt (bt), D xmbs (dmp); gate nw, source vss
    drains = {"A": "cn0", "B": "cnd", "C": "bt", "D": "dmp"}
    gate = {u: "nw" for u in drains}
    for order in ("CABBAD", "DCABCD"):
        g, s = _pairs(order, drains, "vss", gate, "vss")
        y = b.row(y, "nmos", [(4.0, 4.0, g, s)]) + ROW_GAP
    # cascodes (3 fingers: S D S D, a dummy on each end net) and the input pair (A xmb1, B xmb2 on bt)
    casc0 = (8.0, 1.0, ["cn0", "nu", "nu", "nu", "nw"], ["cn0", "cn0", "nw", "cn0", "nw", "nw"])
    casc1 = (8.0, 1.0, ["cnd", "nu", "nu", "nu", "sd"], ["cnd", "cnd", "sd", "cnd", "sd", "sd"])
    g, s = _pairs("ABBAAB", {"A": "o1", "B": "bx"}, "bt", {"A": "out", "B": "dmp"}, "bt")
    y = b.row(y, "nmos", [casc0, casc1, (8.0, 2.0, g, s)]) + ROW_GAP
    # small NMOS, left to right: the DN steering pair's out dummy, the pair on its shared sd (out | sd | dmp),
    # its drivers (gno's pull-down 0.84u/0.19u and gnx's 0.68u/0.26u, two devices), the UP drivers' NMOS; drains
    # and sources above (facing the PMOS row), gates below.  The PMOS row above mirrors it for UP: the out
    # dummy, the UP pair on su, its drivers (gpo's pull-up 1.3u/0.18u and gpd's 1u/0.26u, two devices), the DN
    # drivers' PMOS, drains and sources below.  The four switch-gate nets thus run from the drivers' drains,
    # across the gap between the rows, to the switch gates next to them.
    y = b.row(y, "nmos", [(0.5, 1.0, ["gnx"], ["out", "out"]),
                          (1.0, 1.0, ["gno", "gnx"], ["out", "sd", "dmp"]),
                          (0.84, 0.19, ["dnb"], ["gno", "vss"]),
                          (0.68, 0.26, ["dn"], ["vss", "gnx"]),
                          (2.0, 0.13, ["up", "upb"], ["gpo", "vss", "gpd"])],
              gate_order=["gno", None, "gnx", None, "dn", "up", None, "upb", "dnb"],
              sd_order=["gno", None, "gnx", None, "gpd", None, "gpo"], flip=True) + 2 * ROW_GAP
    y_nw = y
    y = b.row(y, "pmos", [(0.75, 0.4, ["gpd"], ["out", "out"]),
                          (1.5, 0.4, ["gpo", "gpd"], ["out", "su", "dmp"]),
                          (1.3, 0.18, ["up"], ["gpo", "vdd"]),
                          (1.0, 0.26, ["upb"], ["vdd", "gpd"]),
                          (4.0, 0.13, ["dnb", "dn"], ["gno", "vdd", "gnx"])],
              gate_order=["gpo", None, "gpd", None, "dn", "up", None, "upb", "dnb"],
              sd_order=["gpo", None, "gpd", None, "gno", None, "gnx"]) + ROW_GAP
    # the fast nets on short Metal3 columns where their devices are, at least 1.6 um apart, in a fixed order: the
    # UP pair's gates gpo and gpd (opposite edges, each with one weak edge) kept apart by gno.  Ordered by their
    # tracks' mean x, a split of the DN drivers put gpd beside gpo (1.31 fF, 0.50 fF with gno between), which
    # moved the net charge by -0.24 fC at out 0.35 V (ss_hot, extracted).
    fast = ["gpo", "gno", "gpd", "gnx", "dnb", "up", "dn", "upb"]
    at = {n: sum((t[2] + t[3]) / 2 for t in b.tracks if t[0] == n) / sum(1 for t in b.tracks if t[0] == n)
          for n in fast}
    local, last = {}, -1e9
    for n in fast:
        local[n] = last = _g(max(at[n], last + 1.6))
    # buffer PMOS: mirror A B B A (A xmbl1 drain bx, B xmbl2 drain o1), second stage xmbo
    mirror = (10.0, 1.0, ["bx"] * 6, ["bx", "bx", "vdd", "o1", "vdd", "bx", "bx"])
    stage2 = (10.0, 1.0, ["vdd", "o1", "o1", "o1", "o1", "vdd"], ["vdd", "vdd", "dmp", "vdd", "dmp", "vdd", "vdd"])
    y = b.row(y, "pmos", [mirror, stage2]) + ROW_GAP
    # PMOS sources: A xmp0 (ib), B xmpu (su), C xmp1 (nu); gate ib, source vdd
    drains = {"A": "ib", "B": "su", "C": "nu"}
    gate = {u: "ib" for u in drains}
    for order in ("ABCABCABC", "CBACBACBA"):
        g, s = _pairs(order, drains, "vdd", gate, "vdd")
        y = b.row(y, "pmos", [(10.0, 4.0, g, s)]) + ROW_GAP
    y_top = y
    # one NWell over the PMOS rows' rings
    e = kit.rule("NW_e")
    x0 = min(r[0] for r in b.nwell)
    x1 = max(r[2] for r in b.nwell)
    D.rect(b.cell, kit, "NWell", _g(x0 - e), _g(y_nw - e), _g(x1 + e), _g(y_top - ROW_GAP + e))
    # channel and capacitors: the Miller capacitor xcc (oz over dmp) and the dump capacitor xcd (dmp over vss)
    nets = ["vss", "vdd", "out", "dmp", "sd", "su", "ib", "nu", "nw", "cn0", "cnd", "bt", "o1", "bx", "oz"]
    cols = b.channel(nets)
    x_cap = min(cols.values()) - SUP_W - 2.0
    yc = b.capacitor(x_cap, 2.0, 18.0, 18.0, "dmp", "vss") + 4.0
    b.capacitor(x_cap, yc, 36.0, 36.0, "oz", "dmp")
    b.wire_channel(cols, local)
    return b.cell
