"""cp_prop: the proportional charge pump's layout (schematic circuits/cp_prop.sp), drawn from layout/devices.py and
layout/passives.py.

Unit cells. Every current source is a stack of a main finger (l 0.5 um) and its cascode finger (l 0.26 um) on one
diffusion: drain | cascode gate | mid | main gate | supply. Two units face each other on a shared supply column,
so an island reads D_L Gc mid_L Gm S Gm mid_R Gc D_R, and every unit of every device sees the same diffusion
around it (a shared supply on one side, an island end on the other) whatever its neighbour is. The islands stand
apart (ISL_GAP), so any two units may share one; the odd unit counts (5:35:5 and 3:21:1) need that, since a drain
shared by two fingers makes every device's count even.

Floorplan, bottom to top, every row in its own guard ring (ptap to vss under the NMOS rows and the resistors,
ntap to vdd in one NWell over the PMOS rows):
    NMOS sources   26 unit places (13 islands, w 2u): xmn0/xmn0c (A, 3), xmnd/xmndc (B, 21), xmbt (T, its
                   cascode place a dummy on bt), one dummy half (X); A at 5, 12, 20 and the lone B at 13
                   (mirror of 12): centroids 12.33 and 12.52 of 0..25; a dummy island at each end
    rppd           xrp (pg-ib) and xrn (nu-nw), 1u x 15u each, side by side along x, heads alike
    NMOS small     DN steering pair on one island of SW_M = 3 fingers a switch, w 2.5u, in the order A B B
                   A A B (A xmndd on dnb, B xmnsw on dn): dmp|dnb|sd|dn|out|dn|sd|dnb|dmp|dnb|sd|dn|out,
                   centroids 2.33 and 2.67 of 0..5 (an odd m cannot share every drain and keep one centre),
                   a dummy on the end column's net at each end (dmp, out); the buffer's input pair in
                   4u fingers A B B A on the common tail bt (bx|out|bt|dmp|dmp|dmp|bt|out|bx), bx dummies
    PMOS small     UP steering pair drawn as the DN pair, w 5u (dmp|up|su|upb|out|upb|su|up|dmp|up|su|upb|out,
                   A xmpdu on up, B xmpsw on upb); the buffer's
                   mirror in 1u fingers A B B A on vdd (bx|bx|vdd|bx|dmp|bx|vdd|bx|bx), bx dummies
    PMOS sources   46 unit places (23 islands, w 5u): xmp0/xmp0c (A, 5), xmpu/xmpuc (B, 35), xmp1/xmp1c (C,
                   5), one dummy half X; A and C mirror each other about the centre (A at 3 12 22 32 43,
                   C at 2 13 23 33 42), B mirrors itself but for one unit whose mirror is X (B at 21, X at
                   24): centroids A 22.4, B 22.46, C 22.6 of 0..45; a dummy island at each end
Dummies have drain, gate and source on one net, so LVS drops them. Left of the rows a channel holds one Metal3
column a net that leaves its row; every row's nets run to it on Metal2 tracks (drains and sources below the
row, gates above); the mids (pa pu p1 cn0 cnd) stay on tracks inside their row. The dump capacitor left of the
channel reaches it on Metal4. Ports are labelled on their Metal3 columns (Metal3 pin datatype) in the
schematic's order up upb dn dnb ib out vdd vss: the signals at the top, vdd on the PMOS sources' supply track
and vss on the NMOS sources' supply track, where the current enters.

Supply drop (checked when drawn, _drop): the kit's Magic extraction rules give Metal2 and Metal3 0.088 ohm/sq
typical and 0.103 ohm/sq in the high-resistance corner, and 9 / 20 ohm a Via2 (typical / high). The source rows
draw their current along a Metal2 supply track from the port; taking the whole current at the far end (a
lumped bound, twice the drop of the evenly spread units), 0.103 ohm/sq x length / width x current plus the via
array must stay under 1 mV: vdd 360 uA (280 uA + 40 uA reference + 40 uA copy), vss 333 uA (280 uA + 40 uA
reference + 13 uA buffer tail).
"""
import math

import gdstk

import devices as D
import passives as P

PORTS = ["up", "upb", "dn", "dnb", "ib", "out", "vdd", "vss"]
SUPPLIES = ("vdd", "vss")

T_SIG, T_SUP = 0.3, 0.8        # Metal2 track widths: signal, supply of the small rows and the resistors
T_SPACE = 0.4                  # Metal2 track edge to edge (Mn_b 0.21, Mn_e 0.24 by wide tracks, room for pads)
RING_IN = 0.8                  # ring's inner edge to the nearest track or Activ
ACT_GAP = 0.7                  # last source/drain track edge to the Activ, Activ to the first gate track edge
ISL_GAP = 0.7                  # Activ to Activ between islands: pSD_b 0.31 between the islands' pSD (pSD_c 0.18
                               # beyond each Activ); Act_b 0.21; end strips 0.84 apart (M1_b 0.18)
SEG_GAP = 1.2                  # Activ to Activ between unlike segments of a row
ROW_GAP = 1.0                  # ring to ring between rows (2.0 across the NWell edge)
COL_W, COL_PITCH = 0.4, 0.8    # channel Metal3 columns (signal)
SUP_W = 3.0                    # channel Metal3 columns (supply)
RHO_MN = 0.103                 # ohm/sq, Metal2-5, the kit's Magic extraction rules, high-resistance corner
R_VIA = 20.0                   # ohm a Via1/Via2, same source and corner
DROP_MAX = 1.0e-3              # V, the supply drop allowed from the port to the farthest source unit

L_MAIN, L_CASC = 0.5, 0.26     # the sources' main and cascode lengths (circuits/cp_prop.sp)
LOCAL = ("pa", "pu", "p1", "cn0", "cnd")


def _g(v):
    return round(round(v / D.GRID) * D.GRID, 4)


class Block:
    def __init__(self, kit):
        self.kit = kit
        self.cell = gdstk.Cell("cp_prop")
        self.tracks = []       # (net, y, x_right, width) on Metal2, to the channel
        self.stubs = []        # (net, y, x_left) on Metal4, from the capacitor to the channel
        self.labels = {}       # supply: y of its port label on the channel column
        self.drops = []        # (net, x_right, width, current): supply tracks to check
        self.x_left = 0.0      # rings' outer left edge
        self.x_right = 0.0
        self.nwell = []        # ring boxes of PMOS rows

    # ---- a row of transistors -----------------------------------------------------------------------------
    def row(self, base, kind, segments, sup_w=T_SUP, current=0.0):
        """segments: [(w, gates, sds, gap)] left to right, Activ bottoms aligned; gates [(net, l)], sds the
        len(gates)+1 source/drain column nets (None: not contacted), gap the Activ space to the next segment.
        Each gate is one finger; fingers of a segment share their diffusion columns. sup_w is the width of
        the row's supply track, current the supply current it carries (checked by _drop). Returns the ring's
        top."""
        kit, cell = self.kit, self.cell
        supply = "vss" if kind == "nmos" else "vdd"
        a, c = kit.rule("Cnt_a"), kit.rule("Cnt_c")
        rw = a + 2 * c
        sd_nets, gate_nets = [supply], []
        for _, gates, sds, _ in segments:
            for n in sds:
                if n is not None and n not in sd_nets:
                    sd_nets.append(n)
            for n, _ in gates:
                if n not in gate_nets:
                    gate_nets.append(n)
        y = base + rw + RING_IN
        sd_y = {}
        for n in sd_nets:
            w = sup_w if n == supply else T_SIG
            sd_y[n] = _g(y + w / 2)
            y += w + T_SPACE
        y_act = _g(y - T_SPACE + ACT_GAP)
        x = self.x_left + rw + RING_IN
        top_act = y_act
        placed = []
        x_end = x
        for w, gates, sds, gap in segments:
            if len(sds) != len(gates) + 1:
                raise D.LayoutError(f"cp_prop row segment: {len(sds)} columns for {len(gates)} gates")
            cols, gxs = [None] * len(sds), []
            for i, (_, l) in enumerate(gates):
                # one finger; the next starts on this one's right column (their Activ and contacts coincide)
                m = D.mos(cell, kit, kind, _g(x), y_act, w, l, nf=1,
                          contacts=[sds[i] is not None, sds[i + 1] is not None], well=False)
                if i == 0:
                    cols[0] = m.sd[0]
                cols[i + 1] = m.sd[1]
                gxs.append(m.gates[0])
                x_end = m.box[2]
                x = _g(x_end - 2 * c - a)
            placed.append((cols, gxs, w, gates, sds))
            x = _g(x_end + gap)
            top_act = max(top_act, y_act + w)
        y = top_act + ACT_GAP
        g_y = {}
        for n in gate_nets:
            g_y[n] = _g(y + T_SIG / 2)
            y += T_SIG + T_SPACE
        top_inner = y - T_SPACE + RING_IN
        right, left = {}, {}
        for cols, gxs, w, gates, sds in placed:
            for col, n in zip(cols, sds):
                if n is None:
                    continue
                xc, m0, _ = col
                yt = sd_y[n]
                D.rect(cell, kit, "Metal1", xc - a / 2, yt, xc + a / 2, m0)
                D.via_stack(cell, kit, xc, yt, "Metal1", "Metal2")
                right[("sd", n)] = max(right.get(("sd", n), -1e9), xc + 0.3)
                left[("sd", n)] = min(left.get(("sd", n), 1e9), xc - 0.3)
            for xg, (n, l) in zip(gxs, gates):
                yt = g_y[n]
                D.rect(cell, kit, "GatPoly", _g(xg - l / 2), y_act + w, _g(xg + l / 2), yt)
                D.poly_contact(cell, kit, xg, yt)
                D.via_stack(cell, kit, xg, yt, "Metal1", "Metal2")
                right[("g", n)] = max(right.get(("g", n), -1e9), xg + 0.3)
                left[("g", n)] = min(left.get(("g", n), 1e9), xg - 0.3)
        x_ring1 = _g(x_end + RING_IN + rw)
        for (side, n), xr in right.items():
            y = sd_y[n] if side == "sd" else g_y[n]
            w = sup_w if (side == "sd" and n == supply) else T_SIG
            if n in LOCAL:      # a mid: its track joins its own columns only
                D.strap(cell, kit, "Metal2", _g(left[(side, n)]), _g(y - w / 2), _g(xr), _g(y + w / 2))
            else:
                self.tracks.append((n, y, _g(xr), w))
        if ("sd", supply) not in right:
            self.tracks.append((supply, sd_y[supply], _g(self.x_left + rw + 0.5), sup_w))
        if current > 0:
            self.drops.append((supply, _g(right[("sd", supply)]), sup_w, current))
            self.labels[supply] = (sd_y[supply], sup_w)
        return self._ring(kind, base, _g(top_inner + rw), x_ring1, supply,
                          [sd_y[supply]] + ([g_y[supply]] if supply in g_y else []))

    def _ring(self, kind, y0, y1, x1, supply, supply_ys):
        kit, cell = self.kit, self.cell
        y1 = _ring_top(kit, y0, y1)
        D.guard_ring(cell, kit, "p" if kind == "nmos" else "n", self.x_left, y0, x1, y1)
        rw = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
        for y in supply_ys:      # the ring's left side to the supply's track
            D.via_stack(cell, kit, _g(self.x_left + rw / 2), y, "Metal1", "Metal2")
        if kind == "pmos":
            self.nwell.append((self.x_left, y0, x1, y1))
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
            self.tracks.append((n, ty[n], _g(xc + 0.3), T_SIG))
        self.tracks.append(("vss", y_vss, _g(self.x_left + rw + 0.5), T_SUP))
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

    def wire_channel(self, cols, label_top):
        kit, cell = self.kit, self.cell
        span = {}
        for n, y, xr, w in self.tracks:
            xc = cols[n]
            cw = SUP_W if n in SUPPLIES else COL_W
            D.strap(cell, kit, "Metal2", _g(xc - cw / 2), _g(y - w / 2), xr, _g(y + w / 2))
            if n in SUPPLIES:
                _via_array(cell, kit, "Via2", _g(xc - cw / 2), _g(y - w / 2), _g(xc + cw / 2), _g(y + w / 2))
            else:
                D.via_stack(cell, kit, xc, y, "Metal2", "Metal3", long="x")
            span.setdefault(n, []).append(y)
        for n, y, xl in self.stubs:
            xc = cols[n]
            cw = SUP_W if n in SUPPLIES else COL_W
            w = T_SUP if n in SUPPLIES else T_SIG
            D.strap(cell, kit, "Metal4", xl, _g(y - w / 2), _g(xc + cw / 2), _g(y + w / 2))
            if n in SUPPLIES:
                D.strap(cell, kit, "Metal3", _g(xc - cw / 2), _g(y - w / 2), _g(xc + cw / 2), _g(y + w / 2))
                _via_array(cell, kit, "Via3", _g(xc - cw / 2), _g(y - w / 2), _g(xc + cw / 2), _g(y + w / 2))
            else:
                D.via_stack(cell, kit, xc, y, "Metal3", "Metal4", long="x")
            span.setdefault(n, []).append(y)
        for n, ys in span.items():
            cw = SUP_W if n in SUPPLIES else COL_W
            y1 = label_top if (n in PORTS and n not in SUPPLIES) else max(ys) + 0.5
            D.strap(cell, kit, "Metal3", _g(cols[n] - cw / 2), _g(min(ys) - 0.5), _g(cols[n] + cw / 2), _g(y1))
        for n in PORTS:
            cw = SUP_W if n in SUPPLIES else COL_W
            if n in SUPPLIES:    # where the source row's current enters
                y, w = self.labels[n]
                D.label(cell, kit, "Metal3", n, _g(cols[n] - cw / 2), _g(y - w / 2), _g(cols[n] + cw / 2),
                        _g(y + w / 2))
            else:
                D.label(cell, kit, "Metal3", n, _g(cols[n] - cw / 2), _g(label_top - 1.0), _g(cols[n] + cw / 2),
                        _g(label_top))
        self._drop(cols)

    def _drop(self, cols):
        """The supply drop from each port label to the far end of its source row's track (module docstring);
        LayoutError at 1 mV or more."""
        self.drop_mv = {}
        for n, xr, w, i in self.drops:
            length = xr - (cols[n] - SUP_W / 2)
            vias = len(_via_grid(self.kit, "Via2", 0, 0, SUP_W, w))
            r = RHO_MN * length / w + R_VIA / vias
            drop = i * r
            self.drop_mv[n] = drop * 1e3
            if drop >= DROP_MAX:
                raise D.LayoutError(f"cp_prop: {n} drop {drop * 1e3:.2f} mV over {length:.1f} um of a {w} um "
                                    f"track at {i * 1e6:.0f} uA is not under {DROP_MAX * 1e3:.0f} mV")

    # ---- the capacitor ------------------------------------------------------------------------------------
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


def _ring_top(kit, y0, y1):
    """The ring's top raised by grid steps until the contacts of its sides keep Cnt_b from those of its bottom
    and top strips at the corners (devices.guard_ring centres each strip's contact row on its own length, so
    a side's first contact may come within Cnt_b of the bottom strip's first one)."""
    a, b, c = kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c")
    w = a + 2 * c
    for _ in range(200):
        side = y1 - y0 - 2 * w
        n = D._cont_count(kit, side)
        span = n * a + (n - 1) * b
        start = D.snap(y0 + w + (side - span) / 2)
        below = start - (y0 + w - c)            # space to the bottom strip's contact row (its top at y0+w-c)
        above = (y1 - w + c) - (start + span)   # to the top strip's contact row
        if below >= b - D.EPS and above >= b - D.EPS:
            return _g(y1)
        y1 = _g(y1 + D.GRID)
    raise D.LayoutError(f"cp_prop: no ring top near {y1} keeps Cnt_b at its corners")


def _via_grid(kit, via, x0, y0, x1, y1):
    """Centres of a via array inside the box: Vn_a squares at a 0.5 um pitch (Vn_b1 0.29 between the vias of
    an array of 3 x 3 or more), 0.1 um inside every edge (Vn_c1 0.05)."""
    a = kit.rule("V1_a" if via == "Via1" else "Vn_a")
    space = kit.rule("V1_b1" if via == "Via1" else "Vn_b1")
    pitch = 0.5
    D.need(kit, pitch - a, "V1_b1" if via == "Via1" else "Vn_b1", f"{via} array space")
    inset = 0.1
    D.need(kit, inset, "Vn_c1", f"{via} array inset")
    assert space <= pitch - a
    nx = int((x1 - x0 - 2 * inset - a) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - 2 * inset - a) / pitch + 1e-6) + 1
    sx = _g(x0 + (x1 - x0 - (nx - 1) * pitch) / 2)
    sy = _g(y0 + (y1 - y0 - (ny - 1) * pitch) / 2)
    return [(_g(sx + i * pitch), _g(sy + j * pitch)) for i in range(nx) for j in range(ny)]


def _via_array(cell, kit, via, x0, y0, x1, y1):
    """A via array between two metal rectangles that both cover the box (drawn by the caller)."""
    a = kit.rule("V1_a" if via == "Via1" else "Vn_a")
    for xv, yv in _via_grid(kit, via, x0, y0, x1, y1):
        D.rect(cell, kit, via, _g(xv - a / 2), _g(yv - a / 2), _g(xv + a / 2), _g(yv + a / 2))


# ---- unit islands ---------------------------------------------------------------------------------------------

def _islands(order, units, supply, w, gap=ISL_GAP):
    """Segments for a row of stacked source units: order holds one letter a unit place, two places an island
    (the left one's drain at the island's left end), and units maps a letter to (drain, mid, cascode gate,
    main gate). A dummy island of the supply stands at each end."""
    if len(order) % 2:
        raise D.LayoutError(f"cp_prop: unit order {order!r} does not fill whole islands")
    dummy = (supply, supply, supply, supply)
    places = [dummy, dummy] + [units[u] for u in order] + [dummy, dummy]
    segs = []
    for k in range(0, len(places), 2):
        (dl, ml, cl, gl), (dr, mr, cr, gr) = places[k], places[k + 1]
        gates = [(cl, L_CASC), (gl, L_MAIN), (gr, L_MAIN), (cr, L_CASC)]
        segs.append((w, gates, [dl, ml, supply, mr, dr], gap))
    return segs


SW_M = 3        # fingers of each steering switch: the schematic's m of xmpsw, xmpdu, xmnsw, xmndd
W_SW_N = 2.5    # a finger's width, NMOS pair (xmnsw, xmndd)
W_SW_P = 5.0    # a finger's width, PMOS pair (xmpsw, xmpdu)
L_SW = 0.13     # their length


def _steering(w, m, src, g_dump, g_out):
    """A steering pair on one island: m fingers of the dump switch (A: dmp, gate g_dump) and m of the output
    switch (B: out, gate g_out) on the shared source src, in the order A B B A A B B A ... (2m fingers; each
    drain column serves the two fingers beside it, so neighbours across a drain are one device), and a dummy on
    the end column's net at each end."""
    seq = ("ABBA" * m)[:2 * m]
    drain = {"A": "dmp", "B": "out"}
    gate = {"A": g_dump, "B": g_out}
    cols = [drain[seq[0]]]
    for i, u in enumerate(seq):
        cols.append(src if i % 2 == 0 else drain[u])
    gates = [(cols[0], L_SW)] + [(gate[u], L_SW) for u in seq] + [(cols[-1], L_SW)]
    return (w, gates, [cols[0]] + cols + [cols[-1]], SEG_GAP)


# PMOS sources, 46 places (0..45 left to right): A xmp0/xmp0c, B xmpu/xmpuc, C xmp1/xmp1c, X a dummy half
P_ORDER = "BBCABBBBBBBBACBBBBBBBBACXBBBBBBBACBBBBBBBBCABB"
# NMOS sources, 26 places: A xmn0/xmn0c, B xmnd/xmndc, T xmbt (its cascode place a dummy on bt), X dummy half
N_ORDER = "TBBBBABBBBBBABBBBBBBABBBBX"


def draw(kit):
    assert P_ORDER.count("A") == 5 and P_ORDER.count("B") == 35 and P_ORDER.count("C") == 5
    assert N_ORDER.count("A") == 3 and N_ORDER.count("B") == 21 and N_ORDER.count("T") == 1
    b = Block(kit)
    b.x_left = 0.0
    y = 0.0
    # NMOS sources: 333 uA of vss (280 uA DN, 40 uA reference, 13 uA buffer tail) on a 3 um Metal2 track
    n_units = {"A": ("nw", "cn0", "nu", "nw"), "B": ("sd", "cnd", "nu", "nw"), "T": ("bt", "bt", "bt", "nw"),
               "X": ("vss", "vss", "vss", "vss")}
    y = b.row(y, "nmos", _islands(N_ORDER, n_units, "vss", 2.0), sup_w=3.0, current=333e-6) + ROW_GAP
    # rppd: pg -> ib (xrp), nu -> nw (xrn), alike
    y = b.resistors(y, [(1.0, 15.0, "pg", "ib"), (1.0, 15.0, "nu", "nw")]) + ROW_GAP
    # small NMOS: the DN steering pair (A xmndd on dnb, B xmnsw on dn: A B B A A B, end dummies) and the
    # buffer's input pair (A xmb1 drain bx gate out, B xmb2 drain and gate dmp: A B B A on bt, bx dummies)
    dn_sw = _steering(W_SW_N, SW_M, "sd", "dnb", "dn")
    pair = (4.0, [("bx", 0.5), ("out", 0.5), ("dmp", 0.5), ("dmp", 0.5), ("out", 0.5), ("bx", 0.5)],
            ["bx", "bx", "bt", "dmp", "bt", "bx", "bx"], SEG_GAP)
    y = b.row(y, "nmos", [dn_sw, pair]) + 2 * ROW_GAP
    y_nw = y
    # small PMOS: the UP steering pair drawn as the DN pair (A xmpdu on up, B xmpsw on upb), and the buffer's
    # mirror (A xmbl1 drain bx, B xmbl2 drain dmp, gates bx: A B B A on vdd, bx dummies)
    up_sw = _steering(W_SW_P, SW_M, "su", "up", "upb")
    mirror = (1.0, [("bx", 0.5)] * 6, ["bx", "bx", "vdd", "dmp", "vdd", "bx", "bx"], SEG_GAP)
    y = b.row(y, "pmos", [up_sw, mirror]) + ROW_GAP
    # PMOS sources: 360 uA of vdd (280 uA UP, 40 uA reference, 40 uA copy) on a 5 um Metal2 track
    p_units = {"A": ("pg", "pa", "ib", "pg"), "B": ("su", "pu", "ib", "pg"), "C": ("nu", "p1", "ib", "pg"),
               "X": ("vdd", "vdd", "vdd", "vdd")}
    y = b.row(y, "pmos", _islands(P_ORDER, p_units, "vdd", 5.0), sup_w=5.0, current=360e-6) + ROW_GAP
    y_top = y
    # one NWell over the PMOS rows' rings
    e = kit.rule("NW_e")
    x0 = min(r[0] for r in b.nwell)
    x1 = max(r[2] for r in b.nwell)
    D.rect(b.cell, kit, "NWell", _g(x0 - e), _g(y_nw - e), _g(x1 + e), _g(y_top - ROW_GAP + e))
    # channel and the dump capacitor xcd (dmp over vss)
    nets = ["vss", "vdd"] + PORTS[:6] + ["dmp", "su", "sd", "pg", "nu", "nw", "bt", "bx"]
    cols = b.channel(nets)
    x_cap = min(cols.values()) - COL_W - 2.0
    b.capacitor(x_cap, 2.0, 18.0, 18.0, "dmp", "vss")
    b.wire_channel(cols, _g(y_top + 2.0))
    return b.cell
