# ladder_core layout: the W-2W ladder of unit strings as a common-centroid array (make layout).
# Run by KLayout with the IHP kit's PCells (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout);
# writes build/gds/ladder_core.gds. Netlist: build/netlist/ladder_core.spice (cells/ladder_core.sch).
#
# Wiring: every device terminal is brought to Metal2 (a strap across its fingers, or a pad on a
# single finger); each net has one horizontal Metal4 track, and each terminal drops to it on its own
# straight vertical Metal3 line. Gates of the units: one poly bar a unit, one Metal1 bar a row (IREF).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit                                                        # noqa: E402 (layout/kit.py)
from kit import UM, L, PIN, TXT, ly, fail, grid, box, via, pcell, place   # noqa: E402

top, OUT = kit.start("ladder_core")

# ---- Placement map of the 66 units, top row first (sg13_hv_nmos w=288u l=3.45u ng=8 each).
# R reference string (16 units), 7..0 the leg strings (4 each), T the terminating string,
# S1..S7 the series elements (2 each). The map is point-symmetric about its centre: every string
# has half its units in the top three rows and their mirror images in the bottom three, so the
# centroid of every string, the MSB string's, the rest of the ladder's and the reference string's,
# is the array's centre, and a linear gradient in x or y moves every string's mean unit alike
# (to first order, counting a string's units equally; its top unit weighs most). Along x each row
# interleaves the strings. The units that set the split of the upper stages sit nearest the
# centre: the MSB string as a cross-quad, S1 (the rest of the ladder's root) on the centre column,
# legs 6, 5, 4 and S2, S3 beside them; the reference string (a gate bias only: its mismatch moves
# every leg alike) and the low-order legs take the outer places.
MAP = """
R  0  T  S5 R  S6 R  S7 T  0  R
R  3  2  1  R  S4 R  1  2  3  R
4  5  6  S2 7  S1 7  S3 6  5  4
4  5  6  S3 7  S1 7  S2 6  5  4
R  3  2  1  R  S4 R  1  2  3  R
R  0  T  S7 R  S6 R  S5 T  0  R
"""
ROWS = [line.split() for line in MAP.strip().splitlines()][::-1]   # ROWS[0] is the bottom row
UX, UY = 31.69, 36.65          # unit pitch: Activ 30.94 x 36; 0.65 um in y holds the gate bar (the
                               # next row's fingers end on it), 0.75 um gaps in x the substrate ties
                               # (no unit point over 20 um from a tie)
TIE_GAP = UX - 30.94
UNIT = dict(w="288u", l="3.45u", ng="8")

# Leg slices along the bottom edge (cascode MC and switches MP MN MA MB of each leg; the terminating
# leg has MPT to DUMP and MAT to TA): every leg alike, a cascode then its switch pair and test pair,
# widths in proportion to the leg's current so that every leg sees the same Vds.
SLICE_ORDER = ["0", "2", "4", "6", "7", "5", "3", "1", "T"]       # bit 7 under the array's centre
def slice_devices(j):
    w = 0.5 * 2 ** int(j) if j != "T" else 0.5
    ng = max(1, int(w // 8))                                      # fingers of 8 um at bits 7..5
    tail = [("MP", "GPT", "DUMP"), ("MA", "GAT", "TA")] if j == "T" else \
           [(m, "%s[%s]" % (g, j), d) for m, g, d in (("MP", "GP", "OUTP"), ("MN", "GN", "OUTN"),
                                                      ("MA", "GA", "TA"), ("MB", "GB", "TB"))]
    devs = [("MC", "1u", "VCAS", "X" + j, "Y" + j)]                # name, l, gate, drain, source
    devs += [(m, "0.45u", g, d, "X" + j) for m, g, d in tail]
    return [(n, dict(w="%gu" % w, l=l, ng=str(ng)), g, d, s) for n, l, g, d, s in devs]

def activ_width(params):                  # the PCell's box less its thick-oxide edge (0.27 a side)
    return pcell("nmosHV", params).bbox().width() / UM - 0.54

# Terminals on Metal2: (net, x0, x1, y) is a strap from x0 to x1 at height y; x0 == x1 is a pad.
terms = []

def strip_vias(xs, ys):
    """Via1 on each strip at each height, on one Metal1 pad a strip."""
    for x in xs:
        box("m1", x - 0.145, min(ys) - 0.225, x + 0.145, max(ys) + 0.225)
        for y in ys:
            via("v1", x, y)

def mos(x, y, params, gate, drain, source, gate_pad=True):
    """A transistor with its fingers' drains (odd strips) and sources (even strips) on Metal2 and its
    gate fingers joined by a poly bar over its top with a Metal1 bar on it."""
    xs = place("nmosHV", x, y, params)
    aw = activ_width(params)
    w = float(params["w"][:-1]) / int(params["ng"])
    top_y = y + w
    if len(xs) == 2:                                              # one finger: a pad on each strip
        for xi, net in ((xs[0], source), (xs[1], drain)):
            strip_vias([xi], [y + w / 2])
            box("m2", xi - 0.25, y + w / 2 - 0.25, xi + 0.25, y + w / 2 + 0.25)
            terms.append((net, xi, xi, y + w / 2))
    else:                                                         # straps inside the active area
        for sel, net, yc in ((xs[1::2], drain, top_y - 0.8), (xs[0::2], source, y + 0.8)):
            strip_vias(sel, [yc])
            box("m2", sel[0] - 0.3, yc - 0.3, sel[-1] + 0.3, yc + 0.3)
            terms.append((net, sel[0], sel[-1], yc))
    x_end = x + aw + (1.2 if gate_pad else 0)           # the bar runs past the last finger
    box("poly", x + 0.34, top_y + 0.10, x_end, top_y + 0.48)
    cx = x + 0.5
    while cx < x_end - 0.3:
        box("cont", cx - 0.08, top_y + 0.25, cx + 0.08, top_y + 0.41)
        cx += 0.5
    box("m1", x + 0.3, top_y + 0.20, x_end + 0.05, top_y + 0.46)
    if gate_pad:                                                  # the gate on Metal2, past the fingers
        gx = x_end - 0.3
        via("v1", gx, top_y + 0.33)
        box("m2", gx - 0.25, top_y + 0.08, gx + 0.25, top_y + 0.58)
        terms.append((gate, gx, gx, top_y + 0.33))

# ---- The unit array.
names = {}                                                        # string -> its units' places
for r, row in enumerate(ROWS):
    for c, code in enumerate(row):
        names.setdefault(code, []).append((r, c))
assert sum(len(v) for v in names.values()) == 66

def string_nets(code, n):
    """Drain and source of each unit of a string, top unit first (as in the schematic)."""
    if code == "R":
        nodes = ["IREF"] + ["R[%d]" % i for i in range(14, -1, -1)] + ["AVSS"]
    elif code.startswith("S"):
        k = int(code[1:])
        nodes = ["N%d" % k, "S%d_mid" % k, "AVSS" if k == 1 else "N%d" % (k - 1)]
    else:
        bottom = "N7" if code == "T" else ("AVSS" if code == "7" else "N%d" % (7 - int(code)))
        nodes = ["Y" + code] + ["U%s_%d" % (code, i) for i in (2, 1, 0)] + [bottom]
    assert len(nodes) == n + 1
    return [(nodes[i], nodes[i + 1]) for i in range(n)]

DUMMY = dict(w="36u", l="3.45u", ng="1")                          # a dummy finger of the unit's L
DW = activ_width(DUMMY)
DUMMY_GAP = 0.3                 # Activ space to the end unit; the ring, 5 um off, ties both
XD = DW + DUMMY_GAP                                               # a dummy's Activ and its gap
RING_GAP = 0.65                 # the ring's Activ 0.34 um off the thick oxide, which is 0.27 um
                                # past the dummies' Activ
RING_GAP_Y = 0.9                # 0.34 um off the thick oxide, 0.52 um past the poly ends
SLICE_H = 8.85                  # the leg slices' fingers (8 um) and their gate bars, then the
                                # unit fingers' ends 0.18 um off those bars
x_units = 1.0 + RING_GAP + XD                                     # first unit column
y_units = 1.0 + RING_GAP_Y + SLICE_H                              # bottom unit row

for code, places in names.items():
    # units of a string take their index in reading order of the map (top row first)
    places.sort(key=lambda rc: (-rc[0], rc[1]))
    for (r, c), (d, s) in zip(places, string_nets(code, len(places))):
        x, y = x_units + c * UX, y_units + r * UY
        xs = place("nmosHV", x, y, UNIT)
        box("poly", x + 0.34, y + 36.10, x + 30.6, y + 36.48)
        cx = x + 0.6
        while cx < x + 30.4:
            box("cont", cx - 0.08, y + 36.25, cx + 0.08, y + 36.41)
            cx += 0.5
        for sel, net, yc in ((xs[1::2], d, y + 35.2), (xs[0::2], s, y + 0.8)):
            strip_vias(sel, [yc - 0.25, yc + 0.25])
            box("m2", sel[0] - 0.3, yc - 0.55, sel[-1] + 0.3, yc + 0.55)
            terms.append((net, sel[0], sel[-1], yc))

ncol = len(ROWS[0])
x_right = x_units + (ncol - 1) * UX + 30.94                       # right edge of the last column
for r in range(len(ROWS)):
    y = y_units + r * UY
    # the row's gate line IREF: Metal1 over every unit's poly bar, and a Metal2 strap on it
    box("m1", x_units + 0.3, y + 36.20, x_right - 0.3, y + 36.46)
    box("m2", x_units + 0.3, y + 36.08, x_right - 0.3, y + 36.58)
    xv = x_units + 1.0
    while xv < x_right - 0.8:
        via("v1", xv, y + 36.33)
        xv += 4.0
    terms.append(("IREF", x_units + 1.0, x_right - 1.0, y + 36.33))
    # dummy fingers at both ends of the row, every terminal on AVSS (joined to the guard ring)
    for xd in (x_units - XD, x_right + DUMMY_GAP):
        xs = place("nmosHV", xd, y, DUMMY)
        box("poly", xd + 0.34, y + 36.10, xd + DW - 0.34, y + 36.48)
        for cx in (xd + 1.0, xd + DW - 1.0):
            box("cont", cx - 0.08, y + 36.25, cx + 0.08, y + 36.41)
        box("m1", xd, y + 36.20, xd + DW, y + 36.46)
        for xi in xs:
            box("m1", xi - 0.08, y + 35.9, xi + 0.08, y + 36.3)
        if xd < x_units:
            box("m1", 0.5, y + 36.20, xd + 0.5, y + 36.46)
        else:
            box("m1", xd + DW - 0.5, y + 36.20, x_right + XD + RING_GAP + 0.5, y + 36.46)

# ---- Leg slices under the array, spread evenly over its width.
GAP_DEV = 1.2                                                     # between a gate pad and the next device
def dev_pitch(p):
    return activ_width(p) + 1.2 + GAP_DEV
slice_w = {j: sum(dev_pitch(p) for _, p, *_ in slice_devices(j)) for j in SLICE_ORDER}
spare = (x_right - x_units - sum(slice_w.values())) / len(SLICE_ORDER)
assert spare > 0, "the leg slices do not fit under the array"
y_slice = 1.0 + RING_GAP_Y
x = x_units + spare / 2
for j in SLICE_ORDER:
    for n, p, g, d, s in slice_devices(j):
        mos(x, y_slice, p, g, d, s)
        x = round(x + dev_pitch(p), 2)
    x = round(x + spare, 2)

# Substrate ties in every gap between unit columns: a p+ strip 0.3 um wide (pSD 0.195 um from the
# units' Activ), contacted on Metal1 between the rows' gate lines. The ring ties the dummies and the
# end columns' outer halves (no point over 19 um from a tie).
y_top = y_units + (len(ROWS) - 1) * UY + 36.0
for c in range(0, ncol - 1):
    xt = x_units + c * UX + 30.94 + TIE_GAP / 2
    for layer in ("activ", "sub"):
        box(layer, xt - 0.15, y_units - 0.2, xt + 0.15, y_top + RING_GAP_Y)    # into the ring
    box("psd", xt - 0.18, y_units - 0.23, xt + 0.18, y_top + RING_GAP_Y)
    for r in range(len(ROWS)):
        y0, y1 = y_units + r * UY + 0.2, y_units + r * UY + 36.0
        box("m1", xt - 0.08, y0, xt + 0.08, y1)
        yc = y0 + 0.15
        while yc < y1 - 0.15:
            box("cont", xt - 0.08, yc - 0.08, xt + 0.08, yc + 0.08)
            yc += 0.5

# Thick gate oxide over every device at once (one shape, no thick-oxide spacing between devices).
box("tgo", x_units - XD - 0.27, y_slice - 0.52, x_right + XD + 0.27,
    y_units + (len(ROWS) - 1) * UY + 36.0 + 0.52)

# ---- Guard ring: the kit's ptap1 on four sides (Activ, pSD, contacts, Metal1), tied to AVSS.
W = x_right + XD + RING_GAP + 1.0
H = y_units + (len(ROWS) - 1) * UY + 36.0 + RING_GAP_Y - 0.04 + 1.0
kit.ring(W, H)

# ---- Nets: one Metal4 track each, near its terminals' mean height; straight Metal3 drops.
nets = {}
for net, x0, x1, y in terms:
    nets.setdefault(net, []).append((x0, x1, y))
nets = {n: ts for n, ts in nets.items() if len(ts) > 1}           # a lone gate pad is its port
lone = [t for t in terms if t[0] not in nets]
terms = [t for t in terms if t[0] in nets]
track_y_min, track_y_max = 1.8, H - 1.8
tracks = {}                                                       # net: (y, x0, x1)
for net in sorted(nets, key=lambda n: -len(nets[n])):
    ts = nets[net]
    want = sum(t[2] for t in ts) / len(ts)
    span = (min(t[0] for t in ts) - 1, max(t[1] for t in ts) + 1)
    if net == "AVSS":
        span = (0.2, span[1])                                     # reaches the ring's left side
    for k in range(400):
        yt = round(want) + (k + 1) // 2 * (1 if k % 2 else -1)
        if track_y_min <= yt <= track_y_max and not any(
                abs(yt - t[0]) < 1.0 and t[1] < span[1] + 1 and span[0] < t[2] + 1 for t in tracks.values()):
            break
    else:
        fail("no track for " + net)
    tracks[net] = (yt, span[0], span[1])

drops = []                                                        # (x, y0, y1) of Metal3 lines
def free(x, y0, y1):
    return not any(abs(x - d[0]) < 0.7 and d[1] < y1 + 0.9 and y0 < d[2] + 0.9 for d in drops)

# pads first (their place is fixed), then straps pick the free place nearest their middle
for net, x0, x1, y in sorted(terms, key=lambda t: t[1] != t[2]):
    yt = tracks[net][0]
    y0, y1 = min(y, yt), max(y, yt)
    if x0 == x1:
        assert free(x0, y0, y1), "Metal3 drop of %s at %.2f %.2f collides" % (net, x0, y)
        xd = x0
    else:
        mid = round((x0 + x1) / 2)
        cands = sorted((k / 2 for k in range(2 * int(x0) - 2, 2 * int(x1) + 4) if x0 - 0.1 <= k / 2 <= x1 + 0.1),
                       key=lambda k: abs(k - mid))
        xd = next((k for k in cands if free(k, y0, y1)), None)
        assert xd is not None, "no free Metal3 place for %s at x %.2f..%.2f y %.2f track %.1f: %s" % (net, x0, x1, y, yt, [d for d in drops if x0 - 1 < d[0] < x1 + 1])
    drops.append((xd, y0, y1))
    via("v2", xd, y)
    via("v3", xd, yt)
    box("m3", xd - 0.2, y0 - 0.3, xd + 0.2, y1 + 0.3)
for yt, x0, x1 in tracks.values():
    box("m4", x0, yt - 0.2, x1, yt + 0.2)

# The ring takes AVSS up to its track on the left side.
ya = tracks["AVSS"][0]
via("v1", 0.5, ya); via("v2", 0.5, ya); via("v3", 0.5, ya)
box("m2", 0.2, ya - 0.3, 0.8, ya + 0.3)
box("m3", 0.2, ya - 0.3, 0.8, ya + 0.3)

# ---- Labels: ports on Metal4 tracks or Metal2 gate pads (pin shapes), inner nets as plain text.
def label(layer, text, x, y, port):
    """A port: a pin shape and its text on the pin datatype (Magic reads those as ports); an inner
    net: text on the text datatype (a plain label)."""
    kind = PIN if port else TXT
    if port:
        top.shapes(ly.layer(*PIN[layer])).insert(pya.Box(grid(x - 0.15), grid(y - 0.15), grid(x + 0.15), grid(y + 0.15)))
    top.shapes(ly.layer(*kind[layer])).insert(pya.Text(text, grid(x), grid(y)))

PORTS = ["AVSS", "IREF", "VCAS", "OUTP", "OUTN", "TA", "TB", "DUMP"]
for net in PORTS:
    if net in tracks:
        label("m4", net, tracks[net][1] + 0.5, tracks[net][0], True)
for net, x0, x1, y in lone:
    label("m2", net, x0, y, True)
for net in ["Y%d" % i for i in range(8)] + ["N%d" % i for i in range(1, 8)] + \
           ["X%d" % i for i in range(8)] + ["XT", "YT"]:
    label("m4", net, tracks[net][1] + 0.5, tracks[net][0], False)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("ladder_core: %.1f x %.1f um = %.0f um2, %d units, %d nets, written to %s"
      % (W, H, W * H, 66, len(nets), OUT))
