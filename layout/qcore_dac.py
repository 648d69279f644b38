"""Tail DAC, switches and code drivers of qcore, drawn from the kit's PCells.

draw_dac(layout) returns the cell qcore_dac; for each port net, a list of
(layer index, db.Box) in the cell's own dbu; and the straps and via stacks that
carry a leg's current or more, each with the mirror fingers whose current it
carries. Run alone, it writes the DAC with its ports labelled for a check of
its own.
"""
import os
import sys

import klayout.db as db

sys.modules.setdefault('pya', db)
_K = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout/python'
for _p in (_K + '/pycell4klayout-api/source/python', _K):
    if _p not in sys.path:
        sys.path.insert(0, _p)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
    'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0),
    'Via4': (66, 0), 'Metal5': (67, 0), 'NWell': (31, 0),
}
TEXT = {'Metal1': (8, 25), 'Metal2': (10, 25), 'Metal3': (30, 25), 'Metal4': (50, 25), 'Metal5': (67, 25)}

# all lengths in nm (dbu 1 nm)
HVP, LVP = 1380, 510          # finger pitch of nmosHV (l = 1 um) and of nmos/pmos (l = 0.13 um)
FW = 4000                     # finger width of legs and switches
GAP = 600                     # nmosHV diffusion to thin-oxide diffusion (TGO.b twice: 540)
P = 6400                      # row pitch
O1 = 1180                     # origin (diffusion bottom) of the first row; its rail centre is y = 0
C = 3600                      # half-width of the gate channel (nine gate lines); inner switches start at x = C
TRK_L = (200, 1700)           # source strap (Metal2) over the devices
# drain strap over the legs, vss patch over the inner switch; 1 um wide, because the drain is a
# tail and its coupling to the source strap loads it, and the rows' risers sit near mid-row
TRK_U = (2500, 3500)
RAIL = (-1570, -790)          # ptap rail (Activ) below each row
VSSR = (C + 200, C + 8600)    # vss riser (Metal3) over the inner switches
SLINK = (C + 9160, C + 10160) # Metal3 link between the two source straps of bit 5
STUB = 4180                   # bottom of the first switch-gate stub (Metal2) above a row
# switch-gate lines in the channel (Metal3), one for each gate: bits 0 to 5, the fine bits f0 and
# f1 and the kick k
GLINE = {'f0': (-3450, -3050), 0: (-2700, -2300), 2: (-1950, -1550), 4: (-1200, -650), 5: (-300, 300),
         3: (650, 1200), 1: (1550, 1950), 'f1': (2300, 2700), 'k': (3050, 3450)}
# rows of each quadrant from the centre outwards: (gate, leg fingers, switch fingers), the inner
# piece first. The kick row is outermost: its leg is a half of xmak (taila quadrants) or of its
# dummy xmbk (tailb quadrants), then a one-finger half of the lsb / 2 leg (xm*f1_*); the lsb / 4
# leg (xm*f0) is one finger a tail and cannot be split, so it sits in the two top quadrants only,
# taila's left of the centre and tailb's right of it: A B, not A B B A.
ROWS = [[(5, 32, 16)], [(5, 32, 16)], [(4, 32, 16)], [(3, 16, 8), (2, 8, 4), (1, 4, 2), (0, 2, 1)],
        [('k', 16, 8), ('f1', 1, 1), ('f0', 1, 1)]]
SWF = {'f0': 2000, 'f1': 2000}  # switch finger width where it is not FW: 2 um per mirror finger
# drivers: gate -> ((n_in w, ng), (p_in w, ng), (n_out w, ng), (p_out w, ng)), widths in um
DRV = {0: ((0.3, 1), (0.6, 1), (1, 1), (2, 1)), 1: ((0.3, 1), (0.6, 1), (2, 1), (4, 1)),
       2: ((0.5, 1), (1, 1), (4, 1), (8, 2)), 3: ((1, 1), (2, 1), (8, 2), (16, 4)),
       4: ((2, 1), (4, 1), (16, 4), (32, 8)), 5: ((4, 1), (8, 2), (32, 8), (64, 16)),
       'f0': ((0.3, 1), (0.6, 1), (1, 1), (2, 1)), 'f1': ((0.3, 1), (0.6, 1), (1, 1), (2, 1)),
       'k': ((0.5, 1), (1, 1), (4, 1), (8, 2))}
DRV_LEFT, DRV_RIGHT = [5, 1, 0, 'f0', 'f1'], [4, 3, 2, 'k']   # from the channel outwards
PIN = {0: 'q0', 1: 'q1', 2: 'q2', 3: 'q3', 4: 'q4', 5: 'q5', 'f0': 'qf0', 'f1': 'qf1', 'k': 'kick'}
BAND = [0, 1, 2, 3, 4, 5, 'f0', 'f1', 'k']   # order of the Metal4 lines to the drivers, outwards


class Pen:
    """Draws boxes and PCells into one cell through a transformation."""

    def __init__(self, layout, cell, trans=db.Trans()):
        self.ly, self.cell, self.t = layout, cell, trans
        self.li = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
        self._pc = {}

    def at(self, trans):
        p = Pen.__new__(Pen)
        p.ly, p.cell, p.li, p._pc = self.ly, self.cell, self.li, self._pc
        p.t = self.t * trans
        return p

    def box(self, layer, x1, y1, x2, y2):
        b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.t)
        self.cell.shapes(self.li[layer]).insert(b)
        return b

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._pc:
            self._pc[key] = self.ly.create_cell(name, 'SG13_dev', params)
        self.cell.insert(db.CellInstArray(self._pc[key].cell_index(), self.t * db.Trans(x, y)))

    def vias(self, via, x1, y1, x2, y2, enc=50, size=190, space=290):
        """Fills a box with vias, at least enc inside it (0.29 um apart: Vn.b1 for arrays)."""
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        nx = max(1, (x2 - x1 - 2 * enc + space) // (size + space))
        ny = max(1, (y2 - y1 - 2 * enc + space) // (size + space))
        x0 = (x1 + x2 - nx * size - (nx - 1) * space) // 2 // 5 * 5
        y0 = (y1 + y2 - ny * size - (ny - 1) * space) // 2 // 5 * 5
        for i in range(nx):
            for j in range(ny):
                xa, ya = x0 + i * (size + space), y0 + j * (size + space)
                self.box(via, xa, ya, xa + size, ya + size)
        return nx * ny

    def via1_pad(self, x, y):
        """Via1 centred at (x, y) on a Metal1 pad of 0.29 x 0.33 um (on a device strip; M1.d)."""
        self.box('Metal1', x - 145, y - 165, x + 145, y + 165)
        self.box('Via1', x - 95, y - 95, x + 95, y + 95)


def strip(i, pitch):
    """Centre x of the i-th source/drain strip of a MOS PCell placed at x = 0."""
    return 150 + pitch * i


def gate_c(j, pitch, l):
    return 340 + pitch * j + l // 2


def mos_w(ng, pitch):
    return 300 + pitch * ng


# array rows

def draw_row(pen, pieces, sx, rail, dummy=()):
    """One row in its own frame: diffusion y 0..4 um, inner end at x = C, outer end to the right.

    pieces: [(gate, hv fingers, switch fingers)] from the inner end outwards; sx is the sign of x
    in the cell (the gate lines are placed in the cell's x); rail: draw the ptap rail (a rail shared
    by two rows is drawn once); dummy: the gates whose switches are tied to vss here and never
    conduct (the kick's dummy on tailb), with no stub to the channel.
    A switch whose fingers are narrower than FW (SWF) keeps its diffusion at the bottom of the
    row, on the source strap, and its gates run up over the field to the gate bar.
    Returns the x extent of the legs, the ends of the drain strap, each piece's source strap
    (gate, fingers, length, conducts), the cut counts of the vss stacks and the conducting fingers.
    """
    x = C
    hv_ranges, stubs, sources = [], {}, []
    for level, (bit, nh, ns) in enumerate(pieces):
        fw = SWF.get(bit, FW)
        # switch: even strips vss (down to the rail), odd strips the source node (track L)
        sw0 = x
        pen.pcell('nmos', sw0, 0, w=fw * ns * 1e-9, l=0.13e-6, ng=ns)
        sw1 = sw0 + mos_w(ns, LVP)
        for i in range(ns + 1):
            cx = sw0 + strip(i, LVP)
            if i % 2 == 0:
                pen.box('Metal1', cx - 80, RAIL[1] + 30, cx + 80, 0)
            else:
                pen.via1_pad(cx, (TRK_L[0] + TRK_L[1]) // 2)
        # switch gate bar above, contacted, Via1 at the inner gate, stub to the channel
        g0, gl = sw0 + gate_c(0, LVP, 130), sw0 + gate_c(ns - 1, LVP, 130)
        if fw < FW:
            for j in range(ns):
                gc = sw0 + gate_c(j, LVP, 130)
                pen.box('GatPoly', gc - 65, fw + 100, gc + 65, 4180)
        pen.box('GatPoly', g0 - 150, 4180, gl + 150, 4480)
        for j in range(ns):
            gc = sw0 + gate_c(j, LVP, 130)
            pen.box('Cont', gc - 80, 4250, gc + 80, 4410)
        pen.box('Metal1', g0 - 145, 4200, max(gl + 145, g0 + 175), 4490)   # M1.d: 0.09 um2
        if bit in dummy:
            # the gate bar down onto the first (vss) strip
            cx = sw0 + strip(0, LVP)
            pen.box('Metal1', cx - 80, fw - 200, g0 - 100, 4490)
        else:
            pen.box('Via1', g0 - 95, 4250, g0 + 95, 4440)
            ys = STUB + 600 * level
            pen.box('Metal2', g0 + 145, 4185, g0 - 145, ys + 300)
            stubs[bit] = (g0, ys)
        # the leg
        hv0 = sw1 + GAP
        pen.pcell('nmosHV', hv0, 0, w=FW * nh * 1e-9, l=1e-6, ng=nh)
        hv1 = hv0 + mos_w(nh, HVP)
        hv_ranges.append((hv0, hv1))
        for i in range(nh + 1):
            cx = hv0 + strip(i, HVP)
            if i % 2 == 0:
                pen.via1_pad(cx, (TRK_L[0] + TRK_L[1]) // 2)
            else:
                pen.via1_pad(cx, (TRK_U[0] + TRK_U[1]) // 2)
        # nb gate bar below
        g0h, glh = hv0 + gate_c(0, HVP, 1000), hv0 + gate_c(nh - 1, HVP, 1000)
        pen.box('GatPoly', hv0 + 340, -480, hv0 + 340 + HVP * (nh - 1) + 1000, -180)
        for j in range(nh):
            gc = hv0 + gate_c(j, HVP, 1000)
            pen.box('Cont', gc - 80, -410, gc + 80, -250)
        e = 130 if nh > 1 else 200      # M1.d: a one-finger bar is 0.4 x 0.29 um (0.116 um2)
        pen.box('Metal1', g0h - e, -490, glh + e, -200)
        pen.vias('Via1', g0h - e, -490, glh + e, -200, enc=50)
        # source strap: switch odd strips and leg even strips
        last_s = hv0 + strip(nh if nh % 2 == 0 else nh - 1, HVP)
        pen.box('Metal2', sw0 + strip(1, LVP) - 145, TRK_L[0], last_s + 145, TRK_L[1])
        sources.append((bit, nh, last_s - (sw0 + strip(1, LVP)), bit not in dummy))
        last_d = hv0 + strip(nh - 1 if nh % 2 == 0 else nh, HVP)
        x = hv1 + GAP
    end = hv_ranges[-1][1]
    first_hv = hv_ranges[0][0]
    # drain strap over all legs of the row (over the small switches too: no vias there)
    pen.box('Metal2', first_hv + strip(1, HVP) - 145, TRK_U[0], last_d + 145, TRK_U[1])
    # nb strap (Metal2) over the gate bars out to the nb riser
    pen.box('Metal2', first_hv + gate_c(0, HVP, 1000) - 130, -490, XNB[1], -200)
    pen.vias('Via2', XNB[0], -490, XNB[1], -200, enc=50)
    # vss patch over the inner switch on track U, to the vss riser
    bit, nh, ns = pieces[0]
    for i in range(0, ns + 1, 2):
        pen.via1_pad(C + strip(i, LVP), (TRK_U[0] + TRK_U[1]) // 2)
    patch = C + strip(ns, LVP) + 145
    pen.box('Metal2', C + strip(0, LVP) - 145, TRK_U[0], patch, TRK_U[1])
    n_patch = pen.vias('Via2', VSSR[0], TRK_U[0], min(VSSR[1], patch), TRK_U[1])
    # ptap rail below the row, with Metal1 over it and a stack to the vss riser
    if rail:
        pen.pcell('ptap1', -RX, RAIL[0], w=2 * RX * 1e-9, l=(RAIL[1] - RAIL[0]) * 1e-9)
        pen.box('Metal1', -RING_IN, RAIL[0] - 30, RING_IN, RAIL[1] + 30)
    pen.box('Metal2', VSSR[0], RAIL[0], VSSR[1], RAIL[1])
    n_rail = (pen.vias('Via1', VSSR[0], RAIL[0], VSSR[1], RAIL[1]),
              pen.vias('Via2', VSSR[0], RAIL[0], VSSR[1], RAIL[1]))
    # stubs to the gate lines in the channel (Metal2), Via2 onto the line
    for bit, (g0, ys) in stubs.items():
        gx0, gx1 = GLINE[bit] if sx > 0 else (-GLINE[bit][1], -GLINE[bit][0])
        pen.box('Metal2', gx0, ys, g0 + 145, ys + 300)
        pen.box('Via2', (gx0 + gx1) // 2 - 95, ys + 55, (gx0 + gx1) // 2 + 95, ys + 245)
    return {'hv': (first_hv, end), 'stubs': stubs, 'drain': last_d + 145,
            'drain0': first_hv + strip(1, HVP), 'sources': sources, 'n_patch': n_patch, 'n_rail': n_rail,
            'fingers': sum(nh for bit, nh, _, on in sources if on)}


def stub_top(pieces):
    """Top of the highest switch-gate stub above a row with these pieces, from the row's origin."""
    return STUB + 600 * (len(pieces) - 1) + 300


# row origins (diffusion bottoms) from the centre outwards: the pitch P, or more where the row
# below has stubs on more levels than one, so that they clear this row's rail on Metal2 (0.25 um)
ORIGIN = [O1]
for _r in range(1, len(ROWS)):
    ORIGIN.append(ORIGIN[-1] + max(P, stub_top(ROWS[_r - 1]) - RAIL[0] + 250))


# x extents set by the widest row (bits 3..0)
def _row_end(pieces):
    x = C
    for bit, nh, ns in pieces:
        x += mos_w(ns, LVP) + GAP + mos_w(nh, HVP) + GAP
    return x - GAP


XEND = max(_row_end(r) for r in ROWS)
XNB = (XEND + 700, XEND + 1500)          # nb riser (Metal3)
RING_IN = XNB[1] + 500                   # inner edge of the ring's sides
RX = RING_IN - 400                       # half-length of the row rails (Activ; pSD.b to the ring)
RING_W = 1000
# tail risers of the right column: one for the top quadrant, one for the bottom; the drains are
# current-source nodes, so one riser each is enough, and fewer risers couple less to the other tail
RISER = {'top': (C + 18600, C + 20600), 'bottom': (C + 32600, C + 34600)}


def draw_dac(layout):
    assert abs(layout.dbu - 0.001) < 1e-9, 'qcore_dac draws in 1 nm database units'
    cell = layout.create_cell('qcore_dac')
    pen = Pen(layout, cell)
    li = pen.li
    pins = {}

    def pin(net, layer, b):
        pins.setdefault(net, []).append((li[layer], b))

    quads = {(1, 1): db.Trans(0, False, 0, 0), (-1, 1): db.Trans(db.Trans.M90),
             (1, -1): db.Trans(db.Trans.M0), (-1, -1): db.Trans(db.Trans.R180)}
    nrow = len(ROWS)
    top_row_o = ORIGIN[-1]
    top_stub = stub_top(ROWS[-1])                           # highest stub of the outer row
    y_ring_top = top_row_o + top_stub + 320                 # ring segment above the array
    y_bus = y_ring_top                                      # tail buses over the ring
    bus_a = (y_bus, y_bus + 3000)
    bus_b = (y_bus + 7300, y_bus + 10300)                   # 4.3 um clear of bus_a
    # Metal4 lines to the drivers, one for each gate
    band = {g: -(top_row_o + top_stub + 400 + 600 * k) for k, g in enumerate(BAND)}
    # which tail each quadrant's legs feed (the risers below): the top-left and bottom-right
    # quadrants are taila's, the others tailb's
    tail_of = {(1, 1): 'tailb', (-1, 1): 'taila', (1, -1): 'taila', (-1, -1): 'tailb'}
    # the straps and via stacks that carry a leg's current or more, for the current table of
    # layout/qcore.py: (what, layer or cut, length nm or cut count, width nm or None, mirror
    # fingers whose current it carries at most); a strap's length is its longest current path
    straps = []
    fingers = {}                                            # conducting fingers of each quadrant
    rows0 = {1: 0, -1: 0}                                   # fingers of both rows 0 of each side

    for (sx, sy), qt in quads.items():
        q = pen.at(qt)
        x1, x2 = RISER['top' if sy > 0 else 'bottom']
        fingers[sx, sy] = 0
        for r, pieces in enumerate(ROWS):
            o = ORIGIN[r]
            rp = q.at(db.Trans(0, o))
            if sy < 0:
                pieces = [p for p in pieces if p[0] != 'f0']
            dummy = ('k',) if tail_of[sx, sy] == 'tailb' else ()
            row = draw_row(rp, pieces, sx, rail=(sx > 0 and not (sy < 0 and r == 0)), dummy=dummy)
            # the drains of this quadrant's rows go to its riser, the drain strap out to it
            if row['drain'] < x2:
                rp.box('Metal2', row['drain'] - 290, TRK_U[0], x2, TRK_U[1])
            n = q.vias('Via2', x1, o + TRK_U[0], x2, o + TRK_U[1])
            nf = row['fingers']
            fingers[sx, sy] += nf
            xr = (x1 + x2) // 2
            straps.append(('DAC row %d drain strap to its riser' % r, 'Metal2',
                           max(abs(xr - row['drain0']), abs(row['drain'] - xr)), TRK_U[1] - TRK_U[0], nf))
            straps.append(('DAC row %d drain strap onto its riser' % r, 'Via2', n, None, nf))
            for bit, nh, length, on in row['sources']:
                if on:
                    straps.append(('DAC leg %s source strap' % bit, 'Metal2', length, TRK_L[1] - TRK_L[0], nh))
            # the switches' vss: the inner switch lies under the vss riser, down through its own
            # patch and through the rail under the row (the rail under rows 0 serves both)
            straps.append(('DAC row %d inner switch vss patch' % r, 'Via2', row['n_patch'], None,
                           row['sources'][0][1]))
            if r == 0:
                rows0[sx] += nf
            else:
                straps.append(('DAC row %d rail onto the vss riser' % r, 'Via1', row['n_rail'][0], None, nf))
                straps.append(('DAC row %d rail onto the vss riser' % r, 'Via2', row['n_rail'][1], None, nf))
            if r == 0 and sy < 0:
                straps.append(('DAC rows 0 rail onto the vss riser', 'Via1', row['n_rail'][0], None, rows0[sx]))
                straps.append(('DAC rows 0 rail onto the vss riser', 'Via2', row['n_rail'][1], None, rows0[sx]))
        # link of the two bit-5 source straps: it joins the two rows of one half, each with its
        # own part of the half's switch, so it carries only their mismatch
        q.box('Metal3', SLINK[0], ORIGIN[0] + TRK_L[0], SLINK[1], ORIGIN[1] + TRK_L[1])
        q.vias('Via2', SLINK[0], ORIGIN[0] + TRK_L[0], SLINK[1], ORIGIN[0] + TRK_L[1])
        q.vias('Via2', SLINK[0], ORIGIN[1] + TRK_L[0], SLINK[1], ORIGIN[1] + TRK_L[1])

    # tail risers up to the buses, the bottom quadrant's across the top quadrant
    for sx in (1, -1):
        col = pen.at(db.Trans(db.Trans.M90) if sx < 0 else db.Trans())
        for where, (x1, x2) in RISER.items():
            serves_top = where == 'top'
            tail = ('tailb' if sx > 0 else 'taila') if serves_top else ('taila' if sx > 0 else 'tailb')
            ylo = (O1 + TRK_U[0]) if serves_top else -(top_row_o + TRK_U[1])
            bus = bus_a if tail == 'taila' else bus_b
            col.box('Metal3', x1, ylo, x2, bus[1])
            n = col.vias('Via3', x1, bus[0], x2, bus[1])
            nf = fingers[sx, 1 if serves_top else -1]
            straps.append(('DAC %s riser' % where, 'Metal3', bus[1] - ylo, x2 - x1, nf))
            straps.append(('DAC %s riser onto its bus' % where, 'Via3', n, None, nf))
            # taila's bus is fed at the centre, tailb's at its pin 3 um either side of it
            xf = 0 if tail == 'taila' else 3000
            straps.append(('DAC %s bus' % tail, 'Metal4', (x1 + x2) // 2 - xf, bus[1] - bus[0], nf))
    # vss risers: from the bottom edge (a pin) through the centre up to the top ring
    y_bottom = draw_drivers(pen, band, pin, top_row_o)
    for sx in (1, -1):
        col = pen.at(db.Trans(db.Trans.M90) if sx < 0 else db.Trans())
        col.box('Metal3', VSSR[0], y_bottom - 30, VSSR[1], y_ring_top + RING_W)
        col.vias('Via2', VSSR[0], y_ring_top, VSSR[1], y_ring_top + RING_W)
        col.vias('Via2', VSSR[0], y_bottom, VSSR[1], y_bottom + RING_W)
        pin('vss', 'Metal3', col.box('Metal3', VSSR[0], y_bottom - 30, VSSR[1], y_bottom + 2000))
        # the switches of this side's two quadrants return through it to its pin at the bottom
        straps.append(('DAC vss riser to its pin', 'Metal3', y_ring_top - y_bottom, VSSR[1] - VSSR[0],
                       fingers[sx, 1] + fingers[sx, -1]))

    # channel gate lines, from the band at the bottom to the top row's stubs
    for bit, (gx0, gx1) in GLINE.items():
        pen.box('Metal3', gx0, band[bit] - 150, gx1, top_row_o + top_stub)

    # tail buses (Metal4) at the top, fed at x = 0: tailb at the top edge, taila by a Metal5 strap
    # each bus only as long as its two risers need: taila's risers are the top-left and
    # bottom-right ones, tailb's the other two
    pen.box('Metal4', -RISER['top'][1], bus_a[0], RISER['bottom'][1], bus_a[1])
    pen.box('Metal4', -RISER['bottom'][1], bus_b[0], RISER['top'][1], bus_b[1])
    top = bus_b[1]
    pen.box('Metal5', -1500, bus_a[0], 1500, top)
    n = pen.vias('Via4', -1500, bus_a[0], 1500, bus_a[1])
    nf = sum(f for q, f in fingers.items() if tail_of[q] == 'taila')
    straps.append(('DAC taila bus onto its strap', 'Via4', n, None, nf))
    straps.append(('DAC taila strap to its pin', 'Metal5', top - (bus_a[0] + bus_a[1]) // 2, 3000, nf))
    pin('taila', 'Metal5', db.Box(-1500, bus_b[0], 1500, top))
    pin('tailb', 'Metal4', db.Box(-4000, bus_b[0], -2000, top))
    pin('tailb', 'Metal4', db.Box(2000, bus_b[0], 4000, top))

    # nb: risers at both outer edges, joined through the centre on Metal4
    for sx in (1, -1):
        col = pen.at(db.Trans(db.Trans.M90) if sx < 0 else db.Trans())
        col.box('Metal3', XNB[0], y_bottom - 30, XNB[1], top_row_o - 200)
        col.vias('Via3', XNB[0], -700, XNB[1], 700)
        b = col.box('Metal3', XNB[0], y_bottom - 30, XNB[1], y_bottom + 2000)
        pin('nb', 'Metal3', b)
    pen.box('Metal4', -XNB[1], -700, XNB[1], 700)

    # ptap ring with Metal1 and Metal2 (vss)
    xo = RING_IN + RING_W
    for y1, y2 in ((y_bottom, y_bottom + RING_W), (y_ring_top, y_ring_top + RING_W)):
        pen.pcell('ptap1', -xo, y1, w=2 * xo * 1e-9, l=RING_W * 1e-9)
        for lay in ('Metal1', 'Metal2'):
            pin('vss', lay, pen.box(lay, -xo, y1, xo, y2))
        pen.vias('Via1', -xo, y1, xo, y2, enc=100)
    for sx in (1, -1):
        col = pen.at(db.Trans(db.Trans.M90) if sx < 0 else db.Trans())
        y1, y2 = y_bottom + RING_W + 400, y_ring_top - 400
        col.pcell('ptap1', RING_IN, y1, w=RING_W * 1e-9, l=(y2 - y1) * 1e-9)
        for lay in ('Metal1', 'Metal2'):
            b = col.box(lay, RING_IN, y_bottom, xo, y_ring_top + RING_W)
            pin('vss', lay, b)
        col.vias('Via1', RING_IN, y1, xo, y2, enc=100)
    return cell, pins, straps


# drivers

def draw_drivers(pen, band, pin, top_row_o):
    """The nine two-inverter drivers (six bits, two fine bits, kick) in one row below the array.

    Returns the cell's bottom y.
    """
    y_ntap_top = min(band.values()) - 700
    y_ntap = y_ntap_top - 1000
    y_pb = y_ntap - 800 - 4000            # bottom of every pmos diffusion
    y_nt = y_pb - 1400                    # top of every nmos diffusion
    y_ring = y_nt - 4000 - 500 - 1000     # bottom of the ring
    y_m = (y_nt + y_pb) // 2              # qb and q routes between the gate bars
    y_dn, y_dp = y_nt - 150, y_pb + 150   # drain straps

    def inverter(x, n, p):
        """Inverter with its diffusions starting at x; gate link at x - 600. Returns (x end, joint x)."""
        wn, ngn = int(round(n[0] * 1000)), n[1]
        wp, ngp = int(round(p[0] * 1000)), p[1]
        fn, fp = wn // ngn, wp // ngp
        pen.pcell('nmos', x, y_nt - fn, w=wn * 1e-9, l=0.13e-6, ng=ngn)
        pen.pcell('pmos', x, y_pb, w=wp * 1e-9, l=0.13e-6, ng=ngp)
        for ng, ybar, f, sgn in ((ngn, y_nt, fn, 1), (ngp, y_pb, fp, -1)):
            g0, gl = x + gate_c(0, LVP, 130), x + gate_c(ng - 1, LVP, 130)
            b0, b1 = ybar + sgn * 180, ybar + sgn * 480
            pen.box('GatPoly', g0 - 150, b0, gl + 150, b1)
            c0, c1 = ybar + sgn * 250, ybar + sgn * 410
            for j in range(ng):
                gc = x + gate_c(j, LVP, 130)
                pen.box('Cont', gc - 80, c0, gc + 80, c1)
            pen.box('Metal1', x - 730, ybar + sgn * 200, gl + 130, ybar + sgn * 490)
            # sources to the rails, drains to the strap
            for i in range(ng + 1):
                cx = x + strip(i, LVP)
                if i % 2 == 0:
                    if sgn > 0:
                        pen.box('Metal1', cx - 80, y_ring + 1000 - 30, cx + 80, y_nt - f)
                    else:
                        pen.box('Metal1', cx - 80, y_pb + f, cx + 80, y_ntap + 30)
                else:
                    pen.via1_pad(cx, y_dn if sgn > 0 else y_dp)
            last_d = x + strip(ng if ng % 2 else ng - 1, LVP)
            yd = y_dn if sgn > 0 else y_dp
            pen.box('Metal2', x + strip(1, LVP) - 145, yd - 150, last_d + 145, yd + 150)
        pen.box('Metal1', x - 730, y_nt + 200, x - 470, y_pb - 200)     # gate link
        jx = x + strip(1, LVP)
        pen.box('Metal2', jx - 145, y_dn - 150, jx + 145, y_dp + 150)   # output joint
        return x + max(mos_w(ngn, LVP), mos_w(ngp, LVP)), jx

    xs = {}
    # right group from the channel outwards, then the left group mirrored in order
    def width(bit):
        n_in, p_in, n_out, p_out = DRV[bit]
        return 1000 + max(mos_w(n_in[1], LVP), mos_w(p_in[1], LVP)) + 1000 + \
            max(mos_w(n_out[1], LVP), mos_w(p_out[1], LVP)) + 400

    x = VSSR[1] + 700                     # clear of the vss risers
    for bit in DRV_RIGHT:
        xs[bit] = x
        x += width(bit)
    xr = x
    x = -VSSR[1] - 700
    for bit in DRV_LEFT:
        x -= width(bit)
        xs[bit] = x
    xl = x
    for bit, x0 in xs.items():
        n_in, p_in, n_out, p_out = DRV[bit]
        xin = x0 + 1000
        xe, jin = inverter(xin, n_in, p_in)
        xout = xe + 1000
        xe2, jout = inverter(xout, n_out, p_out)
        # qb: input joint to the output gate link
        pen.box('Metal2', jin - 145, y_m - 150, xout - 600 + 145, y_m + 150)
        pen.box('Via1', xout - 600 - 95, y_m - 95, xout - 600 + 95, y_m + 95)
        # q: the input gate link down to the bottom edge on Metal3
        qx = xin - 600
        pen.box('Via1', qx - 95, y_m - 95, qx + 95, y_m + 95)
        pen.box('Metal2', qx - 145, y_m - 250, qx + 145, y_m + 250)    # M2.d: 0.144 um2
        pen.box('Via2', qx - 95, y_m - 95, qx + 95, y_m + 95)
        pen.box('Metal3', qx - 200, y_ring - 30, qx + 200, y_m + 150)
        pin(PIN[bit], 'Metal3', db.Box(qx - 200, y_ring - 30, qx + 200, y_ring + 2000))
        # g: output joint up to the band line, across to the channel line
        pen.box('Via2', jout - 95, y_dp - 95, jout + 95, y_dp + 95)
        pen.box('Metal3', jout - 150, y_dp - 150, jout + 150, band[bit] + 150)
        gx = (GLINE[bit][0] + GLINE[bit][1]) // 2
        pen.box('Metal4', min(gx, jout) - 150, band[bit] - 150, max(gx, jout) + 150, band[bit] + 150)
        for vx in (gx, jout):
            pen.box('Via3', vx - 95, band[bit] - 95, vx + 95, band[bit] + 95)
    # ntap rail (vddd) and the nwell over all pmos
    x1, x2 = xl - 1500, xr + 300
    pen.pcell('ntap1', x1, y_ntap, w=(x2 - x1) * 1e-9, l=1000 * 1e-9)
    pen.box('Metal1', x1, y_ntap + 30, x2, y_ntap_top - 30)
    pen.box('NWell', x1 - 240, y_pb - 310, x2 + 240, y_ntap_top + 240)
    # vddd down to the bottom edge on Metal3, at the left end
    vx = x1 + 500
    pen.vias('Via1', vx - 300, y_ntap + 100, vx + 300, y_ntap_top - 100)
    pen.box('Metal2', vx - 300, y_ntap + 100, vx + 300, y_ntap_top - 100)
    pen.vias('Via2', vx - 300, y_ntap + 100, vx + 300, y_ntap_top - 100)
    pen.box('Metal3', vx - 300, y_ring - 30, vx + 300, y_ntap_top - 100)
    pin('vddd', 'Metal3', db.Box(vx - 300, y_ring - 30, vx + 300, y_ring + 2000))
    return y_ring


def label_pins(layout, cell, pins):
    """Port labels on the pins' metal (text layers), for checking the DAC alone."""
    names = {layout.layer(*ld): name for name, ld in LAYERS.items()}
    for net, boxes in pins.items():
        li, b = boxes[0]
        t = layout.layer(*TEXT[names[li]])
        cell.shapes(t).insert(db.Text(net, db.Trans(b.center().x, b.center().y)))


def main(argv):
    out = argv[1] if len(argv) > 1 else 'build/dac/qcore_dac.gds'
    ly = db.Layout()
    ly.dbu = 0.001
    cell, pins, _ = draw_dac(ly)
    label_pins(ly, cell, pins)
    bb = cell.dbbox()
    print('qcore_dac: %.2f x %.2f um (%s)' % (bb.width(), bb.height(), bb))
    for net in sorted(pins):
        for li, b in pins[net]:
            print('  %-6s %-16s %s' % (net, ly.get_info(li), b.to_dtype(ly.dbu)))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)


if __name__ == '__main__':
    main(sys.argv)
