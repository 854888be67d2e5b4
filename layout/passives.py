"""Passive devices of the drawn blocks: the rppd poly resistor and the cap_cmim MIM capacitor of IHP SG13G2.

Both are drawn from the kit's layers and rule values by name (the KLayout rule deck's tech JSON), in the shapes
that the kit's own rppd and cmim cells use, so that Magic's IHP technology extracts them as rppd (poly under
PolyRes, SalBlock, pSD and EXTBlock, with unsalicided poly heads as its terminals) and cap_cmim (MIM over
Metal5; top plate through Vmim to TopMetal1, which LVS lists first).  Each rule that sets a dimension is cited
by its name in the deck; a size below a rule it cites stops the script with a message naming the rule.

    rppd(kit, w, l)      -> Passive: a straight resistor along y, body [0, w] x [0, l], heads below and above
    cap_cmim(kit, w, l)  -> Passive: MIM [0, w] x [0, l]; TopMetal1 top plate, Metal5 bottom plate
    top_via(cell, kit, x0, y0, x1, y1) -> TopVia1 array from a TopMetal1 pad down to a Metal5 pad over that box

kit is devices.load_kit()'s: kit.layer(name) -> (layer, datatype) ("GatPoly", "PolyRes", "Metal1", or a name
of the deck's layer definitions such as "topvia1_drw") and kit.rule(name) -> a rule value in um.  A size below
a rule raises RuleError, a devices.LayoutError, which the layout script reports and exits on.
"""

import math
from dataclasses import dataclass, field

import gdstk

from devices import LayoutError


class RuleError(LayoutError):
    """Geometry below a rule of the kit's deck: stops the layout script with the rule's name."""


@dataclass
class Passive:
    """A drawn passive: its cell and its terminals as (layer name, (x0, y0, x1, y1)) in the cell's um."""
    cell: gdstk.Cell
    pins: dict = field(default_factory=dict)
    w: float = 0.0
    l: float = 0.0


def _grid(kit, name, value):
    g = kit.rule("grid")
    if abs(round(value / g) * g - value) > 1e-9:
        raise RuleError(f"passives: {name} = {value} um is off the {g} um grid (grid)")


def _at_least(what, value, rule, kit, factor=1.0):
    """Stop on a dimension below a rule of the deck (value and rule in um, or um2 with factor)."""
    limit = kit.rule(rule) * factor
    if value < limit - 1e-9:
        raise RuleError(f"passives: {what} = {value:g} is below {rule} = {limit:g}")


def _at_most(what, value, rule, kit):
    limit = kit.rule(rule)
    if value > limit + 1e-9:
        raise RuleError(f"passives: {what} = {value:g} is above {rule} = {limit:g}")


def _rect(cell, kit, layer, x0, y0, x1, y1):
    lay, dt = kit.layer(layer)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
    return (x0, y0, x1, y1)


def _snap(kit, v):
    g = kit.rule("grid")
    return round(v / g) * g


def rppd(kit, w, l, name=None):
    """A straight rppd of body w x l (um), along y.  Terminal 'a' is the head below the body (y < 0), 'b' the
    head above (y > l), each a Metal1 strap over a row of square contacts.  The substrate under it is the third
    terminal (bn): the block ties it."""
    _grid(kit, "rppd w", w)
    _grid(kit, "rppd l", l)
    _at_least("rppd w (GatPoly width of the body)", w, "Rppd_a", kit)
    _at_least("rppd l (SalBlock length)", l, "Rppd_e", kit)
    cell = gdstk.Cell(name or f"rppd_w{w:g}_l{l:g}".replace(".", "p"))
    cnt, cnt_space = kit.rule("Cnt_a"), kit.rule("Cnt_b")   # square contact size (Cnt.a: min and max) and space
    poly_over_cnt = kit.rule("Cnt_d")                      # GatPoly enclosure of Cont
    sal_to_cnt = kit.rule("Sal_e")                         # SalBlock space to Cont; Rppd.c: exactly this
    sal_over_poly = kit.rule("Sal_c")                      # SalBlock extension over GatPoly (sides of the body)
    m1_over_cnt = kit.rule("M1_c1")                        # Metal1 endcap enclosure of Cont, taken all round
    # implant and EXTBlock margin around the poly: pSD enclosure (Rppd.b), EXTBlock enclosure (Rppd.d), and
    # the SalBlock's own side extension so that one rectangle covers all three
    margin = max(kit.rule("Rppd_b"), kit.rule("Rppd_d"), sal_over_poly)
    head = sal_to_cnt + cnt + poly_over_cnt                # poly from the body's end to the head's far edge
    # body: GatPoly with PolyRes over it and SalBlock across it (the kit's rppd cell draws both)
    _rect(cell, kit, "GatPoly", 0, -head, w, l + head)
    _rect(cell, kit, "PolyRes", 0, 0, w, l)
    _rect(cell, kit, "SalBlock", -sal_over_poly, 0, w + sal_over_poly, l)
    _rect(cell, kit, "pSD", -margin, -head - margin, w + margin, l + head + margin)
    _rect(cell, kit, "EXTBlock", -margin, -head - margin, w + margin, l + head + margin)
    # contacts: as many squares as fit across w inside the poly enclosure, centred
    span = w - 2 * poly_over_cnt
    n = max(1, int(math.floor((span + cnt_space) / (cnt + cnt_space) + 1e-9)))
    _at_least("rppd contact span (w less 2 Cnt_d)", span, "Cnt_a", kit)
    x0 = _snap(kit, (w - (n * cnt + (n - 1) * cnt_space)) / 2)
    pins = {}
    for term, yc0 in (("a", -sal_to_cnt - cnt), ("b", l + sal_to_cnt)):
        for i in range(n):
            xc = x0 + i * (cnt + cnt_space)
            _rect(cell, kit, "Cont", xc, yc0, xc + cnt, yc0 + cnt)
        box = (x0 - m1_over_cnt, yc0 - m1_over_cnt, x0 + n * cnt + (n - 1) * cnt_space + m1_over_cnt,
               yc0 + cnt + m1_over_cnt)
        _at_least("rppd head Metal1 width", box[3] - box[1], "M1_a", kit)
        pins[term] = ("Metal1", _rect(cell, kit, "Metal1", *box))
    return Passive(cell, pins, w, l)


def cap_cmim(kit, w, l, name=None, strap=None):
    """A cap_cmim of MIM w x l (um).  Terminal 'top' is the TopMetal1 plate over the Vmim array; 'bottom' the
    Metal5 plate, which encloses the MIM by Mim_c.  strap = (side, width) draws the top plate out past the
    bottom plate's edge on side 'N', 'S', 'E' or 'W' as a TopMetal1 strap of that width (for the block's
    TopVia1 down to its own wiring); the strap's end is pins['top_strap']."""
    _grid(kit, "cap_cmim w", w)
    _grid(kit, "cap_cmim l", l)
    _at_least("cap_cmim w", w, "Mim_a", kit)
    _at_least("cap_cmim l", l, "Mim_a", kit)
    _at_least("cap_cmim area (um2)", w * l, "Mim_f", kit)
    _at_most("cap_cmim area (um2)", w * l, "Mim_g", kit)
    cell = gdstk.Cell(name or f"cap_cmim_w{w:g}_l{l:g}".replace(".", "p"))
    via, via_over = kit.rule("TV1_a"), kit.rule("Mim_d")     # Vmim square (TopVia1 size) and MIM enclosure
    tm1_over = kit.rule("TV1_d")                             # TopMetal1 enclosure of the vias
    # Vmim pitch: twice TV1_b between vias, as the kit's cmim cell draws them (Magic merges the array into one
    # contact region)
    via_space = 2 * kit.rule("TV1_b")
    m5_over = kit.rule("Mim_c")
    _rect(cell, kit, "MIM", 0, 0, w, l)
    bottom = _rect(cell, kit, "Metal5", -m5_over, -m5_over, w + m5_over, l + m5_over)
    pitch = via + via_space
    nx = int(math.floor((w - 2 * via_over + via_space) / pitch + 1e-9))
    ny = int(math.floor((l - 2 * via_over + via_space) / pitch + 1e-9))
    if nx < 1 or ny < 1:
        raise RuleError(f"passives: cap_cmim {w} x {l} holds no Vmim at Mim_d = {via_over} (TV1_a = {via})")
    ox = _snap(kit, (w - (nx * pitch - via_space)) / 2)
    oy = _snap(kit, (l - (ny * pitch - via_space)) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * pitch, oy + j * pitch
            _rect(cell, kit, "Vmim", x, y, x + via, y + via)
    # top plate: the vias' extent plus TV1_d, inside the MIM (TopMetal1 outside a MIM keeps Mim_e from it)
    tx0, ty0 = ox - tm1_over, oy - tm1_over
    tx1, ty1 = ox + nx * pitch - via_space + tm1_over, oy + ny * pitch - via_space + tm1_over
    _at_least("cap_cmim top plate width", min(tx1 - tx0, ty1 - ty0), "TM1_a", kit)
    pins = {"top": ("TopMetal1", _rect(cell, kit, "TopMetal1", tx0, ty0, tx1, ty1)), "bottom": ("Metal5", bottom)}
    if strap:
        side, sw = strap
        _at_least("cap_cmim top strap width", sw, "TM1_a", kit)
        reach = m5_over + kit.rule("TM1_b")     # clear of the bottom plate's edge by a TopMetal1 space
        cx, cy = _snap(kit, w / 2), _snap(kit, l / 2)
        box = {"N": (cx - sw / 2, ty0, cx + sw / 2, l + reach + sw),
               "S": (cx - sw / 2, -reach - sw, cx + sw / 2, ty1),
               "E": (tx0, cy - sw / 2, w + reach + sw, cy + sw / 2),
               "W": (-reach - sw, cy - sw / 2, tx1, cy + sw / 2)}[side]
        box = tuple(_snap(kit, v) for v in box)
        _rect(cell, kit, "TopMetal1", *box)
        end = {"N": (box[0], box[3] - sw, box[2], box[3]), "S": (box[0], box[1], box[2], box[1] + sw),
               "E": (box[2] - sw, box[1], box[2], box[3]), "W": (box[0], box[1], box[0] + sw, box[3])}[side]
        pins["top_strap"] = ("TopMetal1", end)
    return Passive(cell, pins, w, l)


def top_via(cell, kit, x0, y0, x1, y1):
    """TopVia1 squares (TV1_a, space TV1_b) from TopMetal1 down to Metal5 over the box, which is the TopMetal1
    pad; the vias keep TV1_d inside it and the Metal5 pad encloses them by TV1_c.  Returns the Metal5 pad."""
    for v in (x0, y0, x1, y1):
        _grid(kit, "top_via edge", v)
    a, b, d, c = kit.rule("TV1_a"), kit.rule("TV1_b"), kit.rule("TV1_d"), kit.rule("TV1_c")
    _at_least("top_via TopMetal1 pad width", min(x1 - x0, y1 - y0), "TM1_a", kit)
    nx = int(math.floor((x1 - x0 - 2 * d + b) / (a + b) + 1e-9))
    ny = int(math.floor((y1 - y0 - 2 * d + b) / (a + b) + 1e-9))
    if nx < 1 or ny < 1:
        raise RuleError(f"passives: top_via pad {x1 - x0:g} x {y1 - y0:g} holds no TopVia1 (TV1_a + 2 TV1_d)")
    ox = _snap(kit, x0 + (x1 - x0 - (nx * (a + b) - b)) / 2)
    oy = _snap(kit, y0 + (y1 - y0 - (ny * (a + b) - b)) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (a + b), oy + j * (a + b)
            _rect(cell, kit, "topvia1_drw", x, y, x + a, y + a)
    _rect(cell, kit, "TopMetal1", x0, y0, x1, y1)
    return _rect(cell, kit, "Metal5", ox - c, oy - c, ox + nx * (a + b) - b + c, oy + ny * (a + b) - b + c)
