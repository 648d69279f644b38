"""gf layout: the input transconductor, from the kit's PCells placed one at a time and wired by hand.

usage: python3 layout/gf.py [OUT.gds], from the project's root

Everything is mirrored about the axis x = 0: the n side (inn, base_n, the pair's n half, cascode_n)
lies left of it, the p side right. Each side is drawn once in u, its distance from the axis, and
placed at x = s * u with s = -1 (n) or +1 (p). cascode_n's drain is tp, so tp leaves at the top left
and tn at the top right, the sides that qcore has them on, and the cross that the schematic makes
between the pair and the tank is left to the inputs (inn at the left, inp at the right), where the
50 ohm source does not mind the wire. From the top down:

  tp, tn         each cascode's drain bar, the only wiring on the tank
  cascodes       above their collectors, gates on a bar below them
  vcas, vb       two bias lines side by side on Metal3
  pair row       dummy, n half, p half, dummy; the MIMs and the base feeds further out
  rsil           six legs on the axis, its two ends at the top, one under each emitter
  tails          A B B A: the p side's halves at the ends, the n side's in the middle
  vss            the ptap ring's bottom side, the tails' sources on it; vdd below it
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing  # noqa: E402

# currents at 85 C (fast_hot: ff, 2.625 V, code 63), in mA
# an ngspice operating point of the whole filter there (a deck on benches/fixture.sp, gf a schematic,
# run by signoff sim at that corner) gives a collector current of 0.612 mA on each side; by the mirror ratio, 50 fingers of 4 um against the
# diode's 10 on 119 uA, it is 0.595 mA
I_SIDE = 0.612              # collector, cascode, emitter and tail of one side
I_HALF = I_SIDE / 2         # one tail half (25 of its 50 fingers)
I_VSS = 2 * I_SIDE          # both tails into the vss rail

# devices, as spice/gf.sp sizes them
NX = 2                      # emitters of each npn13G2 of the pair and of the dummies
CAS_W, CAS_L, CAS_NG = 120.0, 0.45, 12      # cascode: 10 um fingers, even count so both ends are sources
TAIL_W, TAIL_L, TAIL_NG = 100.0, 1.0, 25    # one tail half: 4 um fingers, the bias diode's width and length
# degeneration: six legs of 27.5 um in series, so that both ends lie at the top, on the axis; the
# five extra pairs of heads add about 22 ohm (2 %) to the straight resistor
RS_W, RS_L, RS_SEG = 1.0, 165.0, 6
RB_W, RB_L = 0.5, 14.0                      # base feed rppd
CAP_SIDE = 25.8                             # coupling MIM, 1.0 pF

# finger geometry of the kit's nmosHV (um): strip i at 0.15 + pitch * i, gate j from 0.34 + pitch * j
CAS_P, TAIL_P = 0.83, 1.38

# rows, y in um; the tails' diffusion starts at y = 0
RAIL = (-1.57, -0.79)       # ptap under the tails, the ring's bottom side
# each side's tail bus (Metal3) over the tail row: 0.32 um, the narrowest that holds a row of Via2,
# because every fF on an emitter shunts the degeneration at f0 (0.8 um gave 41 fF, this 36 fF)
TRACK = {"p": (0.8, 1.12), "n": (2.8, 3.12)}
YR = 6.5                    # bottom of the rsil legs
YP = 47.5                   # origin of the pair row
BASE_Y = (YP - 4.7, YP - 4.1)               # base lines (Metal3) under the pair row
LINES = {"vb": (YP + 2.2, YP + 2.8), "vcas": (YP + 3.3, YP + 3.9)}   # bias lines (Metal3), side by side
YC = YP + 4.9               # cascodes' diffusion bottom; their gate bars sit just below it
DRAIN_Y = (YC + 10.3, YC + 10.85)           # tp and tn bars (Metal2): 0.55 um carries 1.1 mA

# columns, u in um from the axis
TAIL_U = {"n": 0.8, "p": 37.6}              # each side's tail half: inner (B) and outer (A)
CAS_U = 0.75                # the cascodes, their thick-oxide regions 0.96 um apart (TGO.e: 0.86)
EU = (4.1, 5.1)             # emitter strap (Metal4) from the pair to its tail bus, 1 um: 2 mA
CU = (2.6, 5.95)            # collector riser (Metal2) from the pair up to its cascode
BU = (5.45, 6.175)          # base tab (Metal1) from the pair's base strip down to its base line
STUB_U = (10.35, 10.9)      # cascode gate stub (Metal2) down onto its bias line
MIM_U = 24.6                # near edge of each coupling MIM's dielectric
RB_U = 53.5                 # base feed rppd, beyond its MIM
RING = 0.78                 # guard ring width
RX = 73.4                   # ring's inner half width, 1 um clear of the outer tail halves
RY1 = YC + 11.5             # ring's inner top

d = Drawing("gf")


def place(cell, s, u, y):
    """A PCell whose local x = 0 lands at distance u from the axis, mirrored on the n side."""
    d.place(cell, s * u, y, rot=2 if s < 0 else 0, mirror=s < 0)


def sbox(s, layer, u0, y0, u1, y1):
    return d.box(layer, s * u0, y0, s * u1, y1)


def scuts(s, cut, u0, y0, u1, y1):
    return d.cuts(cut, s * u0, y0, s * u1, y1)


def sstack(s, lo, hi, u0, y0, u1, y1):
    return d.stack(lo, hi, s * u0, y0, s * u1, y1)


def via1_pad(s, u, y0, y1):
    """Via1 on a 0.16 um source or drain strip, over a 0.29 um Metal1 pad; returns the cut count."""
    sbox(s, "Metal1", u - 0.145, y0, u + 0.145, y1)
    return scuts(s, "Via1", u - 0.145, y0, u + 0.145, y1)


def gate_bar(s, u0, pitch, length, ng, y0, y1):
    """A contacted poly bar across ng gate fingers, 0.3 um tall, from y0 to y1 = y0 + 0.3."""
    sbox(s, "GatPoly", u0 + 0.34, y0, u0 + 0.34 + pitch * (ng - 1) + length, y1)
    for j in range(ng):
        gc = u0 + 0.34 + pitch * j + length / 2
        sbox(s, "Cont", gc - 0.08, y0 + 0.07, gc + 0.08, y0 + 0.23)


# the PCells
npn = d.pcell("npn13G2", {"Nx": NX})
UB = npn.dbbox()                            # the unit's outline, read before anything is flattened
M1 = d.shapes(npn, "Metal1")
E2 = d.shapes(npn, "Metal2")[0]             # emitter, Metal2
C1 = max(M1, key=lambda b: b.top)           # collector strip
B1 = min(M1, key=lambda b: b.bottom)        # base strip
FIN = max(b.right for b in M1 if b.height() > 1.0)       # outer edge of the last emitter finger
cas = d.pcell("nmosHV", {"w": f"{CAS_W}u", "l": f"{CAS_L}u", "ng": CAS_NG})
tail = d.pcell("nmosHV", {"w": f"{TAIL_W}u", "l": f"{TAIL_L}u", "ng": TAIL_NG})
rsil = d.pcell("rsil", {"w": f"{RS_W}u", "l": f"{RS_L / RS_SEG}u", "NumberOfSegments": RS_SEG})
RS_END = [b for b in d.shapes(rsil, "Metal1") if b.width() < 1.5 * RS_W and b.top < 0]
RS_END = [min(RS_END, key=lambda b: b.left), max(RS_END, key=lambda b: b.left)]   # the two ends
rppd = d.pcell("rppd", {"w": f"{RB_W}u", "l": f"{RB_L}u"})
RT = sorted(d.shapes(rppd, "Metal1"), key=lambda b: b.bottom)   # its two ends
mim = d.pcell("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"})
MB = mim.dbbox()                            # Metal5 bottom plate, the outline
MT = d.shapes(mim, "TopMetal1")[0]          # TopMetal1 top plate

PX = UB.width()                             # pair units abut at the axis
PU = {"pair": -UB.left, "dummy": PX - UB.left}            # origins of a side's pair unit and dummy
TW = 0.3 + TAIL_P * TAIL_NG                 # a tail half's diffusion width
RS_TOP = YR + RS_L / RS_SEG                 # the rsil legs' top; the PCell turned over puts both ends there
YM = YP - 5.0 - MB.top                      # MIM origin: the bottom plate's top 5 um under the pair row

# the pair, its collectors up to the cascodes, its bases down to the base lines
for s, side in ((-1, "n"), (1, "p")):
    u0 = PU["pair"]
    place(npn, s, u0, YP)
    eu = (u0 + E2.left, u0 + E2.right)
    # emitter: a Metal3 pad on the unit's Metal2 emitter, Metal4 strap down from it
    sbox(s, "Metal3", eu[0], YP + E2.bottom, eu[1], YP + E2.top)
    d.via(f"{side} emitter V2", "Via2", scuts(s, "Via2", eu[0], YP + E2.bottom, eu[1], YP + E2.top), ma=I_SIDE)
    d.via(f"{side} emitter V3", "Via3", scuts(s, "Via3", EU[0], YP + E2.bottom, EU[1], YP + E2.top), ma=I_SIDE)
    y_bus = TRACK[side]
    sbox(s, "Metal4", EU[0], y_bus[0], EU[1], YP + E2.top)
    d.strap(f"{side} emitter M4", "Metal4", YP - y_bus[1], EU[1] - EU[0], ma=I_SIDE)
    d.via(f"{side} emitter V3 to bus", "Via3", scuts(s, "Via3", EU[0], y_bus[0], EU[1], y_bus[1]), ma=I_SIDE)
    # collector: Metal2 riser from the strip to the cascode's source strap
    sbox(s, "Metal2", CU[0], YP + C1.bottom, CU[1], YC + 1.3)
    d.via(f"{side} collector V1", "Via1", scuts(s, "Via1", CU[0], YP + C1.bottom, CU[1], YP + C1.top), ma=I_SIDE)
    d.strap(f"{side} collector M2", "Metal2", YC + 0.8 - (YP + C1.center().y), CU[1] - CU[0], ma=I_SIDE)
    # base: a Metal1 tab down from the strip, then the base line out to the MIM and the feed
    sbox(s, "Metal1", BU[0], BASE_Y[0], BU[1], YP + B1.top)
    sstack(s, "Metal1", "Metal3", BU[0], BASE_Y[0], BU[1], BASE_Y[1])
    sbox(s, "Metal3", BU[0], BASE_Y[0], MIM_U - 1.1, BASE_Y[1])

# dummies at both ends of the pair row: every terminal to an outer strap, that strap down to vss
for s in (-1, 1):
    u0 = PU["dummy"]
    place(npn, s, u0, YP)
    # the strap clears the outer emitter finger by 0.25 um: both are wider than 0.3 um, so the
    # kit's M1.e asks 0.22 um where they run side by side for more than 1 um
    du = (u0 + FIN + 0.25, u0 + C1.right + 0.45)
    sbox(s, "Metal1", du[0], YP + B1.bottom, du[1], YP + C1.top)
    scuts(s, "Via1", u0 + E2.right - 0.31, YP + E2.bottom, u0 + E2.right + 0.01, YP + E2.top)
    sstack(s, "Metal2", "Metal4", du[0], YP + E2.bottom, du[1], YP + E2.top)
    sbox(s, "Metal4", du[0], RAIL[0], du[1], YP + E2.top)
    sstack(s, "Metal2", "Metal4", du[0], RAIL[0], du[1], RAIL[1])   # the rail has its own Via1

# cascodes above their collectors: sources on a Metal2 strap low over the fingers, drains up to a
# bar above them (tp, tn), gates on a bar below them
for s, side, drain in ((-1, "n", "tp"), (1, "p", "tn")):
    place(cas, s, CAS_U, YC)
    strips = [CAS_U + 0.15 + CAS_P * i for i in range(CAS_NG + 1)]
    n_src = sum(via1_pad(s, u, YC + 0.3, YC + 1.3) for u in strips[0::2])
    sbox(s, "Metal2", strips[0] - 0.145, YC + 0.3, strips[-1] + 0.145, YC + 1.3)
    d.via(f"{side} cascode source V1", "Via1", n_src, ma=I_SIDE)
    d.strap(f"{side} cascode source M2", "Metal2", strips[-1] - CU[0], 1.0, ma=I_SIDE)
    n_drn = 0
    for u in strips[1::2]:
        sbox(s, "Metal1", u - 0.08, YC + CAS_W / CAS_NG, u + 0.08, DRAIN_Y[0])
        n_drn += via1_pad(s, u, *DRAIN_Y)
    bar = sbox(s, "Metal2", strips[1] - 0.145, DRAIN_Y[0], strips[-2] + 0.145, DRAIN_Y[1])
    d.label("Metal2", drain, bar.center().x, bar.center().y)
    d.via(f"{drain} drain V1", "Via1", n_drn, ma=I_SIDE)
    d.strap(f"{drain} drain M2", "Metal2", bar.width(), DRAIN_Y[1] - DRAIN_Y[0], ma=I_SIDE)
    gate_bar(s, CAS_U, CAS_P, CAS_L, CAS_NG, YC - 0.48, YC - 0.18)
    sbox(s, "Metal1", CAS_U + 0.34 + CAS_L / 2 - 0.13, YC - 0.49, STUB_U[1], YC - 0.2)
    # cascode gates: a stub down from each gate bar onto its bias line
    line = LINES["vcas"]
    sbox(s, "Metal2", STUB_U[0], line[0], STUB_U[1], YC - 0.2)
    scuts(s, "Via1", STUB_U[0], YC - 0.49, STUB_U[1], YC - 0.2)
    scuts(s, "Via2", STUB_U[0], line[0], STUB_U[1], line[1])

# the bias lines across the pair row: vcas to the cascode gates, vb on out to the base feeds
d.box("Metal3", -STUB_U[1], LINES["vcas"][0], STUB_U[1], LINES["vcas"][1])
d.label("Metal3", "vcas", 0.0, sum(LINES["vcas"]) / 2)
d.box("Metal3", -RB_U - 0.7, LINES["vb"][0], RB_U + 0.7, LINES["vb"][1])
d.label("Metal3", "vb", 0.0, sum(LINES["vb"]) / 2)

# coupling MIMs (top plate inp, inn) and base feeds (vb to the base), mirrored beyond the pair
for s, side, port in ((-1, "n", "inn"), (1, "p", "inp")):
    place(mim, s, MIM_U, YM)
    # the base line onto the bottom plate, over a Metal5 tab at its near top corner
    sbox(s, "Metal5", MIM_U - 3.1, YM + MB.top - 0.5, MIM_U, BASE_Y[1])
    sstack(s, "Metal3", "Metal5", MIM_U - 3.1, BASE_Y[0], MIM_U - 1.1, BASE_Y[1])
    d.label("TopMetal1", port, s * (MIM_U + MT.center().x), YM + MT.center().y)
    # feed: its top end up to vb, its bottom end over to the bottom plate's far edge
    yr = LINES["vb"][0] - RT[1].top
    place(rppd, s, RB_U, yr)
    e0, e1 = RB_U + RT[0].left - 0.2, RB_U + RT[0].right + 0.2
    sbox(s, "Metal1", e0, yr + RT[1].bottom, e1, LINES["vb"][1])
    sstack(s, "Metal1", "Metal3", e0, LINES["vb"][0], e1, LINES["vb"][1])
    sbox(s, "Metal1", e0, yr + RT[0].bottom - 1.3, e1, yr + RT[0].top)
    sstack(s, "Metal1", "Metal5", e0, yr + RT[0].bottom - 1.3, e1, yr + RT[0].bottom - 0.3)
    sbox(s, "Metal5", MIM_U + MB.right - 0.5, yr + RT[0].bottom - 1.3, e1, yr + RT[0].bottom - 0.3)

# the degeneration, turned over so that both ends face the emitters; its left end is emitter_n
d.place(rsil, (RS_END[0].left + RS_END[1].right) / 2, RS_TOP, rot=2)
for s, side in ((-1, "n"), (1, "p")):
    # after the turn, the PCell's leftmost end lands right of the axis
    end = RS_END[0] if s > 0 else RS_END[1]
    eu = abs((RS_END[0].left + RS_END[1].right) / 2 - (end.left + end.right) / 2)
    y0 = RS_TOP - end.top
    sbox(s, "Metal1", eu - end.width() / 2, y0, EU[1], y0 + 1.1)
    sstack(s, "Metal1", "Metal4", eu - end.width() / 2, y0, EU[1], y0 + 1.1)

# tails, A B B A: each side's inner half (n) and outer half (p), the left two mirrored
for s in (-1, 1):
    for side, u0 in TAIL_U.items():
        place(tail, s, u0, 0.0)
        strips = [u0 + 0.15 + TAIL_P * i for i in range(TAIL_NG + 1)]
        for u in strips[0::2]:                  # sources down to the rail
            sbox(s, "Metal1", u - 0.08, RAIL[1] + 0.03, u + 0.08, 0.0)
        t = TRACK[side]
        n1 = sum(via1_pad(s, u, *t) for u in strips[1::2])
        sbox(s, "Metal2", strips[1] - 0.145, t[0], strips[-1] + 0.145, t[1])
        n2 = scuts(s, "Via2", strips[1] - 0.145, t[0], strips[-1] + 0.145, t[1])
        if s > 0:
            d.via(f"{side} tail half drain V1", "Via1", n1, ma=I_HALF)
            d.via(f"{side} tail half drain V2", "Via2", n2, ma=I_HALF)
            d.strap(f"{side} tail half drain M2", "Metal2", TW / 2, t[1] - t[0], ma=I_HALF)
        gate_bar(s, u0, TAIL_P, TAIL_L, TAIL_NG, 4.18, 4.48)
gu = TAIL_U["p"] + 0.34 + TAIL_P * (TAIL_NG - 1) + TAIL_L - 0.2
d.box("Metal1", -gu, 4.2, gu, 4.49)
d.label("Metal1", "nb", 0.0, 4.345)
# the tail buses, both the whole row long: p's halves are the outer ones and need it; n's bus runs
# on over the outer halves too, so that both emitters carry the same wire over the same devices
span = TAIL_U["p"] + TW
for side in ("p", "n"):
    d.box("Metal3", -span, TRACK[side][0], span, TRACK[side][1])
# each bus from its emitter strap to the far end of the farthest half it feeds
d.strap("p tail bus M3", "Metal3", span + EU[1], TRACK["p"][1] - TRACK["p"][0], ma=I_HALF)
d.strap("n tail bus M3", "Metal3", TAIL_U["n"] + TW + EU[1], TRACK["n"][1] - TRACK["n"][0], ma=I_HALF)

# ptap guard ring on vss; its bottom side is the tails' rail, with Metal2 over it for their current
rl = 2 * RX + 2 * RING
ring_h = d.pcell("ptap1", {"w": f"{rl:.2f}u", "l": f"{RING:.2f}u"})
ring_v = d.pcell("ptap1", {"w": f"{RING:.2f}u", "l": f"{RY1 - RAIL[1] - 1.0:.2f}u"})
d.place(ring_h, -RX - RING, RAIL[0])
d.place(ring_h, -RX - RING, RY1)
for x0 in (-RX - RING, RX):
    d.place(ring_v, x0, RAIL[1] + 0.5)
    d.box("Metal1", x0 + 0.07, RAIL[0] + 0.09, x0 + RING - 0.07, RY1 + RING - 0.09)
d.box("Metal1", -RX - RING + 0.07, RAIL[0] - 0.03, RX + RING - 0.07, RAIL[1] + 0.03)
d.box("Metal1", -RX - RING + 0.07, RY1 + 0.09, RX + RING - 0.07, RY1 + RING - 0.09)
d.box("Metal2", -RX - RING, RAIL[0] - 1.0, RX + RING, RAIL[1])
d.via("vss rail V1", "Via1", d.cuts("Via1", -RX - RING, RAIL[0], RX + RING, RAIL[1]), ma=I_VSS)
d.strap("vss rail M2", "Metal2", RX, RAIL[1] - RAIL[0] + 1.0, ma=I_VSS)
d.label("Metal1", "vss", 0.0, sum(RAIL) / 2)

# vdd: gf has no device on it; a short rail under the ring carries its port
VDD_Y = (RAIL[0] - 3.0, RAIL[0] - 2.0)
d.box("Metal3", -20.0, VDD_Y[0], 20.0, VDD_Y[1])
d.label("Metal3", "vdd", 0.0, sum(VDD_Y) / 2)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gf.gds"
    ok = d.report()
    d.finish(out, [] if ok else ["a strap or via stack carries more than the kit's limit at 85 C"])
