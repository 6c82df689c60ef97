import math
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES (um)
CUT = 0.17             # licon and mcon
VIA_CUT = 0.15
CUT_PITCH = 0.34
DIFF_CUT = 0.06        # diffusion around its contacts
GATE_END = 0.13        # poly past diffusion
IMPLANT = 0.125
LI_END = 0.08
M1_END = 0.06
PAD = 0.26             # metal width at a via
WIRE = 0.14            # metal width between vias, for less coupling
VIA_END = 0.085
VIA_END_M1 = 0.17      # met1 past a via's centre, for the minimum met1 area
TRACK_PITCH = 0.40
CUT_OFFSET = 0.185     # licon centre from its met1 column, 0.055 clear of the gate
SLOT = 1.20            # one transistor pair, three columns 0.4 apart
GAP = 0.40             # between the reset gate and each half

# ROWS (y of the cell, um)
PTAP = (0.20, 0.54)
NTAP = (6.37, 6.71)
VSS_RAIL = (0.10, 0.62)
VDD_RAIL = (6.33, 6.85)
N_TOP = 2.84           # nfets hang down from here, pfets stand up from P_BOTTOM
P_BOTTOM = 4.10
GATE_Y = 3.47          # contact of a gate that both devices share
GATE_Y_N = 3.20        # the two contacts of a slot whose devices differ in gate
GATE_Y_P = 3.74
TRACK0 = 1.07
WELL_BOTTOM = 3.85
CELL_TOP = 6.95

# The met2 tracks run over both rows. Nets on pfets alone lie high, nets on nfets alone low,
# and nets that a shared gate or drain carries near the gate row. Nets that share a height
# never meet. The reset loop (q, rst, rstb, x, pre) keeps to the middle tracks and short spans
# because every femtofarad on it lengthens the overlap.
TRACK = {
    "b1": 0, "r1": 0, "enb": 0,
    "f2": 1, "x1": 1,
    "rstx": 2, "vdd": 2,
    "qup": 4, "clk": 4, "out": 4,
    "pre": 5, "pass": 5, "d1": 5, "ot": 5,
    "rstb": 6, "rstlate": 6, "x": 6, "ref": 6, "fb": 6, "ind": 6, "oa": 6,
    "qs": 7,
    "qdn": 8, "blk": 8, "outb": 8,
    "rst": 10, "b3": 10, "vss": 10,
    "b2": 11, "en": 11,
    "f1": 12,
}
TRACK_BETWEEN = (5, 7)   # tracks level with the gate row, reached on li

# ref and fb rise from the via on their gate contacts to met3 and run over the grounded tracks 3
# and 9, the same distance below and above the gate row, so that both see the same wire.
UPPER = {"ref": 2.95, "fb": 9.05}

# GROUNDED TRACKS
# Tracks 3 and 9 run the whole cell beside qup, qdn, rstx and rst, and track 7 runs under qdn
# as far as the qs nodes. An empty track would still pass about 60 % of the coupling between
# the halves.
RAILS = (
    (3, 25.4, "vss", 25.4),   # track, reach and tie column from the axis, on each side
    (9, 25.4, "vdd", 24.6),
    (7, 12.2, "vdd", 5.0),
)

# met3 shields on both sides of the ref and fb runs, in tracks, all on vss. The inner two are
# cut at each run's own risers and joined to the outer two beyond the runs' ends.
SHIELDS = (1.45, 4.45, 7.55, 10.55)
FENCE_TOP = 3.85
PORTS = ("ref", "fb", "en", "up", "upb", "dn", "dnb", "vdd", "vss")


# DRAWING HELPERS

def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((round(x1, 3), round(x2, 3)))
    y1, y2 = sorted((round(y1, 3), round(y2, 3)))
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_column(cell, x, y1, y2):
    # licon cuts centred on a diffusion edge from y1 to y2, at the pitch that fits
    count = max(1, int((y2 - y1 - 2 * DIFF_CUT - CUT) / CUT_PITCH + 1e-6) + 1)
    span = count * CUT + (count - 1) * (CUT_PITCH - CUT)
    first = (y1 + y2) / 2 - span / 2 + CUT / 2
    cuts = [first + i * CUT_PITCH for i in range(count)]
    for y in cuts:
        square(cell, LICON, x, y, CUT)
    return cuts


def track_y(name):
    return TRACK0 + TRACK_PITCH * TRACK[name]


def between_rows(net, facing, kind):
    # A met1 stub from a contact to a track between the rows would pass under qup or qdn, whose
    # tracks lie level with the contacts, so li takes the terminal to its track wherever it
    # keeps 0.17 um from the li of the device facing it in the same column.
    if not isinstance(net, tuple) or not TRACK_BETWEEN[0] <= TRACK[net[1]] <= TRACK_BETWEEN[1]:
        return False
    if facing == net:
        return True
    y = track_y(net[1])
    if isinstance(facing, tuple) and TRACK_BETWEEN[0] <= TRACK[facing[1]] <= TRACK_BETWEEN[1]:
        other = track_y(facing[1])
        return abs(y - other) >= 2 * (CUT / 2 + LI_END) + 0.17
    if kind == "p":
        return y - (CUT / 2 + LI_END) - 0.17 >= N_TOP + LI_END - DIFF_CUT
    return y + (CUT / 2 + LI_END) + 0.17 <= P_BOTTOM - LI_END + DIFF_CUT


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("pfd")
        self.pins = {}     # net -> (track name, [x of each via])
        self.columns = []  # (x, y1, y2, net) of every vertical met1 piece
        self.rails = []    # (track, x1, x2, net) of every grounded track

    def pin(self, net, x):
        name, track = net
        xs = self.pins.setdefault(name, (track, []))[1]
        if x not in xs:
            xs.append(x)
            square(self.cell, VIA, x, track_y(track), VIA_CUT)

    def stub(self, x, y1, y2, net):
        # met1 from a contact pad (y1 to y2) up or down to the net's track, with its via
        y_track = track_y(net[1])
        box(self.cell, MET1, x - PAD / 2, y1, x + PAD / 2, y2)
        box(self.cell, MET1, x - PAD / 2, y_track - VIA_END_M1, x + PAD / 2, y_track + VIA_END_M1)
        low, high = min(y1, y_track - VIA_END_M1), max(y2, y_track + VIA_END_M1)
        gap = max(y1, y_track - VIA_END_M1) - min(y2, y_track + VIA_END_M1)
        width = PAD if gap < 0.3 else WIRE  # a short neck would leave a notch under 0.14 um
        box(self.cell, MET1, x - width / 2, low, x + width / 2, high)
        self.columns.append((x, low, high, net[0]))
        self.pin(net, x)

    def gate_contact(self, x, y, net):
        c = self.cell
        box(c, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        square(c, LICON, x, y, CUT)
        box(c, LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
        square(c, MCON, x, y, CUT)
        self.stub(x, y - 0.17, y + 0.17, net)

    def terminal(self, kind, x_column, x_cut, y1, y2, net, reach=False):
        # contact column on one side of a gate, tied to a rail or taken to a track
        c = self.cell
        cuts = contact_column(c, x_cut, y1, y2)
        low, high = cuts[0] - CUT / 2 - LI_END, cuts[-1] + CUT / 2 + LI_END
        if net in ("vdd", "vss"):
            if kind == "p":
                high = NTAP[1] - 0.005
            else:
                low = PTAP[0] + 0.005
            box(c, LI, x_cut - CUT / 2, low, x_cut + CUT / 2, high)
            return
        box(c, LI, min(x_column - CUT / 2, x_cut - CUT / 2), low,
            max(x_column + CUT / 2, x_cut + CUT / 2), high)
        if reach:
            y = track_y(net[1])
            box(c, LI, x_column - CUT / 2, min(low, y - CUT / 2 - LI_END),
                x_column + CUT / 2, max(high, y + CUT / 2 + LI_END))
        else:
            y = min(max(track_y(net[1]), low + CUT / 2), high - CUT / 2)
            y = round(y / 0.005) * 0.005
        square(c, MCON, x_column, y, CUT)
        self.stub(x_column, y - CUT / 2 - M1_END, y + CUT / 2 + M1_END, net)

    def device(self, kind, columns, a, b, w, reach=(False, False)):
        # one finger: diffusion, contacts on both sides; the gate is drawn by the slot
        xa, xg, xb = columns
        side = 1 if xb > xa else -1
        y1, y2 = (P_BOTTOM, P_BOTTOM + w) if kind == "p" else (N_TOP - w, N_TOP)
        cut_a, cut_b = xa + CUT_OFFSET * side, xb - CUT_OFFSET * side
        box(self.cell, DIFF, cut_a - side * (CUT / 2 + DIFF_CUT), y1, cut_b + side * (CUT / 2 + DIFF_CUT), y2)
        self.terminal(kind, xa, cut_a, y1, y2, a, reach[0])
        self.terminal(kind, xb, cut_b, y1, y2, b, reach[1])

    def slot(self, x_inner, side, p, n, nets):
        """p and n are (a, gate, b, w) with a on the column nearer the axis."""
        columns = [x_inner + side * d for d in (0.2, 0.6, 1.0)]
        xg = columns[1]
        reach = {"p": [], "n": []}
        for index in (0, 2):
            p_net = nets(p[index], rail=True) if p else None
            n_net = nets(n[index], rail=True) if n else None
            reach["p"].append(between_rows(p_net, n_net, "p"))
            reach["n"].append(between_rows(n_net, p_net, "n"))
        for kind, dev in (("p", p), ("n", n)):
            if dev:
                a, _, b, w = dev
                self.device(kind, columns, nets(a, rail=True), nets(b, rail=True), w, reach[kind])
        gate_p, gate_n = nets(p[1]), nets(n[1])
        bottom, top = N_TOP - n[3] - GATE_END, P_BOTTOM + p[3] + GATE_END
        if gate_p == gate_n:
            box(self.cell, POLY, xg - 0.075, bottom, xg + 0.075, top)
            self.gate_contact(xg, GATE_Y, gate_p)
        else:
            box(self.cell, POLY, xg - 0.075, GATE_Y_P, xg + 0.075, top)
            box(self.cell, POLY, xg - 0.075, bottom, xg + 0.075, GATE_Y_N)
            self.gate_contact(xg, GATE_Y_P, gate_p)
            self.gate_contact(xg, GATE_Y_N, gate_n)

    def tie(self, x_inner, side, nets):
        # rails onto the half's own vdd and vss tracks
        xa, xb = x_inner + side * 0.2, x_inner + side * 1.0
        self.stub(xa, VDD_RAIL[0], VDD_RAIL[1], nets("vdd"))
        self.stub(xb, VSS_RAIL[0], VSS_RAIL[1], nets("vss"))

    def rail(self, track, x1, x2, ties, net):
        # grounded met2 track from x1 to x2, with a via onto each supply column in ties
        y = TRACK0 + TRACK_PITCH * track
        end = VIA_CUT / 2 + VIA_END
        box(self.cell, MET2, x1, y - WIRE / 2, x2, y + WIRE / 2)
        for x in ties:
            box(self.cell, MET1, x - PAD / 2, y - VIA_END_M1, x + PAD / 2, y + VIA_END_M1)
            square(self.cell, VIA, x, y, VIA_CUT)
            box(self.cell, MET2, x - end, y - PAD / 2, x + end, y + PAD / 2)
        self.rails.append((track, x1, x2, net))

    def supply_column(self, x, track, net):
        # met1 from the net's rail to a grounded track
        y = TRACK0 + TRACK_PITCH * track
        rail = VDD_RAIL if net == "vdd" else VSS_RAIL
        low, high = min(rail[0], y - VIA_END_M1), max(rail[1], y + VIA_END_M1)
        box(self.cell, MET1, x - WIRE / 2, low, x + WIRE / 2, high)
        self.columns.append((x, low, high, net))

    def check(self):
        # A net that shares a column or a track height with another must stay 0.14 um clear of it.
        end = VIA_CUT / 2 + VIA_END
        pieces = {}
        for x, y1, y2, net in self.columns:
            pieces.setdefault(("column", round(x, 3)), []).append((y1, y2, net))
        for name, (track, xs) in self.pins.items():
            spans = [(x, x) for x in xs] if name in UPPER else [(min(xs), max(xs))]
            for low, high in spans:
                pieces.setdefault(("track", TRACK[track]), []).append((low - end, high + end, name))
        for track, x1, x2, net in self.rails:
            pieces.setdefault(("track", track), []).append((x1, x2, net))
        for place, group in pieces.items():
            for i, (low, high, net) in enumerate(group):
                for other_low, other_high, other in group[i + 1:]:
                    if net != other and low < other_high + 0.14 and other_low < high + 0.14:
                        raise ValueError(f"{net} and {other} meet on {place}")

    def tracks(self, labels):
        self.check()
        end = VIA_CUT / 2 + VIA_END
        for name, (track, xs) in sorted(self.pins.items()):
            y = track_y(track)
            xs = sorted(xs)
            if name in UPPER:
                run = TRACK0 + TRACK_PITCH * UPPER[name]
                for x in xs:
                    box(self.cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
                    square(self.cell, VIA2, x, y, 0.2)
                    box(self.cell, MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
                    box(self.cell, MET3, x - 0.15, min(y, run), x + 0.15, max(y, run))
                box(self.cell, MET3, xs[0] - 0.15, run - 0.15, xs[-1] + 0.15, run + 0.15)
                y = run
                layer = MET3
            else:
                for x in xs:
                    box(self.cell, MET2, x - end, y - PAD / 2, x + end, y + PAD / 2)
                for left, right in zip(xs, xs[1:]):
                    width = PAD if right - left < 2 * end + 0.3 else WIRE
                    box(self.cell, MET2, left, y - width / 2, right, y + width / 2)
                layer = MET2
            if name in labels:
                self.cell.add(gdstk.Label(name, (xs[0], y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# BLOCKS

def half_nets(prefix, ports):
    def nets(name, rail=False):
        if rail and name in ("vdd", "vss"):
            return name
        if name in ("out", "outb"):
            return (ports[name], name)
        if name in ports:
            return (ports[name], ports[name])
        return (f"{prefix}.{name}", name)
    return nets


HALF = [
    (("q", "x", "vdd", 2.0), ("q", "x", "vss", 1.0)),               # flip-flop
    (("x", "pre", "vdd", 2.0), ("x", "pre", "f2", 0.84)),
    (("pre", "rst", "f1", 0.84), ("pre", "rst", "vss", 1.0)),
    (("vdd", "en", "x", 0.42), ("pre", "enb", "vss", 0.42)),       # clear
    (("enb", "en", "vdd", 0.42), ("enb", "en", "vss", 0.42)),
    (("pass", "qx", "b3", 1.0), ("vss", "qx", "b1", 2.0)),          # predictor, qx first
    (("pass", "q", "b2", 1.0), ("pass", "q", "b1", 2.0)),
    (("qs", "x", "vdd", 2.0), ("qs", "x", "vss", 1.0)),
    (("b3", "other", "b2", 0.42), ("vss", "other", "b1", 2.0)),     # ahead of clk, off its track
    (("f1", "clk", "vdd", 0.84), ("f2", "clk", "vss", 0.84)),
    (("b2", "rstx", "vdd", 1.0), ("vss", "rstx", "pass", 0.42)),
    (("blk", "pass", "vdd", 1.68), ("blk", "pass", "vss", 0.84)),
    (("ind", "blk", "clk", 0.84), ("ind", "pass", "clk", 0.6)),     # blocking gate
    (("ind", "d1", "vdd", 0.84), ("ind", "d1", "vss", 0.42)),       # input delay
    (("d1", "in", "vdd", 0.84), ("d1", "in", "vss", 0.42)),
    (("oa", "qs", "vdd", 1.2), ("oa", "qs", "vss", 0.6)),           # output drivers
    (("qs", "vss", "ot", 0.6), ("qs", "vdd", "ot", 0.42)),
    "tie",
    (("out", "oa", "vdd", 2.0), ("out", "oa", "vss", 1.0)),
    (("outb", "ot", "vdd", 2.0), ("outb", "ot", "vss", 1.0)),
]


def pfd_half(layout, axis, side, prefix, ports):
    # Xref is drawn to the left of the axis and Xfb as its mirror image to the right. Every
    # slot, column and track height is the same on both sides, only the sign of x differs.
    nets = half_nets(prefix, ports)
    start = 3 * SLOT + GAP
    for index, slot in enumerate(HALF):
        x_inner = axis + side * (start + index * SLOT)
        if slot == "tie":
            layout.tie(x_inner, side, nets)
        else:
            layout.slot(x_inner, side, *slot, nets)


def reset(layout, axis):
    # The reset NAND straddles the axis, one input device on each side, so qup and qdn reach
    # it over the same length of track.
    def nets(name, rail=False):
        if rail and name in ("vdd", "vss"):
            return name
        return (name, name)

    left = [
        (("rstb", "qup", "vdd", 0.84), ("rstb", "qup", "r1", 1.2)),
        (("rst", "rstb", "vdd", 2.0), ("rst", "rstb", "vss", 1.0)),
        (("rstx", "rstb", "vdd", 0.84), ("rstx", "rstb", "x1", 0.84)),
    ]
    right = [
        (("rstb", "qdn", "vdd", 0.84), ("vss", "qdn", "r1", 1.2)),
        (("rstlate", "rst", "vdd", 0.84), ("rstlate", "rst", "vss", 0.42)),
        (("rstx", "rstlate", "vdd", 0.84), ("vss", "rstlate", "x1", 0.84)),
    ]
    for side, slots in ((-1, left), (1, right)):
        for index, slot in enumerate(slots):
            layout.slot(axis + side * index * SLOT, side, *slot, nets)


def rails(layout, axis):
    # The tie slot's own columns already run from each rail across the tracks, so the rails
    # that reach them need no column of their own.
    tie = 3 * SLOT + GAP + HALF.index("tie") * SLOT
    for track, reach, net, column in RAILS:
        ties = [axis - column, axis + column]
        if round(column - tie, 3) not in (0.2, 1.0):
            for x in ties:
                layout.supply_column(x, track, net)
        layout.rail(track, axis - reach, axis + reach, ties, net)


def fences(layout, axis):
    # Grounded met1 on both sides of the other input's gate, from track 3 through the gate row,
    # between it and the gates of x and clk beside it.
    index = next(i for i, slot in enumerate(HALF) if slot != "tie" and slot[0][1] == "other")
    y = TRACK0 + TRACK_PITCH * 3
    end = VIA_CUT / 2 + VIA_END
    for side in (-1, 1):
        for offset in (0.2, 1.0):
            x = axis + side * (3 * SLOT + GAP + index * SLOT + offset)
            box(layout.cell, MET1, x - PAD / 2, y - VIA_END_M1, x + PAD / 2, y + VIA_END_M1)
            box(layout.cell, MET1, x - WIRE / 2, y, x + WIRE / 2, FENCE_TOP)
            square(layout.cell, VIA, x, y, VIA_CUT)
            box(layout.cell, MET2, x - end, y - PAD / 2, x + end, y + PAD / 2)
            layout.columns.append((x, y - VIA_END_M1, FENCE_TOP, "vss"))


def met3_stack(cell, x, y, top):
    # via and via2 on the vss rail, and met3 up to a shield
    box(cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    square(cell, VIA, x, y, VIA_CUT)
    square(cell, VIA2, x, y, 0.2)
    box(cell, MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box(cell, MET3, x - 0.15, y, x + 0.15, top)


def shields(layout, axis):
    c = layout.cell
    low, inner_low, inner_high, high = (TRACK0 + TRACK_PITCH * level for level in SHIELDS)
    risers = {name: sorted(layout.pins[name][1]) for name in ("ref", "fb")}
    reach = max(abs(x - axis) for xs in risers.values() for x in xs) + 0.45
    left, right = axis - reach, axis + reach

    # outer shields
    for y in (low, high):
        box(c, MET3, left, y - 0.15, right, y + 0.15)

    # inner shields, cut at each run's own risers
    for name, y in (("ref", inner_low), ("fb", inner_high)):
        edges = [left] + [e for x in risers[name] for e in (x - 0.45, x + 0.45)] + [right]
        for x1, x2 in zip(edges[::2], edges[1::2]):
            if x2 - x1 >= 0.3:
                box(c, MET3, x1, y - 0.15, x2, y + 0.15)

    # joins beyond the runs' ends and across the gate row
    beyond = (max(risers["ref"]) + max(risers["fb"])) / 2 - axis
    box(c, MET3, axis + beyond - 0.15, low, axis + beyond + 0.15, inner_high)
    box(c, MET3, axis - beyond - 0.15, inner_low, axis - beyond + 0.15, high)
    for x in (-8.0, 0.0, 8.0):
        box(c, MET3, axis + x - 0.15, inner_low, axis + x + 0.15, inner_high)

    # down to the vss rail, beyond the inputs' own risers
    for x in (left + 0.85, right - 0.85):
        met3_stack(c, x, sum(VSS_RAIL) / 2, low)


def supplies(layout, width):
    c = layout.cell
    for (y1, y2), implant in ((PTAP, PSDM), (NTAP, NSDM)):
        box(c, TAP, 0.2, y1, width - 0.2, y2)
        box(c, implant, 0.2 - IMPLANT, y1 - IMPLANT, width - 0.2 + IMPLANT, y2 + IMPLANT)
        box(c, LI, 0.2, y1 + 0.005, width - 0.2, y2 - 0.005)
        y = (y1 + y2) / 2
        x = 0.45
        while x < width - 0.45:
            square(c, LICON, x, y, CUT)
            square(c, MCON, x, y, CUT)
            x += 0.48
    box(c, MET1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(c, MET1, 0, VDD_RAIL[0], width, VDD_RAIL[1])
    c.add(gdstk.Label("vss", (1.0, sum(VSS_RAIL) / 2), layer=TEXT[MET1][0], texttype=TEXT[MET1][1]))
    c.add(gdstk.Label("vdd", (1.0, sum(VDD_RAIL) / 2), layer=TEXT[MET1][0], texttype=TEXT[MET1][1]))

    # implants, well and the poly-contact cut over the gate row
    box(c, NSDM, 0.2, N_TOP - 2.0 - IMPLANT, width - 0.2, N_TOP + IMPLANT)
    box(c, PSDM, 0.2, P_BOTTOM - IMPLANT, width - 0.2, P_BOTTOM + 2.0 + IMPLANT)
    box(c, NWELL, 0, WELL_BOTTOM, width, CELL_TOP)
    box(c, NPC, 0.2, GATE_Y_N - 0.185, width - 0.2, GATE_Y_P + 0.185)


def schematic_for_lvs(source, target):
    # LVS refuses the estimated wire loads, so they are left out of its copy
    lines = source.read_text().splitlines(keepends=True)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("".join(line for line in lines if not re.match(r"\s*Cw", line)))


# PASSIVES
# res_high_po and cap_mim_m3_1 as the kit's generators draw them

POLY_RES = (66, 13)    # poly resistor id, over the body only
RPM = (86, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# res_high_po, as the kit's generator writes it
RES_HEAD = 2.08        # poly past each end of the body
RES_SLOT = (0.19, 2.0) # the head's one licon, from the body's end outward
RES_LI_BACK = 0.08     # li back over the body from its end
RES_M1_BACK = 0.055
RES_M1_END = 2.05
RES_M1_SIDE = 0.05     # met1 inside the poly's edges
RES_CUT_FIRST = {1: 0.095, -1: 0.100}  # first mcon centre past the top and the bottom end
RES_CUT_PITCH = 0.36
RES_CUTS = 6
RES_SPACE = 0.48       # stripe to stripe in the generator's arrays, and poly.9 to other poly
RES_SPACE_NPC = 0.46   # least space with one npc box for each stripe
RPM_END = 0.20
RPM_HALF = 0.635       # about each stripe's centre, for rpm's 1.27 um minimum width
PSDM_SIDE = 0.11
NPC_SIDE = 0.095

# cap_mim_m3_1, as the kit's generator writes it
MIM_CUT = 0.20         # via3
MIM_CUT_PITCH = 0.40
MIM_CAPM_CUT = 0.25    # capm edge to the area of the top plate's vias
MIM_TOP_IN = 0.195     # met4 top plate inside capm
MIM_BOTTOM_OUT = 0.20  # met3 past capm
MIM_STRIP = (1.16, 1.64)  # met4 over the bottom plate's via column, from capm's right edge
MIM_STRIP_END = 0.14
MIM_STRIP_CUTS = 0.04  # the strip's via column past capm's ends
MIM_RIGHT = 1.66       # met3 past capm's right edge



def cut_row(low, high, size, pitch):
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [round(first + i * pitch, 3) for i in range(count)]


# RES_HIGH_PO

def res_high_po_implants(cell, x1, x2, y, w, l):
    # rpm and psdm over stripes centred from x1 to x2, their bodies from y to y + l
    bottom, top = y - RES_HEAD, y + l + RES_HEAD
    half = max(RPM_HALF, w / 2 + RPM_END)
    box(cell, RPM, x1 - half, bottom - RPM_END, x2 + half, top + RPM_END)
    box(cell, PSDM, x1 - w / 2 - PSDM_SIDE, bottom - PSDM_SIDE, x2 + w / 2 + PSDM_SIDE, top + PSDM_SIDE)


def res_high_po(cell, x, y, w, l, implants=True):
    """A vertical stripe centred on x, its body from y to y + l. Returns the met1 heads' centres,
    bottom first."""
    half = w / 2
    bottom, top = y - RES_HEAD, y + l + RES_HEAD
    box(cell, POLY, x - half, bottom, x + half, top)
    box(cell, POLY_RES, x - half, y, x + half, y + l)
    box(cell, NPC, x - half - NPC_SIDE, bottom - NPC_SIDE, x + half + NPC_SIDE, top + NPC_SIDE)
    if implants:
        res_high_po_implants(cell, x, x, y, w, l)

    columns = cut_row(x - half, x + half, CUT, RES_CUT_PITCH)
    pads = []
    for end, out in ((y, -1), (y + l, 1)):
        box(cell, LICON, x - RES_SLOT[0] / 2, end, x + RES_SLOT[0] / 2, end + out * RES_SLOT[1])
        box(cell, LI, x - half, end - out * RES_LI_BACK, x + half, end + out * RES_HEAD)
        for i in range(RES_CUTS):
            for column in columns:
                square(cell, MCON, column, end + out * (RES_CUT_FIRST[out] + i * RES_CUT_PITCH), CUT)
        box(cell, MET1, x - half + RES_M1_SIDE, end - out * RES_M1_BACK, x + half - RES_M1_SIDE,
            end + out * RES_M1_END)
        pads.append((x, round(end + out * (RES_M1_END - RES_M1_BACK) / 2, 3)))
    return pads[0], pads[1]


def res_high_po_field(cell, x, y, w, l, count, space=RES_SPACE):
    """count stripes from x rightward, under one rpm and one psdm. Returns the heads of each
    stripe, left to right."""
    pitch = w + space
    heads = [res_high_po(cell, x + i * pitch, y, w, l, implants=False) for i in range(count)]
    res_high_po_implants(cell, x, x + (count - 1) * pitch, y, w, l)

    # Below 0.46 um the stripes' own npc boxes fall under npc.2, so one box covers the field.
    if space < RES_SPACE_NPC:
        box(cell, NPC, x - w / 2 - NPC_SIDE, y - RES_HEAD - NPC_SIDE,
            x + (count - 1) * pitch + w / 2 + NPC_SIDE, y + l + RES_HEAD + NPC_SIDE)
    return heads


# CAP_MIM_M3_1

def mim(cell, x, y, w, l):
    """capm from (x, y) to (x + w, y + l). Returns the centres of the top plate on met4 and of
    the bottom plate's strip to the right of capm, which is on both met3 and met4."""
    box(cell, CAPM, x, y, x + w, y + l)

    # top plate
    box(cell, MET4, x + MIM_TOP_IN, y + MIM_TOP_IN, x + w - MIM_TOP_IN, y + l - MIM_TOP_IN)
    inner = MIM_CAPM_CUT
    for cx in cut_row(x + inner, x + w - inner, MIM_CUT, MIM_CUT_PITCH):
        for cy in cut_row(y + inner, y + l - inner, MIM_CUT, MIM_CUT_PITCH):
            square(cell, VIA3, cx, cy, MIM_CUT)

    # bottom plate
    box(cell, MET3, x - MIM_BOTTOM_OUT, y - MIM_BOTTOM_OUT, x + w + MIM_RIGHT, y + l + MIM_BOTTOM_OUT)

    # bottom plate up to met4
    strip_x = x + w + (MIM_STRIP[0] + MIM_STRIP[1]) / 2
    box(cell, MET4, x + w + MIM_STRIP[0], y - MIM_STRIP_END, x + w + MIM_STRIP[1], y + l + MIM_STRIP_END)
    for cy in cut_row(y - MIM_STRIP_CUTS, y + l + MIM_STRIP_CUTS, MIM_CUT, MIM_CUT_PITCH):
        square(cell, VIA3, strip_x, cy, MIM_CUT)
    return (x + w / 2, y + l / 2), (strip_x, y + l / 2)


# PUMP
# Every device is drawn as a strip of vertical fingers in a row: source and drain columns on
# their own met1 stubs up or down to the row's met2 tracks, the fingers of one gate joined
# by a poly bar under the diffusion with its contact at the strip's end. Nets that leave a
# row run on met3 spines in a zone at the left of the rows, and the tracks reach them there.

PUMP_PITCH = 0.46      # least source-drain column pitch, kept for the met1 pads
GATE_COLUMN = 0.45     # gate contact past the last source-drain column
STRIP_GAP = 0.45
ROW_GAP = 0.8
DIFF_UP = 0.65         # diffusion bottom above the row base, under it the gate bars
TAP_ABOVE = 0.35       # tap strip above the row's diffusion height
SPINE_PITCH = 0.7
LVTN = (125, 44)
NWELL_MARGIN = 0.6


def pump_devices(path):
    # the netlist flattened: name -> (model, nets, parameters); a subcircuit's own nets take its instance name
    def split(words):
        plain = [w for w in words[1:] if "=" not in w]
        return plain[:-1], plain[-1], {k: float(v) for k, v in (w.split("=") for w in words if "=" in w)}

    subckts, devices, current = {}, {}, None
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith(("*", "Cw")):
            continue
        if words[0] == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current not in (None, "cp"):
            subckts[current][1].append(words)
        elif words[0].startswith("X"):
            nets, model, parameters = split(words)
            pins, body = subckts.get(model, (nets, [words]))
            ports = dict(zip(pins, nets))
            for inner in body:
                inner_nets, inner_model, inner_parameters = split(inner)
                name = words[0] if model not in subckts else f"{words[0]}.{inner[0]}"
                devices[name] = (inner_model, [ports.get(n, f"{words[0]}.{n}") for n in inner_nets],
                                 inner_parameters)
    return devices


class Strip:
    def __init__(self, name, kind, width, columns, gates, lvt=False, tap=False):
        self.name, self.kind, self.width = name, kind, width
        self.columns, self.gates, self.lvt, self.tap = columns, gates, lvt, tap
        self.devices = [name]

    def pitch(self, index):
        return max(PUMP_PITCH, round(self.gates[index][1] + 0.29, 2))

    def groups(self):
        # runs of fingers with one gate net; the first is contacted on the left if there are two
        runs = []
        for index, (net, _) in enumerate(self.gates):
            if runs and runs[-1][0] == net:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        assert len(runs) <= 2, self.name
        return runs

    def advance(self):
        # x taken in the row, gap included
        if self.tap:
            return 0.4 + STRIP_GAP
        pitches = sum(self.pitch(i) for i in range(len(self.gates)))
        return GATE_COLUMN * len(self.groups()) + pitches + 0.165 + STRIP_GAP


def single(devices, name):
    model, (d, g, s, _), p = devices[name]
    nf = int(p.get("nf", 1))
    columns = [d if i % 2 == 0 else s for i in range(nf + 1)]
    return Strip(name, "p" if "pfet" in model else "n", round(p["w"] / nf, 3), columns, [(g, p["l"])] * nf,
                 lvt="lvt" in model)


def pair(devices, buffer, kind):
    # A buffer's first stage: its two devices of one kind side by side on one diffusion, the
    # input's gate on the right. A series node between them gets no contact.
    left, right = sorted((f"{buffer}.X{kind.upper()}1{letter}" for letter in "AB"),
                         key=lambda name: devices[name][1][1] in ("up", "upb", "dn", "dnb"))
    model, left_nets, parameters = devices[left]
    right_nets = devices[right][1]
    ends = [{nets[0], nets[2]} for nets in (left_nets, right_nets)]
    shared = ends[0] & ends[1]
    middle = (shared - {"vdd", "vss"}).pop() if len(shared) == 2 else shared.pop()
    columns = [(ends[0] - {middle}).pop(), None if middle.endswith(".stack") else middle, (ends[1] - {middle}).pop()]
    gates = [(left_nets[1], parameters["l"]), (right_nets[1], parameters["l"])]
    strip = Strip(left, kind, parameters["w"], columns, gates)
    strip.devices = [left, right]
    return strip


def unit_up(devices, name):
    # source fingers and cascode fingers on one diffusion, sharing a mid column
    _, (mid, vp, vdd, _), _ = devices[name + ".XMS"]
    _, (out, vpc, _, _), _ = devices[name + ".XMC"]
    return Strip(name, "p", 4.0, [mid, vdd, mid, vdd, mid, out, mid, out], [(vp, 0.5)] * 4 + [(vpc, 1.0)] * 3, lvt=True)


def unit_dn(devices, name):
    _, (mid, vn, vss, _), _ = devices[name + ".XMS"]
    _, (out, vnc, _, _), _ = devices[name + ".XMC"]
    return Strip(name, "n", 2.0, [mid, vss, mid, out, mid], [(vn, 0.5)] * 2 + [(vnc, 0.3)] * 2)


def dummy(template, name):
    # a row-end dummy: the template's fingers with every terminal on the row's supply
    rail = "vdd" if template.kind == "p" else "vss"
    strip = Strip(name, template.kind, template.width, [rail] * len(template.columns),
                  [(rail, length) for _, length in template.gates], lvt=template.lvt)
    strip.devices = [name + "S", name + "C"]   # its source and cascode in the netlist
    return strip


def tap_column(name):
    return Strip(name, None, 0, [], [], tap=True)


class PumpRow:
    def __init__(self, name, kind, height, strips, tracks, flip=False):
        self.name, self.kind, self.height, self.strips, self.flip = name, kind, height, strips, flip
        self.tracks = {net: index for index, entry in enumerate(tracks) for net in entry.split()}
        self.shields = [net for net in self.tracks if net.startswith("shield")]
        self.rail = "vdd" if kind == "p" else "vss"

    def place(self, y0):
        self.y0 = y0
        self.diff = y0 + DIFF_UP
        self.tap = (self.diff + self.height + TAP_ABOVE, self.diff + self.height + TAP_ABOVE + 0.34)
        self.rail_y = (self.tap[0] - 0.09, self.tap[1] + 0.09)
        self.top = self.rail_y[1]
        for net, index in self.tracks.items():
            if self.track_y(net) > self.rail_y[0] - 0.3:
                raise ValueError(f"row {self.name}: no room for track {index} ({net})")

    def key(self, net):
        # a net inside a unit takes the track of its local name
        for key in (net, net.split(".")[-1] if "." in net else None):
            if key in self.tracks:
                return key
        raise KeyError(f"row {self.name} has no track for {net}")

    def track_y(self, net):
        return round(self.y0 + 0.2 + 0.4 * self.tracks[self.key(net)], 3)

    def outer(self, y):
        # where a height drawn in the row's own frame lands in the block
        return round(self.y0 + self.top - y, 3) if self.flip else y


class Pump:
    def __init__(self):
        self.cell = gdstk.Cell("cp")
        self.drawn = set()
        self.pins = {}       # (row, net) -> x of each via on the net's track
        self.columns = []    # (x, y1, y2, net) of every vertical met1 piece
        self.risers = {}     # net -> heights where its tracks, lanes and straps meet its spine
        self.taps = {}       # tap column name -> x

    # ROWS

    def row(self, row, x0):
        c = self.cell
        x = x0 + 0.3
        taps, lvt_runs = [], []
        previous_lvt = None
        for strip in row.strips:
            if isinstance(strip, float):
                x += strip
                continue
            if strip.tap:
                self.tap_column(row, x + 0.2)
                taps.append(x + 0.2)
                self.taps[strip.name] = round(x + 0.2, 3)
                x += 0.4 + STRIP_GAP
                continue
            if previous_lvt is not None and previous_lvt != strip.lvt:
                x += 0.8   # lvtn kept clear of the other devices' gates
            previous_lvt = strip.lvt
            x_end = self.strip(row, strip, x)
            if strip.lvt and lvt_runs and lvt_runs[-1][1] >= x - STRIP_GAP - 0.01:
                lvt_runs[-1][1] = x_end
            elif strip.lvt:
                lvt_runs.append([x - 0.2, x_end])
            x = x_end + STRIP_GAP
        x1 = x
        row.x = (x0, x1)

        # grounded tracks over the core, tied to the rail 0.7 um before the core's first spine
        if row.shields:
            x_tie, ys = self.taps["spine0"] - 0.7, [row.track_y(name) for name in row.shields]
            box(c, MET1, x_tie - PAD / 2, min(ys) - VIA_END_M1, x_tie + PAD / 2, row.rail_y[1])
            self.columns.append((x_tie, min(ys) - VIA_END_M1, row.rail_y[1], row.rail))
            for name, y in zip(row.shields, ys):
                square(c, VIA, x_tie, y, VIA_CUT)
                self.pins[(row.name, name)] = [x_tie, x1 - 0.1]

        # tap strip, rail and implants
        y1, y2 = row.tap
        implant_diff, implant_tap = (PSDM, NSDM) if row.kind == "p" else (NSDM, PSDM)
        box(c, TAP, x0, y1, x1, y2)
        box(c, LI, x0, y1 + 0.005, x1, y2 - 0.005)
        box(c, MET1, x0, row.rail_y[0], x1, row.rail_y[1])
        box(c, NPC, x0, row.y0 - 0.1, x1, row.y0 + 0.45)
        middle = row.diff + row.height + TAP_ABOVE / 2
        box(c, implant_tap, x0 - IMPLANT, middle, x1 + IMPLANT, y2 + IMPLANT)
        cut = x0 + 0.25
        while cut < x1 - 0.25:
            square(c, LICON, cut, (y1 + y2) / 2, CUT)
            square(c, MCON, cut, (y1 + y2) / 2, CUT)
            cut += 0.48
        edges = [x0 - IMPLANT] + [e for t in taps for e in (t - 0.17 - IMPLANT, t + 0.17 + IMPLANT)] + [x1 + IMPLANT]
        for left, right in zip(edges[::2], edges[1::2]):
            box(c, implant_diff, left, row.diff - IMPLANT, right, middle)
        for left, right in lvt_runs:
            box(c, LVTN, left - 0.2, row.y0 - 0.2, right + 0.2, row.diff + row.height + 0.25)
        if row.kind == "p":
            box(c, NWELL, x0 - NWELL_MARGIN, row.y0 - ROW_GAP / 2, x1 + NWELL_MARGIN, row.top + ROW_GAP / 2)
        return x1

    def tap_column(self, row, x):
        c = self.cell
        implant = NSDM if row.kind == "p" else PSDM
        box(c, TAP, x - 0.17, row.diff, x + 0.17, row.tap[0])
        box(c, implant, x - 0.17 - IMPLANT, row.diff - IMPLANT, x + 0.17 + IMPLANT, row.tap[0])
        box(c, LI, x - 0.085, row.diff + 0.05, x + 0.085, row.tap[1] - 0.005)
        y = row.diff + 0.25
        while y < row.tap[0] - 0.2:
            square(c, LICON, x, y, CUT)
            y += 0.48

    def strip(self, row, strip, x):
        assert strip.kind == row.kind, strip.name
        self.drawn.update(strip.devices)
        groups = strip.groups()
        xs = [x + GATE_COLUMN * (len(groups) - 1)]
        for index in range(len(strip.gates)):
            xs.append(round(xs[-1] + strip.pitch(index), 3))
        y1, y2 = row.diff, row.diff + strip.width
        c = self.cell
        box(c, DIFF, xs[0] - CUT / 2 - DIFF_CUT, y1, xs[-1] + CUT / 2 + DIFF_CUT, y2)
        for x_column, net in zip(xs, strip.columns):
            if net:
                self.terminal(row, x_column, y1, y2, net)

        # fingers, gate bars and their contacts
        for number, (net, first, last) in enumerate(groups):
            contact = xs[0] - GATE_COLUMN if number < len(groups) - 1 else xs[-1] + GATE_COLUMN
            fingers = []
            for index in range(first, last + 1):
                middle, length = (xs[index] + xs[index + 1]) / 2, strip.gates[index][1]
                fingers += [middle - length / 2, middle + length / 2]
                box(c, POLY, fingers[-2], row.y0, fingers[-1], y2 + GATE_END)
            box(c, POLY, min(fingers[0], contact - 0.165), row.y0, max(fingers[-1], contact + 0.165), row.y0 + 0.35)
            self.gate_contact(row, contact, net)
        return xs[-1] + GATE_COLUMN + 0.165

    def terminal(self, row, x, y1, y2, net):
        c = self.cell
        cuts = contact_column(c, x, y1, y2)
        low, high = cuts[0] - CUT / 2 - LI_END, cuts[-1] + CUT / 2 + LI_END
        if net == row.rail:
            box(c, LI, x - CUT / 2, low, x + CUT / 2, row.tap[1] - 0.005)
            return
        box(c, LI, x - CUT / 2, low, x + CUT / 2, high)
        y = round(min(max(row.track_y(net), low + CUT / 2), high - CUT / 2) / 0.005) * 0.005
        square(c, MCON, x, y, CUT)
        self.stub(row, x, y - CUT / 2 - M1_END, y + CUT / 2 + M1_END, net)

    def gate_contact(self, row, x, net):
        c = self.cell
        y = row.y0 + 0.175
        square(c, LICON, x, y, CUT)
        box(c, LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
        square(c, MCON, x, y, CUT)
        if net == row.rail:
            # a gate on the row's own rail goes straight up to it
            box(c, MET1, x - PAD / 2, y - 0.145, x + PAD / 2, row.rail_y[0] + 0.2)
            self.columns.append((x, y - 0.145, row.rail_y[0], net))
            return
        self.stub(row, x, y - 0.145, y + 0.145, net)

    def stub(self, row, x, y1, y2, net):
        y_track = row.track_y(net)
        box(self.cell, MET1, x - PAD / 2, y1, x + PAD / 2, y2)
        box(self.cell, MET1, x - PAD / 2, y_track - VIA_END_M1, x + PAD / 2, y_track + VIA_END_M1)
        low, high = min(y1, y_track - VIA_END_M1), max(y2, y_track + VIA_END_M1)
        width = PAD if max(y1, y_track - VIA_END_M1) - min(y2, y_track + VIA_END_M1) < 0.3 else WIRE
        box(self.cell, MET1, x - width / 2, low, x + width / 2, high)
        self.columns.append((x, low, high, net))
        xs = self.pins.setdefault((row.name, net), [])
        if x not in xs:
            xs.append(x)
            square(self.cell, VIA, x, y_track, VIA_CUT)

    # TRACKS AND SPINES

    def tracks(self, rows, spines):
        end = VIA_CUT / 2 + VIA_END
        by_name = {row.name: row for row in rows}
        pieces = {}
        for (row_name, net), xs in self.pins.items():
            row = by_name[row_name]
            y = row.outer(row.track_y(net))
            low, high = min(xs), max(xs)
            if net in spines:
                low = min(low, spines[net])
                self.risers.setdefault(net, []).append(y)
            pieces.setdefault((row_name, y), []).append((low - end, high + end, net))
            for x in xs:
                box(self.cell, MET2, x - end, y - PAD / 2, x + end, y + PAD / 2)
            xs = sorted(set(xs) | ({spines[net]} if net in spines else set()))
            for left, right in zip(xs, xs[1:]):
                width = PAD if right - left < 2 * end + 0.3 else WIRE
                box(self.cell, MET2, left, y - width / 2, right, y + width / 2)
            if net in spines:
                self.via2(spines[net], y)
        for x, y1, y2, net in self.columns:
            pieces.setdefault(("column", round(x, 3)), []).append((y1, y2, net))
        for place, group in pieces.items():
            for i, (low, high, net) in enumerate(group):
                for other_low, other_high, other in group[i + 1:]:
                    if net != other and low < other_high + 0.14 and other_low < high + 0.14:
                        raise ValueError(f"{net} and {other} meet on {place}")

    def via2(self, x, y):
        box(self.cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        square(self.cell, VIA2, x, y, 0.2)
        box(self.cell, MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def spines(self, spines, ports):
        for net, x in spines.items():
            ys = self.risers.get(net, [])
            if not ys:
                raise ValueError(f"spine {net} reaches nothing")
            box(self.cell, MET3, x - 0.2, min(ys) - 0.4, x + 0.2, max(ys) + 0.4)
            if net in ports:
                self.cell.add(gdstk.Label(net, (x, min(ys)), layer=TEXT[MET3][0], texttype=TEXT[MET3][1]))

    def supply(self, rows, net, x, width):
        # rails run left to their supply's wide spine, with a stack of vias at each
        ys = []
        for row in (row for row in rows if row.rail == net):
            y1, y2 = sorted(row.outer(y) for y in row.rail_y)
            box(self.cell, MET1, x - width / 2, y1, row.x[0], y2)
            y = (y1 + y2) / 2
            for k in (-0.4, 0, 0.4):
                square(self.cell, VIA, x + k, y, VIA_CUT)
            box(self.cell, MET2, x - width / 2, y1, x + width / 2, y2)
            for k in (-0.25, 0.25):
                square(self.cell, VIA2, x + k, y, 0.2)
            ys.append(y)
        ys += self.risers.get(net, [])
        box(self.cell, MET3, x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
        self.cell.add(gdstk.Label(net, (x, min(ys)), layer=TEXT[MET3][0], texttype=TEXT[MET3][1]))


# FLOORPLAN

# The output units are spread so that every trim group covers the rows evenly.
UP_OUTPUTS = ("XUF01 XUT3A XUF02 XUT2A XUF03 XUT3B XUF04 XUT1A XUF05 XUT3C XUF06 XUT2B XUF07 XUT3D "
              "XUF08 XUT0 XUF09 XUT3E XUF10 XUT2C XUF11 XUT3F XUF12 XUT1B XUT3G XUT2D XUT3H").split()
DN_OUTPUTS = [name.replace("XU", "XD") for name in UP_OUTPUTS]

# Reference (R), down-mirror (N) and replica (C) units sit among the outputs of their rows, the mean
# place of the R and of the N units within a third of a unit of the rows' middles.
UP_ROWS = ["F R F F N F F R F F", "F N F F R F F N F F", "F N F F C F F R F", "F F F F R F F N F"]
DN_ROWS = ["F F F N F F F F N F F F F N F F", "F F F F N F F F F F N F F F F F"]

# The switching core, left to right in both its rows: dummy switch, vctrl switch, last stages and
# first stages at the right edge, where the detector's outputs come in. The down path is drawn as the
# up path, each buffer in the place of the one that drives the same switch.
CORE = {"SDN": ("SDP", ["XSDD", "XSDO"], ["XBDNB", "XBDN"]), "SUP": ("SUN", ["XSUD", "XSUO"], ["XBUP", "XBUPB"])}
DOWN = {"sup": "sdn", "up": "dnb", "upb": "dn", "ups": "dnbs", "upbs": "dns", "XBUP.mid": "XBDNB.mid",
        "XBUPB.mid": "XBDN.mid", "vss": "vdd", "enb": "en", "SUP": "SDN", "SUN": "SDP"}
# the spines on the tap columns before, between and after the slots
CORE_SPINES = ["sup", "ups", "upbs", "XBUP.mid", "XBUPB.mid", "up", "upb"]

# control devices left of the core, with a tap column at each bar
CONTROL = {"SDN": "XI3N XI2N XI1N XI0N | XTN3N XTN2N XTN1N XTN0N | XTN3D XTN2D XTN1D XTN0D",
           "SDP": "XI3P XI2P XI1P XI0P | XTN3P XTN2P XTN1P XTN0P",
           "SUN": "XOT XOVNC XOVN XIEN | XTP3N XTP2N XTP1N XTP0N",
           "SUP": "XSD XST XIEP XOVP | XOVPC XTP3P XTP2P XTP1P | XTP0P XTP3U XTP2U XTP1U | XTP0U"}


def unit_rows(devices, patterns, outputs, special, make, dummies):
    outputs, special = list(outputs), {key: list(names) for key, names in special.items()}
    rows = []
    for number, pattern in enumerate(patterns):
        names = [outputs.pop(0) if key == "F" else special[key].pop(0) for key in pattern.split()]
        strips = [make(devices, name) for name in names]
        # dummy units at both ends of every row
        rows.append([dummy(strips[0], f"{dummies}{2 * number + 1}")] + strips +
                    [dummy(strips[0], f"{dummies}{2 * number + 2}")])
    assert not outputs and not any(special.values())
    return rows


def core_rows(devices, width):
    # The core's slots take one width in all four rows, and the core ends flush with the unit rows.
    cores = {}
    for name, (other, switches, buffers) in CORE.items():
        for row in (name, other):
            cores[row] = ([single(devices, s) if row == name else None for s in switches] +
                          [single(devices, f"{b}.X{row[-1]}2") for b in buffers] +
                          [pair(devices, b, row[-1].lower()) for b in buffers])
    widths = [max(s.advance() for s in slot if s) for slot in zip(*cores.values())]
    core_width = 0.6 + sum(widths) + (len(widths) + 1) * tap_column("").advance()

    # the first gap keeps the implant before the first tap column at its least width
    control = {name: [0.3] + [tap_column(name) if entry == "|" else single(devices, entry)
                              for entry in f"| {names} |".split()] for name, names in CONTROL.items()}
    length = lambda strips: sum(s if isinstance(s, float) else s.advance() for s in strips)
    core_x = max(max(0.3 + length(strips) for strips in control.values()), width - core_width)

    rows = {}
    for name in ("SDN", "SDP", "SUN", "SUP"):
        strips = control[name] + [round(core_x - 0.3 - length(control[name]) + 0.6, 3)]
        for index, (strip, slot) in enumerate(zip(cores[name], widths)):
            strips += [tap_column(f"spine{index}"), strip or 0.0, round(slot - (strip.advance() if strip else 0), 3)]
        rows[name] = strips + [tap_column(f"spine{len(widths)}")]
    return rows


def floorplan(devices):
    def s(names):
        return [single(devices, name) for name in names.split()]

    up = unit_rows(devices, UP_ROWS, UP_OUTPUTS,
                   {"R": [f"XUR{i}" for i in range(1, 6)], "N": [f"XUN{i}" for i in range(1, 6)],
                    "C": ["XUNC"]}, unit_up, "XDMU")
    dn = unit_rows(devices, DN_ROWS, DN_OUTPUTS, {"N": [f"XDN{i}" for i in range(1, 6)]}, unit_dn, "XDMN")
    dn[1].insert(-1, single(devices, "XMNC"))

    # amplifier and bias nfets below the sinks, the lvt inputs together under one implant
    rows = [PumpRow("AN", "n", 6.5, s("XMNI1 XMNI2 XMO1 XMO2 XMNT XMNC1 XMNC2 XMN1 XMN2 XMOS XMT XMO5A XMO5B "
                                      "XMPSA XMPSB"), AMP_N_TRACKS)]
    rows += [PumpRow(f"D{i}", "n", 3.2, strips, SINK_TRACKS) for i, strips in enumerate(dn)]
    for name, strips in core_rows(devices, 0.3 + max(sum(strip.advance() for strip in row) for row in up)).items():
        tracks = core_tracks(name, strips)
        height = max([strip.width for strip in strips if isinstance(strip, Strip)] +
                     [math.ceil(4 * len(tracks) - 8.1) / 10])
        rows.append(PumpRow(name, name[-1].lower(), height, strips, tracks, flip=name[-1] == "N"))
    rows += [PumpRow(f"U{i}", "p", 4.4, strips, UNIT_TRACKS) for i, strips in enumerate(up)]
    sources = " ".join(f"XMOP{i}.XMS" for i in range(1, 9))
    return rows + [PumpRow("AP1", "p", 4.0, s(sources + " XMPT XMPI1 XMPI2 XMO3 XMO4"), AMP_P1_TRACKS),
                   PumpRow("AP2", "p", 4.0, s("XMP1 XMP2 XMPC1 XMPC2 XMXR XMNR XMPCA XMPCB"), AMP_P2_TRACKS)]


# TRACKS, from the gate bars up
# In the unit rows sup and sdn lie outermost, clear of the long bias tracks, with an empty track inside.
UNIT_TRACKS = ["vp", "vpc", "xr", "vnr", "mid", "cgp0", "cgp1", "cgp2", "cgp3", "vnc", "", "sup", ""]
SINK_TRACKS = ["vn", "vnc", "mid", "cgn0", "cgn1", "cgn2", "cgn3", "nc1", "", "sdn"]
AMP_N_TRACKS = "vnt vref x vp vpc vnc otail o1 ntail fa1 fa2 fb1 fc1 fc2 fo dummy vctrl".split()
AMP_P1_TRACKS = "vp o1 ptail fc1 fc2 dummy vctrl".split()
AMP_P2_TRACKS = "vp vpc vn x fa1 fa2 fb1 fo pc1 xr vnr".split()

# The core's edge nets keep to the tracks nearest the gate bars, with a grounded shield between
# every two. The other rail, en or enb, vctrl and dummy come in from the spines on tracks of their own.
CORE_TRACKS = ["up upb ups", "shield1", "upbs", "shield2", "XBUP.mid", "shield3", "XBUPB.mid"]
OUTER = {"SUP": ["vss", "enb", "vctrl", "dummy", "sup"], "SUN": ["enb"]}

# Spines from left to right, the nets that reach the core nearest the rows.
SPINES = ("fz dtop ttop vref vnt nc1 pc1 x xr vnr fa1 fa2 fb1 fc1 fc2 fo o1 vn vnc vp vpc cgp3 cgp2 cgp1 cgp0 "
          "cgn3 cgn2 cgn1 cgn0 trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 enb en dummy vctrl").split()
PUMP_PORTS = "up upb dn dnb trim3 trim2 trim1 trim0 en vctrl vdd vss".split()


def core_tracks(name, strips):
    # the up path's tracks in the down path's names, then the control nets where the core leaves room
    twin = {v: k for k, v in DOWN.items()}.get(name, name)
    tracks = [" ".join(DOWN.get(n, n) if twin != name else n for n in entry.split())
              for entry in CORE_TRACKS + OUTER[twin]]
    nets = {net for s in strips if isinstance(s, Strip) for net in s.columns + [gate for gate, _ in s.gates]}
    free = [i for i, entry in enumerate(tracks) if not set(entry.split()) & set(SPINES + ["vdd", "vss"])]
    for net in sorted(nets - {None, "vdd", "vss"} - set(" ".join(tracks).split()), key=SPINES.index):
        if free:
            tracks[free.pop(0)] += " " + net
        else:
            tracks.append(net)
    return tracks


def draw_pump(devices):
    rows = floorplan(devices)

    # clear of the largest MIM's bottom plate, and of its capm by more than the 1.34 um keep-out
    supply_x = {"vdd": 21.2, "vss": 22.8}
    spines = {net: round(24.4 + SPINE_PITCH * i, 3) for i, net in enumerate(SPINES)} | supply_x
    x_rows = 24.4 + SPINE_PITCH * len(SPINES) + 1.0

    pump = Pump()
    y = 0.0
    for row in rows:
        # a flipped row is drawn upright, then turned over about its own middle
        row.place(y)
        block, pump.cell = pump.cell, gdstk.Cell("row")
        pump.row(row, x_rows)
        middle = (row.y0 + row.top) / 2
        for polygon in pump.cell.polygons:
            block.add(polygon.mirror((0, middle), (1, middle)) if row.flip else polygon)
        pump.cell = block
        y = row.top + ROW_GAP
    for index, net in enumerate(CORE_SPINES):
        spines[net] = spines[DOWN[net]] = pump.taps[f"spine{index}"]
    pump.tracks(rows, spines)
    resistors(pump).finish(spines)
    mims(pump, 0.5, spines)
    pump.spines({n: x for n, x in spines.items() if n not in supply_x}, PUMP_PORTS)
    for net, x in supply_x.items():
        pump.supply(rows, net, x, 1.2)
    missing = [n for n, (model, _, _) in devices.items() if ("fet" in model or "mim" in model)
               and n not in pump.drawn and n.rsplit(".", 1)[0] not in pump.drawn]
    if missing:
        raise ValueError(f"not drawn: {missing}")
    return pump, rows


# RESISTOR BAND
# Every resistor is one straight stripe, as in the schematic, because each extra head adds its
# contact resistance. The stripes lie along x under the rows: XRT on top, the divider below it, then
# XRREF between two dummies of its width, with the short cascode-bias and zero resistors beside them.
# A left head reaches its spine on a met2 lane at its own height, a right head drops on met1 to a
# lane under the band or to the vss strip.

RES_X = 2.5            # left end of every body
RES_TOP = -1.8         # XRT's centre
RETURN_LANES = ["vnt", "vdd", "dummy"]


class Band:
    def __init__(self, pump):
        self.pump = pump
        self.lanes = []      # (net, x of the via, y)
        self.drops = []      # (x, y of the head) of every vss head

    def field(self, x, y, w, l, count):
        # the kit's vertical stripes turned a quarter clockwise, stacked downward from y
        scratch = gdstk.Cell("stripe")
        heads = res_high_po_field(scratch, 0, 0, w, l, count)
        for polygon in scratch.polygons:
            self.pump.cell.add(polygon.rotate(-math.pi / 2).translate(x, y))
        return [tuple((round(hy + x, 3), round(-hx + y, 3)) for hx, hy in stripe) for stripe in heads]

    def via(self, head, net):
        x, y = head
        box(self.pump.cell, MET1, x - VIA_END_M1, y - PAD / 2, x + VIA_END_M1, y + PAD / 2)
        square(self.pump.cell, VIA, x, y, VIA_CUT)
        self.lanes.append((net, x, y))

    def drop(self, head, net):
        x, y = head
        if net == "vss":
            return self.drops.append((x, y))
        box(self.pump.cell, MET1, x - PAD / 2, self.lane_y(net), x + PAD / 2, y)
        self.via((x, self.lane_y(net)), net)

    def join(self, one, two):
        box(self.pump.cell, MET1, one[0] - PAD / 2, min(one[1], two[1]), one[0] + PAD / 2, max(one[1], two[1]))

    def lane_y(self, net):
        return round(self.bottom - 1.3 - 0.4 * RETURN_LANES.index(net), 3)

    def finish(self, spines):
        c = self.pump.cell
        end = VIA_CUT / 2 + VIA_END
        for net, x, y in self.lanes:
            x_spine = spines[net]
            box(c, MET2, x - end, y - PAD / 2, x + end, y + PAD / 2)
            box(c, MET2, min(x, x_spine), y - WIRE / 2, max(x, x_spine), y + WIRE / 2)
            self.pump.via2(x_spine, y)
            self.pump.risers.setdefault(net, []).append(y)

        # vss strip under the lanes
        top = self.lane_y(RETURN_LANES[-1]) - 0.6
        x_vss = spines["vss"]
        for x, y in self.drops:
            box(c, MET1, x - PAD / 2, top - 0.1, x + PAD / 2, y)
        xs = [x for x, _ in self.drops] + [x_vss]
        box(c, MET1, min(xs) - 0.6, top - 0.5, max(xs) + 0.6, top)
        for k in (-0.4, 0, 0.4):
            square(c, VIA, x_vss + k, top - 0.25, VIA_CUT)
        box(c, MET2, x_vss - 0.6, top - 0.5, x_vss + 0.6, top)
        for k in (-0.25, 0.25):
            square(c, VIA2, x_vss + k, top - 0.25, 0.2)
        self.pump.risers.setdefault("vss", []).append(top - 0.25)


def resistors(pump):
    band = Band(pump)
    pitch = 0.69 + RES_SPACE
    y_divider = RES_TOP - 2.5
    y_reference = y_divider - 2 * 0.83 - 2.5 - 2 * pitch
    band.bottom = y_reference - pitch
    (ttop, vnt), = band.field(RES_X, RES_TOP, 0.35, 140.0, 1)
    band.via(ttop, "ttop")
    band.drop(vnt, "vnt")

    # the divider, its three stripes side by side
    first, second, third = band.field(RES_X, y_divider, 0.35, 120.0, 3)
    band.via(first[0], "dtop")
    band.join(first[1], second[1])
    band.via(second[0], "vref")
    band.join(second[0], third[0])
    band.drop(third[1], "vss")

    # XRREF between dummy stripes of its own width, both ends of each dummy on vss
    upper, reference, lower = band.field(RES_X, y_reference + pitch, 0.69, 30.73, 3)
    band.via(reference[0], "x")
    band.join(upper[1], lower[1])
    for head in lower:
        band.drop(head, "vss")
    loop = upper[0][1] + 0.8
    for head in upper:
        box(pump.cell, MET1, head[0] - PAD / 2, head[1], head[0] + PAD / 2, loop)
    box(pump.cell, MET1, upper[0][0] - PAD / 2, loop - PAD, upper[1][0] + PAD / 2, loop)

    # cascode-bias and zero resistors, each at a height where its lane passes no other via
    x = upper[1][0] + RES_HEAD / 2 + 2.0 + RES_HEAD
    for name, net_left, net_right, length, y_stripe in (
            ("XRVN", "nc1", "vss", 24.0, y_reference + pitch),
            ("XRVP", "pc1", "vdd", 11.6, y_reference - pitch),
            ("XRZ", "fz", "dummy", 1.0, y_reference + 2 * pitch)):
        (left, right), = band.field(x, y_stripe, 0.35, length, 1)
        band.via(left, net_left)
        band.drop(right, net_right)
        x = right[0] + RES_HEAD / 2 + 2.0 + RES_HEAD
    return band


# MIM COLUMN
# The capacitors stand left of the spines, one above the other, so their met3 plates block no
# strap. Each plate reaches its spine on met4: the bottom plate from its via column at capm's
# right, the top plate over a neck above capm.

MIMS = [("XCREF", 11.0, "vref", "vss"), ("XCC", 15.0, "fz", "fo"), ("XCDUM", 18.0, "dummy", "vss"),
        ("XCVP", 18.0, "vp", "vdd")]
MIM_X = 0.5
MIM_PITCH_GAP = 3.2


def mims(pump, y, spines):
    for name, size, top, bottom in MIMS:
        _, (strip_x, strip_y) = mim(pump.cell, MIM_X, y, size, size)
        neck = (MIM_X + size - 2.2, MIM_X + size - 1.2)
        box(pump.cell, MET4, neck[0], y + size - 1.0, neck[1], y + size + 1.5)
        for net, x, y_strap in ((top, neck[0], y + size + 1.2), (bottom, strip_x - 0.24, strip_y)):
            box(pump.cell, MET4, x, y_strap - 0.3, spines[net] + 0.2, y_strap + 0.3)
            square(pump.cell, VIA3, spines[net], y_strap, MIM_CUT)
            box(pump.cell, MET3, spines[net] - 0.2, y_strap - 0.2, spines[net] + 0.2, y_strap + 0.2)
            pump.risers.setdefault(net, []).append(y_strap)
        pump.drawn.add(name)
        y += size + MIM_PITCH_GAP


def main():
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds"
    half_width = 3 * SLOT + GAP + len(HALF) * SLOT + 0.3
    width = 2 * half_width
    axis = half_width

    layout = Layout()
    reset(layout, axis)
    pfd_half(layout, axis, -1, "xref",
             {"in": "ref", "other": "fb", "q": "qup", "qx": "qdn", "rst": "rst", "rstx": "rstx",
              "en": "en", "out": "up", "outb": "upb"})
    pfd_half(layout, axis, 1, "xfb",
             {"in": "fb", "other": "ref", "q": "qdn", "qx": "qup", "rst": "rst", "rstx": "rstx",
              "en": "en", "out": "dn", "outb": "dnb"})
    rails(layout, axis)
    fences(layout, axis)
    shields(layout, axis)
    layout.tracks(PORTS)
    supplies(layout, width)

    library = gdstk.Library("pfd", unit=1e-6, precision=5e-9)
    library.add(layout.cell)
    out.mkdir(parents=True, exist_ok=True)
    library.write_gds(out / "pfd.gds")
    schematic_for_lvs(ROOT / "netlist" / "pfd.spice", ROOT / "build" / "lvs" / "pfd.spice")
    print(f"pfd {width:.2f} x {CELL_TOP:.2f} um")

    pump, _ = draw_pump(pump_devices(ROOT / "netlist" / "cp.spice"))
    library = gdstk.Library("cp", unit=1e-6, precision=5e-9)
    library.add(pump.cell)
    library.write_gds(out / "cp.gds")
    schematic_for_lvs(ROOT / "netlist" / "cp.spice", ROOT / "build" / "lvs" / "cp.spice")
    (x1, y1), (x2, y2) = pump.cell.bounding_box()
    print(f"cp {x2 - x1:.2f} x {y2 - y1:.2f} um")


if __name__ == "__main__":
    main()
