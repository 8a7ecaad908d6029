# VCO layout
#
# From the top: the row of small devices (PMOS, NMOS, PMOS) under a rail split to match, the
# VDD rail, the DA mirror row that holds the ring's PMOS, the ring channel, the ring's NMOS
# row, a VSS rail, two NMOS rows with the tail mirror and the V-to-I pair, a VSS rail, and the
# resistor band with the five large MIMs drawn over it. A row terminal goes on Metal1 to its
# rail, to its net's Metal2 track in the channel beside the row, or to a track between the row
# and its rail (DA and EN above the mirror row, VBN and ENB below the ring's NMOS row). Metal3
# columns join a net's tracks, rails and resistor heads. The eight unit MIMs sit in one array
# over the VDD rail: a dummy, the five ring nodes, a dummy, C0's three units and a dummy.
#
# The ring's speed is set by the capacitance of its five nodes, so only the ring links and a
# few short nets use the ring channel. Each stage is one tile: the starve PMOS and the switch
# in the mirror row, the stacked starve NMOS, the switch and a clamp slot below. The switches
# share one vertical gate and one Metal1 output strap, and the starve nodes are joined beside
# the Activ. The ring runs 1 5 2 4 3 along the row, so no link spans more than two tiles and
# the third output sits beside the output stage.
#
# Matching: the tail mirror is two rows, the lower the upper turned through 180 degrees, so
# TA, TB, NS0 and TO share one centroid; the V-to-I pair reads D A B B A D in both rows. The
# DA mirror row reads D LB LA PC, the five stage PMOS, then PB1 and D. XRD is one bent PCell
# of 80 segments with a shorted dummy segment at each end.

import os
import sys

import gdstk  # noqa: F401

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import POLY, CONT, M1, M2, M3, M5, TM1, TOPVIA1, NWELL, PSD, geometry, mos_name  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco.gds"

STUB_W = 0.16
TRACK_W = 0.26
TRACK_PITCH = 0.5
# Nets kept a track away from the rest, outermost in this order. VGF and VGH hold the tails'
# current once TRACK falls, so a femtofarad to a clock there moves the held current by several
# percent. T is C0's node: a femtofarad more to P1B than to P1 adds 1.2 fC to C0's 23 fC a REF
# period. T goes last, where the tracks of VGF and VGH, far to its left, leave it room.
QUIET = ["CTRL", "VGF", "VGH", "T"]
RING_PITCH = 0.8    # ring links, a little apart to cut their coupling
RAIL_GAP = 0.7      # device Activ to tap Activ
TAP_H = 0.78
GAP = 0.6           # Activ to Activ in a row
HV_GAP = {False: 1.0, True: 0.7}    # beside a thick-oxide device: thin, thick
STACK_STEP = 0.66   # stacked units of one device share a poly gate
COLUMN_SPACE = 0.3  # Metal3 to Metal3
# XRD's dummy segments, 0.9 um of poly from its ends, where its SalBlock, pSD and EXTBlock
# meet theirs with room (Sal.b, pSD.b, EXTB.b); closer, the last head's longer block clashes.
RES_PITCH = 1.4
RHIGH_GAP = 2.0     # rhigh PCells of unequal length (Sal.d, Sal.e)
UNIT = 2.4          # unit MIM side
C0_PITCH = 4.5      # C0's units; TopMetal1 tabs 1.64 apart
ARRAY_ROOM = 3.4    # channel top to the VDD rail, room for the unit array's Metal5 bar

top = gdstk.Cell("vco")
draw = kit.Drawing(top)
rect, via1, via2 = draw.rect, draw.via1, draw.via2
stubs = []          # (net, x0, y0, x1, y1) of the Metal1 stubs, checked for spacing at the end
upper = []          # (layer, net, x0, y0, x1, y1) of Metal5 and TopMetal1 tabs, checked the same way


# devices: total width, finger length, fingers, column nets (None: joined on Metal1 in the row)

def dev(name, kind, w, l, cols, gate, ng=1, stack=1, hv=False):
    return dict(name=name, kind=kind, w=w, l=l, ng=ng, cols=cols, gate=gate, stack=stack, hv=hv)


def dummy(kind, w, l, ng=1):
    rail = "VSS" if kind == "n" else "VDD"
    return dev("dummy", kind, w, l, [rail] * (ng + 1), rail, ng)


def cell_name(item):
    return mos_name(item["kind"], item["w"], item["l"], item["ng"], item["hv"])


def fingers(net, other, ng):
    """Column nets of a multi-finger device, sources at the ends."""
    return [net if k % 2 == 0 else other for k in range(ng + 1)]


# top row: PMOS, NMOS, PMOS
# The held copy XMPS1 sits at the left end, over its hold capacitor's corner of the band, and
# the hold switches meet at the first split. XMS2 and XMS1N end the NMOS part and XMS1P ends
# the second PMOS part, under C0's units, so C0's node T stays short and far from VGF. XMS1N
# and XMS1P keep their gates' pads, P1 and P1B, away from T; XMS2's pad, P2, sits by T
# instead, since P2 moves only when XMS2 empties T anyway.
TOP_P = [dev("XMPS1", "p", 8, 1, fingers("VDD", "NS", 2), "VGF", ng=2, hv=True),
         dev("XMSC", "p", 8, 1, fingers("VDD", "X", 2), "VG", ng=2, hv=True),
         dev("XMGL2", "p", 0.5, 2, ["VDD", "VG"], "DG"),
         dev("XMGL1", "p", 0.5, 2, ["VDD", "DG"], "DG"),
         dev("XMP1", "p", 0.5, 2, ["VDD", "NT"], "IBIAS"),
         dev("XMP0", "p", 0.5, 2, ["VDD", "IBIAS"], "IBIAS"),
         dev("XMPI", "p", 0.3, 0.13, ["VDD", "ENB"], "EN"),
         dev("XMPT", "p", 0.3, 0.13, ["VDD", "TRB"], "TRACK"),
         dev("XMHP", "p", 0.15, 0.13, ["VGR", "VGH"], "TRB")]
TOP_N = [dev("XMHN", "n", 0.15, 0.13, ["VGR", "VGH"], "TRACK"),
         dev("XMN0", "n", 0.5, 2, ["VSS", "NT"], "NT"),
         dev("XMGT", "n", 0.5, 4, ["VSS", "GT"], "NT"),
         dev("XMNT", "n", 0.15, 0.13, ["VSS", "TRB"], "TRACK"),
         dev("XMNI", "n", 0.15, 0.13, ["VSS", "ENB"], "EN"),
         dev("XMKS", "n", 0.4, 2, ["VSS", "XK"], "NT"),
         dev("XMKE", "n", 0.15, 0.13, ["XK", "X"], "ENB"),
         dummy("n", 1, 1),
         dev("XMG1", "n", 1, 1, ["GT", "DG"], "X"), dev("XMG2", "n", 1, 1, ["GT", "VG"], "VREF"),
         dev("XMG2", "n", 1, 1, ["VG", "GT"], "VREF"), dev("XMG1", "n", 1, 1, ["DG", "GT"], "X"),
         dummy("n", 1, 1),
         dev("XMND2", "n", 0.15, 0.13, ["VSS", "REFD"], "RD1"),
         dev("XMND1", "n", 0.15, 0.13, ["VSS", "RD1"], "REF"),
         dev("XMNO2", "n", 0.15, 0.13, ["VSS", "P2"], "REFD"),
         dev("XMNO1", "n", 0.15, 0.13, ["VSS", "P2"], "REF"),
         dev("XMNA2", "n", 0.3, 0.13, ["VSS", "NA"], "REFD"),
         dev("XMNA1", "n", 0.3, 0.13, ["NA", "P1B"], "REF"),
         dev("XMNP1", "n", 0.15, 0.13, ["VSS", "P1"], "P1B"),
         dev("XMS2", "n", 0.3, 0.13, ["T", "VSS"], "P2"),
         dev("XMS1N", "n", 0.5, 0.13, ["X", "T"], "P1")]
TOP_P2 = [dev("XMPD2", "p", 0.15, 0.13, ["VDD", "REFD"], "RD1"),
          dev("XMPD1", "p", 0.15, 0.13, ["VDD", "RD1"], "REF"),
          dev("XMPO2", "p", 0.6, 0.13, ["P2", "PO"], "REFD"),
          dev("XMPO1", "p", 0.6, 0.13, ["PO", "VDD"], "REF"),
          dev("XMPA2", "p", 0.15, 0.13, ["VDD", "P1B"], "REFD"),
          dev("XMPA1", "p", 0.15, 0.13, ["VDD", "P1B"], "REF"),
          dev("XMPP1", "p", 0.3, 0.13, ["VDD", "P1"], "P1B"),
          dev("XMS1P", "p", 0.5, 0.13, ["X", "T"], "P1B")]

# DA mirror row and ring NMOS row, left of the stages
MIRROR_LEFT = [dev("XMUA", "p", 0.15, 0.13, ["VDD", "DA"], "EN"),
               dummy("p", 0.5, 1),
               dev("XMLB", "p", 2, 1, fingers("VDD", "DB", 4), "DB", ng=4),
               dev("XMLA", "p", 2, 1, fingers("VDD", "DA", 4), "DA", ng=4),
               dev("XMPC", "p", 1.5, 1, fingers("VDD", "VBN", 3), "DA", ng=3),
               dev("XMCR1", "p", 0.15, 0.13, ["VDD", "R1"], "EN")]
RING_N_LEFT = [dev("XMNEC", "n", 0.15, 0.13, ["VSS", "VBN"], "ENB"),
               dev("XMNC", "n", 0.3, 2, ["VSS", "VBN"], "VBN", stack=3)]
SIDE = {"p1": ["DA", "EN"], "n1": ["VBN", "ENB"]}

# one tile: starve PMOS and switch above; stacked starve NMOS, switch and clamp slot below
ORDER = [1, 5, 2, 4, 3]
CLAMP_N = {2: "XMCR2", 4: "XMCR4", 5: "XMNR"}
STARVE_P = dev("XMPS", "p", 1.5, 1, fingers("VDD", None, 3), "DA", ng=3)
SWITCH_P = dev("XMPW", "p", 0.3, 0.13, [None, "R"], None)
STARVE_N = dev("XMNS", "n", 0.3, 2, ["VSS", None], "VBN", stack=3)
SWITCH_N = dev("XMNW", "n", 0.3, 0.13, [None, "R"], None)
CLAMP = dev("XMCR", "n", 0.15, 0.13, [None, "VSS"], "ENB")
CLAMP_P = dev("XMCR3", "p", 0.15, 0.13, [None, "VDD"], "EN")
# output tile: the same shape, with XMNY in the clamp slot
OUT_P = (dev("XMPB1", "p", 1.5, 1, fingers("VDD", None, 3), "DA", ng=3), dev("XMPB2", "p", 0.15, 0.13, [None, "Y"], None))
OUT_N = (dev("XMNB1", "n", 0.3, 2, ["VSS", None], "VBN", stack=3), dev("XMNB2", "n", 0.15, 0.13, [None, "Y"], None),
         dev("XMNY", "n", 0.15, 0.13, [None, "VSS"], "ENB"))
INV_Z = (dev("XMPZ", "p", 0.15, 0.5, ["VDD", "Z"], None), dev("XMNZ", "n", 0.15, 0.5, ["VSS", "Z"], None), "Y", "Z")
INV_O = (dev("XMPO", "p", 0.6, 0.13, ["VDD", "OUT"], None), dev("XMNO", "n", 0.3, 0.13, ["VSS", "OUT"], None), "Z", "OUT")

# tail mirror (upper row; the lower row is it turned round) and V-to-I pair, in 1 um units
TAIL = {"A": ("SA", 1), "B": ("SB", 1), "N": ("NS", 1), "O": ("DA", 1.75)}
TAIL_ORDER = "ABANOBAB"
PAIR = {"A": ("SA", "DA", "CTRL"), "B": ("SB", "DB", "VREF")}
PAIR_ORDER = "ABBA"


def tail_unit(unit, turned):
    net, w = TAIL[unit]
    cols = [net, "VSS"] if turned else ["VSS", net]
    return dev("XMT" + unit, "n", w, 4, cols, "NS")


def pair_unit(unit):
    source, drain, gate = PAIR[unit]
    return dev("XMN" + unit, "n", 2, 1, [source, drain, source], gate, ng=2)


def tail_row(turned):
    order = TAIL_ORDER[::-1] if turned else TAIL_ORDER
    return [dummy("n", 1, 4)] + [tail_unit(u, turned) for u in order] + [dummy("n", 1, 4)]


def pair_row():
    return [dummy("n", 2, 1, 2)] + [pair_unit(u) for u in PAIR_ORDER] + [dummy("n", 2, 1, 2)]


# resistors, each one bent PCell: kind, segment length, bends, left and right end
# A bend adds about 0.73 um of rppd and 0.68 um of rhigh, so the segments are that much short
# of an equal share: XRD is 1700 um, XRZ 220 um, XRF and XRH 180 um.
RESISTORS = {"XRH": ("rhigh", 17.39, 9, "VGF", "VGH"),
             "XRF": ("rhigh", 17.39, 9, "VGR", "VG"),
             "XRZ": ("rhigh", 21.39, 9, "VG", "VZ"),
             "XRD": ("rppd", 20.53, 79, "SA", "SB")}


# kit cells

SINK = dev("XMK", "n", 0.15, 40, ["VSS", "X"], "NT")
every = TOP_P + TOP_N + TOP_P2 + MIRROR_LEFT + RING_N_LEFT + tail_row(False) + pair_row() + [SINK]
every += [STARVE_P, SWITCH_P, STARVE_N, SWITCH_N, CLAMP, CLAMP_P, *OUT_P, *OUT_N, *INV_Z[:2], *INV_O[:2]]
specs = {}
for item in every:
    maker = kit.mos_hv if item["hv"] else kit.mos
    specs[cell_name(item)] = maker(item["kind"], item["w"], item["l"], item["ng"])
specs["ntap"] = kit.ntap()
specs["ptap"] = kit.ptap()
for name, (kind, length, bends, *ends) in RESISTORS.items():
    specs[name] = (kit.rppd if kind == "rppd" else kit.rhigh)(0.5, length, bends)
specs["rd_dummy"] = kit.rppd(0.5, RESISTORS["XRD"][1])
specs["unit"] = kit.cmim(UNIT, UNIT)
specs["cap_m"] = kit.cmim(18, 18)
specs["cap_14"] = kit.cmim(14, 14)
specs["cap_f"] = kit.cmim(20, 20)
specs["stack_m5"] = kit.via_stack("Metal3", "Metal5")
specs["stack_tm1"] = kit.via_stack("Metal3", "TopMetal1")
cells = kit.kit_cells(specs)
geo = {name: geometry(cell) for name, cell in cells.items() if "mos" in name}


def shape(item):
    """Geometry of a device; stacked units grow towards the rail."""
    g = dict(geo[cell_name(item)])
    g["bottom"] = -STACK_STEP * (item["stack"] - 1)
    return g


def short(item):
    return item["ng"] == 1 and item["l"] < 0.5


# rows: local y grows from the Activ edge on the rail side towards the channel

class Row(kit.RowFrame):
    def __init__(self, name, sign, rail, side=()):
        super().__init__(draw, stubs, None, sign)
        self.name, self.rail, self.side = name, rail, list(side)
        self.placed = []    # (item, x, gate drawn here)
        self.pins = []      # (net, x, local y where the stub starts, "channel" or "side")
        self.top = 0.0      # furthest local y towards the channel
        self.deep = 0.0     # furthest local depth towards the rail
        self.max_w = 0.0
        self.extent = [1e9, -1e9]
        self.rail_of = {}   # (x0, x1) -> rail net, for a split rail
        self.rail_gap = RAIL_GAP

    def rail_net(self, x):
        for (x0, x1), net in self.rail_of.items():
            if x0 <= x <= x1:
                return net
        return self.rail

    def pad_x(self, item, x, g):
        if short(item):
            return x + g["cols"][0] - 0.4
        gx0, gx1 = g["gates"][0]
        return x + (gx0 + gx1) / 2

    def place(self, item, x, gate=True):
        """Records a device at x and its pins; gate=False leaves the gate to an inverter."""
        g = shape(item)
        self.placed.append((item, x, gate))
        self.extent = [min(self.extent[0], x + g["x0"]), max(self.extent[1], x + g["x1"])]
        self.max_w = max(self.max_w, g["y1"])
        self.top = max(self.top, g["m1_y1"])
        self.deep = max(self.deep, -g["bottom"])
        rail = self.rail_net(x)
        for k, (col, net) in enumerate(zip(g["cols"], item["cols"])):
            if k == 1 and not gate:
                continue    # the inverter's output strap
            if net in self.side:
                self.pins.append((net, x + col, g["bottom"] + g["m1_y0"] + 0.05, "side"))
            elif net is not None and net != rail:
                self.pins.append((net, x + col, g["m1_y1"] - 0.05, "channel"))
        if gate and item["gate"] != rail:
            pad_x = self.pad_x(item, x, g)
            if item["gate"] in self.side:
                self.pins.append((item["gate"], pad_x, g["bottom"] - 0.33, "side"))
                self.deep = max(self.deep, -g["bottom"] + 0.45)
            else:
                self.pins.append((item["gate"], pad_x, g["y1"] + 0.32, "channel"))
                self.top = max(self.top, g["y1"] + 0.52)
        if gate and item["gate"] == rail:
            self.deep = max(self.deep, 0.45)
        return x + g["x1"]

    def fill(self, items, x):
        for k, item in enumerate(items):
            if k and (item["hv"] or items[k - 1]["hv"]):
                # thick oxide: 0.34 from a thin gate, pSD 0.31 from the next PCell's
                x += HV_GAP[item["hv"] and items[k - 1]["hv"]] - GAP
            x = self.place(item, x) + GAP
        return x - GAP

    def draw(self):
        for item, x, gate in self.placed:
            self.draw_device(item, x, gate)

    def draw_device(self, item, x, gate):
        name = cell_name(item)
        g = shape(item)
        for k in range(item["stack"]):
            draw.place(cells[name], x, self.y(-k * STACK_STEP), mirror=self.sign < 0)
        if item["stack"] > 1:
            for col in g["cols"]:
                self.rect(M1, x + col - 0.08, g["bottom"], x + col + 0.08, g["m1_y1"])
        rail = self.rail_net(x)
        for col, net in zip(g["cols"], item["cols"]):
            if net == rail:
                self.stub(net, x + col, -self.rail_gap, g["bottom"] + g["m1_y0"] + 0.05)
        if not gate:
            return
        gates, bottom = g["gates"], g["bottom"]
        pad_x = self.pad_x(item, x, g)
        if item["gate"] == rail or item["gate"] in self.side:
            # gate contacted on the rail side
            for gx0, gx1 in gates:
                self.rect(POLY, x + gx0, bottom + g["poly_y0"] + 0.01, x + gx1, bottom - 0.43)
            self.rect(POLY, min(pad_x - 0.15, x + gates[0][0]), bottom - 0.43, x + gates[-1][1], bottom - 0.13)
            self.rect(CONT, pad_x - 0.08, bottom - 0.36, pad_x + 0.08, bottom - 0.2)
            if item["gate"] == rail:
                self.stub(rail, pad_x, -self.rail_gap, bottom - 0.15)
            else:
                self.rect(M1, pad_x - 0.08, bottom - 0.41, pad_x + 0.08, bottom - 0.15)
            return
        pad_y = g["y1"] + 0.22
        for gx0, gx1 in gates:
            self.rect(POLY, x + gx0, g["poly_y1"] - 0.01, x + gx1, pad_y + 0.3)
        self.rect(POLY, min(pad_x - 0.15, x + gates[0][0]), pad_y, x + gates[-1][1], pad_y + 0.3)
        self.rect(CONT, pad_x - 0.08, pad_y + 0.07, pad_x + 0.08, pad_y + 0.23)
        self.rect(M1, pad_x - 0.08, pad_y + 0.02, pad_x + 0.08, pad_y + 0.28)


# channels: Metal2 tracks beside a row, or between a row and its rail

class Channel:
    def __init__(self, name, row, side=False, pitch=TRACK_PITCH):
        self.name, self.row, self.side, self.pitch = name, row, side, pitch
        self.xs = {}        # net -> x of everything that lands on its track
        self.track = {}     # net -> index, 0 nearest the row
        self.count = 0

    def add(self, net, x):
        self.xs.setdefault(net, []).append(x)

    def assign(self):
        """Left-edge packing of the nets' spans onto tracks; a side channel keeps its order."""
        if self.side:
            order = [net for net in self.row.side if net in self.xs]
            self.track = {net: k for k, net in enumerate(order)}
            self.count = len(order)
            return
        ends = []
        quiet = [net for net in QUIET if net in self.xs]
        for net in sorted(set(self.xs) - set(quiet), key=lambda n: min(self.xs[n])):
            x0, x1 = min(self.xs[net]) - 0.3, max(self.xs[net]) + 0.3
            for k, end in enumerate(ends):
                if end + 0.3 < x0:
                    ends[k] = x1
                    self.track[net] = k
                    break
            else:
                self.track[net] = len(ends)
                ends.append(x1)
        self.count = len(ends)
        if quiet:
            # a quiet net outermost, past an empty track, so no stub crosses it
            self.track.update({net: self.count + 1 + k for k, net in enumerate(quiet)})
            self.count += 1 + len(quiet)

    def local(self, index):
        if self.side:
            return -(self.row.deep + 0.5 + self.pitch * index)
        return self.row.top + 0.55 + self.pitch * index

    def y(self, net):
        return self.row.y(self.local(self.track[net]))

    def depth(self):
        return self.local(max(self.count - 1, 0))

    def draw(self):
        for net, xs in self.xs.items():
            y = self.y(net)
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            rect(M2, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        for net, x, local, where in self.row.pins:
            if (where == "side") != self.side:
                continue
            y = self.y(net)
            end = (y - self.row.base) * self.row.sign
            self.row.stub(net, x, local, end - 0.145 if self.side else end + 0.145)
            via1(x, y)


row_top = Row("top", -1, "VDD")
row_top.rail_gap = 1.0      # thick oxide 0.27 um from the taps' Activ (TGO.b)
row_p1 = Row("p1", -1, "VDD", SIDE["p1"])
row_n1 = Row("n1", +1, "VSS", SIDE["n1"])
row_n2 = Row("n2", -1, "VSS")
row_n3 = Row("n3", +1, "VSS")
ch_top = Channel("top", row_top)
side_p1 = Channel("side p1", row_p1, side=True)
ch_ring = Channel("ring", row_p1, pitch=RING_PITCH)
side_n1 = Channel("side n1", row_n1, side=True)
ch_n2, ch_n3 = Channel("n2", row_n2), Channel("n3", row_n3)
CHANNEL_OF = {row_top: (ch_top, None), row_p1: (ch_ring, side_p1), row_n1: (None, side_n1),
              row_n2: (ch_n2, None), row_n3: (ch_n3, None)}
channels = [ch_top, side_p1, ch_ring, side_n1, ch_n2, ch_n3]

# vertical order; columns name their ends by these levels
LEVELS = ["rail_top", row_top, ch_top, "rail_vdd", side_p1, row_p1, ch_ring, row_n1, side_n1, "rail_vss1",
          row_n2, ch_n2, ch_n3, row_n3, "rail_vss2", "band"]


def level_of(thing):
    return next(k for k, level in enumerate(LEVELS) if level is thing or level == thing)


# x plan: top row

X0 = 1.0
SPLIT = 3.0         # Activ to Activ across a well edge
p_end = row_top.fill(TOP_P, X0 + 1.2)
n_start = p_end + SPLIT
n_end = row_top.fill(TOP_N, n_start)
p2_start = n_end + SPLIT
row_top.rail_of = {(-1e9, p_end + 1.5): "VDD", (p_end + 1.5, n_end + 1.5): "VSS", (n_end + 1.5, 1e9): "VDD"}
# the rail split is known only now, so the pins are taken again
row_top.placed, row_top.pins = [], []
row_top.fill(TOP_P, X0 + 1.2)
row_top.fill(TOP_N, n_start)
top_end = row_top.fill(TOP_P2, p2_start)


# x plan: DA mirror row and ring NMOS row

inverters = []      # (P item, N item, input, output, x of the P device, x of the N device)
in_row = []         # (row, x from, x to): Metal1 beside the Activ between two columns
above = []          # (row, x from, x to, w): Metal1 over the Activ between two columns


def inverter(p_item, n_item, net_in, net_out, x):
    gp, gn = shape(p_item), shape(n_item)
    xn = x + sum(gp["gates"][0]) / 2 - sum(gn["gates"][0]) / 2
    row_p1.place(p_item, x, gate=False)
    row_n1.place(n_item, xn, gate=False)
    inverters.append((p_item, n_item, net_in, net_out, x, xn))
    return xn


def tile(t, starve_p, switch_p, starve_n, switch_n, slot_n, slot_p, net_in, net_out):
    """A stage or the output stage at t: starve devices joined to the switches beside the Activ."""
    gs, gw, gn = shape(starve_p), shape(switch_p), shape(starve_n)
    row_p1.place(starve_p, t)
    xw = t + TILE_SWITCH
    row_n1.place(starve_n, xw - GAP - gn["x1"])
    xn = inverter(switch_p, switch_n, net_in, net_out, xw)
    gw_n = shape(switch_n)
    above.append((row_p1, t + gs["cols"][1], t + gs["cols"][3], gs["y1"]))
    in_row.append((row_p1, t + gs["cols"][3], xw + gw["cols"][0]))
    in_row.append((row_n1, xw - GAP - gn["x1"] + gn["cols"][1], xn + gw_n["cols"][0]))
    xs = xw + gw["x1"] + GAP
    for row, slot, out_col in ((row_n1, slot_n, xn + gw_n["cols"][1]), (row_p1, slot_p, xw + gw["cols"][1])):
        if slot:
            row.place(slot, xs)
            in_row.append((row, out_col, xs + shape(slot)["cols"][0]))
    return xs


xp = row_p1.fill(MIRROR_LEFT, X0 + 1.2)
xn = row_n1.fill(RING_N_LEFT, X0 + 1.2)
starve_p, switch = shape(STARVE_P), shape(SWITCH_P)
TILE_SWITCH = starve_p["x1"] + GAP                  # switch x in the tile
TILE = TILE_SWITCH + switch["x1"] + GAP             # the clamp slot starts the next tile
starve_n_at = TILE_SWITCH - GAP - shape(STARVE_N)["x1"]
tile_x0 = max(xp + GAP, xn + GAP - starve_n_at)
tiles = {}          # stage -> tile x
for position, stage in enumerate(ORDER):
    t = tile_x0 + position * TILE
    tiles[stage] = t
    r = f"R{stage}"
    slot_n = dict(CLAMP, name=CLAMP_N[stage]) if stage in CLAMP_N else None
    slot_p = CLAMP_P if position == len(ORDER) - 1 else None
    tile(t, STARVE_P, dict(SWITCH_P, cols=[None, r]), STARVE_N, dict(SWITCH_N, cols=[None, r]), slot_n, slot_p,
         f"R{(stage + 3) % 5 + 1}", r)
x = tiles[ORDER[-1]] + TILE + shape(CLAMP_P)["x1"] + GAP
out_x = x
x = tile(x, OUT_P[0], OUT_P[1], OUT_N[0], OUT_N[1], OUT_N[2], None, "R3", "Y")
xp = row_p1.place(dummy("p", 0.5, 1), x + GAP)
inverter(*INV_Z, max(xp, row_n1.extent[1]) + GAP + 0.4)
inverter(*INV_O, max(row_p1.extent[1], row_n1.extent[1]) + GAP + 0.4)
ring_end = max(row_p1.extent[1], row_n1.extent[1])


# x plan: tail mirror and pair rows

x = X0 + 1.2
tail_end = row_n2.fill(tail_row(False), x)
turned = tail_row(True)
units = row_n2.placed[:]
for item, (other, xu, _) in zip(turned, reversed(units)):
    row_n3.place(item, x + tail_end - (xu + shape(item)["x1"]))
pair_x = tail_end + GAP + 0.4
row_n2.fill(pair_row(), pair_x)
row_n3.fill(pair_row(), pair_x)
row_n2.place(dev("XMNSE", "n", 0.15, 0.13, ["VSS", "NS"], "ENB"), row_n2.extent[1] + GAP + 0.4)
row_n3.place(SINK, row_n3.extent[1] + GAP + 0.4)


# x plan: resistor band
# From the left: XRH, XRF and XRZ under the held copy's corner, then XRD between shorted
# dummies. Each is one PCell turned so that both ends face the rows.

def res_ends(name):
    """Centres (x, y) of a resistor's left and right terminal in its own cell, and its poly's width.

    A bent PCell draws its last terminal 0.2 to 0.3 um further out than its first, by the
    number of bends, so every via lands on its own terminal's centre.
    """
    found = kit.boxes(cells[name])
    ends = sorted(((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in found[M1])
    return ends[0], ends[-1], max(b[2] for b in found[POLY])


right = max(top_end, ring_end, row_n2.extent[1], row_n3.extent[1]) + 1.0
band_x0 = X0 + 0.4
res_x = {}
x = band_x0
for name in ("XRH", "XRF", "XRZ"):
    res_x[name] = x
    x += res_ends(name)[2] + RHIGH_GAP
dummy_x = [x - RHIGH_GAP + 1.8]
res_x["XRD"] = dummy_x[0] + RES_PITCH
x = res_x["XRD"] + res_ends("XRD")[1][0] - res_ends("XRD")[0][0] + RES_PITCH
dummy_x.append(x)
right = max(right, x + 1.5)


def res_end(name, side):
    return res_x[name] + res_ends(name)[side][0]


def res_end_y(name, side):
    """y of a terminal from the band's row of vias, where the PCell is turned over."""
    return -0.28 - res_ends(name)[side][1]


# resistor ends on Metal3 up to channel n3: (net, x), and each end's y from the band's row of
# vias; VG joins XRF and XRZ on Metal1 in the band
head_columns, head_y = [], {}
for name in RESISTORS:
    for side in (0, 1):
        net = RESISTORS[name][3 + side]
        if net != "VG":
            head_columns.append((net, res_end(name, side)))
            head_y[res_end(name, side)] = res_end_y(name, side)
head_columns.append(("VG", (res_end("XRF", 1) + res_end("XRZ", 0)) / 2))


# MIMs: units over the VDD rail, the large ones over the band
# One array of unit MIMs: D, the five ring nodes over their stages, D, C0's three units, D.

unit_x = {}         # position -> x of the unit's centre
for position, stage in enumerate(ORDER):
    unit_x[position] = tiles[stage] + TILE_SWITCH + switch["cols"][1]
for position in (-1, 5, 6, 7, 8, 9):
    unit_x[position] = unit_x[0] + position * TILE
UNIT_NET = {k: f"R{stage}" for k, stage in enumerate(ORDER)}
UNIT_NET.update({6: "T", 7: "T", 8: "T"})
DUMMIES = (-1, 5, 9)
right = max(right, unit_x[9] + 2.5)

stacks = []         # (net, x, channel, kit cell)
for position, net in UNIT_NET.items():
    stacks.append((net, unit_x[position], ch_top if net == "T" else ch_ring, "stack_tm1"))
unit_vss_x = unit_x[5] + TILE / 2
stacks.append(("VSS", unit_vss_x, ch_top, "stack_m5"))

# The held nodes VGF and VGR take the top plates of their capacitors, which the VDD plates
# below shield from the band.
BIG = [("cap_f", 20, 20, "VGF", "VDD"), ("cap_14", 14, 14, "VGR", "VDD"), ("cap_m", 18, 18, "VZ", "X"),
       ("cap_14", 14, 14, "X", "VSS"), ("cap_14", 14, 14, "NS", "VSS")]
big_x = []
x = band_x0 + 0.6
for cell, width, height, top_net, bottom_net in BIG:
    big_x.append(x)
    x += width + 2.4
right = max(right, x)


# channel membership

for row, (channel, side) in CHANNEL_OF.items():
    for net, x, local, where in row.pins:
        (side if where == "side" else channel).add(net, x)
for p_item, n_item, net_in, net_out, xp_, xn_ in inverters:
    gp, gn = shape(p_item), shape(n_item)
    ch_ring.add(net_in, xp_ + gp["cols"][0] - 0.4)
    ch_ring.add(net_out, xp_ + gp["cols"][1])
for net, x, level, kind in stacks:
    level.add(net, x)


# Metal3 columns

m3 = []             # (x, half width, level from, level to)
columns = []        # (net, x, levels where it lands)


def free(x, half, lo, hi):
    return all(not (lo <= ohi and olo <= hi and abs(x - ox) < half + ohalf + COLUMN_SPACE)
               for ox, ohalf, olo, ohi in m3)


def find_x(want, half, lo, hi, x_min=X0, x_max=None):
    x_max = right if x_max is None else x_max
    for step in range(4000):
        for x in (want + step * 0.05, want - step * 0.05):
            if x_min <= x <= x_max and free(x, half, lo, hi):
                return round(x / 0.005) * 0.005
    raise SystemExit(f"vco.py: no room for a Metal3 column near {want:.2f}")


# fixed columns first: resistor ends, MIM stacks and tabs
for net, x in head_columns:
    m3.append((x, 0.145, level_of(ch_n3), level_of("band")))
    columns.append((net, x, [ch_n3, "band"]))
    ch_n3.add(net, x)
for net, x, level, kind in stacks:
    m3.append((x, 0.35, level_of(level), level_of(level)))
big_tabs = []       # (layer, net, x, MIM index)
for k, (cell, width, height, top_net, bottom_net) in enumerate(BIG):
    for layer, net, want in ((TM1, top_net, big_x[k] + 3.0), (M5, bottom_net, big_x[k] + width - 2.5)):
        level = level_of("rail_vss2") if net == "VSS" else level_of(ch_n3)
        half = 0.82 if layer == TM1 else 0.35
        x = find_x(want, half, level, level, big_x[k] + 1.0, big_x[k] + width - 1.0)
        m3.append((x, half, level, level))
        big_tabs.append((layer, net, x, k))
        if net != "VSS":
            ch_n3.add(net, x)

# free columns: every net on more than one channel
for net in sorted({net for c in channels for net in c.xs} - {"VDD", "VSS"}):
    where = [c for c in channels if net in c.xs]
    if len(where) < 2:
        continue
    levels = [level_of(c) for c in where]
    # a net that also uses the ring channel leaves it where it enters, away from the ring links
    xs = sorted(ch_ring.xs[net] if net in ch_ring.xs else [x for c in where for x in c.xs[net]])
    x = find_x(xs[len(xs) // 2], 0.145, min(levels), max(levels))
    m3.append((x, 0.145, min(levels), max(levels)))
    columns.append((net, x, where))
    for c in where:
        c.add(net, x)

# supply columns from rail to rail and to their tracks, each rail's part of the top rail
RAILS = {"VDD": ["rail_top", "rail_vdd"], "VSS": ["rail_top", "rail_vss1", "rail_vss2"]}
SUPPLY_X = {"VDD": [(X0 + 0.5, p_end + 0.5, 2), (n_end + 2.5, top_end + 0.5, 1)],
            "VSS": [(p_end + 2.5, n_end + 0.5, 2), (top_end + 2.5, right - 0.5, 1)]}
for net, x0, x1, count in [(net, *span) for net, spans in SUPPLY_X.items() for span in spans]:
    where = [c for c in channels if net in c.xs] + RAILS[net]
    levels = [level_of(c) for c in where]
    for k in range(count):
        x = find_x(x0 + (x1 - x0) * (k + 0.5) / count, 0.145, min(levels), max(levels), x0, x1)
        m3.append((x, 0.145, min(levels), max(levels)))
        columns.append((net, x, where))
        for c in where:
            if isinstance(c, Channel):
                c.add(net, x)

for c in channels:
    c.assign()
for row, (channel, side) in CHANNEL_OF.items():
    if side and side.count:
        row.rail_gap = row.deep + 0.5 + side.pitch * (side.count - 1) + 0.5


# y plan, from the top rail down

rail_y = {"rail_top": (-TAP_H, 0.0)}
row_top.base = -TAP_H - row_top.rail_gap
top_end_y = row_top.y(ch_top.depth())
rail_y["rail_vdd"] = (top_end_y - ARRAY_ROOM - TAP_H, top_end_y - ARRAY_ROOM)
row_p1.base = rail_y["rail_vdd"][0] - row_p1.rail_gap
ring_end_y = row_p1.y(ch_ring.depth())
row_n1.base = ring_end_y - 0.55 - row_n1.top
rail_y["rail_vss1"] = (row_n1.base - row_n1.rail_gap - TAP_H, row_n1.base - row_n1.rail_gap)
row_n2.base = rail_y["rail_vss1"][0] - row_n2.rail_gap
n2_end_y = row_n2.y(ch_n2.depth())
row_n3.base = n2_end_y - TRACK_PITCH - ch_n3.depth()
rail_y["rail_vss2"] = (row_n3.base - row_n3.rail_gap - TAP_H, row_n3.base - row_n3.rail_gap)
band_top = rail_y["rail_vss2"][0] - 1.0


def level_y(level, net, x):
    if isinstance(level, Channel):
        return level.y(net)
    if level == "band":
        return band_top - 0.33 + head_y.get(x, 0.0)
    return sum(rail_y[level]) / 2


# rows, channels, rails

for row in (row_top, row_p1, row_n1, row_n2, row_n3):
    row.draw()
for c in channels:
    c.draw()


def rail_strip(name, x0, x1, kind):
    y0, y1 = rail_y[name]
    rect(M1, x0, y0, x1, y1)
    width = 1.0 if kind == "ntap" else 0.78
    inset = 1.0 if kind == "ntap" else 0.3
    count = max(2, int((x1 - x0) / 10.0) + 1)
    for k in range(count):
        draw.place(cells[kind], x0 + inset + k * (x1 - x0 - 2 * inset - width) / (count - 1), y0)


left = X0 - 0.6
rail_strip("rail_top", left, p_end + 1.0, "ntap")
rail_strip("rail_top", p_end + 2.0, n_end + 1.0, "ptap")
rail_strip("rail_top", n_end + 2.0, top_end + 1.0, "ntap")
rail_strip("rail_top", top_end + 2.0, right, "ptap")
rail_strip("rail_vdd", left, right, "ntap")
rail_strip("rail_vss1", left, right, "ptap")
rail_strip("rail_vss2", left, right, "ptap")

# wells and pSD
for x0, x1 in ((left - 0.3, p_end + 1.3), (n_end + 1.7, top_end + 1.3)):
    rect(NWELL, x0, 1.3, x1, row_top.y(row_top.max_w + 0.5))
for x0, x1 in ((X0 + 0.9, p_end + 0.3), (p2_start - 0.3, top_end + 0.3)):
    row_top.rect(PSD, x0, -0.3, x1, row_top.max_w + 0.35)
rect(NWELL, left - 0.3, rail_y["rail_vdd"][1] + 1.3, right + 0.3, row_p1.y(row_p1.max_w + 0.5))
row_p1.rect(PSD, row_p1.extent[0] - 0.3, -0.3, row_p1.extent[1] + 0.3, row_p1.max_w + 0.35)

# Metal1 between two columns of one net, beside or over the Activ
for row, xa, xb in in_row:
    row.rect(M1, xa - 0.08, 0.06, xb + 0.08, 0.24)
for row, xa, xb, w in above:
    for x in (xa, xb):
        row.rect(M1, x - 0.08, w - 0.05, x + 0.08, w + 0.4)
    row.rect(M1, xa - 0.08, w + 0.2, xb + 0.08, w + 0.4)

# inverters: one poly gate across the ring channel, output strap on Metal1
for p_item, n_item, net_in, net_out, xp_, xn_ in inverters:
    gp, gn = shape(p_item), shape(n_item)
    gx0, gx1 = xp_ + gp["gates"][0][0], xp_ + gp["gates"][0][1]
    rect(POLY, gx0, row_n1.y(gn["poly_y1"] - 0.01), gx1, row_p1.y(gp["poly_y1"] - 0.01))
    pad_x, y = xp_ + gp["cols"][0] - 0.4, ch_ring.y(net_in)
    rect(POLY, pad_x - 0.15, y - 0.15, gx1, y + 0.15)
    rect(CONT, pad_x - 0.08, y - 0.08, pad_x + 0.08, y + 0.08)
    rect(M1, pad_x - 0.13, y - 0.18, pad_x + 0.13, y + 0.18)
    via1(pad_x, y)
    stubs.append((net_in, pad_x - 0.13, y - 0.18, pad_x + 0.13, y + 0.18))
    xa, xb = xp_ + gp["cols"][1], xn_ + gn["cols"][1]
    ya, yb = row_p1.y(gp["m1_y1"] - 0.05), row_n1.y(gn["m1_y1"] - 0.05)
    rect(M1, min(xa, xb) - 0.08, yb, max(xa, xb) + 0.08, ya)
    stubs.append((net_out, min(xa, xb) - 0.08, yb, max(xa, xb) + 0.08, ya))
    via1(xa, ch_ring.y(net_out))


# Metal3 columns

for net, x, where in columns:
    ys = []
    for level in where:
        y = level_y(level, net, x)
        ys.append(y)
        if isinstance(level, Channel):
            via2(x, y)
        else:
            via1(x, y)
            via2(x, y, pad=True)
    rect(M3, x - 0.13, min(ys) - 0.145, x + 0.13, max(ys) + 0.145)


# resistor band

top_y = band_top - 0.33
for name, x in res_x.items():
    # turned over, so both ends face the rows
    draw.place(cells[name], x, top_y - 0.28, mirror=True)
# VG joint
ends = (top_y + res_end_y("XRF", 1), top_y + res_end_y("XRZ", 0), top_y)
rect(M1, res_end("XRF", 1) - 0.23, min(ends) - 0.15, res_end("XRZ", 0) + 0.23, max(ends) + 0.15)
length = RESISTORS["XRD"][1]
for x in dummy_x:
    # dummy segments shorted to VSS
    y0 = top_y - 0.28 - length
    draw.place(cells["rd_dummy"], x, y0)
    rect(M1, x + 0.02, y0 - 0.43, x + 0.48, rail_y["rail_vss2"][1])
# unit MIM array over the VDD rail: the rings' tabs go down to the ring channel, C0's up
unit_y = rail_y["rail_vdd"][0] - 0.5
bar = (unit_x[-1] - 2.0, unit_y + UNIT + 0.2, unit_x[9] + 2.0, unit_y + UNIT + 1.2)
for position, x in unit_x.items():
    draw.place(cells["unit"], x - UNIT / 2, unit_y)
    rect(M5, x - 2.0, unit_y - 0.6, x + 2.0, bar[1] + 0.1)
    if position in DUMMIES:
        # dummy: top plate tied to the bottom plate through TopVia1 over the bar
        rect(TM1, x - 0.82, unit_y + 0.14, x + 0.82, unit_y + UNIT + 1.4)
        rect(TOPVIA1, x - 0.21, unit_y + UNIT + 0.5, x + 0.21, unit_y + UNIT + 0.92)
        continue
    net = UNIT_NET[position]
    y = (ch_top if net == "T" else ch_ring).y(net)
    y0, y1 = min(y - 0.82, unit_y + 0.14), max(y + 0.82, unit_y + UNIT - 0.14)
    rect(TM1, x - 0.82, y0, x + 0.82, y1)
    upper.append((TM1, net, x - 0.82, y0, x + 0.82, y1))
rect(M5, *bar)
y = ch_top.y("VSS")
rect(M5, unit_vss_x - 0.5, bar[3] - 0.1, unit_vss_x + 0.5, y + 0.35)
upper.append((M5, "VSS", unit_vss_x - 0.5, bar[3] - 0.1, unit_vss_x + 0.5, y + 0.35))
for net, x, level, kind in stacks:
    y = level.y(net)
    draw.place(cells[kind], x, y)
    via2(x, y)

# large MIMs over the band
big_y = band_top - 0.7
for k, (cell, width, height, top_net, bottom_net) in enumerate(BIG):
    draw.place(cells[cell], big_x[k], big_y - height)
for layer, net, x, k in big_tabs:
    if net == "VSS":
        y = sum(rail_y["rail_vss2"]) / 2
        via1(x, y)
    else:
        y = ch_n3.y(net)
    if layer == TM1:
        rect(TM1, x - 0.82, big_y - 1.0, x + 0.82, y + 0.82)
        draw.place(cells["stack_tm1"], x, y)
        upper.append((TM1, net, x - 0.82, big_y - 1.0, x + 0.82, y + 0.82))
    else:
        rect(M5, x - 0.5, big_y, x + 0.5, y + 0.35)
        draw.place(cells["stack_m5"], x, y)
        upper.append((M5, net, x - 0.5, big_y, x + 0.5, y + 0.35))
    via2(x, y, pad=net == "VSS")


# ports

draw.label(M1, "VDD", X0 + 0.5, sum(rail_y["rail_vdd"]) / 2)
draw.label(M1, "VSS", X0 + 0.5, sum(rail_y["rail_vss1"]) / 2)
for net in ("EN", "CTRL", "VREF", "REF", "TRACK", "IBIAS", "OUT"):
    channel = next(c for c in channels if net in c.xs)
    xs = channel.xs[net]
    draw.label(M2, net, (min(xs) + max(xs)) / 2, channel.y(net))


# spacing of the Metal1 stubs and the upper tabs of different nets

kit.check_stubs("vco.py", stubs)
for k, (layer, net, x0, y0, x1, y1) in enumerate(upper):
    for olayer, other, ox0, oy0, ox1, oy1 in upper[k + 1:]:
        if layer == olayer and net != other and x0 < ox1 + 1.64 and ox0 < x1 + 1.64 and y0 < oy1 and oy0 < y1:
            print(f"vco.py: {net} and {other} too close on layer {layer[0]}")

kit.write(top, OUT)
