# st_comp layout: the self-test comparator (cells/st_comp.sch) drawn from the kit's PCells (make
# build/gds/st_comp.gds). Run by KLayout with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout;
# writes build/gds/st_comp.gds. Netlist: build/netlist/st_comp.spice.
#
# Floorplan: rows of devices, bottom to top: the logic's NMOS (latch, shifters, DVDD gates), the
# PMOS (the logic's and the preamp's loads in an AVDD well, the DVDD gates' well, the mirror's
# cascodes in wells of their own), rhigh with its dummies beside the ITH mirror, the preamp's
# cross-quad and the threshold tails, then the mirror array in four rows. Each row has its well tie along its bottom (ptap to AVSS; ntap to the well's
# body net). Between two rows lies a routing channel.
#
# Wiring: every terminal is brought to Metal2 (a strap across its fingers, or a pad on a single
# finger; the gate as a pad at the end of a poly bar over the fingers). Sources and the well ties
# drop on a straight Metal3 line into the channel below their row, drains and gates into the
# channel above. Each net has one horizontal Metal4 track in each channel that it reaches, and a
# net in several channels joins its tracks by one vertical Metal5 line.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit                                                        # noqa: E402 (layout/kit.py)
from kit import UM, L, PIN, ly, grid, box, via, pcell   # noqa: E402

top, OUT = kit.start("st_comp")

# ---- The schematic's devices (build/netlist/st_comp.spice): name, type, w, l, ng, drain, gate,
# source, body. Every one is sg13_hv (pmosHV / nmosHV); XR1 is the rhigh load (w 1u l 20u b 6).
DEVICES = """
M1_0 p 60u 10u 6 X1 TA AVDD AVDD
M1_1 p 60u 10u 6 X1 TA AVDD AVDD
M1_2 p 60u 10u 6 X1 TA AVDD AVDD
M1_3 p 60u 10u 6 X1 TA AVDD AVDD
M1_4 p 60u 10u 6 X1 TA AVDD AVDD
M1_5 p 60u 10u 6 X1 TA AVDD AVDD
M1_6 p 60u 10u 6 X1 TA AVDD AVDD
M1_7 p 60u 10u 6 X1 TA AVDD AVDD
M1C p 10u 0.5u 2 TA VC X1 X1
M2_0 p 60u 10u 6 X2 TA AVDD AVDD
M2_1 p 60u 10u 6 X2 TA AVDD AVDD
M2_2 p 60u 10u 6 X2 TA AVDD AVDD
M2_3 p 60u 10u 6 X2 TA AVDD AVDD
M2_4 p 60u 10u 6 X2 TA AVDD AVDD
M2_5 p 60u 10u 6 X2 TA AVDD AVDD
M2_6 p 60u 10u 6 X2 TA AVDD AVDD
M2_7 p 60u 10u 6 X2 TA AVDD AVDD
M2C p 10u 0.5u 2 TB VC X2 X2
M3 p 10u 10u 1 N3 TA AVDD AVDD
MN3 n 2u 4u 1 N3 N3 AVSS AVSS
MN4 n 2u 4u 1 VC N3 AVSS AVSS
MB p 2u 10u 1 VC VC AVDD AVDD
MD_0 n 2u 10u 1 ITH ITH AVSS AVSS
MD_1 n 2u 10u 1 ITH ITH AVSS AVSS
MD_2 n 2u 10u 1 ITH ITH AVSS AVSS
MD_3 n 2u 10u 1 ITH ITH AVSS AVSS
MD_4 n 2u 10u 1 ITH ITH AVSS AVSS
MD_5 n 2u 10u 1 ITH ITH AVSS AVSS
MD_6 n 2u 10u 1 ITH ITH AVSS AVSS
MD_7 n 2u 10u 1 ITH ITH AVSS AVSS
MA_0 n 2u 10u 1 SK ITH AVSS AVSS
MA_1 n 2u 10u 1 SK ITH AVSS AVSS
MA_2 n 2u 10u 1 SK ITH AVSS AVSS
SWA p 1u 0.45u 1 SK HB TA AVDD
SWB p 1u 0.45u 1 SK H TB AVDD
TP1 p 0.5u 0.8u 1 HB H AVDD AVDD
TP2 p 0.5u 0.8u 1 H HB AVDD AVDD
TN1 n 5u 0.45u 1 HB THS AVSS AVSS
TN2 n 5u 0.45u 1 H THSB AVSS AVSS
MQT n 32u 10u 16 net1 ITH AVSS AVSS
MQA n 8u 1u 1 net2 TA net1 AVSS
MQB n 8u 1u 1 EQ EQ net1 AVSS
MQLA p 4u 1u 1 net2 net2 AVDD AVDD
MQLB p 4u 1u 1 EQ net2 AVDD AVDD
MEQ2 p 2u 0.45u 1 net3 HD EQ AVDD
MEQ1 p 2u 0.45u 1 TB H net3 AVDD
MDP p 0.5u 10u 1 net4 H AVDD AVDD
MDN n 1u 0.45u 1 net4 H AVSS AVSS
MDC n 14u 10u 1 AVSS net4 AVSS AVSS
MI1P p 2u 0.45u 1 net5 net4 AVDD AVDD
MI1N n 1u 0.45u 1 net5 net4 AVSS AVSS
MI2P p 0.5u 2u 1 HD net5 AVDD AVDD
MI2N n 1u 0.45u 1 HD net5 AVSS AVSS
MT n 16u 10u 8 net6 ITH AVSS AVSS
MPA n 80u 2u 8 PX TA net6 AVSS
MPB n 80u 2u 8 PY TB net6 AVSS
MLA p 8u 1u 4 PX PX AVDD AVDD
MLB p 8u 1u 4 PY PY AVDD AVDD
MKA p 6u 1u 3 PX PY AVDD AVDD
MKB p 6u 1u 3 PY PX AVDD AVDD
ST n 4u 0.45u 1 net7 CKH AVSS AVSS
SIA n 8u 0.45u 2 SA1 PY net7 AVSS
SIB n 8u 0.45u 2 SB1 PX net7 AVSS
SNA n 2u 0.45u 1 QA QB SA1 AVSS
SNB n 2u 0.45u 1 QB QA SB1 AVSS
SPA p 2u 0.4u 1 QA QB AVDD AVDD
SPB p 2u 0.4u 1 QB QA AVDD AVDD
SRA p 1u 0.4u 1 QA CKH AVDD AVDD
SRC p 1u 0.4u 1 SA1 CKH AVDD AVDD
SRB p 1u 0.4u 1 QB CKH AVDD AVDD
SRD p 1u 0.4u 1 SB1 CKH AVDD AVDD
IDPA p 2u 0.4u 1 DA QA AVDD AVDD
IDNA n 1u 0.45u 1 DA QA AVSS AVSS
IEPA p 2u 0.4u 1 EA DA AVDD AVDD
IENA n 1u 0.45u 1 EA DA AVSS AVSS
LPA1 p 0.5u 0.4u 1 ZAB ZA DVDD DVDD
LNA1 n 2u 0.45u 1 ZAB DA DVSS AVSS
LPA2 p 0.5u 0.4u 1 ZA ZAB DVDD DVDD
LNA2 n 2u 0.45u 1 ZA EA DVSS AVSS
IDPB p 2u 0.4u 1 DB QB AVDD AVDD
IDNB n 1u 0.45u 1 DB QB AVSS AVSS
IEPB p 2u 0.4u 1 EB DB AVDD AVDD
IENB n 1u 0.45u 1 EB DB AVSS AVSS
LPB1 p 0.5u 0.4u 1 ZBB ZB DVDD DVDD
LNB1 n 2u 0.45u 1 ZBB DB DVSS AVSS
LPB2 p 0.5u 0.4u 1 ZB ZBB DVDD DVDD
LNB2 n 2u 0.45u 1 ZB EB DVSS AVSS
UI1P p 2u 0.4u 1 STBB STB DVDD DVDD
UI1N n 1u 0.45u 1 STBB STB DVSS AVSS
UP1 p 0.5u 0.8u 1 YB Y AVDD AVDD
UP2 p 0.5u 0.8u 1 Y YB AVDD AVDD
UN1 n 5u 0.45u 1 YB STB AVSS AVSS
UN2 n 5u 0.45u 1 Y STBB AVSS AVSS
UB1P p 2u 0.4u 1 net8 Y AVDD AVDD
UB1N n 1u 0.45u 1 net8 Y AVSS AVSS
UB2P p 8u 0.4u 1 CKH net8 AVDD AVDD
UB2N n 4u 0.45u 1 CKH net8 AVSS AVSS
TIP p 2u 0.4u 1 THSB THS DVDD DVDD
TIN n 1u 0.45u 1 THSB THS DVSS AVSS
G1P1 p 1u 0.4u 1 N1 THS DVDD DVDD
G1P2 p 1u 0.4u 1 N1 ZA DVDD DVDD
G1N1 n 1u 0.45u 1 N1 THS net9 AVSS
G1N2 n 1u 0.45u 1 net9 ZA DVSS AVSS
G2P1 p 1u 0.4u 1 N2 THSB DVDD DVDD
G2P2 p 1u 0.4u 1 N2 ZB DVDD DVDD
G2N1 n 1u 0.45u 1 N2 THSB net10 AVSS
G2N2 n 1u 0.45u 1 net10 ZB DVSS AVSS
G3P1 p 1u 0.4u 1 net11 N1 DVDD DVDD
G3P2 p 1u 0.4u 1 net11 N2 DVDD DVDD
G3N1 n 1u 0.45u 1 net11 N1 net12 AVSS
G3N2 n 1u 0.45u 1 net12 N2 DVSS AVSS
OB1P p 2u 0.4u 1 net13 net11 DVDD DVDD
OB1N n 1u 0.45u 1 net13 net11 DVSS AVSS
OB2P p 8u 0.4u 1 CMP net13 DVDD DVDD
OB2N n 4u 0.45u 1 CMP net13 DVSS AVSS
"""
DEV = {}
for line in DEVICES.strip().splitlines():
    n, t, w, l, ng, d, g, s, b = line.split()
    DEV[n] = dict(kind="pmosHV" if t == "p" else "nmosHV", w=w, l=l, ng=ng, d=d, g=g, s=s, b=b)

# A half of a device drawn in two parts ("MPA/0", "MPA/1": half the width and fingers each; LVS
# joins the parallel parts). R1 is the load, RD a dummy of the same size with both ends on AVSS.
RES = dict(w="1u", l="20u", b="6")

# ---- Placement: rows bottom to top; a row is "n" (substrate) or "p" (its wells), a list of
# segments (well body net, devices left to right). "<M" is M drawn as its mirror image (gate pad
# on the left); "|" marks a row's axis and "^", "^b" other marks: rows that share a mark are
# aligned on it.
ROWS = [
    # the logic's NMOS: the latch, side A the mirror image of side B about the axis, the tail ST
    # in two halves on it (a first drawing in signal order left 1 to 5 fF more on one side's
    # nodes: 0.17 LSB of trip offset at fast); then under their PMOS the AVDD-to-DVDD shifters,
    # the DVDD gates and CMP's buffer, the THS shifter, the equaliser pulse, the STB shifter and
    # the clock buffer
    ("n", [("AVSS", "<IENA <IDNA <SNA <SIA <ST/0 | ST/1 SIB SNB IDNB IENB "
                    "^ LNA1 LNA2 LNB1 LNB2 UI1N TIN G1N1 G1N2 G2N1 G2N2 G3N1 G3N2 OB1N OB2N "
                    "^b TN1 TN2 MDN MI1N MI2N UN1 UN2 UB1N UB2N")]),
    # the PMOS: the latch's (mirrored about the same axis as its NMOS) between the preamp's loads
    # (A's on side A, B's on side B, mirror images: the preamp's outputs wired alike), the DVDD
    # well of the shifters and gates, the rest of the logic, the mirror's cascodes each in a well
    # of its own (body on its source)
    ("p", [("AVDD", "<MLA <MKA <IEPA <IDPA <SRC <SRA <SPA | SPB SRB SRD IDPB IEPB MKB MLB"),
           ("DVDD", "^ LPA1 LPA2 LPB1 LPB2 UI1P TIP G1P1 G1P2 G2P1 G2P2 G3P1 G3P2 OB1P OB2P"),
           ("AVDD", "^b TP1 TP2 MDP MI1P MI2P UP1 UP2 UB1P UB2P SWA SWB MEQ1 MEQ2 M3 MB MQLA MQLB"),
           ("X1", "M1C"), ("X2", "M2C")]),
    # rhigh between a dummy on either side (same w, l and bends: R1's etch and neighbours match on
    # both sides); the ITH mirror as one row, the three sink units spread among the eight diode
    # units (D D A D D A D D A D D: both groups centred on the row's middle)
    ("n", [("AVSS", "RD R1 RD MDC MD_0 MD_1 MA_0 MD_2 MD_3 MA_1 MD_4 MD_5 MA_2 MD_6 MD_7 MN3 MN4")]),
    # the preamp pair as a cross-quad over two rows (A B / B A: both halves of each side share
    # one centroid, so a gradient in x or y moves both sides alike), each row mirrored about the
    # latch's axis, beside the tails
    ("n", [("AVSS", "<MPA/0 | MPB/0 MT MQA MQB")]),
    ("n", [("AVSS", "<MPB/1 | MPA/1 MQT")]),
    # the mirror, eight units a side in four rows, ABBA then BAAB (common centroid in x and y)
    ("p", [("AVDD", "M1_0 M2_0 M2_1 M1_1")]),
    ("p", [("AVDD", "M2_2 M1_2 M1_3 M2_3")]),
    ("p", [("AVDD", "M1_4 M2_4 M2_5 M1_5")]),
    ("p", [("AVDD", "M2_6 M1_6 M1_7 M2_7")]),
]
PORTS = ["AVDD", "AVSS", "DVDD", "DVSS", "TA", "TB", "ITH", "THS", "STB", "CMP"]

def um(text):
    return float(text[:-1])


def mos_params(name):
    base, _, part = name.lstrip("<").partition("/")
    d = DEV[base]
    w, ng = um(d["w"]), int(d["ng"])
    if part:                                                      # one of two equal parts
        w, ng = w / 2, max(1, ng // 2)
    return base, d, dict(w="%gu" % w, l=d["l"], ng=str(ng))


def activ_box(cell):
    return pya.Region(cell.begin_shapes_rec(ly.layer(*L["activ"]))).bbox()


def strips(cell):
    r = pya.Region(cell.begin_shapes_rec(ly.layer(*L["m1"]))).merged()
    return sorted(b.bbox().center().x / UM for b in r.each())


GATE_EXT = 1.2                     # the gate bar runs this far past the last finger to its pad
GAP = 1.2                          # between a gate pad and the next device
RES_GAP = 1.0                      # between rhigh and its dummies (their blocking layers 0.6 um apart)


def width(name):
    """Width of a placed item: its Activ (or rhigh body) and, for a MOS, its gate bar's pad."""
    if name in ("R1", "RD"):
        return pcell("rhigh", RES).bbox().width() / UM - 0.4
    _, _, p = mos_params(name)
    return activ_box(pcell(DEV[mos_params(name)[0]]["kind"], p)).width() / UM + GATE_EXT


def height(name):
    """Height above the row's base line: the fingers and the gate bar's pad."""
    if name in ("R1", "RD"):
        return 0.7 + pcell("rhigh", RES).bbox().height() / UM
    _, _, p = mos_params(name)
    return um(p["w"]) / int(p["ng"]) + 0.6


def strip_vias(xs, y):
    """Via1 on each strip at one height, on one Metal1 pad a strip."""
    for x in xs:
        box("m1", x - 0.145, y - 0.225, x + 0.145, y + 0.225)
        via("v1", x, y)


def draw_mos(name, x, y, draw):
    """A transistor at (x, y): its drains (odd strips) and sources (even strips) on Metal2, its gate
    fingers joined by a poly bar over their top with a Metal1 bar and a Metal2 pad at its end (its
    right end; a name starting with '<' is drawn as its mirror image, the pad at its left end).
    Returns its terminals (net, x0, x1, y, 'up' or 'down')."""
    base, d, p = mos_params(name)
    cell = pcell(d["kind"], p)
    aw = activ_box(cell).width() / UM
    flip = name.startswith("<")

    def fx(v):                                                    # mirrored about the slot's middle
        return 2 * x + aw + GATE_EXT - v if flip else v

    xs = [fx(x + s) for s in strips(cell)]
    wf = um(p["w"]) / int(p["ng"])
    t = y + wf
    terms = []
    if draw:
        trans = pya.Trans(pya.Trans.M90, grid(x + aw + GATE_EXT), grid(y)) if flip else pya.Trans(grid(x), grid(y))
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
    if len(xs) == 2:                                              # one finger: a pad on each strip
        for xi, net, way in ((xs[0], d["s"], "down"), (xs[1], d["d"], "up")):
            if draw:
                strip_vias([xi], y + wf / 2)
                box("m2", xi - 0.25, y + wf / 2 - 0.25, xi + 0.25, y + wf / 2 + 0.25)
            terms.append((net, xi, xi, y + wf / 2, way))
    else:                                                         # straps near the fingers' ends
        for sel, net, yc, way in ((xs[1::2], d["d"], t - 0.35, "up"), (xs[0::2], d["s"], y + 0.35, "down")):
            if draw:
                strip_vias(sel, yc)
                box("m2", min(sel) - 0.3, yc - 0.2, max(sel) + 0.3, yc + 0.2)
            terms.append((net, min(sel), max(sel), yc, way))
    x_end = x + aw + GATE_EXT
    gx = fx(x_end - 0.3)
    if draw:
        box("poly", fx(x + 0.34), t + 0.10, fx(x_end), t + 0.48)
        cx = x + 0.5
        while cx < x_end - 0.3:
            box("cont", fx(cx - 0.08), t + 0.25, fx(cx + 0.08), t + 0.41)
            cx += 0.5
        box("m1", fx(x + 0.3), t + 0.20, fx(x_end + 0.05), t + 0.46)
        via("v1", gx, t + 0.33)
        box("m2", gx - 0.25, t + 0.08, gx + 0.25, t + 0.58)
    terms.append((d["g"], gx, gx, t + 0.33, "up"))
    return terms


def draw_res(name, x, y, draw):
    """rhigh with its body at (x, y + 0.7); the low end drops down, the high end up."""
    cell = pcell("rhigh", RES)
    x0 = x + 0.2                                                  # its marker reaches 0.2 um left
    y0 = y + 0.7
    ends = pya.Region(cell.begin_shapes_rec(ly.layer(*L["m1"]))).merged()
    ends = sorted((b.bbox().center().y / UM, b.bbox().center().x / UM) for b in ends.each())
    nets = ("TA", "TB") if name == "R1" else ("AVSS", "AVSS")
    terms = []
    if draw:
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(grid(x0), grid(y0))))
    for (ey, ex), net, way in zip(ends, nets, ("down", "up")):
        px, py = x0 + ex, y0 + ey
        if draw:
            via("v1", px, py)
            box("m2", px - 0.3, py - 0.25, px + 0.3, py + 0.25)
        terms.append((net, px, px, py, way))
    return terms


def draw_item(name, x, y, draw):
    return (draw_res if name in ("R1", "RD") else draw_mos)(name, x, y, draw)


# ---- Pass 1: x of every item and its terminals (y relative to its row's base line).
X0 = 3.0
SEG_MARGIN = 2.6                   # from a segment's well edge to its first and last device
SEG_GAP = 3.0                      # between the wells of two segments (their ties 3.5 um apart, NBL.c)
TAP_BELOW = 2.2                    # the tie strip's bottom below the row's base line (1 um strip,
                                   # 1.2 um to the devices' Activ)
def place_rows(pads):
    """Each row's items and segments left to right; pads[(row, mark)] is extra room before a mark."""
    out = []
    for r, (kind, segs) in enumerate(ROWS):
        x = X0
        names_all = [n for _, names in segs for n in names.split() if n[0] not in "|^"]
        row = dict(kind=kind, segs=[], items=[], marks={}, h=max(height(n) for n in names_all))
        for body, names in segs:
            x += SEG_MARGIN
            sx0 = x - SEG_MARGIN
            for n in names.split():
                if n[0] in "|^":                                  # a mark: the axis is the gap's middle
                    x = round(x + pads.get((r, n), 0), 3)
                    row["marks"][n] = x - GAP / 2 if n == "|" else x
                    continue
                row["items"].append((n, x))
                x += width(n) + (RES_GAP if n in ("R1", "RD") else GAP)
            x += SEG_MARGIN - GAP
            row["segs"].append((body, sx0, x))
            x += SEG_GAP
        out.append(row)
    return out


# Rows that share a mark are padded until their marks meet: the latch's two rows on one axis (each
# side of the latch has its mirror image in both rows and the same wiring), and each logic gate's
# PMOS over its NMOS (short gate nets: a first drawing with the DVDD gates' PMOS 100 um from their
# NMOS put 30 to 65 fF on each of their nets and made CMP 33 ns late at slow).
pads = {}
for mark in ("|", "^", "^b"):                                     # left to right: each pad is the least
    rows = place_rows(pads)
    want = max(row["marks"][mark] for row in rows if mark in row["marks"])
    for r, row in enumerate(rows):
        if mark in row["marks"]:
            pads[(r, mark)] = round(want - row["marks"][mark], 3)
rows = place_rows(pads)
AXIS = rows[0]["marks"]["|"]


def row_terms(r, y, draw):
    """Every terminal of row r with its base line at y: devices, then the ties at both ends of each
    segment's strip."""
    row = rows[r]
    terms = []
    for n, x in row["items"]:
        terms += draw_item(n, x, y, draw)
    for body, sx0, sx1 in row["segs"]:
        ty = y - TAP_BELOW + 0.5
        for px in (sx0 + 1.0, sx1 - 1.0):
            terms.append((body, px, px, ty, "down"))
    return terms


# ---- Pass 2: drops into channels (channel c lies under row c), one Metal3 line each.
# An up drop (from the row under the channel) and a down drop (from the row over it) at one x
# must not overlap: the up drop's track lies lower. So a channel's tracks hold first the nets
# reached only from below, then those reached from both sides, then those reached only from above.
NCH = len(rows) + 1
drops = []                                                        # (net, x, row, y_rel, channel, way)
taken = {c: [] for c in range(NCH)}


def free(c, x):
    return all(abs(x - t) >= 0.7 for t in taken[c])


rel = [row_terms(r, 0.0, False) for r in range(len(rows))]
for r, terms in enumerate(rel):
    for net, x0, x1, y, way in sorted(terms, key=lambda t: t[1] != t[2]):   # pads first
        c = r if way == "down" else r + 1
        if x0 == x1:
            xd = x0
        else:
            mid = (x0 + x1) / 2
            cands = sorted((x0 + k * 0.25 for k in range(int((x1 - x0) / 0.25) + 1)), key=lambda v: abs(v - mid))
            xd = next((v for v in cands if free(c, v)), mid)
        taken[c].append(xd)
        drops.append((net, xd, r, y, c, way))

# Nets in several channels: one Metal5 line each, at a free x near the mean of its drops.
chans = {}
for net, xd, r, y, c, way in drops:
    chans.setdefault(net, {}).setdefault(c, []).append(xd)
# The clock's line lies on the latch's axis; the latch's nodes' lines are mirror images of each
# other about it (side B's at the mirror of side A's, or the nearest free place), as are those of
# its inverters' outputs; the lines of the clock, the nodes, the inputs, TA, TB and the equaliser's
# pulse nets are 3 um clear of any other.
MIRROR = {"QB": "QA", "SB1": "SA1", "DB": "DA", "EB": "EA"}
QUIET = {"CKH", "QA", "QB", "SA1", "SB1", "PX", "PY", "TA", "TB", "net4", "net5", "H", "HB", "HD"}
spines = {}
for net in ["CKH", "QA", "QB", "SA1", "SB1", "DA", "DB", "EA", "EB"] + sorted(chans, key=lambda n: -len(chans[n])):
    if len(chans[net]) < 2 or (net in spines):
        continue
    xsall = [x for xs in chans[net].values() for x in xs]
    want = sum(xsall) / len(xsall)
    if net in MIRROR:
        want = 2 * AXIS - spines[MIRROR[net]]
    cand = sorted((round(want * 2) / 2 + k * 0.5 * s for k in range(800) for s in (1, -1)), key=lambda v: abs(v - want))
    xs_ = AXIS if net == "CKH" else next(v for v in cand if v > X0 and all(
        abs(v - o) >= (3.0 if QUIET & {n, net} else 1.2) for n, o in spines.items()))
    spines[net] = xs_
    for c in chans[net]:
        chans[net][c].append(xs_)

# Over the latch (its two rows and the channels around them), a track of a net that is not one of
# the latch's pairs is drawn as its own mirror image about the axis too (a stub where it ends), so
# that it couples alike into both sides of the latch: a clock line that entered from one side only
# moved the trips by about 0.1 LSB a femtofarad. The clock, CKH, takes the lowest track of its
# channels with three free tracks beside it (2.8 um), and the latch's nodes and inputs (the
# preamp's outputs) the next ones, each with a free track beside it (APART below), so that no
# other track runs next to them (an inverter's output beside QA had put 6.8 fF on it, 0.5 fF on
# QB; STB and its complement beside PX and PY, 6 fF on each, kicked them apart at every strobe:
# 0.1 LSB at fast).
LATCH = "IENA IDNA SNA SIA ST SIB SNB IDNB IENB IEPA IDPA SRC SRA SPA SPB SRB SRD IDPB IEPB".split()
PAIRS = {"QA", "QB", "SA1", "SB1", "DA", "DB", "EA", "EB", "ZA", "ZB", "ZAB", "ZBB", "PX", "PY"}
half = max(abs(x + (width(n) if AXIS < x else 0) - AXIS) for row in rows[:2] for n, x in row["items"] if n.lstrip("<").split("/")[0] in LATCH)
for net, xs in chans.items():
    for c in (0, 1, 2):
        if net in PAIRS or c not in xs or max(xs[c]) < AXIS - half or min(xs[c]) > AXIS + half:
            continue
        lo, hi = max(min(xs[c]), AXIS - half), min(max(xs[c]), AXIS + half)
        xs[c] += [2 * AXIS - lo, 2 * AXIS - hi]

# Tracks: in each channel, each net's span gets the lowest free track of its class (left-edge order).
PITCH = 0.8                        # Metal4 tracks 0.4 um wide, 0.4 um apart
# Tracks kept apart from any other in the channels under the mirror (free tracks beside them): the
# clock, the latch's nodes and inputs, TA and TB, and the equaliser's pulse nets (its delay node
# beside TB had put 12.8 fF on it: a kick of 42 fC at each flip of THS, 0.1 LSB of the second
# slot's low trip at 128 uA).
APART = {"CKH": 3, "QA": 1, "QB": 1, "SA1": 1, "SB1": 1, "PX": 1, "PY": 1, "TA": 1, "TB": 1,
         "net4": 1, "net5": 1, "H": 1, "HB": 1, "HD": 1}
track = {}                                                        # (net, channel): (index, x0, x1)
ntracks = {}
for c in range(NCH):
    ways = {}
    for net, xd, r, y, cc, way in drops:
        if cc == c:
            ways.setdefault(net, set()).add(way)
    first = 0
    for cls in ({"up"}, {"up", "down"}, {"down"}):
        for net, free_by in APART.items():                        # first in its class, free tracks by it
            if c <= 5 and c in chans.get(net, {}) and ways[net] == cls:
                first += 0 if first == 0 or track.get(("", c)) == first - 1 else 1
                track[(net, c)] = (first, min(chans[net][c]) - 0.4, max(chans[net][c]) + 0.4)
                first += 1 + free_by
                track[("", c)] = first - 1                        # the last free track so far
        spans = sorted((min(xs[c]) - 0.4, max(xs[c]) + 0.4, net) for net, xs in chans.items()
                       if c in xs and ways[net] == cls and (net, c) not in track)
        ends = []
        for x0, x1, net in spans:
            k = next((i for i, e in enumerate(ends) if e + 0.6 < x0), len(ends))
            if k == len(ends):
                ends.append(x1)
            else:
                ends[k] = x1
            track[(net, c)] = (first + k, x0, x1)
        first += len(ends)
    track.pop(("", c), None)
    ntracks[c] = first

clash = []
for i, (n1, x1, r1, y1, c1, w1) in enumerate(drops):
    for n2, x2, r2, y2, c2, w2 in drops[i + 1:]:
        if c1 != c2 or n1 == n2 or abs(x1 - x2) >= 0.7:
            continue
        if w1 == w2:
            clash.append((n1, n2, x1, c1))
        else:
            up, dn = (n1, n2) if w1 == "up" else (n2, n1)
            if track[(up, c1)][0] >= track[(dn, c1)][0]:
                clash.append((up, dn, x1, c1))
assert not clash, "Metal3 drops collide (net, net, x, channel): %s" % clash

# ---- Pass 3: the rows' heights and the channels stacked bottom to top.
ch_y = []                                                         # bottom of each channel
base = []                                                         # base line of each row
y = 0.0
for c in range(NCH):
    ch_y.append(y)
    y += 1.0 + max(ntracks[c], 1) * PITCH
    if c < len(rows):
        y += 0.5 + TAP_BELOW                                      # to the row's base line
        base.append(y)
        y += rows[c]["h"] + 0.5


def track_y(net, c):
    return ch_y[c] + 0.7 + track[(net, c)][0] * PITCH


W = max(s[2] for row in rows for s in row["segs"]) + 1.0
H = y + 0.3

for r, row in enumerate(rows):
    y0 = base[r]
    row_terms(r, y0, True)
    mos_x = [(x, x + width(n) - GATE_EXT) for n, x in row["items"] if n not in ("R1", "RD")]
    # thick gate oxide over the row's transistors at once (one shape: no spacing between devices)
    hw = max(height(n) for n, _ in row["items"] if n not in ("R1", "RD")) - 0.6
    box("tgo", min(a for a, _ in mos_x) - 0.62, y0 - 0.62, max(b for _, b in mos_x) + GATE_EXT + 0.3, y0 + hw + 0.62)
    for body, sx0, sx1 in row["segs"]:
        ty = y0 - TAP_BELOW
        tap = "ntap1" if row["kind"] == "p" else "ptap1"
        cell = pcell(tap, dict(w="%gu" % round(sx1 - sx0 - 1.0, 2), l="1u"))
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(grid(sx0 + 0.5), grid(ty))))
        for px in (sx0 + 1.0, sx1 - 1.0):
            via("v1", px, ty + 0.5)
            box("m2", px - 0.25, ty + 0.25, px + 0.25, ty + 0.75)
        if row["kind"] == "p":                                    # the segment's well
            box("nwell", sx0, ty - 0.4, sx1, y0 + row["h"] + 0.1)

for net, xd, r, yrel, c, way in drops:
    yt = track_y(net, c)
    # the terminal's height: drops keep their row-relative y from pass 1
    yy = base[r] + yrel
    via("v2", xd, yy)
    via("v3", xd, yt)
    box("m3", xd - 0.2, min(yy, yt) - 0.2, xd + 0.2, max(yy, yt) + 0.2)   # ends 0.4 um apart at adjacent tracks
for (net, c), (k, x0, x1) in track.items():
    yt = track_y(net, c)
    box("m4", x0, yt - 0.2, x1, yt + 0.2)
for net, xs_ in spines.items():
    ys = [track_y(net, c) for c in chans[net]]
    for yt in ys:
        via("v4", xs_, yt)
    box("m5", xs_ - 0.2, min(ys) - 0.3, xs_ + 0.2, max(ys) + 0.3)

# ---- Ports: a pin shape and its text on a Metal4 track of each port net (its lowest channel).
for net in PORTS:
    c = min(chans[net])
    k, x0, x1 = track[(net, c)]
    yt = track_y(net, c)
    top.shapes(ly.layer(*PIN["m4"])).insert(pya.Box(grid(x0 + 0.1), grid(yt - 0.15), grid(x0 + 0.4), grid(yt + 0.15)))
    top.shapes(ly.layer(*PIN["m4"])).insert(pya.Text(net, grid(x0 + 0.25), grid(yt)))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("st_comp: %.1f x %.1f um = %.0f um2, %d rows, %d drops, %d tracks, written to %s"
      % (W, H, W * H, len(rows), len(drops), sum(ntracks.values()), OUT))
