# sw_drv layout: the switch driver, drawn once and placed under each of the nine legs (make layout).
# Run by KLayout with the IHP kit's PCells (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout);
# writes build/gds/sw_drv.gds. Netlist: build/netlist/sw_drv.spice (cells/sw_drv.sch).
#
# No matching (architecture, The drawn macro): the devices sit in rows by well, NMOS on the
# substrate at the bottom, then the AVDD well's PMOS, then the VSWH well (output stages) beside
# the gated DVDDG well (the input buffer's PMOS), and the DVDDG reservoir CDG (MIM) over the NMOS
# rows. The cell is at most 40 um wide, the pitch of the ladder's leg slices above it.
#
# Wiring, as in layout/ladder_core.py: every device terminal on a Metal2 pad (a strap across two
# fingers), each net one horizontal Metal4 track, each terminal a straight Metal3 drop to it; a pad
# whose column is taken moves along a short Metal2 stub to the nearest free column.
import os
import random
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit                                                        # noqa: E402 (layout/kit.py)
from kit import UM, L, PIN, TXT, ly, fail, grid, box, via, pcell, place   # noqa: E402

top, OUT = kit.start("sw_drv")

# ---- Devices: name, kind, w, l, ng, (drain, gate, source, bulk) as in the schematic.
DEV = {
    "MI1P": ("pmos", 4.05, 0.13, 1, "DB", "D", "DVDDG", "DVDDG"),
    "MI1N": ("nmos", 3, 0.13, 1, "DB", "D", "DVSS", "AVSS"),
    "MI2P": ("pmos", 6, 0.13, 1, "D2", "DB", "DVDDG", "DVDDG"),
    "MI2N": ("nmos", 3, 0.13, 1, "D2", "DB", "DVSS", "AVSS"),
    "MN8": ("pmosHV", 0.3, 1.5, 1, "NY", "NX", "AVDD", "AVDD"),
    "MN7": ("pmosHV", 0.3, 1.5, 1, "NX", "NY", "AVDD", "AVDD"),
    "MN4": ("nmosHV", 1, 0.45, 1, "NY", "PA", "AVSS", "AVSS"),
    "MN5": ("nmosHV", 0.5, 0.45, 1, "NY", "AH", "AVSS", "AVSS"),
    "MN6": ("nmosHV", 0.5, 0.45, 1, "NY", "BH", "AVSS", "AVSS"),
    "MN1": ("nmosHV", 4, 0.45, 1, "NX", "D2", "net1", "AVSS"),
    "MN2": ("nmosHV", 3, 0.45, 1, "net1", "AL", "net2", "AVSS"),
    "MN3": ("nmosHV", 3, 0.45, 1, "net2", "BL", "AVSS", "AVSS"),
    "MNA1": ("pmosHV", 2, 0.45, 1, "NA", "NX", "AVDD", "AVDD"),
    "MNA2": ("nmosHV", 1, 0.45, 1, "NA", "NX", "AVSS", "AVSS"),
    "MNB1": ("pmosHV", 8, 0.45, 1, "NB", "NA", "AVDD", "AVDD"),
    "MNB2": ("nmosHV", 4, 0.45, 1, "NB", "NA", "AVSS", "AVSS"),
    "MON1": ("pmosHV", 10.25, 0.45, 2, "GN", "NB", "VSWH", "VSWH"),
    "MON2": ("nmosHV", 2.56, 0.45, 1, "GN", "NB", "AVSS", "AVSS"),
    "MP8": ("pmosHV", 0.3, 1.5, 1, "PY", "PX", "AVDD", "AVDD"),
    "MP7": ("pmosHV", 0.3, 1.5, 1, "PX", "PY", "AVDD", "AVDD"),
    "MP4": ("nmosHV", 1, 0.45, 1, "PY", "NA", "AVSS", "AVSS"),
    "MP5": ("nmosHV", 0.5, 0.45, 1, "PY", "AH", "AVSS", "AVSS"),
    "MP6": ("nmosHV", 0.5, 0.45, 1, "PY", "BH", "AVSS", "AVSS"),
    "MP1": ("nmosHV", 4, 0.45, 1, "PX", "DB", "net3", "AVSS"),
    "MP2": ("nmosHV", 3, 0.45, 1, "net3", "AL", "net4", "AVSS"),
    "MP3": ("nmosHV", 3, 0.45, 1, "net4", "BL", "AVSS", "AVSS"),
    "MPA1": ("pmosHV", 2, 0.45, 1, "PA", "PX", "AVDD", "AVDD"),
    "MPA2": ("nmosHV", 1, 0.45, 1, "PA", "PX", "AVSS", "AVSS"),
    "MPB1": ("pmosHV", 8, 0.45, 1, "PB", "PA", "AVDD", "AVDD"),
    "MPB2": ("nmosHV", 4, 0.45, 1, "PB", "PA", "AVSS", "AVSS"),
    "MOP1": ("pmosHV", 10.25, 0.45, 2, "GP", "PB", "VSWH", "VSWH"),
    "MOP2": ("nmosHV", 2.56, 0.45, 1, "GP", "PB", "AVSS", "AVSS"),
    "MTA4": ("pmosHV", 0.3, 1, 1, "AH", "AL", "AVDD", "AVDD"),
    "MTA3": ("pmosHV", 0.3, 1, 1, "AL", "AH", "AVDD", "AVDD"),
    "MTA2": ("nmosHV", 1, 0.45, 1, "AH", "DVDD", "TA", "AVSS"),
    "MTA1": ("nmosHV", 1, 0.45, 1, "AL", "TA", "AVSS", "AVSS"),
    "MOTA1": ("pmosHV", 2, 0.45, 1, "GA", "AL", "VSWH", "VSWH"),
    "MOTA2": ("nmosHV", 1, 0.45, 1, "GA", "AL", "AVSS", "AVSS"),
    "MTB4": ("pmosHV", 0.3, 1, 1, "BH", "BL", "AVDD", "AVDD"),
    "MTB3": ("pmosHV", 0.3, 1, 1, "BL", "BH", "AVDD", "AVDD"),
    "MTB2": ("nmosHV", 1, 0.45, 1, "BH", "DVDD", "TB", "AVSS"),
    "MTB1": ("nmosHV", 1, 0.45, 1, "BL", "TB", "AVSS", "AVSS"),
    "MOTB1": ("pmosHV", 2, 0.45, 1, "GB", "BL", "VSWH", "VSWH"),
    "MOTB2": ("nmosHV", 1, 0.45, 1, "GB", "BL", "AVSS", "AVSS"),
    "MH": ("nmosHV", 10, 0.45, 2, "DVDD", "ENA", "DVDDG", "AVSS"),
    "MCB": ("nmosHV", 0.5, 0.45, 1, "DB", "ENAB", "DVSS", "AVSS"),
    "MC2": ("nmosHV", 0.5, 0.45, 1, "D2", "ENAB", "DVSS", "AVSS"),
    "MRN": ("nmosHV", 0.5, 0.45, 1, "NY", "ENAB", "AVSS", "AVSS"),
    "MRP": ("nmosHV", 0.5, 0.45, 1, "PY", "ENAB", "AVSS", "AVSS"),
}

# ---- Rows, bottom first: groups of devices left to right, each on its tie strip (a ptap1 on the
# substrate, AVSS; an ntap1 in its well, "NET:" in front). Latch N's chain (MN*) takes the left
# half of each row and latch P's (MP*) the right half, in the same order, so the two sides see
# the same wiring; the input buffer and the enable devices take the bottom row.
ROWS = [
    "DVDDG: MI1P MI2P | MI1N MI2N | MH MCB MC2 MTA2 MTB2",
    "MN1 MN2 MN3 MN4 MN5 MN6 || MP1 MP2 MP3 MP4 MP5 MP6",
    "MNA2 MNB2 MON2 MRN MTA1 MOTA2 || MPA2 MPB2 MOP2 MRP MTB1 MOTB2",
    "AVDD: MN8 MN7 MNA1 MNB1 || AVDD: MP8 MP7 MPA1 MPB1",
    "AVDD: MTA4 MTA3 || AVDD: MTB4 MTB3",
    "VSWH: MON1 MOTA1 || VSWH: MOP1 MOTB1",
]
# The two halves ("||") are one drawing shifted by HALF: each net of latch N's chain and its twin
# of latch P's chain get the same track height and the same drops, so that both chains carry the
# same wiring capacitance and GN and GP move alike (the glitch row rests on their timing).
TWIN = {"NX": "PX", "NY": "PY", "NA": "PA", "NB": "PB", "net1": "net3", "net2": "net4",
        "GN": "GP", "GA": "GB"}
TWIN.update({v: k for k, v in list(TWIN.items())})
TIE_NET = {n: (g.rpartition(":")[0].strip() or "AVSS") for r in ROWS for g in r.replace("||", "|").split("|")
           for n in g.rpartition(":")[2].split()}   # each device's tie net (its well's, or AVSS)
assert sorted(TIE_NET) == sorted(DEV)


def params(name):
    kind, w, l, ng = DEV[name][:4]
    return kind, dict(w="%gu" % w, l="%gu" % l, ng=str(ng))


def activ_width(name):
    kind, p = params(name)
    c = pcell(kind, p)
    return pya.Region(c.begin_shapes_rec(ly.layer(*L["activ"]))).bbox().width() / UM


pcell_strips = {}               # device: the x of its Metal1 strips
terms = []                      # (net, x0, x1, y): a Metal2 strap from x0 to x1, or a pad (x0 == x1)
m2 = []                         # (net, box) of every Metal2 shape, for the stubs' spacing
GATE_RUN = 0.8                  # the gate bar runs this far past the last finger to its pad
GAP_DEV = 0.8                   # from a gate pad to the next device


def m2box(net, x0, y0, x1, y1):
    box("m2", x0, y0, x1, y1)
    m2.append((net, (x0, y0, x1, y1)))


def pad(net, x, y, half_y=0.225):
    """Via1 on a Metal1 strip at (x, y) and a Metal2 pad on it."""
    box("m1", x - 0.145, y - half_y, x + 0.145, y + half_y)
    via("v1", x, y)
    m2box(net, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    terms.append((net, x, x, y))


def mos(name, x, y):
    """A transistor: drains and sources on Metal2 pads or straps, the gate fingers joined by a poly
    bar over the top with contacts, Metal1 and a Metal2 pad past the last finger."""
    kind, w, l, ng, d, g, s, b = DEV[name]
    xs = place(kind, x, y, params(name)[1])
    pcell_strips[name] = xs
    aw = activ_width(name)
    wf = w / ng
    top_y = y + wf
    on_tie = s == TIE_NET.get(name)
    if ng == 1:
        hy = 0.165 if wf < 0.45 else 0.225    # Metal1 area 0.09 um2; 0.185 um under the gate's bar
        if not on_tie:
            pad(s, xs[0], y + wf / 2, hy)
        pad(d, xs[1], y + wf / 2, hy)
    else:                                   # fingers: sources on the even strips, drains between
        for sel, net, yc in ((xs[0::2], s, y + 0.6), (xs[1::2], d, top_y - 0.6))[on_tie:]:
            for xi in sel:
                box("m1", xi - 0.145, yc - 0.225, xi + 0.145, yc + 0.225)
                via("v1", xi, yc)
            m2box(net, sel[0] - 0.15, yc - 0.25, sel[-1] + 0.15, yc + 0.25)
            terms.append((net, sel[0], sel[-1], yc))
    x_end = x + aw + GATE_RUN
    box("poly", x + 0.34, top_y + 0.10, x_end, top_y + 0.48)
    cx = x + 0.5
    while cx < x_end - 0.3:
        box("cont", cx - 0.08, top_y + 0.25, cx + 0.08, top_y + 0.41)
        cx += 0.5
    box("m1", x + 0.3, top_y + 0.20, x_end + 0.05, top_y + 0.46)
    gx = x_end - 0.3
    via("v1", gx, top_y + 0.33)
    m2box(g, gx - 0.15, top_y + 0.08, gx + 0.15, top_y + 0.58)
    terms.append((g, gx, gx, top_y + 0.33))
    return x + aw + GATE_RUN + GAP_DEV


def tap(kind, net, x0, x1, y):
    """A tie strip (ptap1 on the substrate, ntap1 in a well) 1 um high, on Metal2 to its net."""
    x0, x1 = round(x0, 2), round(x1, 2)
    place(kind, x0, y, dict(w="%gu" % round(x1 - x0, 2), l="1u"))
    xv = x0 + 0.5
    while xv < x1 - 0.4:
        via("v1", xv, y + 0.5)
        xv += 1.0
    m2box(net, x0 + 0.2, y + 0.25, x1 - 0.2, y + 0.75)
    terms.append((net, x0 + 0.5, x1 - 0.5, y + 0.5))


# ---- Rows.
X0 = 1.0
WIDTH = 39.0
TIE = 1.0                                    # a tie strip's height
y = 0.5
tgo = pya.Region()                           # thick gate oxide, drawn at the end
wells = {}                                   # NWell by net, drawn at the end
HALF = WIDTH / 2                             # the right half's offset


def draw_groups(groups, x, x_stop, y, y_dev, h):
    """Groups of devices from x, their spare width up to x_stop shared out between the devices."""
    ndev = sum(len(d) for _, d in groups)
    natural = sum(activ_width(n) + GATE_RUN + GAP_DEV for _, d in groups for n in d) + 3.4 * (len(groups) - 1)
    spread = max(0.0, int((x_stop - x - natural) / ndev * 100) / 100)
    prev = None
    for well, devs in groups:
        if prev is not None and (well != prev[0] or well is not None):
            x += 2.6                         # a well apart from the substrate or another well
        x_start = x
        for n in devs:
            x = round(mos(n, x, y_dev) + spread, 2)
            if DEV[n][6] == TIE_NET[n]:          # a source on the tie's net: Metal1 down to the tie
                xs = pcell_strips[n]
                for xi in (xs[0::2] if DEV[n][3] > 1 else xs[:1]):
                    box("m1", xi - 0.08, y + 0.5, xi + 0.08, y_dev + 0.3)
        x_edge = x - spread - GAP_DEV + 0.3      # past the last gate pad
        lv = all(DEV[n][0] in ("nmos", "pmos") for n in devs)
        if not lv:                               # thick gate oxide over the group's HV devices and tie
            tgo.insert(pya.Box(grid(x_start - 1.0), grid(y - 0.7), grid(x_edge + 0.1), grid(y_dev + h + 0.7)))
        tap("ntap1" if well else "ptap1", well or "AVSS", x_start - 0.3, x_edge - 0.55, y)
        if well:                                 # 0.62 um round the tie (NW.e1) and the PMOS (NW.c1)
            wells.setdefault(well, pya.Region()).insert(
                pya.Box(grid(x_start - 0.92), grid(y - 0.62), grid(x_edge + 0.1), grid(y_dev + h + 0.7)))
        prev = (well, lv)
        x += 0.8 if lv else 0
    if x - spread - GAP_DEV > x_stop:
        fail("groups %s are %.1f um too wide" % (groups, x - spread - GAP_DEV - x_stop))


for spec in ROWS:
    halves = []
    for half in spec.split("||"):
        groups = []
        for g in half.split("|"):
            well, _, devs = g.strip().rpartition(":")
            groups.append((well.strip() or None, devs.split()))
        halves.append(groups)
    h = max(DEV[n][1] / DEV[n][3] for groups in halves for _, devs in groups for n in devs)
    y_dev = y + TIE + 1.0
    if len(halves) == 1:
        draw_groups(halves[0], X0 + 0.7, WIDTH, y, y_dev, h)
    else:                                    # the halves alike, 2.6 um apart at the centre
        draw_groups(halves[0], X0 + 0.7, X0 + 0.7 + HALF - 2.6, y, y_dev, h)
        draw_groups(halves[1], X0 + 0.7 + HALF, X0 + 0.7 + 2 * HALF - 2.6, y, y_dev, h)
        tgo.insert(pya.Box(grid(X0 - 0.3), grid(y - 0.7), grid(X0 + 2 * HALF - 1.5), grid(y_dev + h + 0.7)))
    y = y_dev + h + 1.5
    nxt = ROWS[ROWS.index(spec) + 1] if spec is not ROWS[-1] else ""
    wells_here = {g.rpartition(":")[0].strip() for g in spec.replace("||", "|").split("|") if ":" in g}
    if {g.rpartition(":")[0].strip() for g in nxt.replace("||", "|").split("|") if ":" in g} - wells_here:
        y += 2.0                                 # a well new in the next row, 2 um from this row's

H = y                                        # the cell's height

# Thick oxide and wells: gaps under 0.86 um of thick oxide (TGO.e) and under 2 um of one net's
# wells are filled; wells of different nets must stay 2 um apart.
for poly in tgo.sized(430).sized(-430).merged().each():
    top.shapes(ly.layer(*L["tgo"])).insert(poly)
for net, region in wells.items():
    region = region.sized(1000).sized(-1000).merged()
    for other, oregion in wells.items():
        if other != net and not region.separation_check(oregion, 2000).is_empty():
            fail("the %s and %s wells are under 2 um apart" % (net, other))
    for poly in region.each():
        top.shapes(ly.layer(*L["nwell"])).insert(poly)

# ---- Nets: one Metal4 track each, near its terminals' mean height; straight Metal3 drops.
nets = {}
for net, x0, x1, yy in terms:
    nets.setdefault(net, []).append((x0, x1, yy))
want = {n: sum(t[2] for t in ts) / len(ts) for n, ts in nets.items()}
spans = {n: [min(t[0] for t in ts) - 2.5, max(t[1] for t in ts) + 2.5] for n, ts in nets.items()}
# DVSS and DVDDG also reach the MIM (CDG, below) at the cell's left edge: DVSS under its bottom plate,
# DVDDG past the plate's right edge to the top plate's island.
CAP, CAP_X = 14.0, 1.0
spans["DVSS"] = [CAP_X, max(spans["DVSS"][1], CAP_X + 3.0)]
spans["DVDDG"] = [min(spans["DVDDG"][0], CAP_X), max(spans["DVDDG"][1], CAP_X + CAP + 2.5)]
def assign_tracks(want):
    tracks = {}                              # net: (y, x0, x1)
    for net in sorted(nets, key=lambda n: (-len(nets[n]), n)):
        if net in tracks:
            continue
        group = [net]                        # a net and its twin: one height, unless they overlap
        if net in TWIN and (spans[TWIN[net]][0] > spans[net][1] + 0.6 or spans[net][0] > spans[TWIN[net]][1] + 0.6):
            group.append(TWIN[net])
        for k in range(800):
            yt = round(want[net] * 2) / 2 + (k + 1) // 2 * (0.5 if k % 2 else -0.5)
            if 0.8 <= yt <= H - 0.8 and not any(
                    abs(yt - t[0]) < 0.9 and t[1] < spans[n][1] + 0.6 and spans[n][0] < t[2] + 0.6
                    for n in group for t in tracks.values()):
                break
        else:
            fail("no track for " + net)
        for n in group:
            tracks[n] = (yt, spans[n][0], spans[n][1])
    return tracks


def route(tracks):
    """Each terminal's Metal3 drop to its net's track: (x, y0, y1, pad y) a drop, Metal2 stubs, and
    the terminals left without a free column."""
    drops, stubs, missed = [], [], []
    shapes = list(m2)

    def free(x, y0, y1):
        return not any(abs(x - d[0]) < 0.5 and d[1] < y1 + 0.85 and y0 < d[2] + 0.85 for d in drops)

    def m2_free(net, x0, y0, x1, y1):
        """No other Metal2 within 0.22 um of a stub, but the pad or strap that it leaves."""
        return not any(b[0] < x1 + 0.22 and x0 < b[2] + 0.22 and b[1] < y1 + 0.22 and y0 < b[3] + 0.22
                       and not (n == net and b[0] <= x1 and x0 <= b[2] and b[1] <= y1 and y0 <= b[3])
                       for n, b in shapes)

    def partner(t):
        """A terminal's twin in the right half: the twin net's terminal HALF to the right."""
        net, x0, x1, yy = t
        if net not in TWIN or x0 >= X0 + 0.7 + HALF - 1.0:
            return None
        p = (TWIN[net], round(x0 + HALF, 3), round(x1 + HALF, 3), yy)
        return p if p in term_set else None

    term_set = {(n, round(a, 3), round(b, 3), yy) for n, a, b, yy in terms}
    twins = {}
    for t in terms:
        p = partner((t[0], round(t[1], 3), round(t[2], 3), t[3]))
        if p is not None:
            twins[(t[0], round(t[1], 3), round(t[2], 3), t[3])] = p
    done = set(twins.values())

    def options(t):
        """The drop places of a terminal, nearest first: (x, Metal2 stub or None)."""
        net, x0, x1, yy = t
        yt, t0, t1 = tracks[net]
        if x0 == x1:                         # a pad: its own column, or a short stub to a free one
            for dx in sorted((k * 0.5 for k in range(-12, 13)), key=abs):
                if t0 + 0.3 <= x0 + dx <= t1 - 0.3:
                    stub = None if dx == 0 else (min(x0, x0 + dx) - 0.15, yy - 0.15, max(x0, x0 + dx) + 0.15, yy + 0.15)
                    yield dx, stub
        else:                                # a strap: any place along it, the middle first
            mid = (x0 + x1) / 2
            for c in sorted((x0 + k * 0.25 for k in range(int((x1 - x0) / 0.25) + 1)), key=lambda c: abs(c - mid)):
                yield c - x0, None

    def fits(t, dx, stub):
        net, x0, x1, yy = t
        yt = tracks[net][0]
        return free(x0 + dx, min(yy, yt), max(yy, yt)) and (stub is None or m2_free(net, *stub))

    # pads first, the longest drops first; then the straps; a terminal and its twin together
    for t in sorted(terms, key=lambda t: (t[1] != t[2], -abs(t[3] - tracks[t[0]][0]))):
        key = (t[0], round(t[1], 3), round(t[2], 3), t[3])
        if key in done:
            continue
        group = [t] + ([twins[key]] if key in twins else [])
        choice = None
        for dx, stub in options(t):
            if all(fits(g, dx, None if stub is None else (stub[0] + g[1] - t[1], stub[1], stub[2] + g[1] - t[1], stub[3]))
                   for g in group):
                choice = (dx, stub)
                break
        if choice is None:
            missed.extend((g[0], g[3]) for g in group)
            continue
        dx, stub = choice
        for g in group:
            net, x0, x1, yy = g
            yt = tracks[net][0]
            if stub is not None:
                s2 = (stub[0] + x0 - t[1], stub[1], stub[2] + x0 - t[1], stub[3])
                stubs.append((net, s2))
                shapes.append((net, s2))
            drops.append((x0 + dx, min(yy, yt), max(yy, yt), yy))
    return drops, stubs, missed


def cap_fits(tracks, cy):
    """The MIM at height cy: the DVSS track under its bottom plate, 0.5 um inside; the DVDDG track
    1.3 um clear of that plate (the island above or below it), or through it 1.2 um inside the top
    plate's TopMetal1 (the island beside it)."""
    yd, yg = tracks["DVSS"][0], tracks["DVDDG"][0]
    plate = (cy - 0.6, cy + CAP + 0.6)
    if not plate[0] + 0.5 <= yd <= plate[1] - 0.5:
        return None
    if yg <= plate[0] - 1.3 or yg >= plate[1] + 1.3:
        return "over"
    if cy + 1.2 <= yg <= cy + CAP - 1.2:
        return "beside"
    return None


def mim_height(tracks):
    """The lowest height at which the MIM (CDG, below) meets its two tracks, or None."""
    return next((c for c in (0.6 + 0.5 * k for k in range(int((H - CAP - 1.2) / 0.5) + 1))
                 if cap_fits(tracks, c)), None)


# A terminal left without a column pulls its net's track towards itself; where that is not enough,
# the tracks' heights are shaken (fixed seeds) and the routing tried again.
base = dict(want)
for attempt in range(400):
    rng = random.Random(attempt)
    want = {n: v + (rng.uniform(-2.0, 2.0) if attempt else 0.0) for n, v in base.items()}
    for _ in range(6):
        tracks = assign_tracks(want)
        drops, stubs, missed = route(tracks)
        if mim_height(tracks) is None:
            missed.append(("DVDDG", want["DVSS"] + 3.0))
        if not missed:
            break
        for net, yy in missed:
            want[net] += 0.5 * (yy - want[net])
    if not missed:
        break
else:
    fail("no drop for %s" % missed)
print("sw_drv: routed at attempt %d" % attempt)
for i, (xa, ya0, ya1, _) in enumerate(drops):             # no two drops too close (a check)
    for xb, yb0, yb1, _ in drops[i + 1:]:
        if abs(xa - xb) < 0.5 and ya0 < yb1 + 0.85 and yb0 < ya1 + 0.85:
            fail("drops at %.2f and %.2f collide" % (xa, xb))
for net, b in stubs:
    m2box(net, *b)
for xd, y0, y1, yy in drops:
    via("v2", xd, yy)
    via("v3", xd, y0 if y1 == yy else y1)
    box("m3", xd - 0.13, y0 - 0.3, xd + 0.13, y1 + 0.3)        # 0.156 um2 at least (M3.d)
for yt, x0, x1 in tracks.values():
    box("m4", x0, yt - 0.2, x1, yt + 0.2)

# ---- CDG, the DVDDG reservoir: a MIM of 14 um x 14 um over the devices, its bottom plate (Metal5,
# 0.6 um past the MIM; DVSS) over the DVSS track with Via4 down to it, its top plate (TopMetal1;
# DVDDG) by a TopMetal1 strap to a Metal5 island on the DVDDG track (TopVia1, Via4).
cap_x = CAP_X


cap_y = mim_height(tracks)
yd, d0, d1 = tracks["DVSS"]
yg, g0, g1 = tracks["DVDDG"]
place("cmim", cap_x, cap_y, dict(w="%gu" % CAP, l="%gu" % CAP))
xv = cap_x + 0.5
while xv < min(d1, cap_x + CAP) - 0.3:
    via("v4", xv, yd)
    xv += 1.0
if cap_fits(tracks, cap_y) == "over":                      # the island above or below the plate
    xi = cap_x + CAP / 2
    if not g0 + 0.6 <= xi <= g1 - 0.6:
        fail("the DVDDG track does not pass the MIM")
    strap = (xi - 0.9, min(yg, cap_y + 1.0) - 0.9, xi + 0.9, max(yg, cap_y + CAP - 1.0) + 0.9)
else:                                              # beside it, to the right
    xi = cap_x + CAP + 0.6 + 1.3
    if not g0 + 0.5 <= xi <= g1 - 0.5:
        fail("the DVDDG track does not pass beside the MIM")
    strap = (cap_x + CAP - 1.0, yg - 0.9, xi + 0.9, yg + 0.9)
box("m5", xi - 0.5, yg - 0.5, xi + 0.5, yg + 0.5)
via("v4", xi, yg)
via("tv1", xi, yg, 0.42)
box("tm1", *strap)

# ---- Labels: ports on their Metal4 tracks (a pin shape and its text).
PORTS = ["AVDD", "AVSS", "DVDD", "DVSS", "ENA", "ENAB", "VSWH", "D", "TA", "TB", "GP", "GN", "GA", "GB"]
for net in PORTS:
    yt, x0, x1 = tracks[net]
    top.shapes(ly.layer(*PIN["m4"])).insert(pya.Box(grid(x0 + 0.1), grid(yt - 0.15), grid(x0 + 0.4), grid(yt + 0.15)))
    top.shapes(ly.layer(*PIN["m4"])).insert(pya.Text(net, grid(x0 + 0.25), grid(yt)))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("sw_drv: %.1f x %.1f um = %.0f um2, %d devices, %d nets, written to %s"
      % (WIDTH, H, WIDTH * H, len(DEV), len(nets), OUT))
