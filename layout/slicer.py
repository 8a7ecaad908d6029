# Slicer layout
#
# From the top: the VDD rail, the PMOS row, its channel, the jumper band, the NMOS channel,
# the NMOS row, the VSS rail, the preamplifier row, its channel and the resistor band. A row
# terminal goes on Metal1 to its rail or to its net's Metal2 track in the channel beside the
# row. Metal3 jumpers join a net's tracks in different channels, and the rails to the shield
# tracks.
#
# The block is mirrored about x = 0, except the clock delay, the clock inverter, the tail
# switch and the preamplifier's current source, which sit at the left end of the rows.
# The PMOS row reads, left to right: clock devices, XMP18 XMP17 XMP13, the X1 well with
# XMP5, the TAIL well with D XMP3 XMP4 XMP4 XMP3 D, the X2 well with XMP6, XMP14 XMP15
# XMP16. The NMOS row reads clock devices, XMN18 XMN17 XMN13 XMN9 XMN11 D XMN7, then its
# mirror. The preamplifier row holds the PT well with D XMA1 XMA2 XMA2 XMA1 D. Each pair
# unit is half its device, so a device is two parallel halves.
#
# On the schematic 1 fF more on OP moves the offset by over 3 mV, on X1 by 1.5 mV and on PA1
# by 0.9 mV, so the wiring of each such pair is drawn as images of each other.
# A mirror pair takes two tracks and swaps them at the axis; nets that are their own image
# reach equally far each way; PA1 and PA2 run between VDD shields, away from TAIL, which
# kicks them at every evaluation.
#
# The resistor band lies below, its segments along x, and reads D A B A B ... A B D from the
# bottom row up. XRA1 (A) starts at PA1 on the left of row 1 and XRA2 (B) at PA2 on the right
# of the top row but one, so each chain is the other turned through 180 degrees and the two
# share one centroid. A's links run on Metal1 beyond the heads and B's on Metal2 over them,
# since each link passes a head of the other resistor.

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import POLY, CONT, M1, M2, M3, NWELL, PSD, geometry, mos_name  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/slicer.gds"

STUB_W = 0.16
TRACK_W = 0.26
TRACK_PITCH = 0.5
GAP = 0.6           # Activ to Activ in a row
TAP_H = 0.78
TAP_W = 1.0
TAP_INSET = 1.3     # the generated buried layer is the well less 1 um
WELL_SPACE = 1.8    # wells at different potentials
WELL_MARGIN = 0.5   # well beyond a device's Activ
RAIL_GAP_P = 4.5    # PMOS Activ to the VDD rail's tap; the inner wells keep clear of the rail's
RAIL_GAP_N = 0.7
JUMPER_PITCH = 0.6
CROSS_X = 0.65      # half the width of a crossing at the axis
JUMPER_CLEAR = 1.3  # jumpers stay this far from the axis, clear of the crossings
RES_PITCH = 0.8     # resistor segments; the implants of neighbouring heads merge
RES_COUNT = 10      # segments of each resistor; each kit resistor costs the benches as much as a transistor
RES_SEG = 93.0      # 10 segments make 930 um

top = gdstk.Cell("slicer")
draw = kit.Drawing(top)
rect, via1, via2 = draw.rect, draw.via1, draw.via2
stubs = []          # (net, x0, y0, x1, y1) of the Metal1 stubs, checked for spacing at the end


# devices: kind, width, length, column nets, gate net

def dev(name, kind, w, l, cols, gate):
    return dict(name=name, kind=kind, w=w, l=l, cols=cols, gate=gate)


def tap(net):
    return dict(name="tap", kind="tap", cols=[net], gate=None, w=TAP_H)


def mirrored(items, swap):
    """The right half: the left half reversed, columns reversed, nets swapped."""
    right = []
    for item in reversed(items):
        if item is None:
            right.append(None)
            continue
        flipped = dict(item, cols=[swap.get(net, net) for net in reversed(item["cols"])],
                       gate=swap.get(item["gate"], item["gate"]))
        flipped["name"] = swap.get(item["name"], item["name"])
        flipped["pad_right"] = True
        right.append(flipped)
    return right


SWAP = {"OP": "ON", "X1": "X2", "OPB": "ONB", "OUTB": "OUT", "Q2": "Q1", "PA1": "PA2", "INP": "INN",
        "XMP5": "XMP6", "XMP13": "XMP14", "XMP17": "XMP15", "XMP18": "XMP16", "XMN7": "XMN8",
        "XMN9": "XMN10", "XMN11": "XMN12", "XMN13": "XMN14", "XMN17": "XMN15", "XMN18": "XMN16"}
SWAP.update({v: k for k, v in list(SWAP.items())})

# PMOS row: clock section, then the mirrored sections; None parts two wells
P_CLOCK = [dev("XMP19", "p", 0.15, 8, ["VDD", "CLKS1"], "CLK"),
           dev("XMP20", "p", 0.15, 8, ["VDD", "CLKS"], "CLKS1"),
           dev("XMP1", "p", 1, 0.13, ["VDD", "CLKB"], "CLKS"),
           dev("XMP2", "p", 1, 0.13, ["VDD", "TAIL"], "CLKB"),
           dev("XMA0", "p", 0.2, 2, ["VDD", "PT"], "IBIAS")]
P_LEFT = [dev("XMP18", "p", 0.3, 0.13, ["VDD", "OUTB"], "OUT"),
          dev("XMP17", "p", 0.3, 0.13, ["VDD", "OUTB"], "OPB"),
          dev("XMP13", "p", 0.6, 0.13, ["VDD", "OPB"], "OP"),
          None,
          tap("X1"), dev("XMP5", "p", 4, 1, ["X1", "OP"], "ON"),
          None,
          tap("TAIL"), dev("dummy", "p", 2, 1, ["TAIL", "TAIL"], "TAIL"),
          dev("XMP3", "p", 2, 1, ["TAIL", "X1"], "PA2"),
          dev("XMP4", "p", 2, 1, ["X2", "TAIL"], "PA1")]
# The pair units of a half face drain to drain, so X1 and X2 each sit beside one TAIL column
# and one of the other's. The pair is common-centroid, so its right half is not swapped.
P_CENTRE_RIGHT = mirrored(P_LEFT[7:], {})
P_RIGHT = mirrored(P_LEFT[:7], SWAP)

N_CLOCK = [dev("XMN19", "n", 0.15, 8, ["VSS", "CLKS1"], "CLK"),
           dev("XMN20", "n", 0.15, 8, ["VSS", "CLKS"], "CLKS1"),
           dev("XMN1", "n", 0.5, 0.13, ["VSS", "CLKB"], "CLKS")]
N_LEFT = [dev("XMN18", "n", 0.3, 0.13, ["VSS", "Q2"], "OUT"),
          dev("XMN17", "n", 0.3, 0.13, ["Q2", "OUTB"], "OPB"),
          dev("XMN13", "n", 0.15, 0.5, ["VSS", "OPB"], "OP"),
          dev("XMN9", "n", 0.3, 0.13, ["VSS", "X1"], "CLKB"),
          dev("XMN11", "n", 0.3, 0.13, ["VSS", "OP"], "CLKB"),
          dev("dummy", "n", 4, 2, ["VSS", "VSS"], "VSS"),
          dev("XMN7", "n", 4, 2, ["OP", "VSS"], "ON")]
N_RIGHT = mirrored(N_LEFT, SWAP)

# drain to drain, as in the TAIL well
A_LEFT = [tap("PT"), dev("dummy", "p", 2, 1, ["PT", "PT"], "PT"),
          dev("XMA1", "p", 2, 1, ["PT", "PA1"], "INP"),
          dev("XMA2", "p", 2, 1, ["PA2", "PT"], "INN")]
A_RIGHT = mirrored(A_LEFT, {})


# kit cells

def cell_name(item):
    return "ntap" if item["kind"] == "tap" else mos_name(item["kind"], item["w"], item["l"])


specs = {}
for item in P_CLOCK + P_LEFT + N_CLOCK + N_LEFT + A_LEFT:
    if item is not None and item["kind"] != "tap":
        specs[cell_name(item)] = kit.mos(item["kind"], item["w"], item["l"])
specs["ntap"] = kit.ntap()
specs["ptap"] = kit.ptap()
specs["rhigh"] = kit.rhigh(0.5, RES_SEG)
cells = kit.kit_cells(specs)
geo = {name: geometry(cell) for name, cell in cells.items() if "mos" in name}
geo["ntap"] = dict(cols=[TAP_W / 2], x0=0.0, x1=TAP_W, y1=TAP_H, m1_y0=0.09, m1_y1=0.69)


def short(item):
    return item["l"] < 0.5


def width(item):
    return geo[cell_name(item)]["x1"]


def margin(net):
    """Well beyond the Activ; an inner well holds taps at its ends."""
    return WELL_MARGIN if net == "VDD" else TAP_INSET


def next_well(items, k):
    for item in items[k + 1:]:
        if item is None:
            break
        if item["kind"] == "tap":
            return item["cols"][0]
    return "VDD"


# rows: local y grows from the Activ edge on the rail side towards the channel

class Row(kit.RowFrame):
    def __init__(self, name, sign, rail, rail_gap):
        super().__init__(draw, stubs, 0.0, sign)
        self.name, self.rail, self.rail_gap = name, rail, rail_gap
        self.placed = []    # (item, x)
        self.pins = []      # (net, x, local y where the stub starts)
        self.top = 0.0      # furthest local y towards the channel
        self.wells = []     # (net, x0, x1) of each well, PMOS only
        self.extent = [1e9, -1e9]

    def pad_x(self, item, x):
        g = geo[cell_name(item)]
        if short(item):
            # beside the outer column, on the side away from the axis
            return x + g["cols"][-1] + 0.4 if item.get("pad_right") else x + g["cols"][0] - 0.4
        (gx0, gx1), = g["gates"]
        return x + (gx0 + gx1) / 2

    def place(self, item, x):
        g = geo[cell_name(item)]
        self.placed.append((item, x))
        self.extent = [min(self.extent[0], x), max(self.extent[1], x + g["x1"])]
        self.top = max(self.top, g["m1_y1"])
        for col, net in zip(g["cols"], item["cols"]):
            if net != self.rail:
                self.pins.append((net, x + col, g["m1_y1"] - 0.05))
        if item["gate"] is not None and item["gate"] != self.rail:
            self.pins.append((item["gate"], self.pad_x(item, x), g["y1"] + 0.32))
            self.top = max(self.top, g["y1"] + 0.52)
        return x + g["x1"]

    def fill(self, items, x, well="VDD"):
        """Places items from x; None closes the well so far and opens the next."""
        start = x
        for k, item in enumerate(items):
            if item is None:
                following = next_well(items, k)
                self.wells.append((well, start, x - GAP))
                x += -GAP + margin(well) + WELL_SPACE + margin(following)
                start, well = x, following
                continue
            x = self.place(item, x) + GAP
        end = x - GAP
        if self.rail != "VSS":
            self.wells.append((well, start, end))
        return end

    def shift(self, names):
        """Moves the row so that the named devices centre on x = 0."""
        centres = [x + width(item) / 2 for item, x in self.placed if item["name"] in names]
        dx = -sum(centres) / len(centres)
        self.placed = [(item, x + dx) for item, x in self.placed]
        self.pins = [(net, x + dx, local) for net, x, local in self.pins]
        self.wells = [(net, x0 + dx, x1 + dx) for net, x0, x1 in self.wells]
        self.extent = [self.extent[0] + dx, self.extent[1] + dx]

    def draw(self):
        for item, x in self.placed:
            self.draw_device(item, x)

    def draw_device(self, item, x):
        name = cell_name(item)
        g = geo[name]
        draw.place(cells[name], x, self.base, mirror=self.sign < 0)
        for col, net in zip(g["cols"], item["cols"]):
            if net == self.rail:
                self.stub(net, x + col, -self.rail_gap, g["m1_y0"] + 0.05)
        if item["gate"] is None:
            return
        (gx0, gx1), = g["gates"]
        if item["gate"] == self.rail:
            # gate down to the rail
            centre = x + (gx0 + gx1) / 2
            self.rect(POLY, x + gx0, g["poly_y0"] + 0.01, x + gx1, -0.43)
            self.rect(CONT, centre - 0.08, -0.36, centre + 0.08, -0.2)
            self.stub(self.rail, centre, -self.rail_gap, -0.15)
            return
        pad_x = self.pad_x(item, x)
        pad_y = g["y1"] + 0.22
        self.rect(POLY, x + gx0, g["poly_y1"] - 0.01, x + gx1, pad_y + 0.3)
        self.rect(POLY, min(pad_x - 0.15, x + gx0), pad_y, max(pad_x + 0.15, x + gx1), pad_y + 0.3)
        self.rect(CONT, pad_x - 0.08, pad_y + 0.07, pad_x + 0.08, pad_y + 0.23)
        self.rect(M1, pad_x - 0.08, pad_y + 0.02, pad_x + 0.08, pad_y + 0.28)

    def depth(self):
        return max(geo[cell_name(item)]["y1"] for item, x in self.placed if item["kind"] != "tap")


# channels: Metal2 tracks beside a row, in a fixed order from the row outwards
# Nets that are their own mirror reach as far each way, so they load both halves alike.
SELF_MIRROR = {"TAIL", "PT", "CLKB", "VDD", "VDD_SHIELD", "VSS", "VSS_SHIELD"}
CLOCK = {"CLK", "CLKS1", "CLKS"}

class Channel:
    """Tracks in a fixed order from the row outwards.

    "A|B" is one track, A's on the left half and B's on the right. "A~B" is two tracks that
    swap at x = 0: A takes the inner track on the left and the outer one on the right, so A's
    wiring on one side is B's on the other. A crosses over on Metal3, B on a Metal2 jog.
    """

    def __init__(self, name, row, order):
        self.name, self.row = name, row
        self.track = {}     # net -> (track on the left, track on the right)
        self.crossings = []
        k = 0
        for entry in order:
            if "~" in entry:
                a, b = entry.split("~")
                self.track[a], self.track[b] = (k, k + 1), (k + 1, k)
                self.crossings.append((a, b, k))
                k += 2
            else:
                for net in entry.split("|"):
                    self.track[net] = (k, k)
                k += 1
        self.count = k
        self.xs = {}        # (net, track) -> x of everything on that piece

    def slot(self, net, x):
        return self.track[net][0 if x < 0 else 1]

    def level(self, k):
        return self.row.y(self.row.top + 0.55 + TRACK_PITCH * k)

    def y(self, net, x):
        return self.level(self.slot(net, x))

    def far(self):
        return self.level(self.count - 1)

    def spans(self):
        found = {}
        for net, x, local in self.row.pins:
            found.setdefault(net, []).append(x)
        return {net: (min(xs), max(xs)) for net, xs in found.items()}

    def draw(self, extra=()):
        ends = {}           # (net, track) -> [x] that the piece reaches exactly
        for net, x, local in self.row.pins:
            self.xs.setdefault((net, self.slot(net, x)), []).append(x)
        for net, x in extra:
            self.xs.setdefault((net, self.slot(net, x)), []).append(x)
        for net in SELF_MIRROR:
            if net in self.track and (net, self.track[net][0]) in self.xs:
                xs = self.xs[(net, self.track[net][0])]
                reach = max(abs(x) for x in xs)
                xs += [-reach, reach]
        # each of a pair reaches as far as the other's image, so the pieces mirror exactly
        for a, b, k in self.crossings:
            image = {net: [-x for x in self.xs.get((net, k), []) + self.xs.get((net, k + 1), [])]
                     for net in (a, b)}
            for net, other in ((a, b), (b, a)):
                for x in image[other]:
                    self.xs.setdefault((net, self.slot(net, x)), []).append(x)
        for a, b, k in self.crossings:
            for net in (a, b):
                near = [x for x in self.xs.get((net, k), []) + self.xs.get((net, k + 1), [])
                        if abs(x) < CROSS_X + 0.45]
                if near:
                    raise SystemExit(f"slicer.py: {net} has a pin at x = {near[0]:.2f}, inside its crossing")
            y_in, y_out = self.level(k), self.level(k + 1)
            # A: Metal3 along the inner track, then up to the outer one
            via2(-CROSS_X, y_in, pad=True)
            rect(M3, -CROSS_X - 0.13, y_in - 0.145, CROSS_X + 0.13, y_in + 0.145)
            rect(M3, CROSS_X - 0.13, min(y_in, y_out) - 0.145, CROSS_X + 0.13, max(y_in, y_out) + 0.145)
            via2(CROSS_X, y_out, pad=True)
            ends.setdefault((a, k), []).append(-CROSS_X)
            ends.setdefault((a, k + 1), []).append(CROSS_X)
            # B: Metal2 jog at the axis
            rect(M2, -0.13, min(y_in, y_out) - 0.13, 0.13, max(y_in, y_out) + 0.13)
            ends.setdefault((b, k + 1), []).append(0.13)
            ends.setdefault((b, k), []).append(-0.13)
        for (net, k), xs in self.xs.items():
            exact = ends.get((net, k), [])
            x0 = min([x - 0.3 for x in xs] + exact)
            x1 = max([x + 0.3 for x in xs] + exact)
            y = self.level(k)
            rect(M2, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        for net, x, local in self.row.pins:
            y = self.y(net, x)
            end = (y - self.row.base) * self.row.sign
            self.row.stub(net, x, local, end + 0.145)
            via1(x, y)

    def label(self, net):
        pieces = [(k, xs) for (n, k), xs in self.xs.items() if n == net]
        k, xs = pieces[0]
        draw.label(M2, net, (min(xs) + max(xs)) / 2, self.level(k))


# x plan, mirrored about x = 0

row_p = Row("p", -1, "VDD", RAIL_GAP_P)
row_n = Row("n", +1, "VSS", RAIL_GAP_N)
row_a = Row("a", -1, None, 0.0)

row_p.fill(P_CLOCK + P_LEFT + P_CENTRE_RIGHT + P_RIGHT, 0.0)
row_p.shift({"XMP4"})
n_end = row_n.fill(N_CLOCK, 0.0)
row_n.fill(N_LEFT + N_RIGHT, n_end + 1.5)
row_n.shift({"XMN7", "XMN8"})
row_a.fill(A_LEFT + A_RIGHT, 0.0, well="PT")
row_a.shift({"XMA2"})


# vertical plan, from the NMOS row up and down

# Mirror pairs cross over at the axis, so each is the other's image; self-mirrored nets and
# split tracks lie between them. PA1 and PA2 lie between VDD tracks, away from TAIL's kick.
# A pair's first net crosses on Metal3, so the two channels name their pairs in turn.
C_N_ORDER = ["CLKB", "Q2|Q1", "OPB|ONB", "X1~X2", "OP~ON", "OUTB~OUT", "CLKS", "CLKS1", "CLK"]
C_P_ORDER = ["VDD", "PA1~PA2", "VDD_SHIELD", "PT", "IBIAS", "CLKB", "TAIL", "OPB|ONB", "X2~X1", "ON~OP",
             "OUT~OUTB", "CLKS", "CLKS1", "CLK"]
C_A_ORDER = ["PT", "INP~INN", "VSS_SHIELD", "PA2~PA1", "VSS"]

row_n.base = 0.0
ch_n = Channel("n", row_n, C_N_ORDER)
ch_p = Channel("p", row_p, C_P_ORDER)
row_p.base = ch_n.far() + 1.0 + row_p.top + 0.55 + TRACK_PITCH * (ch_p.count - 1)
vss_rail = (row_n.y(-RAIL_GAP_N - TAP_H), row_n.y(-RAIL_GAP_N))
vdd_rail = (row_p.y(-RAIL_GAP_P), row_p.y(-RAIL_GAP_P - TAP_H))
row_a.base = vss_rail[0] - 0.5 - TAP_INSET
ch_a = Channel("a", row_a, C_A_ORDER)


# jumpers: Metal3 columns between a net's tracks, mirrored pairs at mirrored x

jumpers = []        # (net, x, y_low, y_high)


def free(x, lo, hi):
    if abs(x) < JUMPER_CLEAR:
        return False
    return all(abs(x - jx) >= JUMPER_PITCH - 1e-6 or hi < jlo - 0.5 or lo > jhi + 0.5 for _, jx, jlo, jhi in jumpers)


def want_x(a, b):
    """Middle of the overlap of two spans, or of the gap between them."""
    lo, hi = max(a[0], b[0]), min(a[1], b[1])
    return (lo + hi) / 2


def add_jumper(net, want, low, high, partner=None):
    """A column at the free x nearest want; a partner, or the net itself, takes the mirrored x.

    low and high give the column's ends for a net and an x.
    """
    for k in range(400):
        for x in (want + k * JUMPER_PITCH / 2, want - k * JUMPER_PITCH / 2):
            x = round(x / 0.05) * 0.05
            ends = (low(net, x), high(net, x))
            if partner is None:
                if free(x, *ends):
                    jumpers.append((net, x, *ends))
                    return x
                continue
            mirror_ends = (low(partner, -x), high(partner, -x))
            if free(x, *ends) and free(-x, *mirror_ends):
                jumpers.append((net, x, *ends))
                jumpers.append((partner, -x, *mirror_ends))
                return x
    raise SystemExit(f"slicer.py: no room for the {net} jumper")


def rail(y):
    return lambda net, x: y


spans_n, spans_p, spans_a = ch_n.spans(), ch_p.spans(), ch_a.spans()
done = set()
for net in sorted(set(spans_n) & set(spans_p)):
    if net in done:
        continue
    partner = SWAP.get(net) if SWAP.get(net) in spans_n else None
    if partner is None and net not in CLOCK:
        partner = net
    add_jumper(net, want_x(spans_n[net], spans_p[net]), ch_n.y, ch_p.y, partner)
    done |= {net, partner}
# preamplifier's outputs and tail, from its channel up to the PMOS channel
add_jumper("PA1", -2.75, ch_a.y, ch_p.y, "PA2")
add_jumper("PT", want_x(spans_a["PT"], spans_p["PT"]), ch_a.y, ch_p.y, "PT")
# VDD shields on both sides of PA1 and PA2, and VSS to the preamplifier's channel, from the rails
vdd_x = add_jumper("VDD", 6.0, lambda net, x: ch_p.y("VDD_SHIELD", x), rail(sum(vdd_rail) / 2), "VDD")
vss_x = add_jumper("VSS", 6.0, ch_a.y, rail(sum(vss_rail) / 2), "VSS")
# PA1 and PA2 alike in length, with their shields beyond them
reach = max([abs(x) for net, x, lo, hi in jumpers if net in ("PA1", "PA2")]
            + [abs(x) for net, x, local in row_p.pins if net in ("PA1", "PA2")])
even = [(net, x) for net in ("PA1", "PA2") for x in (-reach, reach)]
even += [(net, x) for net in ("VDD", "VDD_SHIELD") for x in (-reach - 0.5, reach + 0.5, vdd_x, -vdd_x)]


def landing(channel):
    """Jumper ends on a channel's tracks."""
    found = []
    for net, x, lo, hi in jumpers:
        if net in channel.track and lo - 1e-6 <= channel.y(net, x) <= hi + 1e-6:
            found.append((net, x))
    return found


# resistor band: each segment lies along x, rows up from the bottom

ROWS = 2 * RES_COUNT + 2
band_top = ch_a.far() - 1.2
band_bottom = band_top - ROWS * RES_PITCH
head_x = RES_SEG / 2 + 0.28         # heads at -head_x and +head_x
VSS_RISE = head_x + 1.1             # VSS on Metal2, to the nearest track
PA_RISE = head_x + 1.65             # PA1 and PA2 on Metal1, across the VSS track
band_rises = []                     # (net, x, y from, layer) up to the channel


def row_y(p):
    return band_bottom + p * RES_PITCH + 0.25


for p in range(ROWS):
    top.add(gdstk.Reference(cells["rhigh"], (RES_SEG / 2, band_bottom + p * RES_PITCH), rotation=math.pi / 2))


def to_vss(p, side, layer):
    """A head of row p to the VSS riser on its side; an A head or a dummy on Metal1, a B head on Metal2."""
    x, y = side * head_x, row_y(p)
    if layer == M1:
        rect(M1, min(x, side * VSS_RISE), y - 0.1, max(x, side * VSS_RISE), y + 0.1)
        via1(side * VSS_RISE, y)
    else:
        via1(x, y)
        rect(M2, min(x, side * VSS_RISE), y - 0.13, max(x, side * VSS_RISE), y + 0.13)


# dummies shorted to VSS at both ends
for p in (0, ROWS - 1):
    rect(M1, -head_x, row_y(p) - 0.13, head_x, row_y(p) + 0.13)
    for side in (-1, 1):
        to_vss(p, side, M1)

# chains: A from PA1 at the left of row 1 up the odd rows, B from PA2 at the right of row 2N
# down the even rows; each link passes a head of the other chain
for chain in ("A", "B"):
    rows = [1 + 2 * k if chain == "A" else 2 * RES_COUNT - 2 * k for k in range(RES_COUNT)]
    first_side = -1 if chain == "A" else 1
    for k in range(RES_COUNT - 1):
        side = -first_side if k % 2 == 0 else first_side
        ya, yb = sorted((row_y(rows[k]), row_y(rows[k + 1])))
        if chain == "A":
            # Metal1 beyond the heads
            beyond = side * (head_x + 0.55)
            for y in (ya, yb):
                rect(M1, min(side * head_x, beyond), y - 0.1, max(side * head_x, beyond), y + 0.1)
            rect(M1, beyond - 0.1, ya - 0.1, beyond + 0.1, yb + 0.1)
        else:
            # Metal2 over the heads
            via1(side * head_x, ya)
            via1(side * head_x, yb)
            rect(M2, side * head_x - 0.13, ya - 0.145, side * head_x + 0.13, yb + 0.145)
    # the free end of the last segment to VSS
    last_side = first_side if RES_COUNT % 2 == 0 else -first_side
    to_vss(rows[-1], last_side, M1 if chain == "A" else M2)
    # the terminal out to its riser, which starts at row 1 on both sides so they match
    y = row_y(rows[0])
    rect(M1, min(first_side * head_x, first_side * PA_RISE), y - 0.1,
         max(first_side * head_x, first_side * PA_RISE), y + 0.1)
    band_rises.append(("PA1" if chain == "A" else "PA2", first_side * PA_RISE, row_y(1) - 0.1, M1))
for side in (-1, 1):
    band_rises.append(("VSS", side * VSS_RISE, row_y(0) - 0.13, M2))


# channels and their stubs

row_p.draw()
row_n.draw()
row_a.draw()
ch_n.draw(landing(ch_n))
ch_p.draw(landing(ch_p) + even)
# every track across the band, so the order's mirror holds over the whole length
ch_a.draw(landing(ch_a)
          + [(net, x) for net, x, y, layer in band_rises]
          + [(net, x) for net in ("PT", "VSS_SHIELD", "PA1", "PA2", "VSS") for x in (-PA_RISE, PA_RISE)]
          + [(net, x) for net in ("INP", "INN") for x in row_a.extent])
for net, x, y, layer in band_rises:
    y1 = ch_a.y(net, x)
    if layer == M1:
        rect(M1, x - 0.1, y, x + 0.1, y1 + 0.145)
        stubs.append((net, x - 0.1, y, x + 0.1, y1 + 0.145))
        via1(x, y1)
    else:
        rect(M2, x - 0.13, y, x + 0.13, y1)

for net, x, lo, hi in jumpers:
    rect(M3, x - 0.13, lo - 0.145, x + 0.13, hi + 0.145)
    via2(x, lo, pad=True)
    via2(x, hi, pad=True)
for x in (vss_x, -vss_x):
    via1(x, sum(vss_rail) / 2)
    via2(x, ch_a.y("VSS_SHIELD", x), pad=True)
for x in (vdd_x, -vdd_x):
    via1(x, sum(vdd_rail) / 2)
    via2(x, ch_p.y("VDD", x), pad=True)


# rails and wells

left = min(row_p.extent[0], row_n.extent[0], -PA_RISE) - 1.0
right = max(row_p.extent[1], row_n.extent[1], PA_RISE) + 1.0


def rail_strip(y0, y1, kind):
    rect(M1, left, y0, right, y1)
    cell = cells[kind]
    step = TAP_W if kind == "ntap" else 0.78
    count = max(2, int((right - left) / 10.0) + 1)
    for k in range(count):
        x = left + TAP_INSET + k * (right - left - 2 * TAP_INSET - step) / (count - 1)
        draw.place(cell, x, y0)


rail_strip(min(vdd_rail), max(vdd_rail), "ntap")
rail_strip(min(vss_rail), max(vss_rail), "ptap")
rect(NWELL, left - TAP_INSET, min(vdd_rail) - TAP_INSET, right + TAP_INSET, max(vdd_rail) + TAP_INSET)

for row in (row_p, row_a):
    depth = row.depth()
    for net, x0, x1 in row.wells:
        if net == "VDD":
            row.rect(NWELL, x0 - WELL_MARGIN, depth + WELL_MARGIN, x1 + WELL_MARGIN, -row.rail_gap)
        else:
            row.rect(NWELL, x0 - TAP_INSET, depth + WELL_MARGIN, x1 + TAP_INSET, -TAP_INSET)
    # one pSD over each run of devices between taps and wells
    run = []
    for item, x in row.placed + [(None, None)]:
        if item is None or item["kind"] == "tap" or (run and x - run[-1][1] - width(run[-1][0]) > 1.0):
            if run:
                x0 = run[0][1] - 0.3
                x1 = run[-1][1] + width(run[-1][0]) + 0.3
                row.rect(PSD, x0, -0.3, x1, max(geo[cell_name(i)]["y1"] for i, _ in run) + 0.3)
            run = []
        if item is not None and item["kind"] != "tap":
            run.append((item, x))


# ports

draw.label(M1, "VDD", left + 0.5, sum(vdd_rail) / 2)
draw.label(M1, "VSS", left + 0.5, sum(vss_rail) / 2)
for channel, net in ((ch_n, "CLK"), (ch_n, "OUT"), (ch_p, "IBIAS"), (ch_a, "INP"), (ch_a, "INN")):
    channel.label(net)


# spacing of the Metal1 stubs of different nets

kit.check_stubs("slicer.py", stubs)

kit.write(top, OUT)
