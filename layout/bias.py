"""bias layout: the reference mirror, the tap string, its decoupling and the power-down
logic, from the kit's PCells placed one at a time.

usage: python3 layout/bias.py [OUT.gds], from the project's root

Floor plan, bottom to top: the vss tie rail; the nmos row (gate bars on top); a channel of
Metal3 tracks, one a net; the pmos row (gate bars below) under its vdd tie rail; the MIM field.
The tap string stands in the left column, its foot on the cut switch at the row's left end,
its taps wired right to the MIM arrays. Metal2 runs vertical, Metal3 horizontal.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

# currents at 85 C, from an operating point of the whole filter at fast_hot (ff, bcs, 2.625 V,
# vddd 1.32 V, 85 C, code 63): benches/fixture.sp with its supplies, run by `signoff sim ... op
# --corner fast_hot --schematic`; each segment's current is its voltage drop over a probe rppd
# of the same size at the same corner
I_STRING = 0.407            # mA, the top segment (0.407), 0.402 and 0.402 below, 0.400 at the foot
I_FOOT = 0.400              # mA, the bottom segment and the cut switch
I_MIRROR = 0.119            # mA, the PTAT reference at 85 C (100 uA x 358.15 / 300.15), under 0.2 mA

# the string (spice/bias.sp): all w = 2 um, b = 0, from the top (vdd) down to the foot
STRING = [("xstring_vd", 3.07), ("xstring_vcas", 4.19), ("xstring_vb", 16.45), ("xstring_bottom", 30.0)]
TAPS = ["vd", "vcas", "vb"]  # the joints below the first three segments
RW = 2.0                    # um, the string's width: equal for every segment
RGAP = 0.7                  # um, poly space between one segment's head and the next: pSD 0.34 apart (pSD.b)
# the rppd head contact is one bar 1.86 um long; counted as the 6 contacts of 0.16 um at
# 0.34 um pitch that it stands for
HEAD_CONTACTS = 6

# the MIM field: each 58 um device as four units of 29 um, 3 um apart
MIM_UNIT = 29.0             # um, a quarter of 58 um square: the same area; the doubled edge adds 0.2 %
MIM_PITCH = 32.0            # um
MIM_COLS = 4
# rows from the bottom: vb (one device), vcas (one), vd (two); the bottom plates of the
# vb and vcas rows are one vss sheet, those of the vd rows one vdd sheet
MIM_ROWS = ["vb", "vcas", "vd", "vd"]

# the rows (y of the diffusion edges, um)
YV = 0.0                    # vss tie rail, 1 um of ptap
YN = 12.0                   # top of every nmos diffusion: the 10 um fingers start 2 um above the rail (TGO.b)
TRACKS = ["on", "off", "latch", "latchb", "pd", "pdb", "vddd", "mirror", "nb", "iref"]
TRACK0, TRACK_PITCH, TRACK_W = YN + 1.3, 0.8, 0.3   # Metal3 channel tracks
YP = TRACK0 + (len(TRACKS) - 1) * TRACK_PITCH + 1.2   # bottom of every pmos diffusion
PMAX = 2.0                  # tallest pmos finger
YT = YP + PMAX + 0.9        # bottom of the vdd and vddd tie rails (1 um of ntap)
GAP_HV, GAP_LV = 2.0, 1.0   # diffusion gaps: thick-oxide devices apart (TGO.e), thin next to thick (TGO.b)
V2W = 0.2                   # width of the Metal2 verticals: three fit on a 0.45 um gate device
LANE_ISLAND = (4.0, 8.0)    # x of the tap via stacks, between the string and the field
LANE_VDD = (10.0, 12.0)     # x of the vdd riser (Metal4) from the tie rail to the vdd sheet
FX = 14.0                   # left edge of the MIM field's bottom plates
FY = YT + 4.0               # bottom of the lowest MIM
S0 = FY - 4.5               # bottom of the string's foot segment: vb and vcas fall beside their rows

d = Drawing("bias")
track_x = {n: [] for n in TRACKS}


def m2(net, x0, y0, x1, y1):
    """A piece of Metal2 of net; the name says whose it is, and the kit's DRC deck judges its spacing."""
    return d.box("Metal2", x0, y0, x1, y1)


def pad(x, y):
    """A Via1 on a device strip, on a Metal1 pad of 0.29 x 0.33 um (M1.d)."""
    d.box("Metal1", x - 0.145, y - 0.165, x + 0.145, y + 0.165)
    d.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def riser(net, x, y):
    """A Metal2 vertical from a Via1 at (x, y) to the net's track, with the Via2 on it."""
    ty = TRACK0 + TRACKS.index(net) * TRACK_PITCH
    y0, y1 = (y - 0.145, ty + 0.15) if ty > y else (ty - 0.15, y + 0.145)
    m2(net, x - V2W / 2, y0, x + V2W / 2, y1)
    near = [x1 for x1 in track_x[net] if abs(x1 - x) < 0.45]
    if near:                  # a riser of the same net beside it: one piece and one Via2 (Mn.b, V2.b)
        m2(net, min(near + [x]) - V2W / 2, ty - 0.15, max(near + [x]) + V2W / 2, ty + 0.15)
    else:
        d.box("Via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
    track_x[net].append(x)


class Mos:
    """One MOS PCell with its diffusion's lower left corner at (x, y), a contacted gate bar on
    the channel side (top for nmos, bottom for pmos), and its strips' and gate's places."""

    def __init__(self, kind, x, y, w, l, ng=1, up=True, via_dx=0.0):
        self.cell = d.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        d.place(self.cell, x, y)
        self.x, self.y, self.h = x, y, w / ng
        self.strips = sorted(x + b.center().x for b in d.shapes(self.cell, "Metal1"))
        self.strips = sorted(set(round(s, 3) for s in self.strips))
        gates = sorted((x + b.left, x + b.right) for b in d.shapes(self.cell, "GatPoly"))
        gates = sorted(set(gates))
        e = max(0.0, 0.15 - l / 2)             # poly around the end contacts (Cnt.d)
        g0, g1 = gates[0][0] - e, gates[-1][1] + e
        c0, c1 = (gates[0][0] + gates[0][1]) / 2, (gates[-1][0] + gates[-1][1]) / 2
        self.gx = c0 + via_dx if via_dx else (gates[len(gates) // 2][0] + gates[len(gates) // 2][1]) / 2
        if via_dx < 0:
            g0 = min(g0, self.gx - 0.15)
        if via_dx > 0:
            g1 = max(g1, self.gx + 0.15)
        top = y + self.h
        sgn, edge = (1, top) if up else (-1, y)
        by = (edge + sgn * 0.18, edge + sgn * 0.48)
        d.box("GatPoly", g0, by[0], g1, by[1])
        for gl, gr in gates:
            gc = (gl + gr) / 2
            d.box("Cont", gc - 0.08, edge + sgn * 0.25, gc + 0.08, edge + sgn * 0.41)
        m0 = min(c0 - 0.145, self.gx - 0.145)
        m1 = max(c1 + 0.145, self.gx + 0.145, m0 + 0.32)   # M1.d: 0.09 um2
        d.box("Metal1", m0, edge + sgn * 0.2, m1, edge + sgn * 0.49)
        self.bar_m1 = (m0, m1)
        self.gy = edge + sgn * 0.345
        d.box("Via1", self.gx - 0.095, self.gy - 0.095, self.gx + 0.095, self.gy + 0.095)
        self.up = up
        # Via1 on a strip near the channel side
        self.py = top - min(0.5, self.h / 2) if up else y + min(0.5, self.h / 2)

    def gate(self, net):
        riser(net, self.gx, self.gy)

    def drain(self, net, i=1):
        x = self.strips[i]
        pad(x, self.py)
        riser(net, x, self.py)

    def rail(self, i, y_rail, width=0.16):
        """Strip i's Metal1 on to a tie rail away from the channel (its source)."""
        x = self.strips[i]
        if self.up:
            d.box("Metal1", x - width / 2, y_rail, x + width / 2, self.y + 0.01)
        else:
            d.box("Metal1", x - width / 2, self.y + self.h - 0.01, x + width / 2, y_rail)


d.L["ThickGateOx"] = d.ly.layer(44, 0)


def tgo(x0, y0, x1, y1):
    """Thick gate oxide over gate bars that reach past a PCell's own (TGO.d)."""
    d.box("ThickGateOx", x0, y0, x1, y1)

# ---------------------------------------------------------------- the string and the cut switch
# the string: one column of equal-width segments, vdd at the top, the foot at the bottom
rppd = {}
y = S0
segs = []                                     # (name, body bottom, body top), foot first
for name, l in reversed(STRING):
    c = d.pcell("rppd", {"w": f"{RW}u", "l": f"{l}u", "b": 0})
    d.place(c, 0.0, y)
    segs.append((name, y, y + l))
    y += l + 0.43 + RGAP + 0.43
segs.reverse()                                # top first
joints = {}                                   # tap -> (y0, y1) of its Metal1 joint
for k, tap in enumerate(TAPS):
    upper, lower = segs[k], segs[k + 1]
    j0, j1 = lower[2] + 0.2, upper[1] - 0.13  # lower segment's top head to upper's bottom head
    d.box("Metal1", 0.02, j0, RW - 0.02, j1)
    joints[tap] = (j0, j1)
# vdd onto the top head: a Metal1 pad above it, Via1, Metal2 to the vdd riser
top = segs[0][2]
vdd_y = (top + 0.2, top + 1.4)
d.box("Metal1", 0.02, vdd_y[0], RW - 0.02, vdd_y[1])
n_vdd_v1 = d.cuts("Via1", 0.02, vdd_y[0], RW - 0.02, vdd_y[1])
d.box("Metal2", 0.0, vdd_y[0], LANE_VDD[1], vdd_y[1])
n_vdd_v23 = d.stack("Metal2", "Metal4", LANE_VDD[0], vdd_y[0], LANE_VDD[1], vdd_y[1])
d.label("Metal2", "vdd", 1.0, sum(vdd_y) / 2)
# the foot: a Metal1 pad below the bottom head, Via1, Metal2 down to the cut switch's drain
foot_y = (S0 - 1.6, S0 - 0.13)
d.box("Metal1", 0.02, foot_y[0], RW - 0.02, foot_y[1])
n_foot_v1 = d.cuts("Via1", 0.02, foot_y[0], RW - 0.02, foot_y[1])
m2("foot", 0.0, foot_y[0], RW, foot_y[1])

# xcut, sg13_hv_nmos 20 / 0.45, ng = 2: under the string, its drain strip under the string's axis
xcut = Mos("nmosHV", RW / 2 - 0.98, YN - 10.0, 20, 0.45, ng=2, via_dx=1.22)
FOOT_W = 0.6                # um, the drain strap (Metal2) from the strip to the foot: 1.2 mA
xd = xcut.strips[1]
d.box("Metal1", xd - 0.145, xcut.y, xd + 0.145, YN)    # the strip widened for a Via1 column
n_cut_v1 = d.cuts("Via1", xd - 0.145, xcut.y, xd + 0.145, YN)
m2("foot", xd - FOOT_W / 2, xcut.y, xd + FOOT_W / 2, foot_y[1])
SRC_W = 0.5                 # um, each source strip's Metal1 below the diffusion to the rail
for i in (0, 2):
    xcut.rail(i, YV + 0.5, width=SRC_W)
xcut.gate("on")
tgo(xcut.x - 0.27, xcut.y - 0.52, xcut.gx + 0.6, YN + 0.52)

# ---------------------------------------------------------------- the nmos row
x = 5.0
xclamp = Mos("nmosHV", x, YN - 4.0, 4, 0.45)          # nb clamp
xclamp.drain("nb")
xclamp.gate("off")
xclamp.rail(0, YV + 0.5)
x += 1.13 + GAP_HV + 0.2
# xline, rppd 2 / 4 um: mirror (top head) to nb (bottom head), upright in the row
LINE_L = 4.0
line = d.pcell("rppd", {"w": "2u", "l": f"{LINE_L}u", "b": 0})
ly0 = YN - 0.5 - LINE_L
d.place(line, x, ly0)
pad(x + 0.5, ly0 + LINE_L + 0.35)
riser("mirror", x + 0.5, ly0 + LINE_L + 0.35)
pad(x + 1.5, ly0 - 0.28)
riser("nb", x + 1.5, ly0 - 0.28)
x += 2.0 + GAP_HV + 0.2
xpin = Mos("nmosHV", x, YN - 10.0, 10, 0.45)         # reference pin switch
xpin.drain("mirror", 0)
xpin.drain("iref", 1)
xpin.gate("on")
x += 1.13 + GAP_LV
# the mirror diode between the two halves of the always-on switch
swl = Mos("nmos", x, YN - 10.0, 10, 0.13)
x += 0.81 + GAP_LV
xdiode = Mos("nmosHV", x, YN - 4.0, 40, 1.0, ng=10)
x += 14.1 + GAP_LV
swr = Mos("nmos", x, YN - 10.0, 10, 0.13)
x += 0.81 + GAP_LV + 1.0
for sw, s in ((swl, 0), (swr, 1)):
    sw.gate("vddd")
    sw.rail(s, YV + 0.5)
# diode drains up into the gate bar's Metal1 (mirror); sources and switch drains on one strap
for i, sx in enumerate(xdiode.strips):
    if i % 2:
        d.box("Metal1", sx - 0.08, YN - 0.01, sx + 0.08, YN + 0.21)
DS_Y = (YN - 3.55, YN - 3.05)   # diode_source strap (Metal2)
for sx in [swl.strips[1], swr.strips[0]] + xdiode.strips[0::2]:
    pad(sx, sum(DS_Y) / 2)
m2("diode_source", swl.strips[1] - 0.145, DS_Y[0], swr.strips[0] + 0.145, DS_Y[1])
xdiode.gate("mirror")
# the level shifter's pull-downs, its keeper and the gate drivers' nmos
row = [("xkeeper", 0.6, "latchb", "latch"), ("xshift_n1", 10, "latchb", "pd"),
       ("xshift_n2", 10, "latch", "pdb"), ("xon_n", 1, "on", "latch"), ("xoff_n", 1, "off", "on")]
nmos = {}
for name, w, dn, gn in row:
    m = Mos("nmosHV", x, YN - w, w, 0.45)
    m.drain(dn)
    m.gate(gn)
    m.rail(0, YV + 0.5)
    nmos[name] = m
    x += 1.13 + GAP_HV
# the pd inverter's nmos, thin oxide; its gate via left of the device
x += 0.3
xpd_n = Mos("nmos", x, YN - 0.5, 0.5, 0.13, via_dx=-0.75)
xpd_n.drain("pdb")
xpd_n.gate("pd")
xpd_n.rail(0, YV + 0.5)
XN_END = x + 0.81

# ---------------------------------------------------------------- the pmos row
PX0 = nmos["xkeeper"].x + 4.5   # the pmos row over the level shifter, its risers clear of the nmos risers
x = PX0
prow = [("xshift_p1", 1, 1.0, "latchb", "latch"), ("xshift_p2", 1, 1.0, "latch", "latchb"),
        ("xdefault", 0.3, 5.0, "latch", "vddd"), ("xon_p", 2, 0.45, "on", "latch"),
        ("xoff_p", 2, 0.45, "off", "on")]
pmos = {}
for name, w, l, dn, gn in prow:
    m = Mos("pmosHV", x, YP, w, l, up=False)
    m.drain(dn)
    m.gate(gn)
    m.rail(0, YT + 0.5)
    pmos[name] = m
    x = m.strips[-1] + 0.15 + GAP_HV
HV_END = x - GAP_HV
# vdd tie rail and the n-well of the thick-oxide pmos, from the vdd riser to the last pmos
ntap = d.pcell("ntap1", {"w": f"{HV_END + 0.5 - LANE_VDD[0]:.2f}u", "l": "1u"})
d.place(ntap, LANE_VDD[0], YT)
d.box("Metal1", LANE_VDD[0], YT + 0.1, HV_END + 0.5, YT + 0.9)
d.box("NWell", LANE_VDD[0] - 0.7, YP - 0.7, HV_END + 1.2, YT + 1.7)
tgo(LANE_VDD[0] - 0.7, YP - 0.7, HV_END + 1.2, YT + 1.7)
n_rail_vdd = d.stack("Metal1", "Metal4", LANE_VDD[0], YT + 0.1, LANE_VDD[1], YT + 0.9)
# the pd inverter's pmos, thin oxide, in its own n-well on vddd
x = HV_END + 1.2 + 3.5        # the two n-wells 2.4 um apart (NW.b1)
xpd_p = Mos("pmos", x, YP, 1, 0.13, up=False, via_dx=-0.75)
xpd_p.drain("pdb")
xpd_p.gate("pd")
xpd_p.rail(0, YT + 0.5)
lv_tap = d.pcell("ntap1", {"w": "2.2u", "l": "1u"})
d.place(lv_tap, x - 0.5, YT)
d.box("Metal1", x - 0.5, YT + 0.1, x + 1.7, YT + 0.9)
d.box("NWell", x - 0.5 - 0.31 - 0.3, YP - 0.31 - 0.3, x + 1.7 + 0.31 + 0.3, YT + 1.0 + 0.31)
pad(x + 1.4, YT + 0.5)
riser("vddd", x + 1.4, YT + 0.5)
PX_END = x + 2.4

# ---------------------------------------------------------------- the channel
for net in TRACKS:
    xs = track_x[net]
    ty = TRACK0 + TRACKS.index(net) * TRACK_PITCH
    x0, x1 = min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.8)   # M3.d: 0.144 um2
    d.box("Metal3", x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)
    if net in ("iref", "nb", "pd", "vddd"):
        d.label("Metal3", net, (min(xs) + max(xs)) / 2, ty)

# ---------------------------------------------------------------- the MIM field
mim = d.pcell("cmim", {"w": f"{MIM_UNIT}u", "l": f"{MIM_UNIT}u"})
MB = mim.dbbox()
FXR = FX + (MIM_COLS - 1) * MIM_PITCH + MB.width()      # right edge of the bottom plates
for r in range(len(MIM_ROWS)):
    for c in range(MIM_COLS):
        d.place(mim, FX - MB.left + c * MIM_PITCH, FY + r * MIM_PITCH)


def row_y(r):
    return FY + r * MIM_PITCH, FY + r * MIM_PITCH + MIM_UNIT


# bottom plates: vss under the vb and vcas rows, vdd under the vd rows
vss_sheet = d.box("Metal5", FX, row_y(0)[0] - 0.6, FXR, row_y(1)[1] + 0.6)
vdd_sheet = d.box("Metal5", FX, row_y(2)[0] - 0.6, FXR, row_y(3)[1] + 0.6)
# top plates: each row's units bridged on TopMetal1 across its middle; the vd rows joined
for r in range(len(MIM_ROWS)):
    y0, y1 = row_y(r)
    d.box("TopMetal1", FX + 1.0, (y0 + y1) / 2 - 2.0, FXR - 1.0, (y0 + y1) / 2 + 2.0)
d.box("TopMetal1", FX + 10.0, row_y(2)[0] + 1.0, FX + 18.0, row_y(3)[1] - 1.0)
# vdd: the sheet out to the riser, the riser down to the vdd tie rail
d.box("Metal5", LANE_VDD[0], row_y(2)[0] - 0.6, FX + 0.5, row_y(2)[0] + 6.0)
d.cuts("Via4", LANE_VDD[0], row_y(2)[0] - 0.6, LANE_VDD[1], row_y(2)[0] + 6.0)
d.box("Metal4", LANE_VDD[0], YT + 0.1, LANE_VDD[1], row_y(2)[0] + 6.0)
# vss: the sheet down the right side to the vss tie rail
VSS_X = (FXR + 1.0, FXR + 4.0)
d.box("Metal5", FXR - 0.5, YV, VSS_X[1], vss_sheet.top)
RAIL_X = (-1.5, VSS_X[1])
n_vss_stack = d.stack("Metal1", "Metal5", VSS_X[0], YV + 0.1, VSS_X[1], YV + 0.9)
rail = d.pcell("ptap1", {"w": f"{RAIL_X[1] - RAIL_X[0]:.2f}u", "l": "1u"})
d.place(rail, RAIL_X[0], YV)
d.box("Metal1", RAIL_X[0], YV + 0.1, RAIL_X[1], YV + 0.9)
d.label("Metal1", "vss", RW / 2, YV + 0.5)
# taps: Via1 on the joint, Metal2 to a via stack in the lane, TopMetal1 to the row's top plates
TAP_ROW = {"vb": 0, "vcas": 1, "vd": 2}
tap_v1 = {}
for tap in TAPS:
    j0, j1 = joints[tap]
    tap_v1[tap] = d.cuts("Via1", 0.02, j0, RW - 0.02, j1)
    yc = (j0 + j1) / 2
    d.box("Metal2", 0.0, j0, LANE_ISLAND[0] + 1.0, j1)
    d.label("Metal2", tap, 1.0, yc)
    d.stack("Metal2", "TopMetal1", LANE_ISLAND[0], yc - 1.5, LANE_ISLAND[1], yc + 1.5)
    r0, r1 = row_y(TAP_ROW[tap])
    if r0 + 1.0 < yc < r1 - 1.0:      # beside its row: straight in
        d.box("TopMetal1", LANE_ISLAND[0], yc - 1.5, FX + 3.0, yc + 1.5)
    else:                             # up the lane to its row's middle
        ym = (r0 + r1) / 2
        d.box("TopMetal1", LANE_ISLAND[0], yc - 1.5, LANE_ISLAND[1], ym + 2.0)
        d.box("TopMetal1", LANE_ISLAND[0], ym - 2.0, FX + 3.0, ym + 2.0)

# ---------------------------------------------------------------- the tables

# the string's path, top to foot
for name, y0, y1 in segs:
    d.load(f"{name} body", "rppd 2 um wide", I_STRING if name != "xstring_bottom" else I_FOOT, 1.2 * RW)
    d.load(f"{name} head contacts", f"{HEAD_CONTACTS} x Cont (one bar)", I_STRING, HEAD_CONTACTS * 0.3)
d.via("vdd pad Via1", "Via1", n_vdd_v1, ma=I_STRING)
d.strap("vdd pad to riser M2", "Metal2", LANE_VDD[0] - RW / 2, vdd_y[1] - vdd_y[0], ma=I_STRING)
d.via("vdd riser Via2", "Via2", n_vdd_v23[0], ma=I_STRING)
d.via("vdd riser Via3", "Via3", n_vdd_v23[1], ma=I_STRING)
d.strap("vdd riser M4 to the sheet", "Metal4", row_y(2)[0] - vdd_y[1], LANE_VDD[1] - LANE_VDD[0], ma=I_STRING)
for tap in TAPS:
    j0, j1 = joints[tap]
    d.strap(f"{tap} joint M1", "Metal1", j1 - j0, RW - 0.04, ma=I_STRING)
d.via("foot pad Via1", "Via1", n_foot_v1, ma=I_FOOT)
d.strap("foot strap M2", "Metal2", foot_y[0] - YN, FOOT_W, ma=I_FOOT)
d.via("xcut drain Via1", "Via1", n_cut_v1, ma=I_FOOT)
cut_cont = sum(1 for b in d.shapes(xcut.cell, "Cont") if abs(b.center().x - (xd - xcut.x)) < 0.1)
d.via("xcut drain contacts", "Cont", cut_cont, ma=I_FOOT)
d.via("xcut source contacts", "Cont", cut_cont, ma=I_FOOT / 2)
d.strap("xcut source M1 to rail", "Metal1", xcut.y - YV - 0.5, SRC_W, ma=I_FOOT / 2)
d.strap("vss rail M1 to the label", "Metal1", abs(xcut.strips[2] - RW / 2), 0.8, ma=I_FOOT / 2)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds"
    failures = [] if d.report() else ["a strap or via stack carries more than the kit's limit at 85 C"]
    d.finish(out, failures)
