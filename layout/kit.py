# Layout kit helpers
#
# Layers, vias, labels, wires and the kit's PCells, shared by the block scripts. A script
# binds a Drawing to its top cell and draws through it; kit_cells runs each PCell once.

import os
import sys
import tempfile

import gdstk

KLAYOUT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_LIB, os.path.join(KLAYOUT_LIB, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's PCells

# layers
ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, PSD = (31, 0), (14, 0)
M5, TM1 = (67, 0), (126, 0)
TOPVIA1 = (125, 0)
METAL = {"M1": M1, "M2": M2, "M3": M3}
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}
WIRE_W = {M1: 0.16, M2: 0.2, M3: 0.2}


def snap(v):
    return round(v / 0.005) * 0.005


class Drawing:
    """Shapes into one cell, on the 5 nm grid."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, net, x, y, half=0.1):
        self.rect(PIN[layer], x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def via1(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect(M2, x - 0.145, y - 0.13, x + 0.145, y + 0.13)

    def via2(self, x, y, pad=False):
        self.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pad:
            self.rect(M2, x - 0.28, y - 0.13, x + 0.28, y + 0.13)
        self.rect(M3, x - 0.13, y - 0.145, x + 0.13, y + 0.145)

    def wire(self, layer, points, width=None):
        """Manhattan wire through points, each corner squared off by half the width."""
        half = (width or WIRE_W[layer]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise SystemExit(f"kit.py: wire from ({xa}, {ya}) to ({xb}, {yb}) is not straight")
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def place(self, cell, x, y, mirror=False):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=mirror))


# PCell parameters

BEND_SPACE = 0.18   # poly space of a bent resistor, the models' default ps

def mos(kind, w, l, ng=1):
    return (kind + "mos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


def mos_hv(kind, w, l, ng=1):
    """Thick-oxide MOS; the PCell draws its own ThickGateOx."""
    return (kind + "mosHV", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


def ntap(w=1, l=0.78):
    return ("ntap1", {"w": f"{w}u", "l": f"{l}u"})


def ptap(w=0.78, l=0.78):
    return ("ptap1", {"w": f"{w}u", "l": f"{l}u"})


def resistor(kind, w, l, bends):
    """l is one segment's length, so a bent resistor is bends + 1 segments, w + BEND_SPACE apart."""
    params = {"w": f"{w}u", "l": f"{l}u", "b": bends}
    if bends:
        params["ps"] = f"{BEND_SPACE}u"
    return (kind, params)


def rppd(w, l, bends=0):
    return resistor("rppd", w, l, bends)


def rhigh(w, l, bends=0):
    return resistor("rhigh", w, l, bends)


def cmim(w, l):
    return ("cmim", {"w": f"{w}u", "l": f"{l}u"})


def via_stack(bottom, top, columns=2, rows=2):
    return ("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})


def mos_name(kind, w, l, ng=1, hv=False):
    name = f"{kind}mos{'hv' if hv else ''}_w{round(w * 1000)}_l{round(l * 1000)}"
    return name if ng == 1 else f"{name}_ng{ng}"


# kit cells

def kit_cells(specs):
    """Runs each PCell once, one at a time, and reads the results into gdstk."""
    layout = pya.Layout()
    layout.dbu = 0.001
    static = pya.Layout()
    static.dbu = 0.001
    for name, (pcell, params) in specs.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"kit.py: PCell {pcell} {params} not found")
        static.create_cell(name).copy_tree(variant)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "kit.gds")
        static.write(path)
        library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    return {name: cells[name] for name in specs}


def boxes(cell):
    """Bounding boxes of a cell's own polygons, by layer."""
    found = {}
    for poly in cell.polygons:
        (x0, y0), (x1, y1) = poly.bounding_box()
        found.setdefault((poly.layer, poly.datatype), []).append((x0, y0, x1, y1))
    return found


def geometry(cell):
    """Columns, gates and Activ extent of a MOS cell, in its own coordinates."""
    found = boxes(cell)
    cols = sorted({round((b[0] + b[2]) / 2, 3) for b in found[CONT]})
    gates = sorted({(round(b[0], 3), round(b[2], 3)) for b in found[POLY]})
    act = found[ACTIV]
    m1 = found[M1]
    return dict(cols=cols, gates=gates, x0=min(b[0] for b in act), x1=max(b[2] for b in act),
                y0=min(b[1] for b in act), y1=max(b[3] for b in act),
                m1_y0=min(b[1] for b in m1), m1_y1=max(b[3] for b in m1),
                poly_y0=min(b[1] for b in found[POLY]), poly_y1=max(b[3] for b in found[POLY]))


class RowFrame:
    """A device row's frame. Local y grows from the rail side towards the channel."""

    def __init__(self, drawing, stubs, base, sign):
        self.drawing, self.stubs = drawing, stubs    # stubs: (net, x0, y0, x1, y1) of Metal1
        self.base, self.sign = base, sign

    def y(self, local):
        return self.base + self.sign * local

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def stub(self, net, x, local_from, local_to, half=0.08):
        self.rect(M1, x - half, local_from, x + half, local_to)
        y0, y1 = sorted((self.y(local_from), self.y(local_to)))
        self.stubs.append((net, x - half, y0, x + half, y1))


def check_stubs(script, stubs, space=0.18):
    """Prints Metal1 stubs of different nets closer than the space."""
    for k, (net, x0, y0, x1, y1) in enumerate(stubs):
        for other, ox0, oy0, ox1, oy1 in stubs[k + 1:]:
            if net != other and x0 < ox1 + space and ox0 < x1 + space and y0 < oy1 + space and oy0 < y1 + space:
                print(f"{script}: Metal1 of {net} at ({x0:.2f}, {y0:.2f}) too close to {other} "
                      f"at ({ox0:.2f}, {oy0:.2f})")


def write(top, path):
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name}.py: wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
