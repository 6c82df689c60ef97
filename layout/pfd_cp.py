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
# because every femtofarad on it lengthens the overlap, and tracks 3 and 9 stay empty beside
# qup and qdn.
TRACK = {
    "b1": 0, "r1": 0, "enb": 0,
    "f2": 1, "x1": 1,
    "rstx": 2, "vdd": 2,
    "qup": 4, "clk": 4, "out": 4,
    "pre": 5, "pass": 5, "d1": 5, "ot": 5,
    "rstb": 6, "rstlate": 6, "x": 6, "ref": 6, "fb": 6, "ind": 6, "oa": 6,
    "qs": 7,
    "qdn": 8, "blk": 8, "outb": 8,
    "rst": 10, "b3": 10, "vss": 10, "en": 10,
    "b2": 11,
    "f1": 12,
}
# ref and fb rise from the via on their gate contacts to met3 and run two tracks below and two
# above the gate row, as qup and qdn do on met2, so that each pair sees the same wire.
# en joins the clear of both halves on met3 over the vdd rail, away from the reset loop's tracks.
UPPER = {"ref": 4, "fb": 8, "en": 13.5}
PORTS = ("ref", "fb", "en", "up", "upb", "dn", "dnb", "vdd", "vss")


# DRAWING HELPERS

def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((round(x1, 3), round(x2, 3)))
    y1, y2 = sorted((round(y1, 3), round(y2, 3)))
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def track_y(name):
    return TRACK0 + TRACK_PITCH * TRACK[name]


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("pfd")
        self.pins = {}     # net -> (track name, [x of each via])
        self.columns = []  # (x, y1, y2, net) of every vertical met1 piece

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

    def terminal(self, kind, x_column, x_cut, y1, y2, net):
        # contact column on one side of a gate, tied to a rail or taken to a track
        c = self.cell
        count = max(1, int((y2 - y1 - 2 * DIFF_CUT - CUT) / CUT_PITCH + 1e-6) + 1)
        span = count * CUT + (count - 1) * (CUT_PITCH - CUT)
        first = (y1 + y2) / 2 - span / 2 + CUT / 2
        cuts = [first + i * CUT_PITCH for i in range(count)]
        for y in cuts:
            square(c, LICON, x_cut, y, CUT)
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
        y = min(max(track_y(net[1]), low + CUT / 2), high - CUT / 2)
        y = round(y / 0.005) * 0.005
        square(c, MCON, x_column, y, CUT)
        self.stub(x_column, y - CUT / 2 - M1_END, y + CUT / 2 + M1_END, net)

    def device(self, kind, columns, a, b, w):
        # one finger: diffusion, contacts on both sides; the gate is drawn by the slot
        xa, xg, xb = columns
        side = 1 if xb > xa else -1
        y1, y2 = (P_BOTTOM, P_BOTTOM + w) if kind == "p" else (N_TOP - w, N_TOP)
        cut_a, cut_b = xa + CUT_OFFSET * side, xb - CUT_OFFSET * side
        box(self.cell, DIFF, cut_a - side * (CUT / 2 + DIFF_CUT), y1, cut_b + side * (CUT / 2 + DIFF_CUT), y2)
        self.terminal(kind, xa, cut_a, y1, y2, a)
        self.terminal(kind, xb, cut_b, y1, y2, b)

    def slot(self, x_inner, side, p, n, nets):
        """p and n are (a, gate, b, w) with a on the column nearer the axis."""
        columns = [x_inner + side * d for d in (0.2, 0.6, 1.0)]
        xg = columns[1]
        for kind, dev in (("p", p), ("n", n)):
            if dev:
                a, _, b, w = dev
                self.device(kind, columns, nets(a, rail=True), nets(b, rail=True), w)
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

    def check(self):
        # A net that shares a column or a track height with another must stay 0.14 um clear of it.
        end = VIA_CUT / 2 + VIA_END
        pieces = {}
        for x, y1, y2, net in self.columns:
            pieces.setdefault(("column", round(x, 3)), []).append((y1, y2, net))
        for name, (track, xs) in self.pins.items():
            spans = [(x, x) for x in xs] if name in UPPER else [(min(xs), max(xs))]
            for low, high in spans:
                pieces.setdefault(("track", track), []).append((low - end, high + end, name))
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
    (("pass", "q", "b2", 1.0), ("pass", "q", "b1", 2.0)),           # predictor
    (("pass", "qx", "b3", 1.0), ("vss", "qx", "b1", 2.0)),
    (("qs", "x", "vdd", 2.0), ("qs", "x", "vss", 1.0)),
    (("f1", "clk", "vdd", 0.84), ("f2", "clk", "vss", 0.84)),
    (("b3", "other", "b2", 0.42), ("vss", "other", "b1", 2.0)),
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
    layout.tracks(PORTS)
    supplies(layout, width)

    library = gdstk.Library("pfd", unit=1e-6, precision=5e-9)
    library.add(layout.cell)
    out.mkdir(parents=True, exist_ok=True)
    library.write_gds(out / "pfd.gds")
    schematic_for_lvs(ROOT / "netlist" / "pfd.spice", ROOT / "build" / "lvs" / "pfd.spice")
    print(f"pfd {width:.2f} x {CELL_TOP:.2f} um")


if __name__ == "__main__":
    main()
