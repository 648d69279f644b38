"""qcore layout: the kit's PCells placed one at a time and wired by hand.

usage: python3 layout/qcore.py [OUT.gds], from the project's root
"""
import os
import sys

import klayout.db as db

# counts and sizes that may change
NX = 4                      # emitters of every npn13G2 unit
CA_UNITS = 4                # divider: Ca units per side (tp -> base)
CB_UNITS = 8                # divider: Cb units per side (base -> vdd)
CAP_SIDE = 11.52            # um, the unit cap_cmim
RB_W, RB_L = 1.0, 38.0      # um, base resistors rppd
# the doublet, left to right: one (transistor over its diode) slot per entry; dummies at the ends
ORDER = ["an", "bp", "an", "bp", "ap", "bn", "bp", "an", "bp", "an"]
# which tank node each side's collectors go to: crossed, for a negative conductance
COLLECTOR = {"ap": "tn", "an": "tp", "bp": "tn", "bn": "tp"}
BASE = {"ap": "basep", "bp": "basep", "an": "basen", "bn": "basen"}
TAIL = {"ap": "taila", "an": "taila", "bp": "tailb", "bn": "tailb"}
EMITTER = {"ap": "eap", "an": "ean", "bp": "ebp", "bn": "ebn"}
R_EMITTER = {"ap": 14.2, "an": 3.55, "bp": 3.55, "bn": 14.2}   # ohm, each side's emitter resistance (Q + D)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import RCUT, RSQ, VIA_LIMIT_MA, Drawing, metal_limit_ma  # noqa: E402  the kit's layers, PCells, sheet resistances and limits

# currents at 85 C, in mA, for the current table: an ngspice operating point of the whole filter at
# fast_hot (ff, bcs, 2.625 V, vddd 1.32 V, 85 C) at code 63 with both fine bits and the kick on, the
# most that the DAC sinks (a deck of `op` on benches/fixture.sp, every block a schematic, run by
# `signoff sim ... op --corner fast_hot --schematic --at code=63 --at qf=3 --at kick=1`)
I_FINGER = 0.01208          # one mirror finger of the DAC (xma5_1, 64 fingers: 0.7729 mA)
I_UNIT = 0.706              # the largest unit current of the doublet, ap (an 0.690, bp 0.619, bn 0.605)
I_TAIL = {"taila": 3.466, "tailb": 3.080}                     # ap + 4 an, 4 bp + bn
I_TANK = {"tp": 4 * 0.690 + 0.605, "tn": 0.706 + 4 * 0.619}   # the collectors on each tank bus

d = Drawing("qcore")
ly, top, L = d.ly, d.top, d.L
box, cuts, stack, label, pcell, place = d.box, d.cuts, d.stack, d.label, d.pcell, d.place


# the resistance table (R9)
rows = []      # (unit, strap, its geometry, ohm)


def strap(unit, what, layer, length, width):
    rows.append((unit, what, f"{layer} {length:.2f} x {width:.2f} um, {length / width:.2f} sq x {RSQ[layer]} ohm",
                 RSQ[layer] * length / width))


def via(unit, what, cut, n):
    rows.append((unit, what, f"{n} x {cut} at {RCUT[cut]} ohm", RCUT[cut] / n))


# the doublet
npn = pcell("npn13G2", {"Nx": NX})
UB = npn.dbbox()                          # the unit's outline, read before anything is flattened
PX, PY = UB.width(), UB.height()          # units abut
NCOL = len(ORDER) + 2                     # one dummy column at each end
# the unit's strips, relative to its origin
M1E = [s.dbbox() for s in npn.shapes(L["Metal1"]).each()]
E2 = [s.dbbox() for s in npn.shapes(L["Metal2"]).each()][0]
C1 = max(M1E, key=lambda b: b.top)        # collector strip
CONT = [s.dbbox() for s in npn.shapes(L["Cont"]).each()]
B1 = min(M1E, key=lambda b: b.bottom)     # base strip
FIN = max(b.right for b in M1E if b.height() > 1.0)   # rightmost emitter finger
FIN0 = min(b.left for b in M1E if b.height() > 1.0)


def col_x(k):
    return (k - (NCOL - 1) / 2) * PX - UB.center().x


YD, YQ = 0.0, PY                          # diode row and transistor row origins
# channel between the diode's collector strip and the transistor's base strip
CH_M1 = YD + C1.top + 1.5                 # top of the diode's collector extension
BUS_BASE = {"basen": (YD + C1.top + 1.9, YD + C1.top + 2.5),
            "basep": (YD + C1.top + 2.9, YD + C1.top + 3.5)}
assert BUS_BASE["basep"][1] + 0.3 < YQ + B1.bottom
EBUS = {"ean": (YQ + B1.top - 0.8, YQ + B1.top + 0.1), "ebp": (YQ + B1.top + 0.5, YQ + B1.top + 1.4)}
EBUS["eap"] = EBUS["ebn"] = (YQ + E2.top + 0.05, YQ + E2.top + 0.95)
assert EBUS["ean"][0] > BUS_BASE["basep"][1] + 0.25
PAD = (-2.8, 2.8)                         # Metal3/Metal4 pads over each diode's emitter
# TopMetal1 tail buses, 9 um apart: the tails swing in antiphase, so their coupling costs the
# doublet's linearity about eight times what the same capacitance to ground does
TAILY = {"taila": (4.5, 12.0), "tailb": (-12.0, -4.5)}
M5PAD = {"taila": (-0.8, 7.5), "tailb": (-7.5, 0.8)}
RING = 0.78                                # guard ring width
RX = NCOL * PX / 2 + 0.6                   # ring inner half width
RY0, RY1 = YD + UB.bottom - 0.6, YQ + UB.top + 0.6
BUS_C = {"tp": (RY1 + RING + 0.8, RY1 + RING + 2.8), "tn": (RY1 + RING + 3.4, RY1 + RING + 5.4)}
XA0, XA1 = col_x(1) + UB.left, col_x(NCOL - 2) + UB.right   # the active columns

tail_x = {}    # unit -> x of its diode's centre, for the bus table
for k in range(NCOL):
    x = col_x(k)
    place(npn, x, YD)
    place(npn, x, YQ)
    if k == 0 or k == NCOL - 1:
        # dummy column: every terminal of both units to a strap on the outer side, then to the ring
        # the strap clears the outer emitter finger by 0.25 um: both are wider than 0.3 um, so the
        # kit's M1.e asks 0.22 um where they run side by side for more than 1 um
        sx0, sx1 = (x + C1.left - 0.7, x + FIN0 - 0.25) if k == 0 else (x + FIN + 0.25, x + C1.right + 0.45)
        box("Metal1", sx0, YD + B1.bottom, sx1, YQ + C1.top)
        for y in (YD, YQ):
            ex0, ex1 = (x + E2.left, x + E2.left + 0.3) if k == 0 else (x + E2.right - 0.3, x + E2.right)
            cuts("Via1", ex0 - 0.01, y + E2.bottom, ex1 + 0.01, y + E2.top)
        rx = -RX - RING / 2 if k == 0 else RX + RING / 2
        box("Metal1", rx, YD - 1.5, sx1 if k == 0 else sx0, YD - 0.9)
        continue
    side = ORDER[k - 1]
    name = f"{side}{sum(1 for s in ORDER[:k] if s == side)}"
    ux0, ux1 = x + C1.left, x + C1.right
    # diode: base strip strapped to its collector strip beside the last emitter finger, 0.25 um
    # clear of it (M1.e: 0.22 um beside a line wider than 0.3 um; the strap is 0.375 um wide)
    box("Metal1", x + FIN + 0.25, YD + B1.bottom, x + B1.right, YD + C1.top)
    # transistor emitter down to the diode's collector, over the transistor's base strip
    box("Metal1", ux0, YD + C1.bottom, ux1, CH_M1)
    n1 = cuts("Via1", ux0, YD + C1.bottom, ux1, CH_M1)
    link = box("Metal2", ux0, YD + C1.bottom, ux1, YQ + E2.top)
    strap(name, "link M2", "Metal2", YQ + E2.bottom - CH_M1, link.width())
    via(name, "link V1", "Via1", n1)
    strap(name, "Dc M1", "Metal1", CH_M1 - YD - C1.top, link.width())
    # the side's emitters joined on Metal4 above the base buses
    ey = EBUS[EMITTER[side]]
    box("Metal3", ux0, EBUS["ean"][0], ux1, ey[1])
    cuts("Via2", ux0, EBUS["ean"][0], ux1, min(ey[1], YQ + E2.top))
    cuts("Via3", ux0, ey[0], ux1, ey[1])
    box("Metal4", ux0, ey[0], ux1, ey[1])
    # transistor base: a tab left of the base strip down to its bus
    by0, by1 = BUS_BASE[BASE[side]]
    tx0, tx1 = x + B1.left - 0.95, x + C1.left - 0.3
    box("Metal1", tx0, YQ + B1.bottom, x + B1.left + 0.3, YQ + B1.top)
    box("Metal1", tx0, by0, tx1, YQ + B1.top)
    cuts("Via1", tx0, by0, tx1, by1)
    box("Metal2", tx0, by0, tx1, by1)
    cuts("Via2", tx0, by0, tx1, by1)
    # transistor collector up to its tank bus
    cy0, cy1 = BUS_C[COLLECTOR[side]]
    box("Metal2", ux0, YQ + C1.bottom, ux1, cy1)
    unit_carry = [("link M2", "Metal2", link.width()), ("link V1", "Via1", n1),
                  ("Dc M1", "Metal1", link.width()),
                  ("C V1", "Via1", cuts("Via1", ux0, YQ + C1.bottom, ux1, YQ + C1.top)),
                  ("C M2", "Metal2", ux1 - ux0), ("C V2", "Via2", cuts("Via2", ux0, cy0, ux1, cy1))]
    # diode emitter up to the tail bus on TopMetal1
    t = TAIL[side]
    ey0, ey1 = YD + E2.bottom, YD + E2.top
    box("Metal3", ux0, PAD[0], ux1, PAD[1])
    box("Metal4", ux0, PAD[0], ux1, PAD[1])
    m5 = box("Metal5", ux0, M5PAD[t][0], ux1, M5PAD[t][1])
    unit_carry.append(("De V2", "Via2", cuts("Via2", ux0, ey0, ux1, ey1)))
    via(name, "De V2", "Via2", unit_carry[-1][2])
    unit_carry.append(("V3", "Via3", cuts("Via3", ux0, PAD[0], ux1, PAD[1])))
    via(name, "V3", "Via3", unit_carry[-1][2])
    o = (max(PAD[0], m5.bottom), min(PAD[1], m5.top))
    unit_carry.append(("V4", "Via4", cuts("Via4", ux0, o[0], ux1, o[1])))
    via(name, "V4", "Via4", unit_carry[-1][2])
    v = (max(TAILY[t][0], m5.bottom), min(TAILY[t][1], m5.top))
    unit_carry.append(("TV1", "TopVia1", cuts("TopVia1", ux0, v[0], ux1, v[1])))
    via(name, "TV1", "TopVia1", unit_carry[-1][2])
    unit_carry.append(("M5 pad", "Metal5", m5.width()))
    strap(name, "M5 pad", "Metal5", abs((v[0] + v[1]) / 2 - (ey0 + ey1) / 2), m5.width())
    tail_x[name] = (side, x + E2.center().x)

# tail buses, fed at their centroid (x = 0) from below
tail_bus = {}
for t, (y0, y1) in TAILY.items():
    tail_bus[t] = box("TopMetal1", XA0, y0, XA1, y1)
    label("TopMetal1", t, 0.0, (y0 + y1) / 2)
for n in ("ean", "ebp", "eap", "ebn"):
    xs = [x for u, (side, x) in tail_x.items() if EMITTER[side] == n]
    box("Metal4", min(xs) - 3.7, EBUS[n][0], max(xs) + 3.7, EBUS[n][1])
    label("Metal4", n, xs[0], sum(EBUS[n]) / 2)
# base buses and collector buses, the full width of the array and out to the divider
for n, (y0, y1) in BUS_BASE.items():
    x = -RX - RING - 9.0 if n == "basep" else RX + RING + 9.0
    box("Metal3", x, y0, XA1 if n == "basep" else XA0, y1)
    label("Metal3", n, 0.0, (y0 + y1) / 2)
for n, (y0, y1) in BUS_C.items():
    x = -RX - RING - 3.5 if n == "tp" else RX + RING + 3.5
    box("Metal3", x, y0, XA1 if n == "tp" else XA0, y1)

# ptap guard ring round the array, on vss
rl = 2 * RX + 2 * RING
ring_h = pcell("ptap1", {"w": f"{rl:.2f}u", "l": f"{RING:.2f}u"})
ring_v = pcell("ptap1", {"w": f"{RING:.2f}u", "l": f"{RY1 - RY0 - 1.0:.2f}u"})
place(ring_h, -RX - RING, RY0 - RING)
place(ring_h, -RX - RING, RY1)
place(ring_v, -RX - RING, RY0 + 0.5)
place(ring_v, RX, RY0 + 0.5)
for x0 in (-RX - RING, RX):
    box("Metal1", x0 + 0.14, RY0 - RING + 0.09, x0 + RING - 0.14, RY1 + RING - 0.09)
label("Metal1", "vss", 0.0, RY0 - RING / 2)

# base resistors, mirrored above the array (drawn with the divider, below)
rppd = pcell("rppd", {"w": f"{RB_W}u", "l": f"{RB_L}u"})
RT = sorted((s.dbbox() for s in rppd.shapes(L["Metal1"]).each()), key=lambda b: b.bottom)  # its two ends
RIN = 1.5                                          # inner ends, on vd, this far from the centre
ROUT = RIN - RT[0].bottom + RT[1].top              # outer edge of the outer end

# divider: Ca (tp to base) and Cb (base to vdd) of equal unit MIMs, mirrored
mim = pcell("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"})
MB = mim.dbbox()                                   # Metal5 bottom plate, the outline
MT = [s.dbbox() for s in mim.shapes(L["TopMetal1"]).each()][0]   # TopMetal1 top plate
MI = [s.dbbox() for s in mim.shapes(L["MIM"]).each()][0]         # the dielectric
YC0 = BUS_BASE["basen"][0] - 0.7 - MI.top          # row 0's origin: the base buses pass between rows 0 and 1
CPY = BUS_BASE["basep"][1] + 0.7 - MI.bottom - YC0  # row pitch
CB_ROWS = (CB_UNITS + 1) // 2
NROW = max(CA_UNITS, CB_ROWS)
YTOP = YC0 + (NROW - 1) * CPY + MB.top             # top of the divider
D0 = RX + RING                                     # outer edge of the ring
DCA = D0 + 5.5                                     # near edge of the Ca column
DCB = DCA + MB.width() + 4.5                       # near edge of the first Cb column
YR = BUS_C["tn"][1] + 1.5                          # base resistors' row
YVDD = (YTOP + 1.2, YTOP + 3.2)                    # vdd rail on Metal4


def dbox(sgn, layer, d0, y0, d1, y1):
    return box(layer, sgn * d0, y0, sgn * d1, y1)


def cap(sgn, d, j):
    """A unit MIM whose bottom plate's near edge is d from the centre, in row j."""
    place(mim, (sgn * d if sgn > 0 else -d - MB.width()) - MB.left, YC0 + j * CPY)


tank_stack = {}                                    # tank -> cut counts of its bus's stack to TopMetal1
for sgn, tank, base in ((-1, "tp", "basep"), (1, "tn", "basen")):
    mt0, mt1 = MT.left - MB.left, MT.right - MB.left        # top plate across the column, from its near edge
    ys = [YC0 + j * CPY for j in range(NROW)]
    # Ca column: one bottom plate sheet (base), top plates bridged on TopMetal1 (tank)
    for j in range(CA_UNITS):
        cap(sgn, DCA, j)
    dbox(sgn, "Metal5", DCA, ys[0] + MB.bottom, DCA + MB.width() + 3.1, ys[CA_UNITS - 1] + MB.top)
    dbox(sgn, "TopMetal1", DCA + mt0 + 3.0, ys[0] + MT.bottom, DCA + mt1 - 3.0, YTOP + 6.0)
    # the tank bus comes up to TopMetal1 beside the column and leaves the core at the top
    cy0, cy1 = BUS_C[tank]
    tank_stack[tank] = stack("Metal3", "TopMetal1", sgn * (D0 + 0.5), cy0, sgn * (D0 + 4.5), cy1)
    dbox(sgn, "TopMetal1", D0 + 0.5, cy0, D0 + 4.5, YTOP + 6.0)
    exitw = dbox(sgn, "TopMetal1", D0 + 0.5, YTOP + 2.0, DCA + mt1 - 3.0, YTOP + 6.0)
    label("TopMetal1", tank, exitw.center().x, YTOP + 5.0)
    # the base bus onto the Ca bottom plates, in the gap between rows 0 and 1
    by0, by1 = BUS_BASE[base]
    dbox(sgn, "Metal3", D0, by0, DCA + 6.0, by1)
    stack("Metal3", "Metal5", sgn * (DCA + 1.0), by0, sgn * (DCA + 6.0), by1)
    # Ca bottom plates to Cb top plates: TopVia1 in the gap between the columns
    g0 = DCA + MB.width()
    cuts("TopVia1", sgn * (g0 + 1.0), ys[0] + MB.bottom, sgn * (g0 + 3.1), ys[CA_UNITS - 1] + MB.top)
    dbox(sgn, "TopMetal1", g0 + 1.0, ys[0] + MB.bottom, g0 + 3.1, ys[CA_UNITS - 1] + MB.top)
    # Cb: two columns, top plates bridged row by row to that strip, bottom plates one vdd sheet
    for j in range(CB_ROWS):
        cols = min(2, CB_UNITS - 2 * j)
        for c in range(cols):
            cap(sgn, DCB + c * (MB.width() + 2.0), j)
        dbox(sgn, "TopMetal1", g0 + 1.0, ys[j] + MT.bottom + 3.0,
             DCB + (cols - 1) * (MB.width() + 2.0) + mt1 - 3.0, ys[j] + MT.top - 3.0)
    dbox(sgn, "Metal5", DCB, ys[0] + MB.bottom, DCB + 2 * MB.width() + 2.0, YVDD[1])
    cuts("Via4", sgn * DCB, YVDD[0], sgn * (DCB + 2 * MB.width() + 2.0), YVDD[1])
    # base resistor, mirrored: its inner end on vd, its outer end down to the base bus on Metal4
    place(rppd, sgn * (RIN - RT[0].bottom), YR, 1, sgn > 0)
    dbox(sgn, "Metal1", ROUT - 0.3, YR + 0.02, ROUT + 1.5, YR + 0.98)
    stack("Metal1", "Metal4", sgn * (ROUT + 0.3), YR - 0.2, sgn * (ROUT + 1.5), YR + 1.2)
    dbox(sgn, "Metal4", ROUT + 0.3, YR - 0.2, DCA + 6.0, YR + 1.2)
    dbox(sgn, "Metal4", DCA + 1.0, by0, DCA + 6.0, YR + 1.2)

box("Metal4", -DCB - 2 * MB.width() - 2.0, YVDD[0], DCB + 2 * MB.width() + 2.0, YVDD[1])
label("Metal4", "vdd", 0.0, sum(YVDD) / 2)
box("Metal1", -RIN - RT[0].height(), YR + 0.02, RIN + RT[0].height(), YR + 0.98)
label("Metal1", "vd", 0.0, YR + 0.5)

# the tail DAC below the doublet (layout/qcore_dac.py)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from qcore_dac import draw_dac  # noqa: E402

dac, dpins, dac_straps = draw_dac(ly)
DAC_TOP = TAILY["tailb"][0] - 5.0                  # the DAC's top edge
dy = DAC_TOP - dac.dbbox().top
place(dac, 0.0, dy)
LNAME = {L[n]: n for n in L}


def dpin(net):
    """The DAC's pins of net: (layer name, DBox in the top cell)."""
    return [(LNAME[li], b.to_dtype(ly.dbu).moved(db.DVector(0, dy))) for li, b in dpins[net]]


for net in ("nb", "vddd", "q0", "q1", "q2", "q3", "q4", "q5", "qf0", "qf1", "kick"):
    for layer, b in dpin(net):
        label(layer, net, b.center().x, b.center().y)
# taila: TopMetal2 from the centre of its bus straight down onto the DAC's pin on Metal5
(layer, pa), = dpin("taila")
assert layer == "Metal5" and abs(pa.center().x) < 0.5, (layer, pa)
ta = TAILY["taila"]
box("TopMetal2", -5.0, ta[0], 5.0, ta[1])
n_ta_bus = cuts("TopVia2", -5.0, ta[0], 5.0, ta[1])
box("TopMetal2", pa.left, pa.bottom, pa.right, ta[1])
box("TopMetal1", pa.left, pa.bottom, pa.right, pa.top)
n_ta_pin = (cuts("TopVia1", pa.left, pa.bottom, pa.right, pa.top), cuts("TopVia2", pa.left, pa.bottom, pa.right, pa.top))
d.strap("taila strap TM2, DAC to bus", "TopMetal2", (ta[0] + ta[1]) / 2 - pa.center().y, pa.width(), I_TAIL["taila"])
d.via("taila strap onto its bus", "TopVia2", n_ta_bus, I_TAIL["taila"])
d.via("taila DAC pin onto TM1", "TopVia1", n_ta_pin[0], I_TAIL["taila"])
d.via("taila DAC pin TM1 onto TM2", "TopVia2", n_ta_pin[1], I_TAIL["taila"])
# tailb: down from the bottom of its bus, beside the taila strap, onto the DAC's pins on Metal4
tb = TAILY["tailb"]
for layer, b in dpin("tailb"):
    assert layer == "Metal4" and abs(b.center().x) > 1.0, (layer, b)
    sgn = 1 if b.center().x > 0 else -1
    n_tb = stack("Metal4", "TopMetal1", sgn * 5.0, tb[0] - 1.0, sgn * 9.0, tb[0] + 3.0)
    dbox(sgn, "Metal4", abs(b.center().x) - b.width() / 2, tb[0] - 1.0, 9.0, tb[0] + 1.0)
    box("Metal4", b.left, b.bottom, b.right, tb[0])
    if sgn > 0:
        # one pin of the two, counted with all of tailb: they share the DAC's bus and the TM1 bus
        d.strap("tailb DAC pin M4, up and across", "Metal4", tb[0] - b.bottom + 9.0 - b.center().x, b.width(),
                I_TAIL["tailb"])
        d.via("tailb stack onto its bus", "Via4", n_tb[0], I_TAIL["tailb"])
        d.via("tailb stack onto its bus", "TopVia1", n_tb[1], I_TAIL["tailb"])
# vss: the DAC's ring up to the guard ring, at both outer corners; the DAC's sinks return through
# its vss risers to their pins at its bottom edge, which are labelled beside the code pins
for layer, b in dpin("vss"):
    if layer == "Metal3":
        label(layer, "vss", b.center().x, b.center().y)
    if layer == "Metal2" and b.height() > b.width():
        box("Metal2", b.left, b.top - 1.0, b.right, RY0)
        box("Metal1", b.left, RY0 - RING, b.right, RY0)
        cuts("Via1", b.left, RY0 - RING, b.right, RY0)

# the resistance table
def report():
    """Every strap of every unit from the geometry drawn, then the sum in series with each side."""
    for t, bus in tail_bus.items():                 # the tail bus from its feed at x = 0 to each diode
        for u, (side, x) in tail_x.items():
            if TAIL[side] == t:
                strap(u, "bus TM1", "TopMetal1", abs(x), bus.height())
    kinds = list(dict.fromkeys(what for _, what, _, _ in rows))
    first = rows[0][0]
    for what in kinds:
        print(f"  {what:8} {next(d for u, w, d, _ in rows if u == first and w == what)}  (unit {first})")
    r = {(u, w): ohm for u, w, _, ohm in rows}
    units = list(tail_x)
    print("ohm   " + " ".join(f"{k:>8}" for k in kinds) + "  unit sum")
    for u in units:
        print(f"{u:5} " + " ".join(f"{r[u, k]:8.4f}" for k in kinds) + f" {sum(r[u, k] for k in kinds if k != 'bus TM1'):8.4f}")
    ok = True
    print(f"{'side':5} {'units':>5} {'straps in parallel':>19} {'tail bus to farthest':>21} {'sum':>8} {'limit':>8}")
    for side in ("ap", "an", "bp", "bn"):
        us = [u for u in units if tail_x[u][0] == side]
        par = 1.0 / sum(1.0 / sum(r[u, k] for k in kinds if k != "bus TM1") for u in us)
        rb = max(r[u, "bus TM1"] for u in us)
        lim = 0.1 * R_EMITTER[side]
        print(f"{side:5} {len(us):5} {par:19.4f} {rb:21.4f} {par + rb:8.4f} {lim:8.4f}")
        ok = ok and par + rb < lim
    return ok


def carry(what, kind, size, ma):
    """A current through a strap of width size um or a stack of size cuts, against the kit's limit."""
    if kind in VIA_LIMIT_MA:
        d.load(what, f"{size} x {kind}", ma, size * VIA_LIMIT_MA[kind])
    else:
        d.load(what, f"{kind} {size:.2f} um wide", ma, metal_limit_ma(kind, size))


def currents():
    """The straps and via stacks of the current table (above 0.2 mA at 85 C and code 63)."""
    # every unit is drawn alike, so the unit with the largest current stands for all of them; its
    # collector enters through the PCell's four contact bars (1.65 um each, counted as one contact
    # each). The Metal4 buses that join each side's emitters carry only the units' mismatch.
    for what, kind, size in unit_carry:
        carry(f"doublet unit {what}", kind, size, I_UNIT)
    carry("doublet unit C contacts", "Cont", len([b for b in CONT if C1.contains(b.center())]), I_UNIT)
    for t, bus in tail_bus.items():                 # fed at x = 0: all of the tail there
        carry(f"{t} bus TM1 at its feed", "TopMetal1", bus.height(), I_TAIL[t])
    # the collectors along each tank bus to its stack beside the ring, and up it
    for tank, (y0, y1) in BUS_C.items():
        xs = [x for u, (side, x) in tail_x.items() if COLLECTOR[side] == tank]
        far = max(xs) + D0 + 2.5 if tank == "tp" else D0 + 2.5 - min(xs)
        d.strap(f"{tank} collector bus M3", "Metal3", far, y1 - y0, I_TANK[tank])
        for cut, n in zip(("Via3", "Via4", "TopVia1"), tank_stack[tank]):
            d.via(f"{tank} bus onto TM1", cut, n, I_TANK[tank])
        carry(f"{tank} riser TM1", "TopMetal1", 4.0, I_TANK[tank])
    # the DAC: each strap or stack at its largest over the quadrants that draw it
    worst = {}
    for what, kind, size, width, nf in dac_straps:
        if (what, kind) not in worst or nf > worst[what, kind][2]:
            worst[what, kind] = (size, width, nf)
    for (what, kind), (size, width, nf) in worst.items():
        if nf * I_FINGER > 0.2:
            if width is None:
                d.via(what, kind, size, nf * I_FINGER)
            else:
                d.strap(what, kind, size * ly.dbu, width * ly.dbu, nf * I_FINGER)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/qcore.gds"
    failures = []
    if not report():
        failures.append("wiring in series with a doublet side is over 10% of its emitter resistance")
    currents()
    if not d.report():
        failures.append("a strap or via stack carries more than the kit's limit at 85 C")
    d.finish(out, failures)
