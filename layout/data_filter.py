# Data filter layout
#
# From the top: the VDD rail, a side track, the PMOS row, one channel of Metal2 tracks, the NMOS
# row, a side track, the VSS rail, and a band with the data resistor XR1 and the two 1.2 pF
# capacitors XC1 (DAT) and XC2 (AVG) side by side. Each PMOS sits over the NMOS of its gate, so a
# row terminal goes straight on Metal1 to its rail or to its net's track.
#
# Along the rows: the clock delay, the sample phase gate, the share phase gate, SMPB's driver, the
# TRACK inverter, the track gate, SMP's driver, the switch pair round CS, SHR's and SHRB's
# drivers. CS is one Metal1 strip between the pairs' inner columns, with a via stack in the NMOS
# row up to the share capacitor XC3 over that row. The switches' gates are contacted on the rail
# side and reach their drivers on the side tracks, so SMP, SMPB, SHR and SHRB stay out of the
# channel, away from CS, DAT and AVG.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import POLY, CONT, M1, M2, M5, TM1, NWELL, PSD, geometry, mos_name  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/data_filter.gds"

STUB_W = 0.16
TRACK_W = 0.26
TRACK_PITCH = 0.5
RAIL_GAP = 1.6      # device Activ to tap Activ, with a side track between
SIDE = -1.0         # side track, local y between a row and its rail
TAP_H = 0.78
GAP = 0.6           # Activ to Activ between slots
CLOSE = 0.39        # PMOS and NMOS pins nearer than this need ordered tracks
# The switch gates run on side tracks between each row and its rail, away from DAT, AVG and CS:
# SMP and SHR under the NMOS row, SMPB and SHRB over the PMOS row. A driver's output in the other
# row crosses the channel on one Metal1 strip at its own column.
SIDE_NETS = {"n": {"SMP", "SHR"}, "p": {"SMPB", "SHRB"}}
# DAT and AVG below the logic's tracks, each past an empty track
TIERS = [["DAT"], ["AVG"]]
RES_PITCH = 0.8     # resistor segments; pSD of neighbouring heads merges
RES_SEG = 24.55     # 20 segments make 491 um
RES_COUNT = 20
BIG = 28.3          # XC1 and XC2 side
SHARE = 2.3         # XC3 side

top = gdstk.Cell("data_filter")
draw = kit.Drawing(top)
rect, via1, via2 = draw.rect, draw.via1, draw.via2
stubs = []          # (net, x0, y0, x1, y1) of the Metal1 stubs, checked for spacing at the end


# devices: columns from left to right, gate pad left, right or at the gate's centre

def dev(kind, w, l, cols, gate, pad="left"):
    """pad: left, right or centre on the channel side, or rail for one on the rail side."""
    return dict(kind=kind, w=w, l=l, cols=cols, gate=gate, pad=pad)


def slot(p, n, gap=GAP):
    """A PMOS over an NMOS, gate centres aligned when both pads sit there."""
    shift = (n["l"] - p["l"]) / 2 if p["pad"] == n["pad"] == "centre" else 0.0
    return dict(p=p, n=n, p_shift=shift, gap=gap)


SLOTS = [
    # clock delay, two long-L inverters
    slot(dev("p", 0.15, 8, ["VDD", "CLKB"], "CLK", "centre"), dev("n", 0.15, 8, ["VSS", "CLKB"], "CLK", "centre")),
    slot(dev("p", 0.15, 8, ["VDD", "CLKD"], "CLKB", "centre"), dev("n", 0.15, 8, ["VSS", "CLKD"], "CLKB", "centre")),
    # sample phase: NOR of CLK and CLKD, then its inverter
    slot(dev("p", 0.3, 0.13, ["VDD", "SA1"], "CLK"), dev("n", 0.15, 0.13, ["VSS", "SMPF"], "CLK")),
    slot(dev("p", 0.3, 0.13, ["SA1", "SMPF"], "CLKD"), dev("n", 0.15, 0.13, ["SMPF", "VSS"], "CLKD")),
    slot(dev("p", 0.3, 0.13, ["VDD", "SMPFB"], "SMPF"), dev("n", 0.15, 0.13, ["VSS", "SMPFB"], "SMPF")),
    # share phase: AND of CLK and CLKD, then its inverter
    slot(dev("p", 0.3, 0.13, ["VDD", "SHRFB"], "CLK"), dev("n", 0.3, 0.13, ["VSS", "SB1"], "CLK")),
    slot(dev("p", 0.3, 0.13, ["SHRFB", "VDD"], "CLKD"), dev("n", 0.3, 0.13, ["SB1", "SHRFB"], "CLKD")),
    slot(dev("p", 0.3, 0.13, ["VDD", "SHRF"], "SHRFB"), dev("n", 0.15, 0.13, ["VSS", "SHRF"], "SHRFB")),
    # sample drivers
    slot(dev("p", 0.15, 4, ["VDD", "SMPB"], "SMPF", "centre"), dev("n", 0.15, 8, ["VSS", "SMPB"], "SMPF", "centre")),
    # TRACK inverter and the track gate
    slot(dev("p", 0.3, 0.13, ["VDD", "TRACKB"], "TRACK"), dev("n", 0.15, 0.13, ["VSS", "TRACKB"], "TRACK")),
    slot(dev("p", 0.6, 0.13, ["AVG", "DAT"], "TRACKB"), dev("n", 1, 0.13, ["AVG", "DAT"], "TRACK")),
    # SMP's driver beside its switch, since SMP's wiring slows the NMOS switch's edge
    slot(dev("p", 0.15, 4, ["VDD", "SMP"], "SMPFB", "centre"), dev("n", 0.15, 6, ["VSS", "SMP"], "SMPFB", "centre")),
    # switch pair, mirrored about CS, gates contacted on the rail side
    slot(dev("p", 0.15, 0.13, ["DAT", "CS"], "SMPB", "rail"), dev("n", 0.15, 0.13, ["DAT", "CS"], "SMP", "rail"),
         gap=0.3),
    slot(dev("p", 0.15, 0.13, ["CS", "AVG"], "SHRB", "rail"), dev("n", 0.15, 0.13, ["CS", "AVG"], "SHR", "rail"),
         gap=1.3),
    # share drivers, the sample drivers mirrored
    slot(dev("p", 0.15, 4, ["SHR", "VDD"], "SHRFB", "centre"), dev("n", 0.15, 6, ["SHR", "VSS"], "SHRFB", "centre")),
    slot(dev("p", 0.15, 4, ["SHRB", "VDD"], "SHRF", "centre"), dev("n", 0.15, 8, ["SHRB", "VSS"], "SHRF", "centre")),
]


# kit cells

specs = {}
for s in SLOTS:
    for item in (s["p"], s["n"]):
        specs[mos_name(item["kind"], item["w"], item["l"])] = kit.mos(item["kind"], item["w"], item["l"])
specs["ntap"] = kit.ntap()
specs["ptap"] = kit.ptap()
specs["rppd"] = kit.rppd(0.5, RES_SEG)
specs["cap_big"] = kit.cmim(BIG, BIG)
specs["cap_share"] = kit.cmim(SHARE, SHARE)
specs["stack_m5"] = kit.via_stack("Metal1", "Metal5")
specs["stack_cs"] = kit.via_stack("Metal1", "TopMetal1")
specs["stack_tm1"] = kit.via_stack("Metal3", "TopMetal1")
cells = kit.kit_cells(specs)
geo = {name: geometry(cell) for name, cell in cells.items() if name.startswith(("nmos", "pmos"))}


# rows

class Row(kit.RowFrame):
    """A device row. Local y 0 is the bottom of the Activ."""

    def __init__(self, sign, rail, side, other_side):
        super().__init__(draw, stubs, 0.0, sign)
        self.rail = rail
        self.side, self.other_side = side, other_side
        self.items = []     # (item, x)
        self.pins = []      # (net, x, local y where the stub starts)
        self.side_pins = []     # the same, to this row's side track
        self.through = []       # the same, across the channel to the other row's side track
        self.cs = []        # x of the CS columns
        self.top = 0.0      # furthest local y of a gate pad
        self.extent = [1e9, -1e9]

    def pad_x(self, item, x):
        g = geo[mos_name(item["kind"], item["w"], item["l"])]
        if item["pad"] == "left":
            return x + g["cols"][0] - 0.4
        if item["pad"] == "right":
            return x + g["cols"][1] + 0.4
        (gx0, gx1), = g["gates"]
        return x + (gx0 + gx1) / 2

    def place(self, item, x):
        """Records a device and its pins; the shapes follow once the base is known."""
        g = geo[mos_name(item["kind"], item["w"], item["l"])]
        self.items.append((item, x))
        self.extent = [min(self.extent[0], x + g["x0"]), max(self.extent[1], x + g["x1"])]
        for col, net in zip(g["cols"], item["cols"]):
            if net == "CS":
                self.cs.append(x + col)
            elif net in self.side:
                self.side_pins.append((net, x + col, g["m1_y0"] + 0.05))
            elif net in self.other_side:
                self.through.append((net, x + col, g["m1_y1"] - 0.05))
            elif net != self.rail:
                self.pins.append((net, x + col, g["m1_y1"] - 0.05))
        if item["pad"] == "rail":
            if item["gate"] not in self.side:
                raise SystemExit(f"data_filter.py: {item['gate']} has no side track in its row")
            self.side_pins.append((item["gate"], self.pad_x(item, x), -0.37))
            return
        pad_y = g["y1"] + 0.22
        self.pins.append((item["gate"], self.pad_x(item, x), pad_y + 0.1))
        self.top = max(self.top, pad_y + 0.3)

    def draw(self):
        for item, x in self.items:
            name = mos_name(item["kind"], item["w"], item["l"])
            g = geo[name]
            draw.place(cells[name], x, self.base, mirror=self.sign < 0)
            for col, net in zip(g["cols"], item["cols"]):
                if net == self.rail:
                    self.stub(net, x + col, -RAIL_GAP, g["m1_y0"] + 0.05)
            (gx0, gx1), = g["gates"]
            pad_x, pad_y = self.pad_x(item, x), g["y1"] + 0.22
            if item["pad"] == "rail":
                self.rect(POLY, x + gx0, g["poly_y0"] + 0.01, x + gx1, -0.52)
                self.rect(POLY, pad_x - 0.15, -0.52, pad_x + 0.15, -0.22)
                self.rect(CONT, pad_x - 0.08, -0.45, pad_x + 0.08, -0.29)
                self.rect(M1, pad_x - 0.08, -0.5, pad_x + 0.08, -0.24)
                continue
            self.rect(POLY, x + gx0, g["poly_y1"] - 0.01, x + gx1, pad_y + 0.3)
            self.rect(POLY, min(pad_x - 0.15, x + gx0), pad_y, max(pad_x + 0.15, x + gx1), pad_y + 0.3)
            self.rect(CONT, pad_x - 0.08, pad_y + 0.07, pad_x + 0.08, pad_y + 0.23)
            self.rect(M1, pad_x - 0.08, pad_y + 0.02, pad_x + 0.08, pad_y + 0.28)

    def rail_strip(self, x0, x1, kind, inset=0.3):
        self.rect(M1, x0, -RAIL_GAP, x1, -RAIL_GAP - TAP_H)
        width = 1.0 if kind == "ntap" else 0.78
        count = max(2, int((x1 - x0) / 10.0) + 1)
        for k in range(count):
            x = x0 + inset + k * (x1 - x0 - 2 * inset - width) / (count - 1)
            y = self.base - RAIL_GAP - TAP_H if self.sign > 0 else self.base + RAIL_GAP
            draw.place(cells[kind], x, y)


pmos = Row(-1, "VDD", SIDE_NETS["p"], SIDE_NETS["n"])
nmos = Row(+1, "VSS", SIDE_NETS["n"], SIDE_NETS["p"])


# x plan

X0 = 1.5
x = X0
for s in SLOTS:
    gp = geo[mos_name(s["p"]["kind"], s["p"]["w"], s["p"]["l"])]
    gn = geo[mos_name(s["n"]["kind"], s["n"]["w"], s["n"]["l"])]
    pmos.place(s["p"], x + s["p_shift"])
    nmos.place(s["n"], x)
    x += max(gn["x1"], s["p_shift"] + gp["x1"]) + s["gap"]
right_end = x - SLOTS[-1]["gap"]
x_cs = sum(nmos.cs) / 2
if abs(sum(pmos.cs) / 2 - x_cs) > 1e-6:
    raise SystemExit("data_filter.py: the two switch pairs are not aligned")


# band plan: XR1, the DAT stack, XC1 and XC2, about CS

DAT_TAB = x_cs - 3.6    # XC1's TopMetal1 tab, 1.64 um clear of XC3's
AVG_TAB = x_cs + 5.6    # XC2's, the same on the other side of XC3's bridge
xc1_x0 = DAT_TAB + 1.6 - BIG
xc2_x0 = AVG_TAB - 1.6
dat_stack_x = xc1_x0 - 1.25
res_x0 = dat_stack_x - 1.3 - (RES_COUNT - 1) * RES_PITCH - 0.25
if res_x0 < 0.5:
    raise SystemExit(f"data_filter.py: the resistor starts at {res_x0:.2f}, left of the block")


# channel: track order from the PMOS row down

spans = {}
for row in (pmos, nmos):
    for net, px, local in row.pins:
        spans.setdefault(net, []).append(px)
spans["DAT"].append(DAT_TAB)
spans["AVG"].append(AVG_TAB)

# A PMOS pin near an NMOS pin of another net needs its track nearer the PMOS row.
above = set()
for net_p, xp, _ in pmos.pins:
    for net_n, xn, _ in nmos.pins:
        if net_p != net_n and abs(xp - xn) < CLOSE:
            above.add((net_p, net_n))

track = {}
tracks = []         # per track, the spans on it
tiered = [net for tier in TIERS for net in tier]
left = set(spans) - set(tiered)
for step in range(len(left)):
    ready = [n for n in left if all(a in track for a, b in above if b == n)]
    if not ready:
        raise SystemExit(f"data_filter.py: the track order has a cycle among {sorted(left)}: {sorted(above)}")
    net = min(ready, key=lambda n: (min(spans[n]), n))
    x0, x1 = min(spans[net]) - 0.3, max(spans[net]) + 0.3
    least = max([track[a] + 1 for a, b in above if b == net], default=0)
    for k in range(least, len(tracks) + 1):
        if k == len(tracks):
            tracks.append([])
        if all(x1 + 0.3 < o0 or o1 + 0.3 < x0 for o0, o1 in tracks[k]):
            tracks[k].append((x0, x1))
            track[net] = k
            break
    left.remove(net)
for tier in TIERS:
    tracks += [[], []]
    for net in tier:
        x0, x1 = min(spans[net]) - 0.3, max(spans[net]) + 0.3
        if any(not (x1 + 0.3 < o0 or o1 + 0.3 < x0) for o0, o1 in tracks[-1]):
            raise SystemExit(f"data_filter.py: {net} overlaps another net of its tier")
        tracks[-1].append((x0, x1))
        track[net] = len(tracks) - 1
for a, b in above:
    if track[a] >= track[b]:
        raise SystemExit(f"data_filter.py: a {a} pin of the PMOS row sits over a {b} pin, whose track is nearer")


# y plan, from the NMOS row up

nmos.base = 0.0
cs_y = nmos.y(0.3 + 0.21 + 0.31)                    # CS stack in the NMOS row, under the first track
first_y = nmos.y(max(nmos.top, 0.82 + 0.31) + 0.6)  # the track nearest the NMOS row
track_y = {net: first_y + (len(tracks) - 1 - k) * TRACK_PITCH for net, k in track.items()}
top_track = first_y + (len(tracks) - 1) * TRACK_PITCH
pmos.base = top_track + 0.6 + pmos.top
vss_rail = (nmos.y(-RAIL_GAP - TAP_H), nmos.y(-RAIL_GAP))
vdd_rail = (pmos.y(-RAIL_GAP), pmos.y(-RAIL_GAP - TAP_H))
band_top = vss_rail[0] - 1.2


# rows, rails, wells

pmos.draw()
nmos.draw()
rail_x0, rail_x1 = min(res_x0, X0) - 0.9, max(right_end, xc2_x0 + BIG) + 1.0
pmos.rail_strip(rail_x0, rail_x1, "ntap", inset=1.0)
nmos.rail_strip(rail_x0, rail_x1, "ptap")
rect(NWELL, rail_x0 - 0.3, pmos.y(1.3), rail_x1 + 0.3, pmos.y(-RAIL_GAP - TAP_H - 1.3))
pmos.rect(PSD, pmos.extent[0] - 0.3, -0.3, pmos.extent[1] + 0.3, 0.75)


# channel stubs, vias and tracks

vias = []           # (net, x); a PMOS and an NMOS pin of one net a few tens of nm apart share one
for row in (pmos, nmos):
    for net, px, local in row.pins:
        y = track_y[net]
        end = (y - row.base) * row.sign + 0.145
        row.stub(net, px, local, end)
        if abs(row.y(local) - y) < 0.5:
            # short stub widened to the least Metal1 area
            rect(M1, px - 0.13, min(row.y(local), y), px + 0.13, max(row.y(local), y))
        if not any(net == other and abs(px - ox) < 0.4 for other, ox in vias):
            via1(px, y)
            vias.append((net, px))
for net, xs in spans.items():
    y = track_y[net]
    rect(M2, min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)


# side tracks: the switch gates and their drivers

side_spans = {}
for row, other in ((pmos, nmos), (nmos, pmos)):
    for net, px, local in row.side_pins:
        row.stub(net, px, local, SIDE - 0.145)
        via1(px, row.y(SIDE))
        side_spans.setdefault((row, net), []).append(px)
    for net, px, local in row.through:
        if any(abs(px - vx) < 0.45 for _, vx in vias):
            raise SystemExit(f"data_filter.py: {net} crosses the channel too near a via at {px:.2f}")
        y0, y1 = sorted((row.y(local), other.y(SIDE - 0.145)))
        rect(M1, px - STUB_W / 2, y0, px + STUB_W / 2, y1)
        stubs.append((net, px - STUB_W / 2, y0, px + STUB_W / 2, y1))
        via1(px, other.y(SIDE))
        side_spans.setdefault((other, net), []).append(px)
for (row, net), xs in side_spans.items():
    y = row.y(SIDE)
    rect(M2, min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)
for row in (pmos, nmos):
    on_row = sorted((min(xs), max(xs), net) for (r, net), xs in side_spans.items() if r is row)
    for (a0, a1, na), (b0, b1, nb) in zip(on_row, on_row[1:]):
        if b0 - a1 < 1.0:
            raise SystemExit(f"data_filter.py: side tracks {na} and {nb} overlap")


# CS: the inner columns joined in each row, one strip between the rows, the stack to XC3

for row, reach in ((nmos, cs_y), (pmos, None)):
    xa, xb = min(row.cs), max(row.cs)
    far = (reach - row.base) * row.sign + 0.31 if reach is not None else 0.75
    for cx in row.cs:
        row.rect(M1, cx - 0.08, 0.2, cx + 0.08, far)
    row.rect(M1, xa - 0.08, 0.45, xb + 0.08, far)
rect(M1, x_cs - 0.1, cs_y, x_cs + 0.1, pmos.y(0.75))
stubs.append(("CS", x_cs - 0.35, nmos.y(0.2), x_cs + 0.35, pmos.y(0.2)))
draw.place(cells["stack_cs"], x_cs, cs_y)
share_x0 = x_cs + 1.25
share_y0 = cs_y - SHARE / 2
draw.place(cells["cap_share"], share_x0, share_y0)
rect(TM1, x_cs - 0.82, cs_y - 0.82, share_x0 + 1.78, cs_y + 0.82)
# XC3's bottom plate down to the VSS rail
vss_y = sum(vss_rail) / 2
share_tab = share_x0 + SHARE / 2
rect(M5, share_tab - 0.5, vss_y - 0.35, share_tab + 0.5, share_y0 - 0.5)
draw.place(cells["stack_m5"], share_tab, vss_y)


# band: XR1, XC1, XC2

res_y0 = band_top - 0.45 - RES_SEG
heads = [res_x0 + k * RES_PITCH for k in range(RES_COUNT)]
for hx in heads:
    draw.place(cells["rppd"], hx, res_y0)
head_low, head_high = res_y0 - 0.28, res_y0 + RES_SEG + 0.28
for k in range(RES_COUNT - 1):
    y = head_low if k % 2 == 0 else head_high
    rect(M1, heads[k] + 0.02, y - 0.15, heads[k + 1] + 0.48, y + 0.15)
# IN at the first segment's top head, DAT at the last's
in_head = (heads[0] + 0.25, head_high)
dat_head = (heads[-1] + 0.25, head_high)

cap_y0 = band_top - 1.0 - BIG
draw.place(cells["cap_big"], xc1_x0, cap_y0)
draw.place(cells["cap_big"], xc2_x0, cap_y0)

# XR1's DAT end to XC1's top plate: Metal1 to a stack beside XC1, TopMetal1 across
stack_y = cap_y0 + BIG - 2.5
rect(M1, dat_head[0] - 0.23, dat_head[1] - 0.15, dat_stack_x + 0.13, dat_head[1] + 0.15)
rect(M1, dat_stack_x - 0.13, stack_y, dat_stack_x + 0.13, dat_head[1] + 0.15)
draw.place(cells["stack_cs"], dat_stack_x, stack_y)
rect(TM1, dat_stack_x - 0.82, stack_y - 0.82, xc1_x0 + 2.0, stack_y + 0.82)

# bottom plates up to the VSS rail
for bx in (xc1_x0 + 2.0, xc2_x0 + BIG - 2.0):
    rect(M5, bx - 0.5, cap_y0 + BIG, bx + 0.5, vss_y + 0.35)
    draw.place(cells["stack_m5"], bx, vss_y)

# top plates up to the DAT and AVG tracks
for tab, net in ((DAT_TAB, "DAT"), (AVG_TAB, "AVG")):
    y = track_y[net]
    rect(TM1, tab - 0.82, cap_y0 + BIG - 1.0, tab + 0.82, y + 0.82)
    draw.place(cells["stack_tm1"], tab, y)
    via2(tab, y, pad=True)


# ports

draw.label(M1, "VDD", rail_x0 + 1.5, sum(vdd_rail) / 2)
draw.label(M1, "VSS", rail_x0 + 1.5, vss_y)
draw.label(M1, "IN", *in_head)
for net in ("TRACK", "CLK", "DAT", "AVG"):
    xs = spans[net]
    draw.label(M2, net, (min(xs) + max(xs)) / 2, track_y[net])


# spacing of the Metal1 stubs of different nets

kit.check_stubs("data_filter.py", stubs)

print("data_filter.py: tracks from the PMOS row: " +
      ", ".join(f"{k}: {' '.join(sorted(n for n, t in track.items() if t == k))}" for k in range(len(tracks))))
kit.write(top, OUT)
