# out_load layout: the two 2 kOhm rppd loads, three units each, interleaved A B A B A B with a dummy
# unit at each end (make build/gds/out_load.gds). Run by KLayout with the IHP kit's PCells
# (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout); writes build/gds/out_load.gds.
# Netlist: build/netlist/out_load.spice (cells/out_load.sch).
#
# Wiring: the units' top contacts on one Metal2 strap (AVDD); each bottom contact drops on Metal1
# to its load's Metal2 strap (OUTP the upper, OUTN the lower); the dummies' contacts on Metal1 to
# the substrate ring (AVSS). Ports labelled on Metal2 (AVDD, OUTP, OUTN) and Metal1 (AVSS, ring).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit                                                        # noqa: E402 (layout/kit.py)
from kit import UM, L, ly, grid, box, place   # noqa: E402

top, OUT = kit.start("out_load")

# ---- Placement, left to right. A = OUTP's units (RA[2:0]), B = OUTN's (RB[2:0]), D = dummy.
# Every unit is the schematic's rppd w 2 um, l 46.15 um, b 0, drawn straight and upright (current
# along y): vi_conv's Rset units are drawn the same way, so that Rload/Rset stays a count of one
# unit in one orientation. A and B alternate at one pitch, so a gradient along x moves both loads
# alike but for one pitch between their centroids (the table's A B A B A B); the two dummies give
# the end units the same neighbours (poly, salicide block and implant edges) as the inner ones.
ROW = "D A B A B A B D"
UNIT = dict(w="2u", l="46.15u", b="0")
P = 3.0                         # unit pitch: 2 um body, 1 um between bodies (0.6 um between salicide blocks)
RING_GAP = 1.5                  # ring's Activ to the units' salicide block and implant
LEN = 46.15                     # body length; contacts: Metal1 pads 0.13..0.43 um past each end

label = kit.pin


def via(x, y):                                                    # a 0.19 um Via1 at its centre
    kit.via("v1", x, y)


codes = ROW.split()
X0 = 1.0 + RING_GAP + 0.2                                         # first unit's body (its salicide block 0.2 um wider)
Y_OUTN, Y_OUTP = 2.6, 3.6                                         # the loads' Metal2 straps under the units
Y0 = 5.2                                                          # bottom of the bodies
Y_AVDD = Y0 + LEN + 0.28                                          # the top pads' centre
W = X0 + (len(codes) - 1) * P + 2.0 + 0.2 + RING_GAP + 1.0       # ring's outer edges
H = Y0 + LEN + 0.61 + RING_GAP + 1.0

xs = {}
for i, code in enumerate(codes):
    x = X0 + i * P
    place("rppd", x, Y0, UNIT)
    xs.setdefault(code, []).append(x)
    if code == "D":                                               # both ends to the ring (AVSS)
        xr = (0.5, x + 1.0) if i == 0 else (x + 1.0, W - 0.5)
        for yc in (Y0 - 0.28, Y_AVDD):
            box("m1", xr[0], yc - 0.15, xr[1], yc + 0.15)
    else:
        for xv in (x + 0.5, x + 1.0, x + 1.5):                    # top contact to AVDD
            via(xv, Y_AVDD)
        ys = Y_OUTP if code == "A" else Y_OUTN                    # bottom contact to its load's strap
        box("m1", x + 0.85, ys - 0.25, x + 1.15, Y0 - 0.2)
        via(x + 1.0, ys)

box("m2", xs["A"][0] + 0.2, Y_AVDD - 0.25, xs["B"][-1] + 1.8, Y_AVDD + 0.25)
box("m2", xs["A"][0] + 0.6, Y_OUTP - 0.25, xs["A"][-1] + 1.4, Y_OUTP + 0.25)
box("m2", xs["B"][0] + 0.6, Y_OUTN - 0.25, xs["B"][-1] + 1.4, Y_OUTN + 0.25)

# ---- Substrate ring: the kit's ptap1 on four sides, tied to AVSS (the resistors' body node).
kit.ring(W, H)

label("m2", "AVDD", xs["A"][0] + 1.0, Y_AVDD)
label("m2", "OUTP", xs["A"][0] + 1.0, Y_OUTP)
label("m2", "OUTN", xs["B"][-1] + 1.0, Y_OUTN)
label("m1", "AVSS", 0.5, H / 2)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("out_load: %.1f x %.1f um = %.0f um2, %d units, written to %s" % (W, H, W * H, len(codes), OUT))
