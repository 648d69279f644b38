"""buffer layout: the two output followers and their sinks, from the kit's PCells.

The right half (x > 0, follower_n, sink_n, outn) is drawn and the left half
(follower_p, sink_p, outp) is its mirror image about x = 0. Each half: ten sink
rows of 40 fingers at the bottom, the follower above the rows' outer end, its
emitter on a Metal3 plate that leaves the block's outer edge as the output, its
collector on a Metal2 strap to the vdd stub on the axis, its base on a short
Metal1 tab at the top edge. ptap rails between the rows and a ptap ring on
three sides tie the substrate to vss.

usage: python3 layout/buffer.py [OUT.gds], from the project's root
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

# devices (spice/buffer.sp)
NX = 5                      # emitters of each follower
ROWS = 10                   # sink PCells per side, one a row: 10 x 40 = 400 fingers
NG = 40                     # fingers per sink PCell; 55.5 um rows keep the block near square
FW = 4.0                    # um, finger width, the mirror diode's
HVP = 1.38                  # um, finger pitch of nmosHV at l = 1 um
P = 6.4                     # um, row pitch: diffusion 4 um, gate bar, ptap rail, TGO spacing
XS0 = 3.0                   # um, the rows' inner end (PCell origin) from the axis
# tracks of a row, from its diffusion's bottom edge (um)
TRK_S = (0.2, 1.7)          # source track (Metal2) over the row, to the vss riser
TRK_D = (2.5, 3.5)          # drain track (Metal2) over the row, to the drain riser
GBAR = (-0.49, -0.2)        # gate bar's Metal1 and the nb strap (Metal2) below the row
RAIL = (-1.57, -0.79)       # ptap rail below each row (and above the top row)
# risers on Metal3, from the axis; 3.5 um carries 7 mA, over the 5.3 mA that each sink takes
XNB = (0.8, 1.6)            # nb riser, inside the rows' inner end
XVSS = (XS0 + 0.4, XS0 + 3.9)          # vss riser over the rows' inner end
XDR = (XS0 + 50.4, XS0 + 53.9)         # drain riser over the rows' outer end, under the follower
RING_IN = XS0 + 0.3 + HVP * NG + 1.3   # inner edge of the ring's side bars
RING = 1.0                  # ring width
RX = RING_IN - 0.4          # half length of the rails' diffusion (pSD clear of the side bars)
YRING = (-3.6, -3.6 + RING)  # bottom segment of the ring
VSS_BUS = (-6.6, -2.4)      # Metal2 vss bus over the bottom segment, 4.2 um: two sinks' 10.6 mA
# the follower, rotated 180 degrees: base strip on top, emitter in the middle, collector below
OX = RING_IN - 0.4 - 3.35   # its origin: the outline's outer edge 0.4 um inside the ring
OY = ROWS * P + 4.4         # its origin: the collector pad clears the top rail's Metal1
VDD_W = 3.38                # um, vdd strap under the follower: 6.8 mA limit for 5.3 mA
VDD_STUB = 3.0              # half width of the vdd stub on the axis: 12 mA limit for 10.6 mA
TAB_W = 0.3                 # um, base tab to the top edge: narrow, it loads the tank

# currents at 85 C, from an operating point of the whole filter (benches/fixture.sp at code 63,
# schematic, run by signoff sim --corner fast_hot --schematic: ff, 2.625 V, 85 C): follower
# ic 5.275 mA and ie 5.282 mA, sink ids 5.282 mA, each side; 10 % over the mirror ratio's 4.8 mA
# (doc/notes/buffer_sinks.rst), so every strap here is sized for 5.3 mA
I_FOLLOWER = 5.28           # mA, emitter, collector and sink of one side
I_FINGER = I_FOLLOWER / (ROWS * NG)    # mA, one sink finger: 0.0132
I_ROW = I_FINGER * NG       # mA, one sink row: 0.53
R_LIMIT = 1.0               # ohm, emitter-to-output wiring per side: 2 % of the 50 ohm half-load

d = Drawing("buffer")
npn = d.pcell("npn13G2", {"Nx": NX})
sink = d.pcell("nmosHV", {"w": f"{FW * NG:.1f}u", "l": "1u", "ng": NG})
# the follower's strips, in its own coordinates (before rotation)
M1 = d.shapes(npn, "Metal1")
E2 = d.shapes(npn, "Metal2")[0]                 # emitter strip
C1 = max(M1, key=lambda b: b.top)               # collector strip
B1 = min(M1, key=lambda b: b.bottom)            # base strip
UB = npn.dbbox()
V1E = len(d.shapes(npn, "Via1"))                # the emitter fingers' Via1, inside the PCell


def r180(b):
    """A box of the follower, rotated 180 degrees and placed at (OX, OY)."""
    return db.DBox(OX - b.right, OY - b.top, OX - b.left, OY - b.bottom)


E, C, B, U = r180(E2), r180(C1), r180(B1), r180(UB)


class Half:
    """Draws the right half (sgn = 1) or its mirror image (sgn = -1)."""

    def __init__(self, sgn):
        self.s = sgn

    def box(self, layer, x0, y0, x1, y1):
        return d.box(layer, self.s * x0, y0, self.s * x1, y1)

    def cuts(self, cut, x0, y0, x1, y1):
        return d.cuts(cut, self.s * x0, y0, self.s * x1, y1)

    def place(self, cell, rot, x, y):
        t = db.DTrans(rot, False, x, y)
        if self.s < 0:
            t = db.DTrans(db.DTrans.M90) * t
        d.top.insert(db.DCellInstArray(cell.cell_index(), t))

    def pad_via1(self, x, y):
        """Via1 on a 0.16 um device strip: a Metal1 pad of 0.29 x 0.33 um (M1 area) under it."""
        self.box("Metal1", x - 0.145, y - 0.165, x + 0.145, y + 0.165)
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def bar_vias(self, cut, x0, x1, y0, y1):
        """One row of cuts along a 0.29 um bar, 0.05 um inside its ends, 0.29 um apart."""
        n = int((x1 - x0 - 0.1 + 0.29) / 0.48)
        ox = round(((x0 + x1) / 2 - (n * 0.19 + (n - 1) * 0.29) / 2) / 0.005) * 0.005
        yc = (y0 + y1) / 2
        for i in range(n):
            xa = ox + i * 0.48
            self.box(cut, xa, yc - 0.095, xa + 0.19, yc + 0.095)


def strip(i):
    return XS0 + 0.15 + HVP * i          # centre of source/drain strip i


def gate(j):
    return XS0 + 0.34 + HVP * j + 0.5    # centre of gate j


def row(h, y):
    """One sink row with its diffusion's bottom edge at y."""
    h.place(sink, 0, XS0, y)
    for i in range(NG + 1):
        h.pad_via1(strip(i), y + (sum(TRK_S) if i % 2 == 0 else sum(TRK_D)) / 2)
    h.box("Metal2", strip(0) - 0.145, y + TRK_S[0], strip(NG) + 0.145, y + TRK_S[1])
    last_d = strip(NG - 1 if NG % 2 == 0 else NG)
    h.box("Metal2", strip(1) - 0.145, y + TRK_D[0], last_d + 0.145, y + TRK_D[1])
    # gate bar: poly across the fingers' lower ends, a contact on each, Metal1, Via1, nb strap
    h.box("GatPoly", XS0 + 0.34, y - 0.48, XS0 + 0.34 + HVP * (NG - 1) + 1.0, y - 0.18)
    for j in range(NG):
        h.box("Cont", gate(j) - 0.08, y - 0.41, gate(j) + 0.08, y - 0.25)
    h.box("Metal1", gate(0) - 0.13, y + GBAR[0], gate(NG - 1) + 0.13, y + GBAR[1])
    h.bar_vias("Via1", gate(0) - 0.13, gate(NG - 1) + 0.13, y + GBAR[0], y + GBAR[1])
    h.box("Metal2", XNB[0], y + GBAR[0], gate(NG - 1) + 0.13, y + GBAR[1])
    h.bar_vias("Via2", XNB[0], XNB[1], y + GBAR[0], y + GBAR[1])
    # the tracks onto their risers
    n_s = h.cuts("Via2", XVSS[0], y + TRK_S[0], XVSS[1], y + TRK_S[1])
    n_d = h.cuts("Via2", XDR[0], y + TRK_D[0], XDR[1], y + TRK_D[1])
    return n_s, n_d


def rail(h, y):
    """The vss riser's connection to a ptap rail whose diffusion starts at y + RAIL[0]."""
    h.box("Metal2", XVSS[0], y + RAIL[0], XVSS[1], y + RAIL[1])
    h.cuts("Via1", XVSS[0], y + RAIL[0], XVSS[1], y + RAIL[1])
    h.cuts("Via2", XVSS[0], y + RAIL[0], XVSS[1], y + RAIL[1])


YTOP_ROW = (ROWS - 1) * P
YRAIL_TOP = ROWS * P                     # the rail above the top row
VDD_Y = (C.top - VDD_W, C.top)           # vdd strap: from the collector strip's top edge down
assert VDD_Y[0] > YRAIL_TOP + RAIL[1] + 0.03 + 0.21, VDD_Y   # clear of the top rail's Metal1
PLATE_Y = (VDD_Y[0], E.top)              # output plate (Metal3): under the follower, to the emitter's top
XEDGE = RING_IN + RING                   # the block's outer edge
YTOP = U.top                             # the block's top edge: the follower's outline


def half(sgn):
    """One half; returns its emitter-to-output straps (ohm) and its via counts."""
    h = Half(sgn)
    side = "n" if sgn > 0 else "p"
    counts = {}
    for r in range(ROWS):
        counts["vss"], counts["drain"] = row(h, r * P)
    for r in range(ROWS + 1):
        rail(h, r * P)
    # risers: vss from the top rail down to the bus, drain from row 0 up into the output plate
    h.box("Metal3", XVSS[0], VSS_BUS[0], XVSS[1], YRAIL_TOP + RAIL[1])
    counts["vss bus"] = h.cuts("Via2", XVSS[0], VSS_BUS[0], XVSS[1], VSS_BUS[1])
    h.box("Metal3", XDR[0], TRK_D[0], XDR[1], PLATE_Y[0] + 1.0)
    h.box("Metal3", XNB[0], VSS_BUS[0], XNB[1], YTOP_ROW + GBAR[1])
    # the follower
    h.place(npn, 2, OX, OY)
    # collector: Metal1 pad below the collector strip, Via1 onto the vdd strap to the axis
    h.box("Metal1", C.left, VDD_Y[0], C.right, C.top)
    counts["collector"] = h.cuts("Via1", C.left, VDD_Y[0], C.right, C.top)
    h.box("Metal2", 0.0, VDD_Y[0], C.right, VDD_Y[1])
    # emitter: Via2 over the whole emitter strip onto the Metal3 output plate to the outer edge
    counts["emitter"] = h.cuts("Via2", E.left, E.bottom, E.right, E.top)
    h.box("Metal3", E.left, PLATE_Y[0], XEDGE, PLATE_Y[1])
    d.label("Metal3", "outn" if sgn > 0 else "outp", sgn * (XEDGE - 0.3), E.center().y)
    # base: a narrow Metal1 tab from the base strip's centre to the top edge
    bx = B.center().x
    h.box("Metal1", bx - TAB_W / 2, B.bottom, bx + TAB_W / 2, YTOP)
    d.label("Metal1", "tn" if sgn > 0 else "tp", sgn * bx, YTOP - 0.2)

    # the strap table: the emitter-to-output path in series
    ex = E.center().x
    path = [
        d.via(f"{side} emitter V1 (PCell)", "Via1", V1E, ma=I_FOLLOWER),
        d.via(f"{side} emitter V2 to plate", "Via2", counts["emitter"], ma=I_FOLLOWER),
        d.strap(f"{side} output plate M3", "Metal3", XEDGE - 0.3 - ex, PLATE_Y[1] - PLATE_Y[0],
                ma=I_FOLLOWER),
    ]
    # the other straps that carry the follower's or the sink's current
    d.strap(f"{side} collector pad M1", "Metal1", VDD_W, C.width(), ma=I_FOLLOWER)
    d.via(f"{side} collector V1", "Via1", counts["collector"], ma=I_FOLLOWER)
    d.strap(f"{side} vdd strap M2", "Metal2", C.right - VDD_STUB, VDD_W, ma=I_FOLLOWER)
    d.strap(f"{side} drain track M2 (a row)", "Metal2", XDR[1] - strip(1), TRK_D[1] - TRK_D[0], ma=I_ROW)
    d.via(f"{side} drain V2 (a row)", "Via2", counts["drain"], ma=I_ROW)
    d.strap(f"{side} drain riser M3", "Metal3", PLATE_Y[0] - TRK_D[0], XDR[1] - XDR[0], ma=I_FOLLOWER)
    d.strap(f"{side} source track M2 (a row)", "Metal2", strip(NG) - XVSS[0], TRK_S[1] - TRK_S[0], ma=I_ROW)
    d.via(f"{side} source V2 (a row)", "Via2", counts["vss"], ma=I_ROW)
    d.strap(f"{side} vss riser M3", "Metal3", YRAIL_TOP - VSS_BUS[1], XVSS[1] - XVSS[0], ma=I_FOLLOWER)
    d.via(f"{side} vss riser V2 to bus", "Via2", counts["vss bus"], ma=I_FOLLOWER)
    d.strap(f"{side} vss bus M2", "Metal2", XVSS[1], VSS_BUS[1] - VSS_BUS[0], ma=I_FOLLOWER)
    return path


paths = {"p": half(-1), "n": half(1)}

# vdd stub on the axis, from the two vdd straps up to the top edge
d.box("Metal2", -VDD_STUB, VDD_Y[0], VDD_STUB, YTOP)
d.strap("vdd stub M2 (both sides)", "Metal2", YTOP - VDD_Y[0], 2 * VDD_STUB, ma=2 * I_FOLLOWER)
d.label("Metal2", "vdd", 0.0, YTOP - 1.0)
# nb: the two risers joined on Metal3 below the vss bus's middle
d.box("Metal3", -XNB[1], VSS_BUS[0], XNB[1], VSS_BUS[0] + 1.0)
d.label("Metal3", "nb", 0.0, VSS_BUS[0] + 0.5)

# ptap rails (one between each pair of rows, one below row 0 and one above the top row),
# each across both halves, and the ring: bottom segment and side bars, Metal1 on vss
rail_cell = d.pcell("ptap1", {"w": f"{2 * RX:.2f}u", "l": f"{RAIL[1] - RAIL[0]:.2f}u"})
for r in range(ROWS + 1):
    y = r * P
    d.place(rail_cell, -RX, y + RAIL[0])
    d.box("Metal1", -RING_IN, y + RAIL[0] - 0.03, RING_IN, y + RAIL[1] + 0.03)
bottom = d.pcell("ptap1", {"w": f"{2 * XEDGE:.2f}u", "l": f"{RING:.2f}u"})
d.place(bottom, -XEDGE, YRING[0])
d.box("Metal1", -XEDGE, YRING[0], XEDGE, YRING[1])
d.box("Metal2", -XEDGE, VSS_BUS[0], XEDGE, VSS_BUS[1])
d.cuts("Via1", -XEDGE, YRING[0], XEDGE, YRING[1])
YSIDE = (YRING[1] + 0.4, U.top - 0.2)     # the side bars' diffusion, 0.4 um clear of the bottom segment
side_bar = d.pcell("ptap1", {"w": f"{RING:.2f}u", "l": f"{YSIDE[1] - YSIDE[0]:.2f}u"})
for sgn in (-1, 1):
    d.place(side_bar, RING_IN if sgn > 0 else -XEDGE, YSIDE[0])
    d.box("Metal1", sgn * RING_IN, YRING[0], sgn * XEDGE, YSIDE[1])
d.label("Metal2", "vss", 0.0, (VSS_BUS[0] + VSS_BUS[1]) / 2)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/buffer.gds"
    failures = [] if d.report() else ["a strap or via stack is over its current limit at 85 C"]
    print(f"buffer: emitter-to-output wiring in series, each side, against {R_LIMIT} ohm")
    for side, path in paths.items():
        total = sum(path)
        print(f"  {side}  {' + '.join(f'{r:.4f}' for r in path)} = {total:.4f} ohm"
              f"  limit {R_LIMIT:.4f}{'' if total < R_LIMIT else '  OVER'}")
        if total >= R_LIMIT:
            failures.append(f"the {side} side's emitter-to-output wiring is at or over {R_LIMIT} ohm")
    d.finish(out, failures)
