"""Drawing primitives of the block layout scripts (gf, buffer, bias): the kit's
layers and PCells, boxes and cut arrays in um, port labels, and the strap table
with each strap's resistance and, where it carries more than 0.2 mA at 85 C,
its current against the kit's limit.

The limits are the SG13G2 Process Specification's (section 2.15, maximum
current densities for 11 years at 105 C; rppd in section 2.8). No signoff check
judges them, so every script prints them and fails where one is over.
"""
import os
import sys

import klayout.db as db

sys.modules.setdefault("pya", db)
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
for _path in (KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python",
              KIT + "/libs.tech/klayout/python"):
    if _path not in sys.path:
        sys.path.insert(0, _path)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# cut: size, pitch x, pitch y, inset from the smaller metal (um)
CUT = {"Via1": (0.19, 0.48, 0.41, 0.06), "Via2": (0.19, 0.48, 0.41, 0.06),
       "Via3": (0.19, 0.48, 0.41, 0.06), "Via4": (0.19, 0.48, 0.41, 0.06),
       "TopVia1": (0.42, 0.84, 0.84, 0.42), "TopVia2": (0.9, 1.96, 1.96, 0.5)}

LIMIT_REPORTED_MA = 0.2     # straps and via stacks above this at 85 C go into the current table
VIA_LIMIT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
                "TopVia1": 1.4, "TopVia2": 10.0}


def metal_limit_ma(layer, width):
    """The kit's current limit of a metal strap of width um, in mA."""
    if layer == "Metal1":
        return 0.36 if width <= 0.36 else 1.0 * width
    if layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        return 0.6 if width <= 0.3 else 2.0 * width
    if layer == "TopMetal1":
        return 15.0 * width
    if layer == "TopMetal2":
        return 16.0 * width
    if layer == "rppd":
        return 1.2 * width
    raise KeyError(f"no current limit for layer {layer}")


def sheet_resistances():
    """Ohm per square of each metal and ohm per cut of each via, from the kit's typical ITF."""
    rsq, rcut = {}, {}
    for line in open(KIT + "/libs.tech/parasitics/itf/sg13g2_typ.itf"):
        w = line.split()
        if len(w) > 1 and w[0] in ("CONDUCTOR", "VIA"):
            for kv in line.replace("{", " ").replace("}", " ").split():
                if kv.startswith("RPSQ="):
                    rsq[w[1]] = float(kv[5:])
                if kv.startswith("RPV="):
                    rcut[w[1]] = float(kv[4:])
    return rsq, rcut


RSQ, RCUT = sheet_resistances()


def grid(v):
    return round(v / 0.005) * 0.005


class Drawing:
    """One top cell drawn in um, with its strap table."""

    def __init__(self, name):
        self.name = name
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.L = {n: self.ly.layer(*ld) for n, ld in LAYERS.items()}
        self.rows = []        # (strap, geometry, ohm)
        self.loads = []       # (strap, what it is, mA, limit mA)

    def box(self, layer, x0, y0, x1, y1):
        b = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.L[layer]).insert(b)
        return b

    def cuts(self, cut, x0, y0, x1, y1):
        """An array of cut on the overlap (x0..x1, y0..y1) of its two metals; returns the count."""
        s, px, py, e = CUT[cut]
        x0, x1, y0, y1 = min(x0, x1) + e, max(x0, x1) - e, min(y0, y1) + e, max(y0, y1) - e
        nx, ny = int((x1 - x0 - s) / px + 1e-6) + 1, int((y1 - y0 - s) / py + 1e-6) + 1
        assert nx > 0 and ny > 0, (cut, x0, y0, x1, y1)
        ox = grid((x0 + x1 - (nx - 1) * px - s) / 2)
        oy = grid((y0 + y1 - (ny - 1) * py - s) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cut, ox + i * px, oy + j * py, ox + i * px + s, oy + j * py + s)
        return nx * ny

    def stack(self, lo, hi, x0, y0, x1, y1):
        """Metals lo..hi and every cut between them over one rectangle; returns the cut counts."""
        i, j = METALS.index(lo), METALS.index(hi)
        for k in range(i, j + 1):
            self.box(METALS[k], x0, y0, x1, y1)
        return [self.cuts(CUTS[k], x0, y0, x1, y1) for k in range(i, j)]

    def label(self, layer, text, x, y):
        self.top.shapes(self.ly.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def pcell(self, name, params):
        c = self.ly.create_cell(name, "SG13_dev", params)
        assert c is not None, name
        return c

    def place(self, cell, x, y, rot=0, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rot, mirror, x, y)))

    def shapes(self, cell, layer):
        """The boxes of one layer in a PCell, in its own coordinates; read before flattening."""
        return [s.dbbox() for s in cell.shapes(self.L[layer]).each()]

    # the strap table
    def strap(self, what, layer, length, width, ma=0.0):
        """A metal strap: its resistance, and its current against the kit's limit above 0.2 mA."""
        ohm = RSQ[layer] * length / width
        self.rows.append((what, f"{layer} {length:.2f} x {width:.2f} um, {length / width:.2f} sq x {RSQ[layer]} ohm", ohm))
        if abs(ma) > LIMIT_REPORTED_MA:
            self.loads.append((what, f"{layer} {width:.2f} um wide", abs(ma), metal_limit_ma(layer, width)))
        return ohm

    def via(self, what, cut, n, ma=0.0):
        """A stack of n cuts in parallel: its resistance, and its current against n times the limit."""
        assert n > 0, (what, cut)
        ohm = RCUT[cut] / n
        self.rows.append((what, f"{n} x {cut} at {RCUT[cut]} ohm", ohm))
        if abs(ma) > LIMIT_REPORTED_MA:
            self.loads.append((what, f"{n} x {cut}", abs(ma), n * VIA_LIMIT_MA[cut]))
        return ohm

    def load(self, what, kind, ma, limit_ma):
        """A current through something that is neither a plain strap nor a via stack (an rppd body)."""
        if abs(ma) > LIMIT_REPORTED_MA:
            self.loads.append((what, kind, abs(ma), limit_ma))

    def report(self):
        """Prints the strap table and the current table; False where a current is over its limit."""
        print(f"{self.name}: straps")
        for what, geometry, ohm in self.rows:
            print(f"  {what:28} {ohm:9.4f} ohm  {geometry}")
        print(f"{self.name}: straps and via stacks above {LIMIT_REPORTED_MA} mA at 85 C, against the kit's limit")
        ok = True
        for what, kind, ma, limit in self.loads:
            over = ma > limit
            ok = ok and not over
            print(f"  {what:28} {ma:7.3f} mA  limit {limit:7.3f} mA  {kind}{'  OVER' if over else ''}")
        if not self.loads:
            print("  none")
        return ok

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.ly.write(path)
        print("wrote", path)

    def finish(self, path, failures):
        """Prints the block's outline, writes the GDS, and exits non-zero naming every failure."""
        bb = self.top.dbbox()
        print(f"{self.name}: {bb.width():.2f} x {bb.height():.2f} um, {bb.width() * bb.height():.0f} um2")
        self.write(path)
        if failures:
            sys.exit(f"{self.name}: " + "; ".join(failures))
