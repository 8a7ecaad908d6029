# Bias layout
#
# From the top: the VDD rail, the PMOS mirror row, channel 1, the NMOS core row, the VSS
# rail, the NMOS output mirror row, channel 2, and a band with the resistor, the VREF
# halves and the capacitors. Every row terminal goes on Metal1 to its net's Metal2 track in
# the channel next to it, or to its rail. Metal3 jumpers join the channels, the rails and
# the resistor.
#
# The core pair reads D N2 N2 N1 N2 N2 D, the PMOS mirror D P3 P1 P2 P3 P3 P2 P1 P3 D and the
# NMOS mirror D M3 M4 M5 M5 M4 M3 D, so every matched group shares one centroid. The two
# VREF halves sit side by side, each in its own well, drawn alike.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import POLY, CONT, M1, M2, M3, M5, TM1, NWELL, PSD, geometry, mos_name  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds"

STUB_W = 0.16
TRACK_W = 0.26
TRACK_PITCH = 0.5
RAIL_GAP = 0.7      # device Activ to tap Activ
TAP_H = 0.78
DEVICE_GAP = 0.6    # Activ to Activ in a row
RES_PITCH = 0.8     # resistor segments; pSD of neighbouring heads merges
RES_SEG = 20.0      # 44 segments make 880 um
RES_COUNT = 44

top = gdstk.Cell("bias")
draw = kit.Drawing(top)
rect, via1, via2 = draw.rect, draw.via1, draw.via2
stubs = []          # (net, x0, y0, x1, y1) of every Metal1 stub, checked for spacing at the end


# netlist of the rows

def dev(kind, w, l, cols, gate):
    return dict(kind=kind, w=w, l=l, cols=cols, gate=gate)


def dummy(kind, w, l):
    rail = "VSS" if kind == "n" else "VDD"
    return dev(kind, w, l, [rail, rail], rail)


def half(kind, w, l, drain, gate, rail, side):
    """One unit; the right half of a centroid group mirrors its columns."""
    return dev(kind, w, l, [rail, drain] if side == "left" else [drain, rail], gate)


PMOS_DRAIN = {"P1": "NB", "P2": "NP", "P3": "NM"}
pmos_row = [dummy("p", 0.25, 10)]
for k, unit in enumerate(["P3", "P1", "P2", "P3", "P3", "P2", "P1", "P3"]):
    pmos_row.append(half("p", 0.25, 10, PMOS_DRAIN[unit], "NP", "VDD", "left" if k < 4 else "right"))
pmos_row += [dummy("p", 0.25, 10),
             dev("p", 0.5, 10, ["VDD", "SU"], "NP"),      # XMS2
             dev("p", 0.15, 1, ["VDD", "NB"], "SU")]      # XMS1

core_row = [dummy("n", 2.5, 10),
            dev("n", 2.5, 10, ["RS", "NP"], "NB"), dev("n", 2.5, 10, ["RS", "NP"], "NB"),
            dev("n", 2.5, 10, ["VSS", "NB"], "NB"),
            dev("n", 2.5, 10, ["NP", "RS"], "NB"), dev("n", 2.5, 10, ["NP", "RS"], "NB"),
            dummy("n", 2.5, 10)]

MIRROR_DRAIN = {"M3": "IOTA", "M4": "IVCO", "M5": "NM"}
mirror_row = [dummy("n", 0.15, 10)]
for k, unit in enumerate(["M3", "M4", "M5", "M5", "M4", "M3"]):
    mirror_row.append(half("n", 0.15, 10, MIRROR_DRAIN[unit], "NM", "VSS", "left" if k < 3 else "right"))
mirror_row += [dummy("n", 0.15, 10),
               dev("n", 0.5, 0.5, ["SU", "VSS"], "VSS")]  # XMS3

VREF_HALVES = [dev("p", 0.15, 20, ["VDD", "VREF"], "VREF"),   # XMV1, well VDD
               dev("p", 0.15, 20, ["VREF", "VSS"], "VSS")]    # XMV2, well VREF
VREF_WELLS = ["VDD", "VREF"]

# Metal2 tracks from each row outward. In channel 2 the static SU and the rails part the mirror
# gate and the two outputs. VREF runs between VDD and VSS, so that its wire loads both rails
# alike and keep it at VDD/2 through a supply ramp.
CHANNEL_1 = ["RS", "NB", "NP", "NM", "SU"]
CHANNEL_2 = ["NM", "SU", "IOTA", "VDD", "VREF", "VSS", "IVCO"]


# kit cells

specs = {}
for item in pmos_row + core_row + mirror_row + VREF_HALVES:
    specs[mos_name(item["kind"], item["w"], item["l"])] = kit.mos(item["kind"], item["w"], item["l"])
specs["ntap"] = kit.ntap()
specs["ptap"] = kit.ptap()
specs["rppd"] = kit.rppd(0.5, RES_SEG)
specs["cap_small"] = kit.cmim(7, 7)
specs["cap_large"] = kit.cmim(15, 15)
specs["stack_m5"] = kit.via_stack("Metal3", "Metal5")
specs["stack_tm1"] = kit.via_stack("Metal3", "TopMetal1")
cells = kit.kit_cells(specs)
geo = {name: geometry(cell) for name, cell in cells.items() if name.startswith(("nmos", "pmos"))}


# rows

class Row(kit.RowFrame):
    """A device row. Local y 0 is the bottom of the Activ."""

    def __init__(self, base, sign, rail):
        super().__init__(draw, stubs, base, sign)
        self.rail = rail
        self.pins = []      # (net, x, local y where the stub starts)
        self.extent = [1e9, -1e9]

    def width(self, item):
        g = geo[mos_name(item["kind"], item["w"], item["l"])]
        return g["x1"] - g["x0"]

    def place(self, item, x):
        name = mos_name(item["kind"], item["w"], item["l"])
        g = geo[name]
        draw.place(cells[name], x, self.base, mirror=self.sign < 0)
        self.extent = [min(self.extent[0], x + g["x0"]), max(self.extent[1], x + g["x1"])]
        for col, net in zip(g["cols"], item["cols"]):
            if net == self.rail:
                self.stub(net, x + col, -RAIL_GAP, g["m1_y0"] + 0.05)
            else:
                self.pins.append((net, x + col, g["m1_y1"] - 0.05))
        (gx0, gx1), = g["gates"]
        centre = x + (gx0 + gx1) / 2
        if item["gate"] == self.rail:
            # gate down to the rail
            self.rect(POLY, x + gx0, g["poly_y0"] + 0.01, x + gx1, -0.43)
            self.rect(CONT, centre - 0.08, -0.36, centre + 0.08, -0.2)
            self.stub(self.rail, centre, -RAIL_GAP, -0.15)
            return
        pad_y = g["y1"] + 0.22
        self.rect(POLY, x + gx0, g["poly_y1"] - 0.01, x + gx1, pad_y + 0.3)
        self.rect(CONT, centre - 0.08, pad_y + 0.07, centre + 0.08, pad_y + 0.23)
        self.stub(item["gate"], centre, pad_y + 0.02, pad_y + 0.28)
        self.pins.append((item["gate"], centre, pad_y + 0.1))

    def fill(self, items, x):
        for item in items:
            self.place(item, x)
            x += self.width(item) + DEVICE_GAP
        return x - DEVICE_GAP

    def rail_strip(self, x0, x1, kind, inset=0.3):
        self.rect(M1, x0, -RAIL_GAP, x1, -RAIL_GAP - TAP_H)
        cell = cells[kind]
        width = 1.0 if kind == "ntap" else 0.78
        count = max(2, int((x1 - x0) / 10.0) + 1)
        for k in range(count):
            x = x0 + inset + k * (x1 - x0 - 2 * inset - width) / (count - 1)
            y = self.base - RAIL_GAP - TAP_H if self.sign > 0 else self.base + RAIL_GAP
            draw.place(cell, x, y)


def channel(names, start, step):
    return {net: start + step * k for k, net in enumerate(names)}


def route(pins, tracks, extra=()):
    """Stubs from the pins to their tracks, a via each, and the Metal2 tracks; extra x's join a track."""
    spans = {}
    for row, net, x, local in pins:
        y = tracks[net]
        if row is None:
            y0, y1 = sorted((local, y))
            rect(M1, x - STUB_W / 2, y0, x + STUB_W / 2, y1)
            stubs.append((net, x - STUB_W / 2, y0, x + STUB_W / 2, y1))
        else:
            row.stub(net, x, local, (y - row.base) * row.sign + 0.145)
            if abs(row.y(local) - y) < 0.5:
                # short stub widened to the least Metal1 area
                rect(M1, x - 0.13, row.y(local), x + 0.13, y)
        via1(x, y)
        spans.setdefault(net, []).append(x)
    for net, x in extra:
        spans.setdefault(net, []).append(x)
    placed = {}
    for net, xs in spans.items():
        x0, x1 = min(xs) - 0.2, max(xs) + 0.2
        y = tracks[net]
        rect(M2, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        placed[net] = (x0, x1, y)
    return placed


# vertical plan, from the VSS rail between the NMOS rows

JUMPER_X = {"VDD": 1.0, "VSS": 1.6, "NM": 2.2, "SU": 2.8}
X0 = 4.0
core = Row(0.0, +1, "VSS")
vss_rail = (core.y(-RAIL_GAP - TAP_H), core.y(-RAIL_GAP))
mirror = Row(vss_rail[0] - RAIL_GAP, -1, "VSS")
tracks_1 = channel(CHANNEL_1, core.y(2.5 + 1.0), TRACK_PITCH)
pmos = Row(max(tracks_1.values()) + 1.5, -1, "VDD")
tracks_2 = channel(CHANNEL_2, mirror.y(1.5), -TRACK_PITCH)
band_top = min(tracks_2.values()) - 1.5


# rows

pmos_end = pmos.fill(pmos_row, X0)
core_end = core.fill(core_row, X0 + 2.5)
mirror_end = mirror.fill(mirror_row, X0)
right = max(pmos_end, core_end, mirror_end) + 1.0
left = 0.4
# The generated buried layer is the well less 1 um, so the taps sit 1.3 um inside the well.
pmos.rail_strip(left, right, "ntap", inset=1.0)
core.rail_strip(left, right, "ptap")

# PMOS well and one pSD over the row
rect(NWELL, left - 0.3, pmos.y(1.5), right + 0.3, pmos.y(-RAIL_GAP - TAP_H - 1.3))
pmos.rect(PSD, X0 - 0.3, -0.3, pmos.extent[1] + 0.3, 0.75)


# band: resistor, VREF halves, capacitors

band_pins = []      # (None, net, x, y) joined by a straight Metal1 stub up to channel 2
res_x0 = X0
res_y0 = band_top - 0.6 - RES_SEG
heads = {}
for k in range(RES_COUNT + 2):
    x = res_x0 + k * RES_PITCH
    draw.place(cells["rppd"], x, res_y0)
    heads[k] = (x + 0.25, res_y0 - 0.28, res_y0 + RES_SEG + 0.28)
for k in range(1, RES_COUNT):
    x, bottom, upper = heads[k]
    y = bottom if k % 2 else upper
    rect(M1, x - 0.23, y - 0.15, x + RES_PITCH + 0.23, y + 0.15)
for k in (0, RES_COUNT + 1):
    # dummy segments shorted to VSS
    x, bottom, upper = heads[k]
    rect(M1, x - 0.23, bottom - 0.15, x + 0.23, upper + 0.15)
    band_pins.append((None, "VSS", x, upper))
band_pins.append((None, "VSS", heads[RES_COUNT][0], heads[RES_COUNT][2]))
res_top = heads[1]
res_end = res_x0 + (RES_COUNT + 2) * RES_PITCH

# VREF halves, each in its own well with a tap at each end, since the device is 21 um long
vref_x = res_end + 2.5
vref_y = band_top - 3.0
for item, well in zip(VREF_HALVES, VREF_WELLS):
    name = mos_name(item["kind"], item["w"], item["l"])
    g = geo[name]
    tap_x = vref_x
    dev_x = vref_x + 1.0 + 0.9
    for x in (tap_x, dev_x + g["x1"] + 0.9):
        draw.place(cells["ntap"], x, vref_y)
        band_pins.append((None, well, x + 0.5, vref_y + 0.6))
    draw.place(cells[name], dev_x, vref_y)
    for col, net in zip(g["cols"], item["cols"]):
        band_pins.append((None, net, dev_x + col, vref_y + g["m1_y1"] - 0.05))
    (gx0, gx1), = g["gates"]
    centre = dev_x + (gx0 + gx1) / 2
    pad_y = vref_y + g["y1"] + 0.22
    rect(POLY, dev_x + gx0, vref_y + g["poly_y1"] - 0.01, dev_x + gx1, pad_y + 0.3)
    rect(CONT, centre - 0.08, pad_y + 0.07, centre + 0.08, pad_y + 0.23)
    rect(M1, centre - 0.08, pad_y + 0.02, centre + 0.08, pad_y + 0.28)
    band_pins.append((None, item["gate"], centre, pad_y + 0.1))
    well_x1 = dev_x + g["x1"] + 0.9 + 1.24
    rect(NWELL, tap_x - 0.24, vref_y - 0.6, well_x1, vref_y + 1.4)
    rect(PSD, dev_x - 0.18, vref_y - 0.3, dev_x + g["x1"] + 0.18, vref_y + 0.45)
    vref_x = well_x1 + 2.5

# capacitors: (cell, x, top plate net, bottom plate net)
cap_x = vref_x + 1.0
caps = []
for cell_name, size, top_net, bottom_net in (("cap_small", 7, "SU", "VSS"), ("cap_large", 15, "VREF", "VSS"),
                                             ("cap_large", 15, "VDD", "VREF")):
    y = band_top - 1.6 - size
    draw.place(cells[cell_name], cap_x, y)
    caps.append((cap_x, y, size, top_net, bottom_net))
    cap_x += size + 3.0
band_right = cap_x - 3.0


# channels

def row_pins(row):
    return [(row, net, x, local) for net, x, local in row.pins]


stack_points = []   # (net, x) of the capacitor stacks on channel 2
for x, y, size, top_net, bottom_net in caps:
    # bottom plate: Metal5 tab up to the track, Metal3 to Metal5 stack
    tab_x = x + 0.8
    yb = tracks_2[bottom_net]
    rect(M5, tab_x - 0.5, y + size + 0.5, tab_x + 0.5, yb + 0.4)
    draw.place(cells["stack_m5"], tab_x, yb)
    via2(tab_x, yb, pad=True)
    stack_points.append((bottom_net, tab_x))
    # top plate: TopMetal1 tab up to the track, Metal3 to TopMetal1 stack
    top_x = x + size - 1.2
    yt = tracks_2[top_net]
    rect(TM1, top_x - 0.82, y + size - 1.0, top_x + 0.82, yt + 0.82)
    draw.place(cells["stack_tm1"], top_x, yt)
    via2(top_x, yt, pad=True)
    stack_points.append((top_net, top_x))

jumpers_2 = [(net, x) for net, x in JUMPER_X.items()]
placed_2 = route(row_pins(mirror) + band_pins, tracks_2, jumpers_2 + stack_points)
placed_1 = route(row_pins(pmos) + row_pins(core), tracks_1, [("NM", JUMPER_X["NM"]), ("SU", JUMPER_X["SU"]),
                                                              ("RS", res_top[0])])

# Metal3 jumpers: NM and SU between the channels, VDD and VSS from their rails
vdd_y = pmos.y(-RAIL_GAP - TAP_H / 2)
vss_y = (vss_rail[0] + vss_rail[1]) / 2
for net, x in JUMPER_X.items():
    upper = {"VDD": vdd_y, "VSS": vss_y}.get(net, tracks_1.get(net))
    lower = tracks_2[net]
    rect(M3, x - 0.13, lower - 0.145, x + 0.13, upper + 0.145)
    via2(x, lower, pad=True)
    if net in ("VDD", "VSS"):
        via1(x, upper)
        via2(x, upper, pad=True)
    else:
        via2(x, upper, pad=True)

# resistor's RS end up to channel 1
x, bottom, upper = res_top
rect(M1, x - 0.13, upper - 0.15, x + 0.13, upper + 0.3)
via1(x, upper + 0.15)
via2(x, upper + 0.15, pad=True)
rect(M3, x - 0.13, upper, x + 0.13, tracks_1["RS"] + 0.145)
via2(x, tracks_1["RS"], pad=True)


# ports

draw.label(M1, "VDD", left + 1.5, vdd_y)
draw.label(M1, "VSS", left + 1.5, vss_y)
for net in ("IOTA", "IVCO", "VREF"):
    x0, x1, y = placed_2[net]
    draw.label(M2, net, (x0 + x1) / 2, y)


# spacing of the Metal1 stubs of different nets

kit.check_stubs("bias.py", stubs)

kit.write(top, OUT)
