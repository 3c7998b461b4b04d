# Drawing primitives shared by the leaves' layout scripts (layout/NAME.py): the kit's layers, one
# cell on the kit's 5 nm grid, boxes and via cuts, the kit's PCells made once and placed, and a
# stop with exit status 1. Each script keeps its own placement, matching and wiring.
#
#     sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
#     import kit
#     from kit import UM, L, PIN, TXT, ly, fail, grid, box, via, pcell, place, pin
#     top, OUT = kit.start("NAME")            # the cell, and the GDS it is written to ($GDS)
import os
import sys

import pya

UM = 1000                      # database units a micrometre

# GDS layer and datatype of the drawing layers, and of pins and plain labels.
L = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0),
         m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
         tgo=(44, 0), psd=(14, 0), sub=(40, 0), nwell=(31, 0))
PIN = {"m1": (8, 2), "m2": (10, 2), "m4": (50, 2)}
TXT = {"m2": (10, 25), "m4": (50, 25)}

ly = pya.Layout()
ly.dbu = 1.0 / UM
ly.technology_name = "sg13g2"
top = None
OUT = None
_pcells = {}


def start(name):
    """The script's one top cell, and the GDS it is written to ($GDS, else build/gds/NAME.gds)."""
    global top, OUT
    top = ly.create_cell(name)
    OUT = os.environ.get("GDS", "build/gds/%s.gds" % name)
    return top, OUT


def fail(message):
    """Stops with exit status 1 (KLayout ends a script that raises SystemExit with status 0)."""
    sys.stderr.write("%s: %s\n" % (os.path.basename(OUT or "layout"), message))
    sys.exit(1)


def grid(v):
    """A length in um, in database units on the kit's 5 nm drawing grid."""
    return 5 * round(v * UM / 5)


def box(layer, x0, y0, x1, y1):
    """A rectangle on a drawing layer (L), its corners in um in either order."""
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    top.shapes(ly.layer(*L[layer])).insert(pya.Box(grid(x0), grid(y0), grid(x1), grid(y1)))


def via(layer, x, y, size=0.19):
    """A square cut (0.19 um for Via1..Via4) centred at (x, y)."""
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(kind, params):
    """One variant of a kit PCell (library SG13_dev; parameters as strings such as '2u'), made
    once and reused."""
    key = (kind,) + tuple(sorted(params.items()))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(kind, "SG13_dev", params)
    return _pcells[key]


def place(kind, x, y, params):
    """The PCell at (x, y) um; returns the x of its Metal1 strips, left to right (source, drain,
    source, ... for a transistor)."""
    cell = pcell(kind, params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(grid(x), grid(y))))
    strips = pya.Region(cell.begin_shapes_rec(ly.layer(*L["m1"]))).merged()
    return sorted(x + b.bbox().center().x / UM for b in strips.each())


def pin(layer, text, x, y):
    """A port: a 0.3 um pin shape and its text on the layer's pin datatype (Magic reads those as
    ports), at (x, y) on that layer's metal."""
    top.shapes(ly.layer(*PIN[layer])).insert(pya.Box(grid(x - 0.15), grid(y - 0.15), grid(x + 0.15), grid(y + 0.15)))
    top.shapes(ly.layer(*PIN[layer])).insert(pya.Text(text, grid(x), grid(y)))


def ring(W, H, sides=True):
    """A substrate ring around the box (0, 0)..(W, H) um: the kit's ptap1 1 um wide on its four
    sides (sides=False where the script places them itself), the corners closed with Activ, pSD and
    Metal1 (no contacts)."""
    if sides:
        place("ptap1", 0, 0, dict(w="1u", l="%gu" % H))
        place("ptap1", W - 1.0, 0, dict(w="1u", l="%gu" % H))
        place("ptap1", 1.5, 0, dict(w="%gu" % (W - 3.0), l="1u"))
        place("ptap1", 1.5, H - 1.0, dict(w="%gu" % (W - 3.0), l="1u"))
    for x0 in (1.0, W - 1.5):
        for y0 in (0.0, H - 1.0):
            for layer in ("activ", "sub"):
                box(layer, x0 - 0.1, y0 + 0.2, x0 + 0.6, y0 + 0.8)
            box("m1", x0 - 0.6, y0 + 0.2, x0 + 1.1, y0 + 0.8)
            box("psd", x0 - 0.1, y0 - 0.03, x0 + 0.6, y0 + 1.03)


# ---- Transistors with their terminals on Metal2 pads and straps, as vi_conv and cas_bias draw
# them; terms collects each terminal for the script's own wiring.
terms = []                      # (net, x0, x1, y): a Metal2 strap (x0 < x1) or pad (x0 == x1)


def shapes(cell, layer, trans=pya.Trans()):
    reg = pya.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged().transformed(trans)
    return sorted([b.bbox() for b in reg.each()], key=lambda b: (b.left, b.bottom))


def pad(net, x, y):
    """A Metal2 pad with a via on the Metal1 below it at (x, y): a terminal."""
    via("v1", x, y)
    box("m2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    terms.append((net, x, x, y))


def mos(kind, x, y, w, l, ng, gate, drain, source):
    """A transistor (kit PCell) at (x, y), its Activ's lower left corner. Drains (odd Metal1 strips)
    and sources (even strips) on Metal2, its gate fingers joined by a poly bar over their top with a
    Metal1 bar on it and a Metal2 pad 1 um past the fingers. Returns its Activ's right edge."""
    params = dict(w="%gu" % w, l="%gu" % l, ng=str(ng))
    cell = pcell(kind, params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(grid(x), grid(y))))
    act = shapes(cell, L["activ"])[0]
    aw = act.width() / UM
    xs = [x + b.center().x / UM for b in shapes(cell, L["m1"])]
    wf = w / ng
    top_y = y + wf
    if ng == 1:                                   # a pad on each strip
        for xi, net in ((xs[0], source), (xs[1], drain)):
            box("m1", xi - 0.145, y + wf / 2 - 0.2, xi + 0.145, y + wf / 2 + 0.2)
            pad(net, xi, y + wf / 2)
    else:                                         # straps across the fingers
        for sel, net, yc in ((xs[1::2], drain, top_y - 0.6), (xs[0::2], source, y + 0.6)):
            for xi in sel:
                box("m1", xi - 0.145, yc - 0.2, xi + 0.145, yc + 0.2)
                via("v1", xi, yc)
            box("m2", sel[0] - 0.3, yc - 0.3, sel[-1] + 0.3, yc + 0.3)
            terms.append((net, sel[0], sel[-1], yc))
    x_end = x + aw + 1.2
    box("poly", x + 0.34, top_y + 0.10, x_end, top_y + 0.48)
    cx = x + 0.5
    while cx < x_end - 0.3:
        box("cont", cx - 0.08, top_y + 0.25, cx + 0.08, top_y + 0.41)
        cx += 0.5
    box("m1", x + 0.3, top_y + 0.20, x_end + 0.05, top_y + 0.46)    # 0.2 um off the strips' ends
    gx = x_end - 0.3
    via("v1", gx, top_y + 0.33)
    box("m2", gx - 0.25, top_y + 0.08, gx + 0.25, top_y + 0.58)
    terms.append((gate, gx, gx, top_y + 0.33))
    return x + aw


def write():
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    ly.write(OUT)
