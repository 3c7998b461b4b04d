# cas_bias layout: the cascode bias and the VSWH regulator from the kit's PCells
# (make build/gds/cas_bias.gds). Run by KLayout with the IHP kit's PCells
# (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout); writes build/gds/cas_bias.gds.
# Netlist: build/netlist/cas_bias.spice (cells/cas_bias.sch).
#
# Floorplan, bottom to top inside a substrate-tie ring (AVSS): the VSWH reservoir's MOS capacitor
# MCR (30 devices of 200u/5u, 20 fingers each) in two columns of fifteen, with the reservoir's four
# 74u MIMs (CR) over it in a 2 x 2 block and the VCAS and VRS MIMs (CC, CF) beside them; RA and RS
# (bent rppd) at the right; the NMOS row with the replica and regulator pairs; a substrate tie;
# the AVDD NWell with the PMOS row. Wiring, as in layout/ladder_core.py: every terminal on a
# Metal2 pad or strap, one horizontal Metal4 track a net, a straight Metal3 drop to it.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit                                                        # noqa: E402 (layout/kit.py)
from kit import UM, L, PIN, TXT, ly, fail, grid, box, via, pcell, terms, shapes, pad, mos   # noqa: E402

top, OUT = kit.start("cas_bias")
blocks = []                     # Metal4 places taken by via stacks to the MIMs: (y, x0, x1)


def rppd(x, y, w, l, b, nets):
    """An rppd (kit PCell) standing at (x, y), the lower left of its body: b bends make b + 1
    segments of length l each (the PCell's l is a segment's), b even puts its heads at the bottom
    left and the top right; a pad on each head, nets[0] at the bottom one."""
    cell = pcell("rppd", dict(w="%gu" % w, l="%gu" % l, b=str(b)))
    t = pya.Trans(grid(x), grid(y))
    top.insert(pya.CellInstArray(cell.cell_index(), t))
    heads = sorted(((p.center().x / UM, p.center().y / UM) for p in shapes(cell, (8, 2), t)),
                   key=lambda p: p[1])
    for (hx, hy), net in zip(heads, nets):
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


def mim(x, y, s, top_net, bot_net, tabs=True):
    """A cap_cmim s by s at (x, y); with tabs, its bottom plate (Metal5) and top plate (TopMetal1)
    each reach a via stack down to Metal2 2 um below its lower edge (at x + 2 and x + s - 2)."""
    cell = pcell("cmim", dict(w="%gu" % s, l="%gu" % s))
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(grid(x), grid(y))))
    if not tabs:
        return
    box("m5", x + 1.5, y - 2.5, x + 2.5, y)
    stack(x + 2.0, y - 2.0, bot_net, tm=False)
    box("tm1", x + s - 3.0, y - 3.0, x + s - 1.0, y + 1.0)
    stack(x + s - 2.0, y - 2.0, top_net, tm=True)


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


# ---- The VSWH reservoir's MOS capacitor MCR: 30 devices of sg13_hv_nmos 200u/5u (20 fingers of
# 10u), gate VSWH, drain, source and bulk AVSS, in two columns of fifteen rows; a substrate tie strip
# (ptap1) under each row, so no point of a device is over 20 um from a tie.
XM, YM = 3.0, 6.0
ROW_P = 14.0                    # a device (10 um), its gate bar, a tie strip and the gaps
ROWS = 15                       # 30 devices: VSWH's droop within 10 mV (docs/failures.md F62)
COL_P = 112.0                   # a device's Activ (107.9 um) and its gate pad
for r in range(ROWS):
    y = YM + r * ROW_P
    for c in range(2):
        mos("nmosHV", XM + c * COL_P, y, 200, 5, 20, "VSWH", "AVSS", "AVSS")
    tap("ptap1", 1.5, y + 11.5, 2 * COL_P - 1.0, 1.0, "AVSS", [])
    box("m1", 0.5, y + 11.7, 2.0, y + 12.3)                       # the strip joins the ring
x_cap = XM + 2 * COL_P

# ---- MIMs over the MOS capacitor (Metal5 and TopMetal1 only; the kit's rules allow a MIM over
# devices). CR: four 74u units in a 2 x 2 block, their bottom plates (AVSS) joined by Metal5
# and their top plates (VSWH) by TopMetal1 across the 1.6 um gaps; one via stack a plate for the
# block. CC (VCAS, 30u) and CF (VRS, 25u) beside it; their via stacks lie in the gaps between
# the MOS rows.
MP = 75.6
for i in range(2):
    for j in range(2):
        mim(XM + 1.0 + i * MP, YM + j * MP, 74, "VSWH", "AVSS", tabs=(i, j) == (0, 0))
X1, Y1 = XM + 1.0, YM                                             # the lower left unit
box("m5", X1 + 73, Y1, X1 + MP + 1, Y1 + MP + 74)                 # bottom plates joined
box("m5", X1, Y1 + 73, X1 + MP + 74, Y1 + MP + 1)
for a in (20.0, 50.0):                                            # top plates joined, 10 um straps
    for k in range(2):
        box("tm1", X1 + 70, Y1 + k * MP + a, X1 + MP + 4, Y1 + k * MP + a + 10)
        box("tm1", X1 + k * MP + a, Y1 + 70, X1 + k * MP + a + 10, Y1 + MP + 4)
x_mim = XM + 1.0 + 2 * MP + 2.0
mim(x_mim, YM + ROW_P, 30, "VCAS", "AVSS")                        # CC
mim(x_mim, YM + 4 * ROW_P, 25, "VRS", "AVSS")                     # CF

# ---- RA (0.5u, 770 um) and RS (1u, 190 um): bent rppd, 9 and 3 segments, right of the capacitor.
XRES = x_cap + 4.0
# A bend adds 2 w + 0.18 um (the poly space) of length as extracted: a segment is
# (L - b (2 w + 0.18)) / (b + 1), on the 10 nm grid.
ra = rppd(XRES, YM + 2.0, 0.5, 84.51, 8, ["D1", "PG"])            # 770 um; heads: bottom left, top right
rs = rppd(XRES + 9.0, YM + 2.0, 1.0, 61.88, 2, ["VRS", "VS"])     # 190 um
x_res = XRES + 9.0 + 3 * 1.0 + 2 * 0.5 + 1.0

# ---- NMOS row (sg13_hv_nmos, the schematic's sizes), left to right: the IBIAS mirror, the
# regulator's tail and bleed; the replica pair MR/MR2 and its cascode replicas MB/MB2, each pair
# two halves of half the width in parallel placed A B B A (one centroid a pair); the regulator's
# input pair MI1/MI2 (each two fingers of 20u in the schematic) as A B B A halves; the power-down
# switches.
YN = YM + ROWS * ROW_P + 1.0
NMOS = [  # w, l, ng, gate, drain, source
    (4, 2, 1, "IBIAS", "IBIAS", "AVSS"),        # M0: IBIAS diode
    (4, 2, 1, "IBIAS", "PB", "AVSS"),           # M1
    (16, 2, 4, "IBIAS", "TL", "AVSS"),          # MT: regulator tail
    (12, 2, 3, "IBIAS", "VSWH", "AVSS"),        # MBL: bleed
    (4.5, 9.2, 1, "VR", "VR", "AVSS"),          # MR (half)
    (4.5, 9.2, 1, "VR2", "VR2", "AVSS"),        # MR2 (half)
    (4.5, 9.2, 1, "VR2", "VR2", "AVSS"),        # MR2 (half)
    (4.5, 9.2, 1, "VR", "VR", "AVSS"),          # MR (half)
    (2, 1, 1, "VCAS", "VCAS", "VR"),            # MB (half)
    (2, 1, 1, "VS", "VS", "VR2"),               # MB2 (half)
    (2, 1, 1, "VS", "VS", "VR2"),               # MB2 (half)
    (2, 1, 1, "VCAS", "VCAS", "VR"),            # MB (half)
    (20, 1, 1, "FB", "D1", "TL"),               # MI1 (half)
    (20, 1, 1, "VRS", "PG", "TL"),              # MI2 (half)
    (20, 1, 1, "VRS", "PG", "TL"),              # MI2 (half)
    (20, 1, 1, "FB", "D1", "TL"),               # MI1 (half)
    (1, 0.45, 1, "ENAB", "VCAS", "AVSS"),       # MVCD: power-down
    (2, 0.45, 1, "ENAB", "VSWH", "AVSS"),       # MVSD: power-down
]
x = XM
for w, l, ng, g, d, s in NMOS:                  # AVSS here has a track of its own (AVSS.2), which
    x = mos("nmosHV", x, YN, w, l, ng, g, d,    # joins the ring like the array's
            "AVSS.2" if s == "AVSS" else s) + 3.0
x_nmos = x

# Substrate tie strip above the NMOS row
YS = YN + 20.0 + 2.0
W_in = max(x_res, x_nmos, x_mim + 31.0) + 2.0
tap("ptap1", 1.5, YS, W_in - 2.5, 1.0, "AVSS", [])
box("m1", 0.5, YS + 0.2, 2.0, YS + 0.8)

# ---- AVDD NWell: the PMOS row (sg13_hv_pmos, sources and bulk AVDD) and a tie strip above it.
YP = YS + 1.0 + 4.0
PMOS = [
    (4, 2, 1, "PB", "PB"),                      # MP0: PMOS diode
    (4, 2, 1, "PB", "VCAS"),                    # MP1: into the VCAS stack
    (4, 2, 1, "PB", "VRS"),                     # MP2: into the VRS reference
    (10, 0.45, 2, "D1", "D1"),                  # ML1: the regulator's mirror load
    (10, 0.45, 2, "D1", "PG"),                  # ML2
    (16, 0.45, 2, "PG", "VSWH"),                # MPS: pass device
    (1, 0.45, 1, "ENA", "PG"),                  # MPGU: power-down
    (1, 0.45, 1, "ENA", "PB"),                  # MPBU
]
x = XM
for w, l, ng, g, d in PMOS:
    x = mos("pmosHV", x, YP, w, l, ng, g, d, "AVDD") + 3.0
YT = YP + 8.0 + 2.5
tap("ntap1", XM, YT, x - XM, 1.0, "AVDD", [XM + 1.0, x - 1.0])
box("nwell", XM - 1.2, YP - 1.5, x + 1.2, YT + 2.2)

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
    span = (min(t[0] for t in ts) - 2.5, max(t[1] for t in ts) + 2.5)  # room for the drops' jogs
    if net.startswith("AVSS"):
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


m2_all = terms + lone


def m2_clear(net, xa, xb, y):
    """A Metal2 jog from xa to xb at y keeps 0.25 um from every other net's pad or strap."""
    lo, hi = min(xa, xb) - 0.25, max(xa, xb) + 0.25
    return not any(n != net and abs(ty - y) < 0.8 and tx0 - 0.55 < hi and lo < tx1 + 0.55
                   for n, tx0, tx1, ty in m2_all)


for net, x0, x1, y in sorted(terms, key=lambda t: t[1] != t[2]):
    yt = tracks[net][0]
    y0, y1 = min(y, yt), max(y, yt)
    if x0 == x1:                    # a pad: its own place, else a short Metal2 jog clear of other
        xd = next((x0 + dx for dx in (0, 0.5, -0.5, 1.0, -1.0, 1.5, -1.5, 2.0, -2.0)   # nets' Metal2
                   if free(x0 + dx, y0, y1, net) and m2_clear(net, x0, x0 + dx, y)), None)
        assert xd is not None, "Metal3 drop of %s at %.2f %.2f collides" % (net, x0, y)
        box("m2", min(x0, xd) - 0.25, y - 0.25, max(x0, xd) + 0.25, y + 0.25)
    else:
        mid = round((x0 + x1) / 2)
        cands = sorted((k / 2 for k in range(2 * int(x0) - 6, 2 * int(x1) + 8) if x0 - 1.6 <= k / 2 <= x1 + 1.6),
                       key=lambda k: (not x0 - 0.1 <= k <= x1 + 0.1, abs(k - mid)))
        xd = next((k for k in cands if free(k, y0, y1, net) and
                   (x0 - 0.1 <= k <= x1 + 0.1 or m2_clear(net, x0 if k < x0 else x1, k, y))), None)
        assert xd is not None, "no free Metal3 place for %s at %.2f..%.2f %.2f" % (net, x0, x1, y)
        box("m2", min(x0, xd) - 0.25, y - 0.25, max(x1, xd) + 0.25, y + 0.25)  # (past the strap's end)
    drops.append((xd, y0, y1, net))
    via("v2", xd, y)
    via("v3", xd, yt)
    box("m3", xd - 0.2, y0 - 0.3, xd + 0.2, y1 + 0.3)
for key, (yt, x0, x1) in tracks.items():
    if not isinstance(key, tuple):
        box("m4", x0, yt - 0.2, x1, yt + 0.2)

for net in ("AVSS", "AVSS.2"):                 # each AVSS track joins the ring's left side
    ya = tracks[net][0]
    via("v1", 0.5, ya); via("v2", 0.5, ya); via("v3", 0.5, ya)
    box("m2", 0.2, ya - 0.3, 0.8, ya + 0.3)
    box("m3", 0.2, ya - 0.3, 0.8, ya + 0.3)


def label(layer, text, x, y, port):
    if port:
        top.shapes(ly.layer(*PIN[layer])).insert(pya.Box(grid(x - 0.15), grid(y - 0.15), grid(x + 0.15), grid(y + 0.15)))
    top.shapes(ly.layer(*(PIN if port else TXT)[layer])).insert(pya.Text(text, grid(x), grid(y)))


PORTS = ["AVDD", "AVSS", "IBIAS", "VCAS", "VSWH", "ENA", "ENAB", "FB"]
for net in PORTS:
    if net in tracks:
        label("m4", net, tracks[net][1] + 0.5, tracks[net][0], True)
for net, x0, x1, y in lone:
    label("m2", net, x0, y, net in PORTS)
for net in ("PB", "VR", "VR2", "VRS", "VS", "PG", "D1", "TL"):
    label("m4", net, tracks[net][1] + 0.5, tracks[net][0], False)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("cas_bias: %.1f x %.1f um = %.0f um2, %d nets, written to %s" % (W, H, W * H, len(nets), OUT))
