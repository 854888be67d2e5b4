"""Device and wiring pieces of the drawn blocks (pfd, cp_prop, cp_int), drawn from the IHP SG13G2 kit's own
layer numbers and rule values.

Layers come from the layer definition that the kit's KLayout DRC deck reads
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc); rule values, in um, by name from
sg13g2_tech_default.json beside it. Every dimension below cites its rule by that name (Cnt_a, Gat_c, M1_b, ...).
Geometry drawn under a rule it cites raises LayoutError at the point of drawing; so does a missing kit file.
All coordinates are um; every rectangle edge must lie on the kit's 5 nm grid ("grid").

API (stable: other block modules import it; names are not changed once committed)

    kit = load_kit(pdk_root=None)      Kit from $PDK_ROOT (or the given folder); LayoutError if a file is missing
    kit.layer(name) -> (layer, dtype)  'Activ', 'GatPoly', 'Cont', 'pSD', 'NWell', 'Metal1'..'Metal5',
                                       'Via1'..'Via4', 'Metal1.pin', 'Metal1.text', or a layers_def.drc name
                                       such as 'extblock_drw'
    kit.rule(name) -> float            a rule value by its name in the kit's rule deck, e.g. kit.rule('Cnt_a')
    LayoutError                        the one exception this module raises
    need(kit, value, rule, what)       raise LayoutError if value < kit.rule(rule) (a check a caller may reuse)

    rect(cell, kit, layer, x0, y0, x1, y1)            one rectangle, on the grid (no rule check)
    strap(cell, kit, layer, x0, y0, x1, y1)           a metal rectangle, its width checked (M1_a / Mn_a)
    wire(cell, kit, layer, points, width)             a Manhattan path of straps through points [(x, y), ...]
    mos(cell, kit, kind, x, y, w, l, nf=1, gap=None, pitch=None, contacts=None, poly_bot=None,
        poly_top=None, implant=True, well=True) -> Mos     a transistor of nf fingers (see its docstring)
    poly_contact(cell, kit, x, y)                     GatPoly pad, Cont and Metal1 pad centred at (x, y)
    via_stack(cell, kit, x, y, bottom, top, ...)      vias from metal 'bottom' up to metal 'top', with pads
    ptap(cell, kit, x0, y0, x1, y1)                   substrate tie: P+ Activ (pSD), Cont row(s), Metal1
    ntap(cell, kit, x0, y0, x1, y1, well=True)        well tie: N+ Activ in NWell, Cont row(s), Metal1
    guard_ring(cell, kit, kind, x0, y0, x1, y1, width)  a ring of ptap ('p') or ntap ('n') of that width
                                                      (outer edge of the Activ at x0..x1, y0..y1)
    label(cell, kit, metal, text, x0, y0, x1, y1)     a port: drawn metal, a pin shape and the label text on the
                                                      metal's pin datatype (Metal1 8/2): Magic's reading of the
                                                      kit's GDS makes a port only of a label there (8/25 text
                                                      names a net but is no port; checked with signoff extract)

A Mos returned by mos() has
    .sd     list of nf+1 source/drain columns, left to right: (x_centre, y0, y1) of its Metal1 strip,
            or None where the column is not contacted (a series node)
    .gates  list of nf gate x centres
    .poly   (y_bottom, y_top) of the gate fingers
    .box    (x0, y0, x1, y1) of the Activ
"""
import json
import math
import os
import re
from pathlib import Path

import gdstk

GRID = 0.005
EPS = 1e-6

# friendly names -> names in layers_def.drc
_ALIASES = {
    "Activ": "activ_drw", "GatPoly": "gatpoly_drw", "Cont": "cont_drw", "pSD": "psd_drw", "nSD": "nsd_drw",
    "NWell": "nwell_drw", "Substrate": "substrate_drw", "ThickGateOx": "thickgateox_drw",
    "Metal1": "metal1_drw", "Metal2": "metal2_drw", "Metal3": "metal3_drw", "Metal4": "metal4_drw",
    "Metal5": "metal5_drw", "Via1": "via1_drw", "Via2": "via2_drw", "Via3": "via3_drw", "Via4": "via4_drw",
    "TopMetal1": "topmetal1_drw", "MIM": "mim_drw", "Vmim": "vmim_drw", "EXTBlock": "extblock_drw",
    "SalBlock": "salblock_drw", "RES": "res_drw", "PolyRes": "polyres_drw",
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


class LayoutError(Exception):
    """A missing kit file or layer map, or geometry below a rule of the kit."""


class Kit:
    """The kit's layer numbers (from layers_def.drc) and rule values (from sg13g2_tech_default.json)."""

    def __init__(self, layers, rules, root):
        self.layers, self.rules, self.root = layers, rules, root

    def layer(self, name):
        key = _ALIASES.get(name, name)
        if name.endswith(".pin") or name.endswith(".text"):
            base, kind = name.rsplit(".", 1)
            key = _ALIASES.get(base, base).replace("_drw", "") + "_" + kind
        if key not in self.layers:
            raise LayoutError(f"layer {name!r} ({key}) is not in the kit's layer map {self.root}")
        return self.layers[key]

    def rule(self, name):
        if name not in self.rules:
            raise LayoutError(f"rule {name!r} is not in the kit's rule values (sg13g2_tech_default.json)")
        return float(self.rules[name])


def load_kit(pdk_root=None):
    """Read the kit's layer map and rule values; LayoutError with the missing path if either is absent."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set and no kit folder was given (--pdk)")
    decks = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    layers_file, rules_file = decks / "layers_def.drc", decks / "sg13g2_tech_default.json"
    for f, what in ((layers_file, "layer map"), (rules_file, "rule values")):
        if not f.is_file():
            raise LayoutError(f"kit {what} not found: {f}")
    layers = {}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|polygons|labels)\((\d+),\s*(\d+)\)", re.M)
    for name, number, dtype in pattern.findall(layers_file.read_text()):
        layers[name] = (int(number), int(dtype))
    if "activ_drw" not in layers or "metal1_drw" not in layers:
        raise LayoutError(f"kit layer map {layers_file} holds no layer definitions")
    try:
        rules = json.loads(rules_file.read_text())["drc_rules"]
    except (ValueError, KeyError) as e:
        raise LayoutError(f"kit rule values {rules_file} unreadable: {e}") from None
    return Kit(layers, rules, str(decks))


# ---------------------------------------------------------------------------------------------------------
# checks

def need(kit, value, rule, what, factor=1.0, plus=0.0):
    """Raise LayoutError if value < factor * rule + plus (all um)."""
    floor = factor * kit.rule(rule) + plus
    if value < floor - EPS:
        raise LayoutError(f"{what}: {value:.3f} um is below rule {rule} ({floor:.3f} um)")


def _on_grid(v):
    return abs(v / GRID - round(v / GRID)) < 1e-4


def snap(v):
    """Down to the 5 nm grid."""
    return math.floor(v / GRID + 1e-6) * GRID


def rect(cell, kit, layer, x0, y0, x1, y1):
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    for v in (x0, y0, x1, y1):
        if not _on_grid(v):
            raise LayoutError(f"{layer} edge at {v:.4f} um is off the kit's {GRID} um grid (rule grid)")
    n, d = kit.layer(layer)
    r = gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)), layer=n, datatype=d)
    cell.add(r)
    return r


def _metal_rules(layer):
    """(width rule, space rule) of a metal."""
    return ("M1_a", "M1_b") if layer == "Metal1" else ("Mn_a", "Mn_b")


def strap(cell, kit, layer, x0, y0, x1, y1):
    """A metal rectangle whose width (smaller side) is checked against M1_a (Metal1) or Mn_a (Metal2-5)."""
    wr, _ = _metal_rules(layer)
    need(kit, min(abs(x1 - x0), abs(y1 - y0)), wr, f"{layer} strap at ({x0:.3f}, {y0:.3f})")
    return rect(cell, kit, layer, x0, y0, x1, y1)


def wire(cell, kit, layer, points, width):
    """A Manhattan wire of the given width through points, drawn as overlapping straps (square ends extended
    by half the width, so corners are filled)."""
    h = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > EPS and abs(ya - yb) > EPS:
            raise LayoutError(f"{layer} wire segment ({xa},{ya})-({xb},{yb}) is not Manhattan")
        strap(cell, kit, layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


# ---------------------------------------------------------------------------------------------------------
# contacts and vias

def _cont_count(kit, length):
    """Contacts of Cnt_a at Cnt_b spacing in a run of Activ of that length (Cnt_c enclosure at both ends)."""
    a, b, c = kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c")
    return max(0, int(math.floor((length - 2 * c + b) / (a + b) + 1e-6)))


def _cont_column(cell, kit, xc, y0, y1):
    """A column of contacts centred at xc along y0..y1 (the Activ run), centred; returns (first, last) y."""
    a, b = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    n = _cont_count(kit, y1 - y0)
    if n < 1:
        need(kit, y1 - y0, "Cnt_a", f"contact run at x {xc:.3f}", plus=2 * kit.rule("Cnt_c"))
    span = n * a + (n - 1) * b
    start = snap(y0 + (y1 - y0 - span) / 2)
    for i in range(n):
        yb = start + i * (a + b)
        rect(cell, kit, "Cont", xc - a / 2, yb, xc + a / 2, yb + a)
    return start, start + span


def poly_contact(cell, kit, x, y, m1_long="y"):
    """GatPoly pad (Cont_a + 2 Cnt_d), one Cont (Cnt_a), Metal1 pad with M1_c1 endcaps along m1_long and area
    at least M1_d, centred at (x, y). Returns the Metal1 pad (x0, y0, x1, y1)."""
    a, d = kit.rule("Cnt_a"), kit.rule("Cnt_d")
    p = a / 2 + d
    rect(cell, kit, "GatPoly", x - p, y - p, x + p, y + p)
    rect(cell, kit, "Cont", x - a / 2, y - a / 2, x + a / 2, y + a / 2)
    return _m1_pad(cell, kit, x, y, m1_long)


def _m1_pad(cell, kit, x, y, long="y"):
    """Metal1 landing for a Cont and a Via1 at (x, y): V1_c each side, V1_c1 endcaps along 'long', M1_d area."""
    v = kit.rule("V1_a")
    half_w = v / 2 + kit.rule("V1_c")
    half_w = snap(half_w + GRID * 0.999) if not _on_grid(half_w) else half_w
    half_l = v / 2 + kit.rule("V1_c1")
    area = kit.rule("M1_d")
    if 4 * half_w * half_l < area:
        half_l = math.ceil(area / (4 * half_w) / GRID - 1e-6) * GRID
    hx, hy = (half_w, half_l) if long == "y" else (half_l, half_w)
    rect(cell, kit, "Metal1", x - hx, y - hy, x + hx, y + hy)
    return (x - hx, y - hy, x + hx, y + hy)


def via_stack(cell, kit, x, y, bottom="Metal1", top="Metal2", long="y", pads=True):
    """Vias (Via1: V1_a, Via2..: Vn_a) from metal 'bottom' to metal 'top' centred at (x, y), with pads on every
    metal: enclosure V1_c / Vn_c on the sides and V1_c1 / Vn_c1 endcaps along 'long' ('x' or 'y'). The pads are
    the smallest legal ones; a pad left alone must be joined to a wire for the area rules (M1_d, Mn_d).
    pads=False draws the vias only. Returns the top pad (x0, y0, x1, y1)."""
    i0, i1 = METALS.index(bottom), METALS.index(top)
    if i1 <= i0:
        raise LayoutError(f"via stack from {bottom} to {top}: top must lie above bottom")
    out = None
    for i in range(i0, i1):
        via = VIAS[i]
        a = kit.rule("V1_a" if i == 0 else "Vn_a")
        rect(cell, kit, via, x - a / 2, y - a / 2, x + a / 2, y + a / 2)
        if not pads:
            continue
        # lower metal: V1_c / V1_c1 (Metal1 around Via1), Vn_c / Vn_c1 (Metal(n) around Via(n));
        # upper metal: Mn_c with a Vn_c1 endcap (M2.c / M2.c1 and up: Metal(n+1) around Via(n))
        lower = ("V1_c", "V1_c1") if i == 0 else ("Vn_c", "Vn_c1")
        for m, (side, end) in ((METALS[i], lower), (METALS[i + 1], ("Mn_c", "Vn_c1"))):
            hs = _up(a / 2 + kit.rule(side))
            he = _up(a / 2 + kit.rule(end))
            wr, _ = _metal_rules(m)
            need(kit, 2 * hs, wr, f"{m} pad of {via} at ({x:.3f}, {y:.3f})")
            if m not in (bottom, top):          # a pad only passed through: its own area (Mn_d)
                he = max(he, _up(kit.rule("Mn_d") / (4 * hs)))
            hx, hy = (hs, he) if long == "y" else (he, hs)
            out = rect(cell, kit, m, x - hx, y - hy, x + hx, y + hy)
    if out is None:
        return None
    (x0, y0), (x1, y1) = out.bounding_box()
    return (x0, y0, x1, y1)


def _up(v):
    return math.ceil(v / GRID - 1e-6) * GRID


# ---------------------------------------------------------------------------------------------------------
# transistors

class Mos:
    def __init__(self, sd, gates, poly, box):
        self.sd, self.gates, self.poly, self.box = sd, gates, poly, box


def mos(cell, kit, kind, x, y, w, l, nf=1, gap=None, pitch=None, contacts=None, poly_bot=None, poly_top=None,
        implant=True, well=True):
    """One MOS transistor of nf fingers, gates vertical (GatPoly along y), Activ from (x, y) up by w.

    kind      'nmos' or 'pmos' (sg13_lv: thin oxide)
    w, l      finger width and gate length, um: w a multiple of 10 nm (the PCell's finger rule) and at least
              Act_a; l at least Gat_a. A finger under Cnt_a + 2 Cnt_c (0.30 um) gets Activ pads of that
              height at its contacts (as the kit's PCell draws it), whose edge must stay Gat_d from the gate.
    gap       contact edge to gate edge (default the least: Cnt_f; Cnt_c + Gat_d for a narrow finger)
    pitch     gate centre to gate centre (default l + 2 gap + Cnt_a); its gap is checked against Gat_b
    contacts  nf+1 booleans: which source/drain columns get contacts and a Metal1 strip (default all); the
              Activ ends Cnt_c beyond the end columns' contacts (Act_c is checked) whether contacted or not
    poly_bot, poly_top   GatPoly beyond the Activ below and above (default and least Gat_c)
    implant   pmos: draw pSD around the Activ (pSD_i beyond the gate ends, pSD_c elsewhere)
    well      pmos: draw NWell around the Activ (NW_c)
    The Metal1 strips cover the contacts with M1_c at the sides and M1_c1 endcaps; the caller extends them.
    """
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"mos kind {kind!r}: 'nmos' or 'pmos'")
    a, c, f = kit.rule("Cnt_a"), kit.rule("Cnt_c"), kit.rule("Cnt_f")
    need(kit, l, "Gat_a", f"{kind} gate length")
    need(kit, w, "Act_a", f"{kind} finger width")
    if abs(w * 100 - round(w * 100)) > 1e-4:
        raise LayoutError(f"{kind} finger width {w} um is not a multiple of 10 nm (PCell finger rule)")
    if nf < 1:
        raise LayoutError(f"{kind} with {nf} fingers")
    contacts = [True] * (nf + 1) if contacts is None else list(contacts)
    if len(contacts) != nf + 1:
        raise LayoutError(f"{kind}: {len(contacts)} contact flags for {nf + 1} source/drain columns")
    pad_h = a + 2 * c                     # Activ height a contact needs (Cnt_a, Cnt_c)
    narrow = w < pad_h - EPS
    if gap is None:
        gap = (c + kit.rule("Gat_d")) if narrow else f
    if narrow:
        need(kit, gap, "Gat_d", f"{kind} narrow finger: contact pad to gate", plus=c)
    else:
        need(kit, gap, "Cnt_f", f"{kind} contact to gate")
    pitch = l + 2 * gap + a if pitch is None else pitch
    if nf > 1:
        need(kit, pitch - l, "Gat_b", f"{kind} gate spacing")
        if any(contacts[1:-1]):
            need(kit, (pitch - l - a) / 2, "Cnt_f", f"{kind} inner contact to gate")
    end = gap + a + c
    need(kit, end, "Act_c", f"{kind} Activ beyond the gate")
    pb = kit.rule("Gat_c") if poly_bot is None else poly_bot
    pt = kit.rule("Gat_c") if poly_top is None else poly_top
    need(kit, pb, "Gat_c", f"{kind} gate end cap below")
    need(kit, pt, "Gat_c", f"{kind} gate end cap above")

    xs = [x + end + l / 2 + i * pitch for i in range(nf)]                     # gate centres
    x1 = xs[-1] + l / 2 + end
    rect(cell, kit, "Activ", x, y, x1, y + w)
    sd_x = [x + c + a / 2] + [g + pitch / 2 for g in xs[:-1]] + [x1 - c - a / 2]
    sd = []
    ylo, yhi = y, y + w
    if narrow:
        ylo = snap(y + w / 2 - pad_h / 2)
        yhi = ylo + pad_h
    m1c1 = kit.rule("M1_c1")
    for xc, has in zip(sd_x, contacts):
        if not has:
            sd.append(None)
            continue
        if narrow:
            rect(cell, kit, "Activ", xc - a / 2 - c, ylo, xc + a / 2 + c, yhi)
        c0, c1 = _cont_column(cell, kit, xc, ylo, yhi)
        m0, m1 = c0 - m1c1, c1 + m1c1                 # M1_c1 endcaps, M1_c (0) at the sides
        short = _up(kit.rule("M1_d") / a) - (m1 - m0)  # a strip alone must hold M1_d of area
        if short > EPS:
            m0, m1 = m0 - _up(short / 2), m1 + _up(short / 2)
        rect(cell, kit, "Metal1", xc - a / 2, m0, xc + a / 2, m1)
        sd.append((xc, m0, m1))
    for g in xs:
        rect(cell, kit, "GatPoly", g - l / 2, y - pb, g + l / 2, y + w + pt)
    if kind == "pmos":
        ei, ec = kit.rule("pSD_i"), kit.rule("pSD_c")
        if implant:
            rect(cell, kit, "pSD", x - ec, min(ylo, y) - ei, x1 + ec, max(yhi, y + w) + ei)
        if well:
            e = kit.rule("NW_c")
            rect(cell, kit, "NWell", x - e, min(ylo, y) - e, x1 + e, max(yhi, y + w) + e)
    return Mos(sd, xs, (y - pb, y + w + pt), (x, y, x1, y + w))


# ---------------------------------------------------------------------------------------------------------
# taps and rings

def _tap(cell, kit, x0, y0, x1, y1):
    """Activ with contacts over its length (one or more rows), Metal1 over it; LU.d/LU.d1 ask for contacts
    along the whole tie, so the rows run its full length."""
    need(kit, min(x1 - x0, y1 - y0), "Act_a", "tap Activ width")
    need(kit, min(x1 - x0, y1 - y0), "Cnt_a", "tap Activ width for a contact", plus=2 * kit.rule("Cnt_c"))
    rect(cell, kit, "Activ", x0, y0, x1, y1)
    a, b = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        rows = _cont_count(kit, y1 - y0)
        span = rows * a + (rows - 1) * b
        yb = snap(y0 + (y1 - y0 - span) / 2)
        for r in range(rows):
            ys = yb + r * (a + b)
            _cont_row_x(cell, kit, x0, x1, ys + a / 2)
    else:
        cols = _cont_count(kit, x1 - x0)
        span = cols * a + (cols - 1) * b
        xb = snap(x0 + (x1 - x0 - span) / 2)
        for k in range(cols):
            _cont_column(cell, kit, xb + k * (a + b) + a / 2, y0, y1)
    rect(cell, kit, "Metal1", x0, y0, x1, y1)


def _cont_row_x(cell, kit, x0, x1, yc):
    a, b = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    n = _cont_count(kit, x1 - x0)
    span = n * a + (n - 1) * b
    start = snap(x0 + (x1 - x0 - span) / 2)
    for i in range(n):
        xb = start + i * (a + b)
        rect(cell, kit, "Cont", xb, yc - a / 2, xb + a, yc + a / 2)


def ptap(cell, kit, x0, y0, x1, y1):
    """Substrate tie (vss): P+ Activ with pSD around it (pSD_c), contacts and Metal1 over its length."""
    _tap(cell, kit, x0, y0, x1, y1)
    e = kit.rule("pSD_c")
    rect(cell, kit, "pSD", x0 - e, y0 - e, x1 + e, y1 + e)
    need(kit, min(x1 - x0, y1 - y0) + 2 * e, "pSD_a", "ptap pSD width")


def ntap(cell, kit, x0, y0, x1, y1, well=True):
    """Well tie: N+ Activ (no pSD) with contacts and Metal1 over its length, in NWell (NW_e) if well."""
    _tap(cell, kit, x0, y0, x1, y1)
    if well:
        e = kit.rule("NW_e")
        rect(cell, kit, "NWell", x0 - e, y0 - e, x1 + e, y1 + e)
        need(kit, min(x1 - x0, y1 - y0) + 2 * e, "NW_a", "ntap NWell width")


def guard_ring(cell, kit, kind, x0, y0, x1, y1, width=None):
    """A closed ring of ptap (kind 'p') or ntap ('n'); x0..x1, y0..y1 is the outer edge of its Activ, width
    its Activ width (default Cnt_a + 2 Cnt_c). For 'n' the NWell covers the ring (NW_e); the caller draws the
    NWell of what it encloses."""
    tap = ptap if kind == "p" else ntap if kind == "n" else None
    if tap is None:
        raise LayoutError(f"guard ring kind {kind!r}: 'p' or 'n'")
    w = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c") if width is None else width
    need(kit, x1 - x0, "Act_b", "guard ring inner opening", plus=2 * w)
    need(kit, y1 - y0, "Act_b", "guard ring inner opening", plus=2 * w)
    tap(cell, kit, x0, y0, x1, y0 + w)
    tap(cell, kit, x0, y1 - w, x1, y1)
    # the sides run between the bottom and top strips, touching them
    _side = lambda xa: tap(cell, kit, xa, y0 + w, xa + w, y1 - w)
    if y1 - y0 - 2 * w > kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c") - EPS:
        _side(x0)
        _side(x1 - w)
    else:
        rect(cell, kit, "Activ", x0, y0, x0 + w, y1)
        rect(cell, kit, "Activ", x1 - w, y0, x1, y1)


# ---------------------------------------------------------------------------------------------------------
# ports

def label(cell, kit, metal, text, x0, y0, x1, y1):
    """A port: a pin rectangle on the metal's pin datatype ('Metal1.pin': 8/2) over drawn metal, and the label
    text at its centre on the same pin layer, which Magic's GDS reading of the kit turns into a port."""
    strap(cell, kit, metal, x0, y0, x1, y1)
    rect(cell, kit, metal + ".pin", x0, y0, x1, y1)
    n, d = kit.layer(metal + ".pin")
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=n, texttype=d))
