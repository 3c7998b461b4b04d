# vi_conv layout: the V-to-I converter from the kit's PCells (make build/gds/vi_conv.gds).
# Run by KLayout with the IHP kit's PCells (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout);
# writes build/gds/vi_conv.gds. Netlist: build/netlist/vi_conv.spice (cells/vi_conv.sch).
#
# Floorplan, bottom to top inside a substrate-tie ring (AVSS): the three long rppd (RF, RB, RZ)
# as horizontal bars; Rset's row of 25 units with a dummy at each end, the NMOS devices and the
# input pair (in an NWell of its own, tied to TAIL) beside it; a substrate tie strip above them
# (and a tie column down from it between Rset and the NMOS devices); the AVDD NWell
# with the mirror row (mains), the cascode row above it and the start-up pull-up. The MIM
# capacitors (Metal5 and TopMetal1) lie over the Rset row (CF) and the NMOS devices (CC).
# Wiring, as in layout/ladder_core.py: every terminal on a Metal2 pad or strap, one horizontal
# Metal4 track a net, a straight Metal3 drop from each terminal to its track.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit                                                        # noqa: E402 (layout/kit.py)
from kit import UM, L, PIN, TXT, ly, fail, grid, box, via, pcell, terms, shapes, pad, mos   # noqa: E402

top, OUT = kit.start("vi_conv")
blocks = []                     # Metal4 places taken by via stacks to the MIMs: (y, x0, x1)


def rppd(x, y, w, l, nets, rot=False):
    """An rppd (kit PCell, no bends), lower left of its body at (x, y), vertical or (rot) horizontal;
    nets[0] at its first head (bottom or left), nets[1] at its second; a net of None gets no pad.
    Returns the centres of its two heads."""
    cell = pcell("rppd", dict(w="%gu" % w, l="%gu" % l, b="0"))
    turn = pya.Trans(3, False, 0, grid(w)) if rot else pya.Trans()      # 3: a quarter turn clockwise
    t = pya.Trans(grid(x), grid(y)) * turn
    top.insert(pya.CellInstArray(cell.cell_index(), t))
    heads = [b.center() for b in shapes(cell, (8, 2), t)]
    heads = sorted(((p.x / UM, p.y / UM) for p in heads), key=lambda p: (p[0], p[1]))
    for (hx, hy), net, inward in zip(heads, nets, (1, -1)):
        if net and rot:                 # a Metal2 strap 4 um along the bar: its drop finds a free place
            via("v1", hx, hy)
            x0, x1 = sorted((hx, hx + 4.0 * inward))
            box("m2", x0 - 0.25, hy - 0.25, x1 + 0.25, hy + 0.25)
            terms.append((net, x0, x1, hy))
        elif net:
            pad(net, hx, hy)
    return heads


def tap(kind, x, y, w, l, net, pads):
    """A substrate (ptap1) or NWell (ntap1) tie, w by l, with Metal2 pads at the given x or y."""
    cell = pcell(kind, dict(w="%gu" % w, l="%gu" % l))
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(grid(x), grid(y))))
    for p in pads:
        if w > l:
            pad(net, p, y + l / 2)
        else:
            pad(net, x + w / 2, p)


def mim(x, y, s, top_net, bot_net):
    """A cap_cmim s by s at (x, y); its bottom plate (Metal5) and top plate (TopMetal1) each reach a
    via stack down to Metal2 below the capacitor's lower edge: (bottom plate at x + 2, top plate at
    x + s - 2)."""
    cell = pcell("cmim", dict(w="%gu" % s, l="%gu" % s))
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(grid(x), grid(y))))
    # bottom plate: a Metal5 tab down to a Via4 stack
    bx, by = x + 2.0, y - 1.6
    box("m5", bx - 0.5, by - 0.5, bx + 0.5, y)
    stack(bx, by, bot_net, tm=False)
    # top plate: a TopMetal1 tab down past the bottom plate to a TopVia1 on a Metal5 island
    tx, ty = x + s - 2.0, y - 2.6
    box("tm1", tx - 1.0, ty - 1.0, tx + 1.0, y + 1.0)
    stack(tx, ty, top_net, tm=True)


def stack(x, y, net, tm):
    if tm:
        box("m5", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
        via("tv1", x, y, 0.42)
    via("v4", x, y)
    box("m4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    via("v3", x, y)
    box("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box("m2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    via("v2", x, y)
    terms.append((net, x, x, y))
    blocks.append((y, x - 0.3, x + 0.3))


# ---- Long resistors, horizontal bars along the bottom (rppd w 0.5u, lengths of the schematic).
X0 = 3.0
rppd(X0, 2.5, 0.5, 243, ["VGD", "VG"], rot=True)                    # RF: filter into VG
rppd(X0 + 1.5, 5.0, 0.5, 219, ["VGD", "VC"], rot=True)              # RB: cascode bias drop
rppd(X0 + 3.0, 7.5, 0.5, 70, ["OUT", "nz"], rot=True)               # RZ: Miller zero
# (each row starts 1.5 um right of the one below, so the heads' drops pass each other; their heads
# reach Metal2 by straps 4 um along the bar, so each drop finds a free place)

# ---- Rset: 25 units in one row, a dummy at each end (same w, l and orientation), joined in series
# by Metal1 straps between neighbouring heads, VX at RS[24]'s top, AVSS at RS[0]'s bottom.
# Dummies: both heads on AVSS (shorted), the top one through the tie strip above the row.
RP = 3.2                                                            # unit pitch (2 um bar)
YR = 12.0
XR = X0 + 5.0                                                       # clear of the bars' head drops
for k in range(27):
    x = XR + k * RP
    if k in (0, 26):                    # its top head joins the substrate tie strip above
        rppd(x, YR, 2.0, 46.15, ["AVSS", None])
        box("m1", x + 0.02, YR + 46.3, x + 1.98, YR + 46.15 + 1.5 + 0.5)
        continue
    i = 25 - k                                                      # RS[24] first
    heads = rppd(x, YR, 2.0, 46.15, ["AVSS" if i == 0 else None, "VX" if i == 24 else None])
    if i > 0:                                                       # strap to RS[i-1]: bottom for
        hy = heads[0][1] if (24 - i) % 2 == 0 else heads[1][1]      # even steps, top for odd
        box("m1", x + 0.02, hy - 0.15, x + RP + 1.98, hy + 0.15)
# (24 joins, bottom first, leave RS[0]'s bottom head free for AVSS)

# ---- NMOS devices beside Rset (all sg13_hv_nmos, sizes of the schematic), left to right.
XN = XR + 27 * RP + 3.0
YN = 13.0
NMOS = [  # name, w, l, ng, gate, drain, source
    ("MN0", 10, 1, 1, "OUT", "VC", "VX"),        # Rset follower
    ("ML1", 8, 10, 1, "d1", "d1", "AVSS"),       # op-amp load pair, side by side
    ("ML2", 8, 10, 1, "d1", "d2", "AVSS"),
    ("M2", 5, 3, 2, "d2", "OUT", "AVSS"),        # gain stage
    ("MSN", 8, 10, 1, "d1", "SU", "AVSS"),       # start-up sense (a copy of ML1)
    ("MSU", 2, 1, 1, "SU", "VGD", "AVSS"),       # start-up pull-down
    ("MOD", 0.5, 0.45, 1, "ENAB", "OUT", "AVSS"),  # power-down switches
    ("MSD", 0.5, 0.45, 1, "ENAB", "SU", "AVSS"),
    ("MRD", 2, 0.45, 1, "ENAB", "IREF", "AVSS"),
]
x = XN
for name, w, l, ng, g, d, s in NMOS:
    x = mos("nmosHV", x, YN, w, l, ng, g, d, s) + 3.0
x_nmos_end = x

# ---- Input pair, cross-coupled (A B B A): MI1 and MI2 each two halves of w 20u in parallel, so
# both have one centroid; in an NWell of their own tied to TAIL (their bulk, as in the schematic).
XI = x_nmos_end + 3.0
YI = YN
half = 20
tap("ntap1", XI, YI, 1.0, half, "TAIL", [YI + 3.0, YI + half - 3.0])   # a tie at each end: no
xi = XI + 3.0                                                           # point over 20 um from one
for name, g, d in (("MI1", "VXI", "d1"), ("MI2", "VREF", "d2"), ("MI2", "VREF", "d2"), ("MI1", "VXI", "d1")):
    xi = mos("pmosHV", xi, YI, half, 3, 1, g, d, "TAIL") + 3.0
tap("ntap1", xi, YI, 1.0, half, "TAIL", [YI + 3.0, YI + half - 3.0])
box("nwell", XI - 1.2, YI - 1.2, xi + 2.2, YI + half + 1.6)
x_right = xi + 2.2

# ---- AVDD NWell: the mirror row. All main units sg13_hv_pmos 14u/14u, gates VG, sources AVDD.
# Common centroid, mirror-symmetric about the row's centre: IREF's eight (I) spread over both
# halves, IBIAS's two (B), the tail's two (T) and the gain stage's load (S) one each side; the
# reference diode MP0 (R) and ITH's unit (H) the two centre places (each half a pitch off the
# centre); a dummy (D, gate, source and drain on AVDD) at each end.
ROW = "D S I T I B I I R H I I B I T I S D".split()
UNIT_W, UNIT_L = 14, 14
YP = YR + 46.15 + 1.0 + 7.0                             # above the Rset row, a substrate tie and a well tie
PITCH = 17.0
XP = X0
counts = {}
cols = {}
for c, code in enumerate(ROW):
    k = counts.get(code, 0)
    counts[code] = k + 1
    x = XP + c * PITCH
    if code == "D":
        mos("pmosHV", x, YP, UNIT_W, UNIT_L, 1, "AVDD", "AVDD", "AVDD")
        continue
    drain = {"R": "n1", "H": "nh", "I": "nr[%d]" % k, "B": "nb[%d]" % k, "T": "nt[%d]" % k,
             "S": "OUT"}[code]
    gate = "VGD" if code == "R" else "VG"
    mos("pmosHV", x, YP, UNIT_W, UNIT_L, 1, gate, drain, "AVDD")
    cols[(code, k)] = (x, drain)
assert counts == dict(D=2, S=2, I=8, T=2, B=2, R=1, H=1)

# Cascodes (sg13_hv_pmos 4u/1u, gates VC) in the row above, each over its main unit's drain.
YC = YP + UNIT_L + 3.0
CAS_OUT = {"R": "VGD", "H": "ITH", "I": "IREF", "B": "IBIAS", "T": "TAIL"}
for (code, k), (x, drain) in sorted(cols.items(), key=lambda t: t[1][0]):
    if code in CAS_OUT:
        mos("pmosHV", x + UNIT_W - 5.0, YC, 4, 1, 1, "VC", CAS_OUT[code], drain)

# Start-up pull-up MPU (0.5u/100u) and the power-down pull-up MPD (1u/0.45u), above the cascodes.
YU = YC + 4.0 + 3.0
xu = mos("pmosHV", XP + 4.0, YU, 0.5, 100, 1, "ENAB", "SU", "AVDD")
mos("pmosHV", xu + 4.0, YU, 1, 0.45, 1, "ENA", "VG", "AVDD")

x_p_end = XP + len(ROW) * PITCH
W_in = max(x_right, x_p_end, X0 + 243 + 2.0) + 2.0                   # inner width
# NWell over the PMOS rows with a tie strip (ntap1, 1 um) along its top and bottom edges (no
# point over 20 um from a tie)
YT = YU + 0.5 + 2.5
tap("ntap1", X0, YT, W_in - X0 - 2.0, 1.0, "AVDD", [XP + c * PITCH + 5.0 for c in range(1, len(ROW), 3)])
tap("ntap1", X0, YP - 2.4, W_in - X0 - 2.0, 1.0, "AVDD", [XP + c * PITCH + 5.0 for c in range(2, len(ROW), 3)])
box("nwell", X0 - 1.2, YP - 3.6, W_in - 0.8, YT + 2.2)

# Substrate tie strip (ptap1) between the Rset row and the AVDD NWell; its pads every 40 um from
# X0 + 23, where their drops clear the other nets' (20 and 21 collided with TAIL's)
YS = YR + 46.15 + 1.5
tap("ptap1", X0, YS, W_in - X0 - 2.0, 1.0, "AVSS", [X0 + 23 + 40 * i for i in range(int((W_in - 30) / 40) + 1)])
# and a substrate tie column (ptap1, 1 um) from YR up to it between the Rset row and the NMOS
# devices, joined to it by Activ, pSD and Metal1 (no contacts): no part of an NMOS is over 20 um from
# a tie (LU.b); MN0's top, 10 um above YN, is 22 um from the guard ring below
XT = XN - 2.5                                                       # 1.5 um from Rset's dummy and MN0
tap("ptap1", XT, YR, 1.0, YS - 0.6 - YR, "AVSS", [])
for layer, d in (("activ", 0.0), ("sub", 0.0), ("psd", -0.03), ("m1", 0.08)):   # the PCell's insets
    box(layer, XT + d, YS - 0.8, XT + 1.0 - d, YS + 0.1)

# ---- MIM capacitors over the devices (Metal5 and TopMetal1 only): CF (VG to AVDD, 63u) over the
# Rset row, CC (nz to d2, 30u) over the NMOS devices.
mim(X0 + 8.0, YR + 4.0, 63, "VG", "AVDD")
mim(XN + 20.0, YN + 14.0, 30, "nz", "d2")

# Thick gate oxide over every device at once
H = YT + 1.0 + 2.2 + 1.0
W = W_in + 1.0
box("tgo", 1.0 + 0.65, 1.0 + 0.65, W - 1.0 - 0.65, H - 1.0 - 0.65)

# ---- Guard ring (ptap1, AVSS) on four sides
tap("ptap1", 0, 0, 1.0, H, "AVSS", [])
tap("ptap1", W - 1.0, 0, 1.0, H, "AVSS", [])
tap("ptap1", 1.5, 0, W - 3.0, 1.0, "AVSS", [])
tap("ptap1", 1.5, H - 1.0, W - 3.0, 1.0, "AVSS", [])
kit.ring(W, H, sides=False)                                       # the corners

# ---- Nets: one Metal4 track each, near its terminals' mean height; straight Metal3 drops.
nets = {}
for net, x0, x1, y in terms:
    nets.setdefault(net, []).append((x0, x1, y))
lone = [t for t in terms if len(nets[t[0]]) == 1]
terms = [t for t in terms if len(nets[t[0]]) > 1]
nets = {n: ts for n, ts in nets.items() if len(ts) > 1}
track_y_min, track_y_max = 1.8, H - 1.8
tracks = {("block", i): b for i, b in enumerate(blocks)}
for net in sorted(nets, key=lambda n: -len(nets[n])):
    ts = nets[net]
    want = sum(t[2] for t in ts) / len(ts)
    span = (min(t[0] for t in ts) - 1, max(t[1] for t in ts) + 1)
    if net == "AVSS":
        span = (0.2, span[1])
    for k in range(800):
        yt = round(want * 2) / 2 + (k + 1) // 2 * (0.5 if k % 2 else -0.5)
        if track_y_min <= yt <= track_y_max and not any(
                abs(yt - t[0]) < 1.0 and t[1] < span[1] + 1 and span[0] < t[2] + 1 for t in tracks.values()):
            break
    else:
        fail("no track for " + net)
    tracks[net] = (yt, span[0], span[1])

drops = []


def free(x, y0, y1, net):
    """No other net's drop within 0.7 um in x along y0..y1 (a net's own drops may overlap)."""
    return not any(abs(x - d[0]) < 0.7 and d[1] < y1 + 0.9 and y0 < d[2] + 0.9 and d[3] != net for d in drops)


for net, x0, x1, y in sorted(terms, key=lambda t: t[1] != t[2]):
    yt = tracks[net][0]
    y0, y1 = min(y, yt), max(y, yt)
    if x0 == x1:
        assert free(x0, y0, y1, net), "Metal3 drop of %s at %.2f %.2f collides: %s" % (net, x0, y, [d for d in drops if abs(d[0] - x0) < 0.7])
        xd = x0
    else:
        mid = round((x0 + x1) / 2)
        cands = sorted((k / 2 for k in range(2 * int(x0) - 2, 2 * int(x1) + 4) if x0 - 0.1 <= k / 2 <= x1 + 0.1),
                       key=lambda k: abs(k - mid))
        xd = next((k for k in cands if free(k, y0, y1, net)), None)
        assert xd is not None, "no free Metal3 place for %s" % net
    # a drop of the same net whose Metal3 already overlaps this one at the track holds the Via3
    # (two overlapping Via3 cuts would make one cut of the wrong size, V3.a)
    shared = any(d[3] == net and 0 < abs(d[0] - xd) < 0.4 and d[1] <= yt <= d[2] for d in drops)
    drops.append((xd, y0, y1, net))
    via("v2", xd, y)
    if not shared:
        via("v3", xd, yt)
    box("m3", xd - 0.2, y0 - 0.3, xd + 0.2, y1 + 0.3)
for key, (yt, x0, x1) in tracks.items():
    if not isinstance(key, tuple):
        box("m4", x0, yt - 0.2, x1, yt + 0.2)

ya = tracks["AVSS"][0]
via("v1", 0.5, ya); via("v2", 0.5, ya); via("v3", 0.5, ya)
box("m2", 0.2, ya - 0.3, 0.8, ya + 0.3)
box("m3", 0.2, ya - 0.3, 0.8, ya + 0.3)


def label(layer, text, x, y, port):
    if port:
        top.shapes(ly.layer(*PIN[layer])).insert(pya.Box(grid(x - 0.15), grid(y - 0.15), grid(x + 0.15), grid(y + 0.15)))
    top.shapes(ly.layer(*(PIN if port else TXT)[layer])).insert(pya.Text(text, grid(x), grid(y)))


PORTS = ["AVDD", "AVSS", "VREF", "IREF", "IBIAS", "ITH", "ENA", "ENAB", "VX", "VXI"]
for net in PORTS:
    if net in tracks:
        label("m4", net, tracks[net][1] + 0.5, tracks[net][0], True)
for net, x0, x1, y in lone:
    label("m2", net, x0, y, net in PORTS)
for net in ("VG", "VGD", "VC", "OUT", "TAIL", "SU", "d1", "d2", "nz"):
    label("m4", net, tracks[net][1] + 0.5, tracks[net][0], False)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("vi_conv: %.1f x %.1f um = %.0f um2, %d nets, written to %s" % (W, H, W * H, len(nets), OUT))
