# en_ctl layout: EN's level shifter into AVDD (make build/gds/en_ctl.gds). Run by KLayout with the
# IHP kit's PCells (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout); writes build/gds/en_ctl.gds.
# Netlist: build/netlist/en_ctl.spice (cells/en_ctl.sch).
#
# Six columns, each a PMOS over an NMOS with their drains on one x (no matching: the architecture's
# table asks none for en_ctl). Between the two rows a channel of four Metal2 tracks (ENL1, ENL2,
# X, Y): each drain's Metal1 line crosses the channel and drops a Via1 on its own net's track;
# each gate's poly runs into the channel to a contact on its own net's track. Sources run on
# Metal1 straight out to their rails: PMOS up to the well tap of their NWell (DVDD or AVDD),
# NMOS down to DVSS's rail or the substrate ring (AVSS). Ports: supplies on Metal1, EN, ENA and
# ENAB on Metal2 pads.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit                                                        # noqa: E402 (layout/kit.py)
from kit import UM, L, ly, grid, box, via, place   # noqa: E402

top, OUT = kit.start("en_ctl")

# ---- Placement: one column a row of this table, left to right (sizes as the schematic's).
# name, w, l, gate net, drain net, source net; PMOS first, then the NMOS under it. The two DVDD
# inverters share one NWell (DVDD), the latch and the output inverters another (AVDD).
COLS = [
    (("MI1P", "2u", "0.4u", "EN", "ENL1", "DVDD"), ("MI1N", "1u", "0.45u", "EN", "ENL1", "DVSS")),
    (("MI2P", "2u", "0.4u", "ENL1", "ENL2", "DVDD"), ("MI2N", "1u", "0.45u", "ENL1", "ENL2", "DVSS")),
    (("MX1", "0.3u", "1.5u", "Y", "X", "AVDD"), ("MS1", "4u", "0.45u", "ENL2", "X", "AVSS")),
    (("MX2", "0.3u", "1.5u", "X", "Y", "AVDD"), ("MS2", "4u", "0.45u", "ENL1", "Y", "AVSS")),
    (("MOA1", "2u", "0.45u", "X", "ENA", "AVDD"), ("MOA2", "1u", "0.45u", "X", "ENA", "AVSS")),
    (("MOB1", "2u", "0.45u", "Y", "ENAB", "AVDD"), ("MOB2", "1u", "0.45u", "Y", "ENAB", "AVSS")),
]
PITCH = 3.0                     # column pitch (the widest device, MX's 2.2 um of Activ, and 0.8 um)
WELL_GAP = 3.0                  # more between the DVDD and AVDD columns: the two NWells 2.6 um apart
# Channel tracks, bottom up; a gate's contact or a drain's via sits on its net's track. A latch
# column's PMOS gate track lies above its NMOS gate track (Y over ENL2, X over ENL1), so the two
# poly lines of that column end apart. EN, ENA and ENAB, one terminal each, get a Metal2 pad at
# the height of a track that does not reach their column.
TRACKS = ["ENL1", "ENL2", "X", "Y"]
PADS = {"EN": "Y", "ENA": "ENL1", "ENAB": "ENL1"}

label = kit.pin
cut = via                                                         # a square cut of a given size


def um(s):
    return float(s[:-1])

# Heights. NMOS Activ tops at Y_N, PMOS Activ bottoms at Y_P; the tracks between, 0.8 um apart.
Y_DVSS = 2.4                    # DVSS's Metal1 rail, 1.25 um over the ring
Y_N = Y_DVSS + 0.5 + 4.0 + 1.0  # the widest NMOS (MS, 4 um) ends 1 um over the rail
TRACK_Y = {n: Y_N + 1.0 + 0.8 * k for k, n in enumerate(TRACKS)}
Y_P = TRACK_Y[TRACKS[-1]] + 1.0
W_P = max(um(p[1]) for p, n in COLS)
Y_TAP = Y_P + W_P + 1.3         # the well taps (Activ 1 um tall) over the PMOS row
X_FIRST = 1.0 + 1.5 + 2.1       # ring, gap, MX's Activ left of its drain

xd = []                                                           # each column's drain x
for c in range(len(COLS)):
    xd.append(X_FIRST + c * PITCH + (WELL_GAP if c >= 2 else 0))

hits = {}                                                         # net: x of its track's ends
def on_track(net, x):
    hits.setdefault(net, []).append(x)

for c, (pm, nm) in enumerate(COLS):
    x = xd[c]
    for dev, kind in ((pm, "pmosHV"), (nm, "nmosHV")):
        name, w, l, g, d, s = dev
        wf, lf = um(w), um(l)
        x0 = x - lf - 0.53                                        # drain strip centre on x
        y0 = Y_P if kind == "pmosHV" else Y_N - wf
        place(kind, x0, y0, dict(w=w, l=l, ng="1"))
        xs = x0 + 0.15                                            # source strip
        if kind == "pmosHV":                                      # source up to its well tap
            box("m1", xs - 0.08, y0 + wf - 0.1, xs + 0.08, Y_TAP + 0.5)
        else:                                                     # down to DVSS's rail or the ring
            box("m1", xs - 0.08, (Y_DVSS if s == "DVSS" else 0.5), xs + 0.08, y0 + 0.1)
        # the gate: poly from the device's end into the channel, to a contact on its net's track
        yg = TRACK_Y[PADS.get(g, g)]
        px0, px1 = x0 + 0.34, x0 + 0.34 + lf
        if kind == "pmosHV":
            box("poly", px0, yg - 0.15, px1, y0 - 0.1)
        else:
            box("poly", px0, y0 + wf + 0.1, px1, yg + 0.15)
        xg = x - 0.55
        box("poly", xg - 0.15, yg - 0.15, xg + 0.15, yg + 0.15)
        cut("cont", xg, yg, 0.16)
        box("m1", xg - 0.15, yg - 0.2, xg + 0.15, yg + 0.2)
        cut("v1", xg, yg, 0.19)
        on_track(g, xg)
    # the drains: one Metal1 line from the NMOS strip to the PMOS strip, a via on the net's track
    box("m1", x - 0.15, Y_N - 0.3, x + 0.15, Y_P + 0.3)
    yd = TRACK_Y[PADS.get(pm[4], pm[4])]
    cut("v1", x, yd, 0.19)
    on_track(pm[4], x)

for net, xs in hits.items():                                      # the tracks, and the ports' pads
    y = TRACK_Y[PADS.get(net, net)]
    ext = 0.2 if len(set(xs)) > 1 else 0.3                       # a lone pad 0.6 um long (M2.d, area)
    box("m2", min(xs) - ext, y - 0.15, max(xs) + ext, y + 0.15)
    if net in PADS:
        label("m2", net, xs[0], y)

# ---- Wells, taps and rails. One NWell a supply over its PMOS and its tap (ntap1, 1 um tall,
# NBL.a); its Metal1 is the supply's rail. Thick gate oxide over all devices at once.
W = xd[-1] + 0.15 + 1.5 + 1.0 + 0.5                               # ring's outer edges
for c0, c1, net in ((0, 1, "DVDD"), (2, 5, "AVDD")):
    xl = xd[c0] - um(COLS[c0][0][2]) - 0.53                       # first PMOS's Activ
    xr = xd[c1] + 0.15
    box("nwell", xl - 0.62, Y_P - 0.62, xr + 0.62, Y_TAP + 1.0 + 0.62)
    place("ntap1", xl, Y_TAP, dict(w="%gu" % (xr - xl), l="1u"))
    label("m1", net, xl + 0.5, Y_TAP + 0.5)
box("m1", xd[0] - 1.0, Y_DVSS, xd[1] + 0.2, Y_DVSS + 0.3)         # DVSS: the DVDD inverters' sources
label("m1", "DVSS", xd[0] - 0.7, Y_DVSS + 0.15)
box("tgo", xd[0] - 2.0 - 0.5, Y_N - 4.0 - 0.52, xd[-1] + 0.15 + 0.62, Y_P + W_P + 0.62)

# ---- Substrate ring: the kit's ptap1 on four sides, tied to AVSS (the NMOS bodies).
H = Y_TAP + 1.0 + 0.62 + 1.5 + 1.0
kit.ring(W, H)
label("m1", "AVSS", 0.5, H / 2)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("en_ctl: %.1f x %.1f um = %.0f um2, %d devices, written to %s" % (W, H, W * H, 2 * len(COLS), OUT))
