# VCO layout
#
# Four device rows around two routing channels, from the bottom: NMOS of the ring, PMOS of
# the ring, a shared VDD rail, PMOS of the bias and loads, NMOS of the V-to-I, and the
# degeneration resistor on top. Every terminal goes on Metal1 to its net's Metal2 track in
# the channel next to its row, or to its row's rail. Metal3 joins the two channels.
#
# The ring stages are drawn apart from that scheme, because the ring's speed is set by the
# capacitance of its five nodes. Each stage is an inverter with one poly gate across a short
# channel, its starve nodes joined beside the Activ, and its output reaching the next input
# on Metal1. The ring region has a short channel; the NMOS row steps down after it to make
# room for the tracks of the output stage.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit as kitlib  # noqa: E402
from kit import POLY, CONT, M1, VIA1, M2, M3, NWELL, PSD, geometry, kit_cells, mos_name, snap  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco.gds"

TRACK_W = 0.26      # Metal2 track, encloses a via by 0.035
TRACK_PITCH = 0.5
STUB_W = 0.16
RAIL_GAP = 0.7      # device Activ to tap Activ
TAP_H = 0.78
SHORT_JOG = 0.4     # gate pad of a short device, left of its first column
SIDE_Y = -0.28      # bias track between a ring row and its rail
RES_PITCH = 0.8     # resistor segments: heads 0.34 apart, pSD of neighbouring heads merges
RES_SEG = 34.0      # 25 segments make 850 um

top = gdstk.Cell("vco")
draw = kitlib.Drawing(top)
rect, label, via1, via2 = draw.rect, draw.label, draw.via1, draw.via2
stubs = []          # (net, x0, y0, x1, y1) of every Metal1 stub, checked for spacing at the end


# netlist of the rows: (name, kind, w, l, [column nets], gate net); None is an empty place

def dev(name, kind, w, l, cols, gate, local=()):
    return dict(name=name, kind=kind, w=w, l=l, cols=cols, gate=gate, local=local)


def dummy(kind, w, l):
    rail = "VSS" if kind == "n" else "VDD"
    return dev("dummy", kind, w, l, [rail, rail], rail)


# one ring stage: starve device and switch, PMOS over NMOS
STAGE_P = (dev("XMPS", "p", 0.5, 2, ["VDD", "SP"], "DA", local=["SP"]),
           dev("XMPW", "p", 0.15, 0.13, ["SP", "OUT"], None, local=["SP", "OUT"]))
STAGE_N = (dev("XMNS", "n", 0.3, 2, ["VSS", "SN"], "VBN", local=["SN"]),
           dev("XMNW", "n", 0.15, 0.13, ["SN", "OUT"], None, local=["SN", "OUT"]))
STAGE_GAP = 0.3

# Ring channel: each slot holds a PMOS over an NMOS, both starting at the same x.
RING_LEFT = [(dev("XMPC", "p", 0.5, 2, ["VDD", "VBN"], "DA", local=["VBN"]),
              dev("XMNC", "n", 0.3, 2, ["VSS", "VBN"], "VBN"))]
RING_SLOTS = [
    (None, dev("XMNR", "n", 0.15, 0.13, ["VSS", "R5"], "ENB")),
    (dev("XMPB2", "p", 0.15, 0.13, ["BP", "Y"], "R3"), dev("XMNB2", "n", 0.15, 0.13, ["BN", "Y"], "R3")),
    (dev("XMPB1.1", "p", 0.5, 2, ["VDD", "BP"], "DA"), dev("XMNB1.1", "n", 0.3, 2, ["VSS", "BN"], "VBN")),
    (dev("XMPB1.2", "p", 0.5, 2, ["VDD", "BP"], "DA"), dev("XMNB1.2", "n", 0.3, 2, ["VSS", "BN"], "VBN")),
    (dev("XMPB1.3", "p", 0.5, 2, ["VDD", "BP"], "DA"), dev("XMNB1.3", "n", 0.3, 2, ["VSS", "BN"], "VBN")),
    (None, dev("XMNEC", "n", 0.15, 0.13, ["VSS", "VBN"], "ENB")),
    (None, dev("XMNY", "n", 0.15, 0.13, ["VSS", "Y"], "ENB")),
    (dev("XMPZ", "p", 0.15, 0.5, ["VDD", "Z"], "Y"), dev("XMNZ", "n", 0.15, 0.5, ["VSS", "Z"], "Y")),
    (dev("XMPO", "p", 0.6, 0.13, ["VDD", "OUT"], "Z"), dev("XMNO", "n", 0.3, 0.13, ["VSS", "OUT"], "Z")),
    (dev("XMM1", "p", 0.15, 20, ["VDD", "VMID"], "VMID"), None),
    ("gap", "gap"),
    ("ntap", None),
    (dev("XMM2", "p", 0.15, 20, ["VMID", "VSS"], "VSS"), "strap"),
    ("ntap", None),
]

# Bias channel: PMOS below, NMOS above. The tail mirror reads D TA TB N0 TO TB TA D and the
# pair D A B B A D; the PB mirror has one unit a side, so it sits as D P0 P1 D.
TAIL = {"TA": ["VSS", "SA"], "TB": ["VSS", "SB"], "N0": ["VSS", "NT"], "TO": ["VSS", "DA"]}
LOAD = {"A": ["VDD", "DA"], "B": ["VDD", "DB"]}
PAIR = {"A": (["SA", "DA"], "CTRL"), "B": (["SB", "DB"], "VMID")}
bias_p = [dev("XMPI", "p", 0.3, 0.13, ["VDD", "ENB"], "EN"),
          dev("XMPU", "p", 0.15, 0.13, ["VDD", "PB"], "EN"),
          dev("XMPE", "p", 0.3, 0.13, ["IBIAS", "PB"], "ENB"),
          dummy("p", 0.5, 2), dev("XMP0", "p", 0.5, 2, ["VDD", "PB"], "PB"),
          dev("XMP1", "p", 0.5, 2, ["VDD", "NT"], "PB"), dummy("p", 0.5, 2)]
bias_p += [dummy("p", 0.5, 2)] + [dev("XML" + side, "p", 0.5, 2, LOAD[side], "D" + side)
                                  for side in "ABBAABBA"] + [dummy("p", 0.5, 2)]
bias_p += [dev("XMUA", "p", 0.15, 0.13, ["VDD", "DA"], "EN")]
bias_n = [dev("XMNI", "n", 0.15, 0.13, ["VSS", "ENB"], "EN"),
          None,
          dev("XMNE0", "n", 0.15, 0.13, ["VSS", "NT"], "ENB")]
bias_n += [dummy("n", 0.5, 2)] + [dev("XM" + unit, "n", 0.5, 2, TAIL[unit], "NT")
                                  for unit in ["TA", "TB", "N0", "TO", "TB", "TA"]] + [dummy("n", 0.5, 2)]
bias_n += [dummy("n", 1, 1)] + [dev("XMN" + side, "n", 1, 1, *PAIR[side]) for side in "ABBA"]
bias_n += [dummy("n", 1, 1)]
BIAS_SLOTS = [(bias_p[k] if k < len(bias_p) else None, bias_n[k] if k < len(bias_n) else None)
              for k in range(max(len(bias_p), len(bias_n)))]

# Metal2 tracks from the rows outward. Nets on one track index must not overlap in x.
# The ring region uses only the last; the ring's own links run on Metal1 at the R5 track. DA
# and VBN run between the ring rows and their rails.
RING_TRACKS = ["BN", "ENB", "VSS", "Y", "Z", "OUT", "VMID", "BP", "R3", "R5"]
BIAS_TRACKS = ["IBIAS", "PB", "EN", "ENB", "DB", "DA", "NT", "SA", "SB", "CTRL", "VMID"]


# PCell variants

specs = {}
for slots in (RING_LEFT, [STAGE_P, STAGE_N], RING_SLOTS, BIAS_SLOTS):
    for pair in slots:
        for item in pair:
            if isinstance(item, dict):
                specs[mos_name(item["kind"], item["w"], item["l"])] = kitlib.mos(item["kind"], item["w"], item["l"])
specs["ntap"] = kitlib.ntap()
specs["ptap"] = kitlib.ptap()
specs["rppd"] = kitlib.rppd(0.5, RES_SEG)
kit = kit_cells(specs)
geo = {name: geometry(cell) for name, cell in kit.items() if name.endswith(tuple("0123456789")) and "mos" in name}


# rows

class Row:
    """A device row. Local y grows from the rail side (0 = bottom of the Activ) to the channel."""

    def __init__(self, base, sign, rail, side=None):
        self.base, self.sign, self.rail, self.side = base, sign, rail, side
        self.pins = []      # (net, x, local y where the stub starts)
        self.side_xs = []   # vias onto the bias track on the rail side
        self.extent = [1e9, -1e9]

    def y(self, local):
        return self.base + self.sign * local

    def rect(self, layer, x0, y0, x1, y1):
        rect(layer, x0, self.y(y0), x1, self.y(y1))

    def stub(self, net, x, local_from, local_to):
        self.rect(M1, x - STUB_W / 2, local_from, x + STUB_W / 2, local_to)
        y0, y1 = sorted((self.y(local_from), self.y(local_to)))
        stubs.append((net, x - STUB_W / 2, y0, x + STUB_W / 2, y1))

    def to_rail(self, net, x, local_from):
        self.stub(net, x, -RAIL_GAP, local_from)

    def place_mos(self, item, x):
        name = mos_name(item["kind"], item["w"], item["l"])
        g = geo[name]
        top.add(gdstk.Reference(kit[name], (snap(x), snap(self.base)), x_reflection=self.sign < 0))
        self.extent = [min(self.extent[0], x + g["x0"]), max(self.extent[1], x + g["x1"])]
        for col, net in zip(g["cols"], item["cols"]):
            if net == self.rail:
                self.to_rail(net, x + col, g["m1_y0"] + 0.05)
            elif net == self.side:
                self.stub(net, x + col, SIDE_Y - 0.145, g["m1_y0"] + 0.05)
                self.side_via(x + col)
            elif net not in item["local"]:
                self.pins.append((net, x + col, g["m1_y1"] - 0.05))
        (gx0, gx1), = g["gates"]
        centre = (gx0 + gx1) / 2
        if item["gate"] is None:
            return
        if item["gate"] == self.rail:
            # dummy gate down to the rail
            self.rect(POLY, x + gx0, g["poly_y0"] + 0.01, x + gx1, -0.43)
            self.rect(CONT, x + centre - 0.08, -0.36, x + centre + 0.08, -0.2)
            self.to_rail(item["gate"], x + centre, -0.15)
            return
        if item["gate"] == self.side:
            # bias gate contacted on the rail side, under its track
            self.rect(POLY, x + gx0, g["poly_y0"] + 0.01, x + gx1, -0.43)
            self.rect(CONT, x + centre - 0.08, -0.36, x + centre + 0.08, -0.2)
            self.rect(M1, x + centre - 0.13, SIDE_Y - 0.145, x + centre + 0.13, -0.06)
            self.side_via(x + centre)
            return
        pad_y = g["y1"] + 0.22
        self.rect(POLY, x + gx0, g["poly_y1"] - 0.01, x + gx1, pad_y + 0.3)
        if item["l"] >= 0.5:
            pad_x = x + centre
        else:
            pad_x = x + g["cols"][0] - SHORT_JOG
            self.rect(POLY, pad_x - 0.15, pad_y, x + gx1, pad_y + 0.3)
        self.rect(CONT, pad_x - 0.08, pad_y + 0.07, pad_x + 0.08, pad_y + 0.23)
        self.rect(M1, pad_x - 0.08, pad_y + 0.02, pad_x + 0.08, pad_y + 0.28)
        self.pins.append((item["gate"], pad_x, pad_y + 0.1))

    def side_via(self, x):
        via1(x, self.y(SIDE_Y))
        self.side_xs.append(x)

    def side_track(self, *xs):
        xs = self.side_xs + list(xs)
        rect(M2, min(xs) - 0.2, self.y(SIDE_Y) - TRACK_W / 2, max(xs) + 0.2, self.y(SIDE_Y) + TRACK_W / 2)

    def width(self, item):
        g = geo[mos_name(item["kind"], item["w"], item["l"])]
        left = 0.6 if item["l"] < 0.5 else 0.3
        return left, g["x1"] - g["x0"]

    def place_tap(self, kind, x):
        cell = kit[kind]
        (cx0, cy0), (cx1, cy1) = cell.bounding_box()
        # tap Activ sits from -RAIL_GAP - TAP_H to -RAIL_GAP in local y
        if self.sign > 0:
            origin = (x, self.base - RAIL_GAP - TAP_H)
        else:
            origin = (x, self.base + RAIL_GAP)
        top.add(gdstk.Reference(cell, (snap(origin[0]), snap(origin[1]))))


def channel_tracks(names, start):
    ys = {}
    for index, group in enumerate(names):
        for net in group.split():
            ys[net] = start + index * TRACK_PITCH
    return ys


def track_y(tracks, net):
    if net in tracks:
        return tracks[net]
    return tracks[net.rstrip("0123456789") + "*"]


def fill_row(row, items, xs):
    for item, x in zip(items, xs):
        if isinstance(item, dict):
            row.place_mos(item, x)


def slot_positions(slots, rows, x):
    """x of each slot; both devices of a slot start there, so equal lengths align their columns."""
    xs = []
    for pair in slots:
        lefts, widths = [0.3], [0.0]
        for item, row in zip(pair, rows):
            if isinstance(item, dict):
                left, width = row.width(item)
                lefts.append(left)
                widths.append(width)
            elif item == "gap":
                widths.append(3.5)
            elif item in ("ntap", "strap"):
                widths.append(1.0)
        x += max(lefts)
        xs.append(x)
        x += max(widths)
    return xs, x


# vertical plan

ROW_H = 1.0          # tallest Activ of a row
FIRST_TRACK = 1.5    # first track above the Activ bottom, clear of the gate pads
ring_y = channel_tracks(RING_TRACKS, FIRST_TRACK)
link_y = ring_y["R5"]
n1b = Row(0.0, +1, "VSS", side="VBN")
n1a = Row(link_y - 1.0, +1, "VSS", side="VBN")
p1 = Row(link_y + FIRST_TRACK, -1, "VDD", side="DA")
vdd_rail = (p1.y(-RAIL_GAP), p1.y(-RAIL_GAP - TAP_H))
p2 = Row(vdd_rail[1] + RAIL_GAP, +1, "VDD")
bias_y = channel_tracks(BIAS_TRACKS, p2.y(FIRST_TRACK))
n2 = Row(max(bias_y.values()) + FIRST_TRACK, -1, "VSS")


# ring stages

X0 = 2.0
left_x, x = slot_positions(RING_LEFT, (p1, n1a), X0)
fill_row(p1, [p for p, n in RING_LEFT], left_x)
fill_row(n1a, [n for p, n in RING_LEFT], left_x)
starve_drain = left_x[0] + geo[mos_name("p", 0.5, 2)]["cols"][1]
rect(M1, starve_drain - 0.08, n1a.y(0.25), starve_drain + 0.08, p1.y(0.45))

ring_in, ring_out = {}, {}
starve = geo[mos_name("p", 0.5, 2)]
switch = geo[mos_name("p", 0.15, 0.13)]
(gx0, gx1), = switch["gates"]
for stage in range(1, 6):
    x += 0.3
    xw = x + starve["x1"] + STAGE_GAP
    for row, (starve_dev, switch_dev) in ((p1, STAGE_P), (n1a, STAGE_N)):
        row.place_mos(starve_dev, x)
        row.place_mos(switch_dev, xw)
        # starve node beside the Activ
        row.rect(M1, x + starve["cols"][1] - 0.08, 0.02, xw + switch["cols"][0] + 0.08, 0.28)
    # one gate across the channel, contacted at the link level left of the switch
    pad = xw + switch["cols"][0] - SHORT_JOG
    rect(POLY, xw + gx0, n1a.y(switch["poly_y1"] - 0.01), xw + gx1, p1.y(switch["poly_y1"] - 0.01))
    rect(POLY, pad - 0.15, link_y - 0.15, xw + gx1, link_y + 0.15)
    rect(CONT, pad - 0.08, link_y - 0.08, pad + 0.08, link_y + 0.08)
    rect(M1, pad - 0.08, link_y - 0.13, pad + 0.08, link_y + 0.13)
    out = xw + switch["cols"][1]
    top_y = p1.y(switch["m1_y1"] - 0.05)
    bottom_y = n1a.y(switch["m1_y1"] - 0.05)
    rect(M1, out - 0.08, bottom_y, out + 0.08, top_y)
    stubs.append((f"R{stage}", out - 0.08, bottom_y, out + 0.08, top_y))
    stubs.append((f"R{(stage + 3) % 5 + 1}", pad - 0.08, link_y - 0.13, pad + 0.08, link_y + 0.13))
    ring_in[stage], ring_out[stage] = pad, out
    x = xw + switch["x1"]

# stage outputs to the next inputs on Metal1
for stage in range(1, 5):
    rect(M1, ring_out[stage] - 0.08, link_y - 0.13, ring_in[stage + 1] + 0.08, link_y + 0.13)
    stubs.append((f"R{stage}", ring_out[stage], link_y - 0.13, ring_in[stage + 1], link_y + 0.13))
ring_vias = [("R5", ring_out[5])]
stage_end = x


# long ring wires

def stack(x, y):
    via1(x, y)
    via2(x, y, pad=True)


# The wrap from the fifth output to the first input and the tap of the third output run on
# Metal3 over the rows, away from the bias tracks of the channel, which they would load.
rect(M1, ring_in[1] - 0.105, link_y - 0.25, ring_in[1] + 0.105, link_y + 0.25)
stack(ring_in[1], link_y)
wrap_y = n1a.y(0.3)
rect(M3, ring_in[1] - 0.13, wrap_y - 0.13, ring_in[1] + 0.13, link_y + 0.145)
rect(M3, ring_in[1] - 0.13, wrap_y - 0.13, ring_out[5] + 0.13, wrap_y + 0.13)
rect(M3, ring_out[5] - 0.13, wrap_y - 0.13, ring_out[5] + 0.13, link_y + 0.145)
stack(ring_out[3], link_y)
tap_y = p1.y(0.3)


# output stage and divider

ring_x, ring_end = slot_positions(RING_SLOTS, (p1, n1b), stage_end)
fill_row(p1, [p for p, n in RING_SLOTS], ring_x)
fill_row(n1b, [n for p, n in RING_SLOTS], ring_x)


def slot_of(slots, name):
    return next(k for k, (p, n) in enumerate(slots) if isinstance(p, dict) and p["name"] == name)


mm2_x = ring_x[slot_of(RING_SLOTS, "XMM2")]
mm2 = geo[mos_name("p", 0.15, 20)]
ring_main_end = ring_x[slot_of(RING_SLOTS, "XMM1")] + mm2["x1"]
strap_x = mm2_x + (mm2["gates"][0][0] + mm2["gates"][0][1]) / 2
n1b.stub("VSS", strap_x, -RAIL_GAP, FIRST_TRACK - 0.5)
n1b.pins.append(("VSS", strap_x, FIRST_TRACK - 0.5))
island_taps = [x for (p, n), x in zip(RING_SLOTS, ring_x) if p == "ntap"]
for x in island_taps:
    p1.place_tap("ntap", x)
    p1.pins.append(("VMID", x + 0.5, -RAIL_GAP - TAP_H / 2))


# bias rows

bias_x, bias_end = slot_positions(BIAS_SLOTS, (p2, n2), X0)
fill_row(p2, [p for p, n in BIAS_SLOTS], bias_x)
fill_row(n2, [n for p, n in BIAS_SLOTS], bias_x)


# rails and taps

def rail(row, net, x0, x1, taps, kind):
    row.rect(M1, x0, -RAIL_GAP, x1, -RAIL_GAP - TAP_H)
    for x in taps:
        row.place_tap(kind, x)


def tap_places(x0, x1, width, step=12.0):
    count = max(2, int((x1 - x0) / step) + 1)
    return [x0 + k * (x1 - x0 - width) / (count - 1) for k in range(count)]


ring_left = X0 - 1.0
vss_end = max(ring_end, bias_end) + 0.5
main_end = max(ring_main_end, p2.extent[1]) + 0.4
print(f"vco.py: main well ends at {main_end:.2f}, XMM2 starts at {mm2_x:.2f}")
rail(n1a, "VSS", ring_left, stage_end, tap_places(ring_left + 0.3, stage_end - 0.3, 0.78), "ptap")
rail(n1b, "VSS", ring_left, vss_end, tap_places(ring_left + 0.3, vss_end - 0.3, 0.78), "ptap")
# ring rail joined to the lower rail
for x in (ring_left + 0.4, (ring_left + stage_end) / 2):
    rect(M1, x - 0.4, n1b.y(-RAIL_GAP), x + 0.4, n1a.y(-RAIL_GAP - TAP_H))
rail(p1, "VDD", ring_left, main_end, tap_places(ring_left + 0.3, main_end - 0.3, 1.0), "ntap")
rail(n2, "VSS", ring_left, vss_end, tap_places(ring_left + 0.3, vss_end - 0.3, 0.78), "ptap")

# wells: main well over both PMOS rows and the rail; XMM2 has its own
rect(NWELL, ring_left - 0.3, p1.y(ROW_H + 0.5), main_end + 0.3, p2.y(ROW_H + 0.5))
# Generated buried layer is the well less 1 um, so the island well clears its taps by 1.3 um.
rect(NWELL, island_taps[0] - 1.3, p1.y(ROW_H + 0.5), island_taps[-1] + 2.3, p1.y(-RAIL_GAP - TAP_H - 1.3))
# pSD over each PMOS row, so neighbouring devices share one implant
for row, extent in ((p1, (ring_left, ring_x[-1])), (p2, (ring_left, p2.extent[1] + 0.3))):
    row.rect(PSD, extent[0], -0.3, extent[1], ROW_H)


# degeneration resistor: D, 25 segments of XRD1 (SA to SD), 25 of XRD2 (SD to SB), D

res_x0 = X0
res_y0 = n2.y(-RAIL_GAP - TAP_H) + 2.0
heads = {}
for k in range(52):
    x = res_x0 + k * RES_PITCH
    top.add(gdstk.Reference(kit["rppd"], (snap(x), snap(res_y0))))
    heads[k] = (x + 0.25, res_y0 - 0.28, res_y0 + RES_SEG + 0.28)
for k in range(1, 50):
    x, bottom, upper = heads[k]
    y = upper if k % 2 else bottom
    rect(M1, x - 0.23, y - 0.15, x + RES_PITCH + 0.23, y + 0.15)
for k in (0, 51):
    x, bottom, upper = heads[k]
    rect(M1, x - 0.23, bottom - 0.15, x + 0.23, upper + 0.15)
    rect(M1, x - 0.23, n2.y(-RAIL_GAP - TAP_H / 2), x + 0.23, bottom)
res_sa, res_sb = heads[1], heads[50]


# channels

def route(rows, tracks, connectors, vias=()):
    spans = {}
    for row in rows:
        for net, x, local in row.pins:
            y = track_y(tracks, net)
            row.stub(net, x, local, (y - row.base) * row.sign + 0.145)
            if abs(row.y(local) - y) < 0.5:
                # short stub widened to the least Metal1 area
                rect(M1, x - 0.13, row.y(local), x + 0.13, y)
            near = [other for other in spans.get(net, []) if abs(other - x) < 0.45]
            if near:
                # one via for two close pins of a net, their stubs joined at the track
                rect(M1, min(near[0], x) - 0.105, y - 0.145, max(near[0], x) + 0.105, y + 0.145)
            else:
                via1(x, y)
            spans.setdefault(net, []).append(x)
    for net, x in connectors:
        spans.setdefault(net, []).append(x)
        via2(x, track_y(tracks, net))
    for net, x in vias:
        spans.setdefault(net, []).append(x)
        via1(x, track_y(tracks, net))
    placed = {}
    for net, xs in spans.items():
        x0, x1 = min(xs) - 0.2, max(xs) + 0.2
        if x1 - x0 < 0.6:
            x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
        y = track_y(tracks, net)
        for other, (ox0, ox1, oy) in placed.items():
            if oy == y and x0 < ox1 + 0.25 and ox0 < x1 + 0.25:
                raise SystemExit(f"vco.py: tracks {net} and {other} overlap")
        placed[net] = (x0, x1, y)
        rect(M2, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
    return placed


# the third output's tap lands left of the output stage; the channel joints clear both Metal3 runs
tap_x = ring_x[slot_of(RING_SLOTS, "XMPB2")] - 0.8
rect(M3, ring_out[3] - 0.13, link_y - 0.145, ring_out[3] + 0.13, tap_y + 0.13)
rect(M3, ring_out[3] - 0.13, tap_y - 0.13, tap_x + 0.13, tap_y + 0.13)
rect(M3, tap_x - 0.13, ring_y["R3"] - 0.145, tap_x + 0.13, tap_y + 0.13)
CONNECT_X = {"DA": starve_drain - 0.6, "ENB": ring_x[slot_of(RING_SLOTS, "XMPZ")] - 0.3,
             "VMID": ring_x[slot_of(RING_SLOTS, "XMM1")] + 2.0}
ring_tracks = route((n1a, n1b, p1), ring_y, [("ENB", CONNECT_X["ENB"]), ("VMID", CONNECT_X["VMID"]),
                                            ("R3", tap_x), ("R5", ring_out[5])], ring_vias)

# bias tracks beside the ring rails, the NMOS ones joined where the rail steps
jog_x = stage_end - 0.4
p1.side_track(CONNECT_X["DA"])
n1a.side_track(jog_x)
n1b.side_track(jog_x)
rect(M2, jog_x - 0.13, n1b.y(SIDE_Y), jog_x + 0.13, n1a.y(SIDE_Y))
via2(CONNECT_X["DA"], p1.y(SIDE_Y))
bias_tracks = route((p2, n2), bias_y, [(net, x) for net, x in CONNECT_X.items()]
                    + [("SA", res_sa[0]), ("SB", res_sb[0])])
for net, x in CONNECT_X.items():
    low = p1.y(SIDE_Y) if net == "DA" else ring_y[net]
    rect(M3, x - 0.13, low - 0.145, x + 0.13, bias_y[net] + 0.145)

# pair sources up to the resistor ends
for net, (x, bottom, upper) in (("SA", res_sa), ("SB", res_sb)):
    rect(M3, x - 0.13, bias_y[net] - 0.145, x + 0.13, bottom + 0.145)
    via2(x, bottom, pad=True)
    rect(VIA1, x - 0.095, bottom - 0.095, x + 0.095, bottom + 0.095)

# VSS rails joined at both ends
for x in (ring_left + 0.4, vss_end - 0.4):
    ya = n1b.y(-RAIL_GAP - TAP_H / 2)
    yb = n2.y(-RAIL_GAP - TAP_H / 2)
    for y in (ya, yb):
        via1(x, y)
        via2(x, y, pad=True)
    rect(M3, x - 0.13, ya - 0.145, x + 0.13, yb + 0.145)


# ports

label(M1, "VSS", ring_left + 1.0, n1a.y(-RAIL_GAP - TAP_H / 2))
label(M1, "VDD", ring_left + 1.0, (vdd_rail[0] + vdd_rail[1]) / 2)
for net, tracks, ys in (("EN", bias_tracks, bias_y), ("CTRL", bias_tracks, bias_y),
                        ("IBIAS", bias_tracks, bias_y), ("OUT", ring_tracks, ring_y)):
    x0, x1, y = tracks[net]
    label(M2, net, (x0 + x1) / 2, y)


# spacing of the Metal1 stubs of different nets

for k, (net, x0, y0, x1, y1) in enumerate(stubs):
    for other, ox0, oy0, ox1, oy1 in stubs[k + 1:]:
        if net != other and x0 < ox1 + 0.18 and ox0 < x1 + 0.18 and y0 < oy1 + 0.18 and oy0 < y1 + 0.18:
            print(f"vco.py: Metal1 of {net} at ({x0:.2f}, {y0:.2f}) too close to {other} at ({ox0:.2f}, {oy0:.2f})")

kitlib.write(top, OUT)
