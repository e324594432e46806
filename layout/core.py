# COSQEF core layout

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bank  # noqa: E402
import devices  # noqa: E402

# Slope stage and Q DAC, from xschem/cosqef_q_dac.sch (um)
# name, w, l, ng, drain, gate, source
SLOPE_NMOS = [
    ("M1", 2, 0.3, 1, "nbias", "nbias", "vss_bias"),
    ("MA", 1, 0.3, 1, "sinka", "nbias", "vss_bias"),
    ("MCA", 2, 0.3, 1, "x", "iref", "sinka"),
    ("MC", 1, 0.3, 1, "sinkc", "nbias", "vss_bias"),
    ("MCC", 2, 0.3, 1, "z", "iref", "sinkc"),
    ("MD", 4, 0.5, 1, "ndac", "ndac", "vss"),
]
# name, w, l, ng, drain, gate, source, well
SLOPE_PMOS = [
    ("MP0", 1000, 1, 50, "y", "y", "vdd", "vdd"),
    ("MPA", 200, 1, 10, "x", "x", "y", "y"),
    ("MPD", 200, 1, 10, "ndac", "z", "y", "y"),
    ("MPC", 200, 1, 10, "z", "z", "s", "s"),
    ("MPB", 600, 1, 30, "vss", "x", "s", "s"),
]
# name, w, l, first net, second net
SLOPE_RPPD = [
    ("RS", 0.5, 2, "iref", "nbias"),
    ("RF", 0.5, 18, "vdd", "s"),
]
# one unit device (MB and MU): w, l, ng; drain to its net, gate ndac, source vss
DAC_UNIT = (32, 0.5, 8)
DAC_BASE_UNITS = 13
DAC_BITS = [1, 2, 4, 8, 16]
# name, w, l, ng, drain, gate, source, switch row; an odd switch ends on its drain, so
# MS0 is drawn reversed at the start of its row
DAC_SWITCHES = [
    ("MSB", 156, 0.13, 39, "base", "vdd", "tail", 0),
    ("MS4", 192, 0.13, 48, "bit4", "q4", "tail", 1),
    ("MS0", 12, 0.13, 3, "tail", "q0", "bit0", 2),
    ("MS1", 24, 0.13, 6, "bit1", "q1", "tail", 2),
    ("MS2", 48, 0.13, 12, "bit2", "q2", "tail", 2),
    ("MS3", 96, 0.13, 24, "bit3", "q3", "tail", 2),
]

# Transconductor and negative-gm pair, from their schematics (um)
INPUT_UNIT = (16, 0.13, 2)      # M1 and M2 are 8 units each
INPUT_UNITS = 8
INPUT_TAIL = (88, 0.3, 11)      # M3 in two halves beside the pair
GATE_BIAS = (1, 0.3, 1)         # M4
# name, w, l, nets from left to right as drawn
INPUT_RPPD = {"R1": (1, 15, "vdd", "gatebias"), "R2": (0.5, 19, "gatebias", "inp"), "R3": (0.5, 19, "inn", "gatebias")}
NEGATIVE_UNIT = (10, 0.13, 4)   # M1 and M2 are 4 units each
NEGATIVE_UNITS = 4

# DC currents of the schematic core at tt (1.2 V, 27 C, f = 7), from an operating point of
# build/cosqef_core.spice with both tank nodes at vdd and 50 uA into iref (mA)
INPUT_TAIL_MA = 5.43        # xgm.xm3, the same at every Q code
NEGATIVE_TAIL_MA = 10.77    # xneg.xm1 and xm2 together at q = 31, the largest tail
UNIT_MA = 0.263             # one DAC unit at q = 0, where the tail node sits highest
BIAS_MA = 0.13              # slope stage, gate bias divider and nbias diode together
# Straps are drawn for at most this density, against 2 mA/um for Metal2 to Metal5 and
# 0.4 mA per Via1 to Via4 cut in the kit's technology LEF
DENSITY_MAX = 1.5           # mA/um
CUT_MAX = 0.3               # mA per cut
DENSITY_DRAWN = 1.3         # mA/um, the target that sets a strap's width

# Floorplan (um); the core spans x = -CORE_HALF to CORE_HALF with its axis at x = 0
CORE_HALF = 97.0
RAIL_WIDTH = 8.0
RAIL_GAP = 5.0

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}
# layers whose fill the kit's fill scripts leave out under their purpose 23 (nofill)
NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
# vss_bias is the slope stage's own ground, a piece of vss joined to it at the input tail
ALIAS = {"vss_bias": "vss"}
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# Typical sheet resistance (mOhm per square) and resistance per via (Ohm), from the
# SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.14
SHEET_MOHM = {"Metal1": 110, "Metal2": 88, "Metal3": 88, "Metal4": 88, "Metal5": 88,
              "Metal3-5": 88 / 3, "TopMetal1": 18, "TopMetal2": 11}  # Metal3-5: three strapped in parallel
VIA_OHM = {"Via1": 9, "Via2": 9, "Via3": 9, "Via4": 9, "TopVia1": 2.2, "TopVia2": 1.1}


def path_resistance(squares, vias):
    """Resistance in ohm of a path: squares per metal in series, each via layer's cuts in parallel."""
    ohm = 0.0
    for name, count in squares.items():
        if name not in SHEET_MOHM:
            raise ValueError(f"no sheet resistance for {name!r}")
        if not isinstance(count, (int, float)) or isinstance(count, bool) or count < 0:
            raise ValueError(f"squares of {name} must be a number of at least 0, not {count!r}")
        ohm += count * SHEET_MOHM[name] / 1000
    for name, count in vias.items():
        if name not in VIA_OHM:
            raise ValueError(f"no via resistance for {name!r}")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"{name} needs a whole number of cuts, not {count!r}")
        ohm += VIA_OHM[name] / count
    return ohm


layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cosqef_core")
pcells = {}


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def pcell(name, **params):
    # KLayout returns an empty cell for a wrong parameter type, so stop on it here
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            print(f"PCell {name} {params} came back empty")
            sys.exit(1)
        pcells[key] = cell
    return pcells[key]


def um(value):
    return f"{value:g}u"


def mos(kind, w, l, ng):
    return pcell(kind, w=um(w), l=um(l), ng=str(ng))


def stack(bottom, top_layer, columns=1, rows=1, top1=(1, 1), top2=(1, 1)):
    return pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows,
                 vt1_columns=top1[0], vt1_rows=top1[1], vt2_columns=top2[0], vt2_rows=top2[1])


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def rect(name, x0, y0, x1, y1, trans=pya.DTrans()):
    top.shapes(layer(name)).insert(trans * pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cuts(name, x0, y0, x1, y1, size=0.19, space=0.22, trans=pya.DTrans()):
    # fill a box with square cuts, centred on the 5 nm grid; returns the count
    def fit(space):
        return (max(1, int((abs(x1 - x0) - size) / (size + space) + 1e-9) + 1),
                max(1, int((abs(y1 - y0) - size) / (size + space) + 1e-9) + 1))

    count_x, count_y = fit(space)
    if name in ARRAY_SPACE and count_x > 3 and count_y > 3:
        # a cut array of more than three rows and columns needs the wider space
        space = max(space, ARRAY_SPACE[name])
        count_x, count_y = fit(space)
    start_x = (x0 + x1) / 2 - (count_x - 1) * (size + space) / 2
    start_y = (y0 + y1) / 2 - (count_y - 1) * (size + space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = round((start_x + i * (size + space) - size / 2) / 0.005) * 0.005
            y = round((start_y + j * (size + space) - size / 2) / 0.005) * 0.005
            rect(name, x, y, x + size, y + size, trans)
    return count_x * count_y


def via(lower, x0, y0, x1, y1, trans=pya.DTrans()):
    # one metal step up over a box that both metals already cover
    return cuts(VIA_ABOVE[lower], x0, y0, x1, y1, trans=trans)


def label(metal, text, x, y):
    top.shapes(layer(metal, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


class Row:
    """Transistors side by side on one baseline, wired to horizontal Metal3 tracks.

    Every source and drain gets a Metal2 strip over its Metal1, and the strip runs to its
    net's track. Gate fingers of one net are strapped in poly above or below the active and
    joined by a Metal1 line doubled in Metal2.
    """

    def __init__(self, sides=None, riser_left=False, riser_offset=0.55, up=(), strip_width=0.21, up_band=None):
        self.sides = sides or {}
        self.up = set(up)
        self.up_band = up_band
        self.strip_width = strip_width
        self.rises = {}
        self.rise_points = []
        self.risen = []
        self.riser_left = riser_left
        self.riser_offset = riser_offset
        self.devices = []
        self.strips = []
        self.fingers = []
        self.resistors = []
        self.risers = []
        self.tracks = {}
        self.taps = []
        self.wells = []
        self.tied = set()
        self.cursor = 0.0
        self.chain = 0
        self.last = None
        self.trans = pya.DTrans()

    def device(self, kind, w, l, ng, drain, gate, source, share=False, gap=1.5):
        finger = w / ng
        pitch = l + 0.38
        last = self.last
        shared = share and last and last[:3] == (kind, l, finger) and last[4] == source
        if shared:
            x = last[3]
        else:
            x = self.cursor + (gap if self.devices or self.resistors else 0.0)
            self.chain += 1
        self.devices.append((kind, w, l, ng, x, drain, gate, source))
        nets = [source if k % 2 == 0 else drain for k in range(ng + 1)]
        for k, net in enumerate(nets):
            if not (shared and k == 0):
                self.strips.append([x + 0.15 + k * pitch, net, finger, self.chain])
        for k in range(ng):
            left = x + 0.34 + k * pitch
            self.fingers.append((left, left + l, gate, finger, self.chain))
            if gate == drain == source:
                self.tied.add(round(left, 3))
        self.last = (kind, l, finger, x + ng * pitch, nets[-1])
        self.cursor = x + ng * pitch + 0.3
        return x

    def resistor(self, w, l, first, second, y, gap=1.5):
        # rppd laid along x, its contacts at both ends
        x = self.cursor + (gap if self.devices or self.resistors else 0.0) + 0.61
        self.resistors.append((w, l, x, y))
        self.risers.append((x - 0.28, y, first))
        self.risers.append((x + l + 0.28, y, second))
        self.cursor = x + l + 0.61
        self.last = None
        return x

    def tap(self, y, x0=None, x1=None, net="vss", kind="ptap1", height=0.5, margin=1.2):
        # a tie strip below the devices, its ends tied to the net's track
        span = self.span(x0, x1)
        left, right = span[0] - margin, span[1] + margin
        self.taps.append((left, right, y, height, kind))
        if net in self.tracks:
            for x in (left + 0.45, right - 0.45):
                self.risers.append((x, y + height / 2, net))
        return left, right

    def well(self, x0, x1, y0, y1):
        self.wells.append((x0, x1, y0, y1))

    def track(self, net, y, width=0.5):
        self.tracks[net] = (y, width)

    def span(self, x0=None, x1=None):
        xs = [s[0] for s in self.strips] + [r[0] for r in self.risers]
        if x0 is not None:
            xs = [x for x in xs if x0 <= x <= x1]
        return min(xs) - 0.6, max(xs) + 0.6

    def draw(self, x, y, mirror=False):
        self.trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        t = self.trans
        for kind, w, l, ng, dx, *nets in self.devices:
            cell = mos(kind, w, l, ng)
            trans = t * pya.DTrans(pya.DVector(dx, 0))
            place(cell, trans)
            devices.record(top, cell, trans, kind, w, l, ng, *(ALIAS.get(net, net) for net in nets))
        for w, l, rx, ry in self.resistors:
            cell = pcell("rppd", w=um(w), l=um(l), b="0")
            place(cell, t * pya.DTrans(pya.DTrans.R270, pya.DVector(rx, ry + w / 2)))
        for x0, x1, ty, height, kind in self.taps:
            place(pcell(kind, w=um(round(x1 - x0, 3)), l=um(height)), t * pya.DTrans(pya.DVector(x0, ty)))
            rect("Metal1", x0 + 0.2, ty + 0.1, x1 - 0.2, ty + height - 0.1, t)
        for x0, y0, x1, y1 in self.wells:
            rect("NWell", x0, y0, x1, y1, t)

        # source and drain strips up to their tracks
        reach = {}
        strip_spans = []
        for sx, net, finger, chain in self.strips:
            rect("Metal1", sx - 0.105, 0, sx + 0.105, finger, t)
            cuts("Via1", sx, 0.05, sx, finger - 0.05, trans=t)
            y0, y1 = 0.0, finger
            if net in self.tracks:
                ty, tw = self.tracks[net]
                y0, y1 = min(y0, ty - tw / 2), max(y1, ty + tw / 2)
                via("Metal2", sx, max(ty - tw / 2, y0) + 0.06, sx, min(ty + tw / 2, y1) - 0.06, t)
                reach.setdefault(net, []).append(sx)
            rect("Metal2", sx - self.strip_width / 2, y0, sx + self.strip_width / 2, y1, t)
            strip_spans.append((sx, y0, y1, net, chain, finger))
            if net in self.up:
                self.rise_points.append((sx, net, finger))

        # resistor contacts, tap ends and other risers up to their tracks
        self.pads = {}
        for rx, ry, net in self.risers:
            rect("Metal1", rx - 0.15, ry - 0.23, rx + 0.15, ry + 0.23, t)
            via("Metal1", rx, ry, rx, ry, t)
            if net not in self.tracks:
                rect("Metal2", rx - 0.15, ry - 0.25, rx + 0.15, ry + 0.25, t)
                self.pads[net] = (rx, ry)
                continue
            ty, tw = self.tracks[net]
            rect("Metal2", rx - 0.15, min(ry - 0.15, ty - tw / 2), rx + 0.15, max(ry + 0.15, ty + tw / 2), t)
            via("Metal2", rx, ty, rx, ty, t)
            reach.setdefault(net, []).append(rx)

        # gate straps, grouped by net and by shared active
        groups = []
        for left, right, net, finger, chain in self.fingers:
            if groups and groups[-1][2] == net and groups[-1][4] == chain and left - groups[-1][1] < 0.6:
                groups[-1][1] = right
            else:
                groups.append([left, right, net, finger, chain])

        # one gate line for each run of groups of a net on one side
        lines = []
        for left, right, net, finger, chain in groups:
            side = self.sides.get(net, "top")
            yc = finger + 0.33 if side == "top" else -0.33
            rect("GatPoly", left, yc - 0.15, right, yc + 0.15, t)
            columns = max(1, int((right - left - 0.3) / 0.34) + 1)
            place(stack("GatPoly", "Metal1", columns), t * pya.DTrans(pya.DVector((left + right) / 2, yc)))
            same_side = [line for line in lines if line[1] == side]
            if (same_side and same_side[-1][0] == net and same_side[-1][2] == yc
                    and (chain in same_side[-1][4] or left - same_side[-1][3][-1][1] < 1.5)):
                same_side[-1][3].append((left, right))
                same_side[-1][4].add(chain)
            else:
                lines.append([net, side, yc, [(left, right)], {chain}])
        self.gates = {}
        for net, side, yc, spans, chains in lines:
            if all(round(left, 3) in self.tied for left, _ in spans):
                # a dummy: its gate is tied to the strips on both sides of it, and to the tap below
                bottom = yc - 0.11
                if net == "vss" and self.taps and side == "bottom":
                    bottom = max(tp[2] + tp[3] for tp in self.taps) - 0.2
                for left, right in spans:
                    rect("Metal1", left - 0.295, bottom, right + 0.295, 0.0 if side == "bottom" else yc, t)
                continue
            x0 = min(s[0] for s in spans)
            x1 = max(s[1] for s in spans)
            if x1 - x0 < 0.46:
                # a lone narrow finger: lengthen its line for the via's enclosure
                x0, x1 = (x0 + x1) / 2 - 0.23, (x0 + x1) / 2 + 0.23
            self.gates.setdefault(net, []).append((x0, x1, yc))
            rect("Metal1", x0, yc - 0.11, x1, yc + 0.11, t)
            ty, tw = self.tracks.get(net, (None, 0))
            crossing = [sx for sx, y0, y1, other, _, _ in strip_spans
                        if other != net and x0 - 0.4 < sx < x1 + 0.4 and y0 < yc + 0.3 and y1 > yc - 0.3]
            if ty is None:
                mode = "open"
            elif abs(ty - yc) < tw / 2 - 0.1:
                mode = "on"
            elif (ty > yc if side == "top" else ty < yc) and not crossing:
                mode = "beyond"
            else:
                mode = "end"
            if mode != "end":
                rect("Metal2", x0, yc - 0.11, x1, yc + 0.11, t)
                for left, right in spans:
                    mid = (left + right) / 2
                    via("Metal1", mid, yc, mid, yc, t)
            if mode == "on":
                # the track lies on the line
                for left, right in spans:
                    mid = (left + right) / 2
                    via("Metal2", mid, yc, mid, yc, t)
                    reach.setdefault(net, []).append(mid)
            elif mode == "beyond":
                # the track lies past the line: rise from its middle
                mid = (x0 + x1) / 2
                rect("Metal2", mid - 0.15, min(yc, ty - tw / 2), mid + 0.15, max(yc, ty + tw / 2), t)
                via("Metal2", mid, ty, mid, ty, t)
                reach.setdefault(net, []).append(mid)
            elif mode == "end":
                # the track lies across the active: leave in Metal1 past the chain's last strip
                ends = [sx for sx, _, _, _, chain, _ in strip_spans if chain in chains]
                if self.riser_left:
                    riser = min(ends) - self.riser_offset
                    rect("Metal1", riser - 0.15, yc - 0.11, x0, yc + 0.11, t)
                else:
                    riser = max(ends) + self.riser_offset
                    rect("Metal1", x1, yc - 0.11, riser + 0.15, yc + 0.11, t)
                via("Metal1", riser, yc, riser, yc, t)
                rect("Metal2", riser - 0.15, min(yc - 0.15, ty - tw / 2), riser + 0.15, max(yc + 0.15, ty + tw / 2), t)
                via("Metal2", riser, ty, riser, ty, t)
                reach.setdefault(net, []).append(riser)

        # tracks over the connections
        self.track_ends = {}
        for net, (ty, tw) in self.tracks.items():
            xs = reach.get(net, [])
            if xs:
                rect("Metal3", min(xs) - 0.3, ty - tw / 2, max(xs) + 0.3, ty + tw / 2, t)
                self.track_ends[net] = (min(xs) - 0.3, max(xs) + 0.3)

    def rise_all(self, keepout=()):
        """Stack the strips of the up nets to Metal5, except under Metal4 lines at keepout."""
        for sx, net, finger in self.rise_points:
            x = self.at(sx, 0)[0]
            if not any(x0 - 0.45 < x < x1 + 0.45 for x0, x1 in keepout):
                self.rise(sx, net, finger)
                self.risen.append(x)
        return self.rises

    def rise(self, sx, net, finger):
        """Stack a source strip up to Metal5, on its track or straight over the active."""
        t = self.trans
        if self.up_band:
            y0, y1 = self.up_band[0], min(self.up_band[1], finger - 0.1)
            levels = ("Metal2", "Metal3", "Metal4")
        elif net in self.tracks:
            ty, tw = self.tracks[net]
            y0, y1 = ty - tw / 2 + 0.06, ty + tw / 2 - 0.06
            levels = ("Metal3", "Metal4")
        else:
            y0, y1 = 0.1, finger - 0.1
            levels = ("Metal2", "Metal3", "Metal4")
        for metal in levels:
            count = via(metal, sx, y0, sx, y1, t)
            self.rises[VIA_ABOVE[metal]] = self.rises.get(VIA_ABOVE[metal], 0) + count
            if metal != "Metal4":
                above = "Metal3" if metal == "Metal2" else "Metal4"
                half = max(0.105, 0.08 / (y1 - y0 + 0.12))
                rect(above, sx - half, y0 - 0.06, sx + half, y1 + 0.06, t)

    def at(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return point.x, point.y

    def track_y(self, net):
        return self.at(0, self.tracks[net][0])[1]


def link(net, x, rows, bottom=None, width=0.6):
    """Join a net's tracks in several rows with a Metal4 line at x; returns the Via3 counts."""
    ys = []
    counts = []
    for row in rows:
        if net not in row.track_ends:
            continue
        left, right = row.track_ends[net]
        ty, tw = row.tracks[net]
        lx = row.at(left, 0)[0]
        rx = row.at(right, 0)[0]
        y = row.track_y(net)
        lo, hi = min(lx, rx), max(lx, rx)
        if x - width / 2 < lo or x + width / 2 > hi:
            rect("Metal3", min(lo, x - width / 2), y - tw / 2, max(hi, x + width / 2), y + tw / 2)
        inset = min(0.1, width / 2 - 0.095)
        counts.append(via("Metal3", x - width / 2 + inset, y - tw / 2 + 0.06, x + width / 2 - inset, y + tw / 2 - 0.06))
        ys.append((y, tw))
    y0 = min(y - tw / 2 for y, tw in ys)
    y1 = max(y + tw / 2 for y, tw in ys)
    if bottom is not None:
        y0 = min(y0, bottom)
    rect("Metal4", x - width / 2, y0, x + width / 2, y1)
    return counts


def rail_x(net):
    offset = RAIL_GAP / 2 + RAIL_WIDTH / 2
    return -offset if net == "tankp" else offset


def pair_row(unit, units, first, second, tracks, sides, left=(), right=(), **options):
    """A common-centroid pair: units ABBA ABBA ... between two dummy fingers."""
    w, l, ng = unit
    row = Row(sides, **options)
    for item in left:
        item(row)
    finger = w / ng
    shared_net = first[2]
    row.device("nmos", finger, l, 1, shared_net, shared_net, shared_net)
    start = row.strips[-2][0]
    pattern = ["A", "B", "B", "A"] * (units // 2)
    for name in pattern:
        drain, gate, source = first if name == "A" else second
        row.device("nmos", w, l, ng, drain, gate, source, share=True)
    row.device("nmos", finger, l, 1, shared_net, shared_net, shared_net, share=True)
    end = row.strips[-1][0]
    for item in right:
        item(row)
    for net, (y, width) in tracks.items():
        row.track(net, y, width)
    return row, (start + end) / 2


def farm(x0, y0, x1, y1, track, band=None):
    """Metal4 to TopMetal1 plates under a rail, tied down to one Metal3 track; returns the cuts.

    The Metal4 plate covers band alone where a row needs Metal4 for another net beside it."""
    band = band or (y0, y1)
    rect("Metal4", x0, band[0], x1, band[1])
    for name in ("Metal5", "TopMetal1"):
        rect(name, x0, y0, x1, y1)
    counts = {}
    for name, lower, size, space, inset in (("Via3", "Metal3", 0.19, 0.29, 0.06), ("Via4", "Metal4", 0.19, 0.29, 0.06),
                                            ("TopVia1", "Metal5", 0.42, 0.42, 0.42), ("TopVia2", "TopMetal1", 0.9, 1.06, 0.5)):
        box_y = track if name == "Via3" else band if name == "Via4" else (y0, y1)
        before = top.shapes(layer(name)).size()
        cuts(name, x0 + inset, box_y[0] + inset, x1 - inset, box_y[1] - inset, size, space)
        counts[name] = top.shapes(layer(name)).size() - before
    return counts


def centroid_grid(counts, rows=4):
    """Rows of unit nets in which every unit has a partner point-symmetric about the centre.

    The odd units of two nets pair with each other in the middle columns of the two inner
    rows; the other nets' pairs spread evenly along the columns.
    """
    pairs = []
    singles = []
    for net, count in counts:
        pairs += [((index + 0.5) / (count // 2), net) for index in range(count // 2)]
        if count % 2:
            singles.append(net)
    if len(singles) % 2:
        singles.append("dummy")
    columns = -(-(2 * len(pairs) + len(singles)) // rows)
    grid = [[None] * columns for _ in range(rows)]
    inner = rows // 2 - 1
    middle = sorted(range(columns), key=lambda column: (abs(column - (columns - 1) / 2), column))
    for column, one, other in zip(middle, singles[0::2], singles[1::2]):
        grid[inner][column] = one
        grid[rows - 1 - inner][columns - 1 - column] = other

    # fill the lower half column by column, each unit's partner in the upper half
    slots = [(row, column) for column in range(columns) for row in range(rows // 2) if grid[row][column] is None]
    pairs += [(2.0, "dummy")] * (len(slots) - len(pairs))
    for (row, column), (_, net) in zip(slots, sorted(pairs)):
        grid[row][column] = net
        grid[rows - 1 - row][columns - 1 - column] = net
    return grid


def array_row(nets, dummy=False, riser_left=False):
    w, l, ng = DAC_UNIT
    # the gate riser clears the other row's strips, which sit half a strip pitch over
    row = Row({"ndac": "bottom", "vss": "bottom"}, riser_left, riser_offset=1.0, up=() if dummy else ("vss",))
    row.units = []
    row.device("nmos", w, l, ng, "vss", "vss", "vss")
    for index, net in enumerate(nets):
        gap = 1.6 if index == 0 else 0.6
        if dummy:
            row.device("nmos", w, l, ng, "vss", "vss", "vss", gap=gap)
        elif net == "dummy":
            # a filler for an odd unit count: every terminal on ndac, so the gate line runs on
            row.device("nmos", w, l, ng, "ndac", "ndac", "ndac", gap=gap)
        else:
            x = row.device("nmos", w, l, ng, net, "ndac", "vss", gap=gap)
            row.units.append((net, x + ng * (l + 0.38) / 2))
    row.device("nmos", w, l, ng, "vss", "vss", "vss", gap=1.6)
    return row


def width_for(current):
    """Strap width in um for a current in mA, on a 0.1 um grid and at least 0.5 um."""
    return max(0.5, math.ceil(current / DENSITY_DRAWN * 10 - 1e-9) / 10)


STRAPS = []
VIAS = []


def strap(name, current, widths):
    """Record a DC strap: its current in mA and the width of each metal in parallel."""
    STRAPS.append((name, current, widths))


def via_array(name, current, counts):
    """Record the cuts at a change of layer: its current in mA and the cuts of each via layer."""
    VIAS.append((name, current, counts))


def report_straps():
    """Print every DC strap and via array with its density; return the number over the limit."""
    over = 0
    tables = (
        (f"DC straps (currents from the schematic's operating point at tt), at most {DENSITY_MAX} mA/um:",
         ("strap", "metal, width um", "mA/um"), STRAPS, DENSITY_MAX, lambda parts: sum(parts.values()),
         lambda parts: ", ".join(f"{metal} {width:.2f}" for metal, width in parts.items())),
        (f"via arrays, at most {CUT_MAX} mA per cut:", ("array", "cuts", "mA/cut"), VIAS, CUT_MAX,
         lambda parts: min(parts.values()), lambda parts: ", ".join(f"{name} {count}" for name, count in parts.items())),
    )
    for title, (first, second, unit), entries, limit, capacity, text in tables:
        print(title)
        print(f"  {first:52s} {second:34s} {'mA':>6s} {unit:>6s}")
        for name, current, parts in entries:
            density = current / capacity(parts)
            over += density > limit
            flag = "" if density <= limit else "  over"
            print(f"  {name:52s} {text(parts):34s} {current:6.2f} {density:6.3f}{flag}")
    return over


SLIT = 0.22
SLIT_WIDE = 0.6


def merged(intervals):
    """Overlapping x intervals joined, in order."""
    out = []
    for x0, x1 in sorted(intervals):
        if out and x0 <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], x1))
        else:
            out.append((x0, x1))
    return out


def slit_places(x0, x1, y_top, busy=(), pitch=27.0):
    """Slits (centre, width) in a Metal5 plate, about pitch apart and clear of every Via4 below y_top.

    The kit asks for a slit in Metal5 wider than 30 um, so the vss plane is cut into strips.
    A slit is 0.6 um wide, as wide metal needs, unless only a narrower one fits between the
    unit devices' stacks."""
    cuts_x = list(busy)
    for shape in top.shapes(layer("Via4")).each():
        box = shape.dbbox()
        if box.bottom < y_top and box.right > x0 and box.left < x1:
            cuts_x.append((box.left - 0.005, box.right + 0.005))
    cuts_x = merged(cuts_x)

    def clear(x, width):
        return not any(low - width / 2 < x < high + width / 2 for low, high in cuts_x)

    # search back from each target, so that no strip grows wider than pitch
    places = []
    previous = x0
    while previous + pitch < x1 - 3.0:
        target = round((previous + pitch) / 0.005) * 0.005
        for width in (SLIT_WIDE, SLIT):
            x = target
            while not clear(x, width) and x > previous + 2.0:
                x = round((x - 0.005) / 0.005) * 0.005
            if clear(x, width):
                break
        else:
            raise RuntimeError(f"no room for a Metal5 slit between x = {previous:.2f} and {target:.2f}")
        places.append((x, width))
        previous = x
    return places


def interval(row, x0, x1):
    a, b = row.at(x0, 0)[0], row.at(x1, 0)[0]
    return min(a, b), max(a, b)


def run():
    out = os.environ.get("out") or (len(sys.argv) > 1 and sys.argv[1]) or "build/gds/cosqef_core.gds"
    unit_finger = DAC_UNIT[0] / DAC_UNIT[2]
    unit_pitch = DAC_UNIT[1] + 0.38

    # Q DAC placement and the currents of its channel tracks
    counts = [("base", DAC_BASE_UNITS)] + [(f"bit{bit}", units) for bit, units in enumerate(DAC_BITS)]
    grid = centroid_grid(counts)
    channel = ["base"] + [f"bit{bit}" for bit in range(len(DAC_BITS))] + ["ndac"]
    channel_units = [grid[0] + grid[1], grid[2] + grid[3]]
    channel_width = {net: 0.5 if net == "ndac" else width_for(max(units.count(net) for units in channel_units) * UNIT_MA)
                     for net in channel}
    offsets = {}
    edge = unit_finger + 0.55
    for net in channel:
        offsets[net] = edge + channel_width[net] / 2
        edge += channel_width[net] + 0.3
    pitch = edge - 0.3 + 0.55 + unit_finger

    # slope stage: PMOS loop in three wells, RF beside it
    pmos = Row(up=("vss",))
    wells = {}
    previous = None
    for name, w, l, ng, drain, gate, source, well in SLOPE_PMOS:
        x = pmos.device("pmos", w, l, ng, drain, gate, source, share=(well == previous), gap=6.6)
        low, high = wells.get(well, (x, x))
        wells[well] = (min(low, x), max(high, pmos.cursor))
        previous = well
    for name, w, l, first_net, second_net in SLOPE_RPPD:
        if "s" in (first_net, second_net):
            pmos.resistor(w, l, first_net, second_net, 10.0, gap=3.0)
    finger = max(w / ng for _, w, _, ng, *_ in SLOPE_PMOS)
    for net, y, width in (("vdd", 1.0, 1.0), ("y", 2.6, 1.0), ("s", 4.2, 1.0), ("vss", 5.6, 0.8),
                          ("ndac", 6.8, 0.6), ("x", finger + 0.95, 0.5), ("z", finger + 1.7, 0.5)):
        pmos.track(net, y, width)

    # well ties above and below: the fingers are taller than the latch-up distance allows
    for well, (x0, x1) in wells.items():
        pmos.tap(finger + 0.7, x0, x1, net=well, kind="ntap1", height=1.0, margin=1.0)
        left, right = pmos.tap(-1.5, x0, x1, net=well, kind="ntap1", height=1.0, margin=1.0)
        pmos.well(left - 0.3, -1.8, right + 0.3, finger + 2.0)
    pmos_y = 1.8
    pmos_top = pmos_y + finger + 2.0
    low, high = pmos.span()
    pmos.draw(-(low + high) / 2, pmos_y)

    # Q DAC array: four rows in a ring of dummies, each pair of rows sharing one channel
    rows = []
    for index, nets in enumerate(grid):
        lower = index % 2 == 0
        row = array_row(nets, riser_left=not lower)
        for net in channel:
            row.track(net, offsets[net] if lower else pitch - offsets[net], channel_width[net])
        rows.append(row)
    ring = [array_row(grid[0], dummy=True), array_row(grid[0], dummy=True)]
    for row in ring:
        row.tap(-1.4)
    low, high = rows[0].span()
    array_x = -(low + high) / 2
    array_y = pmos_top + 7.4

    # The rows of a pair sit half a strip pitch apart, so that their strips pass each other
    # in the channel; shifting each by a quarter keeps every pair point-symmetric.
    shift = unit_pitch / 4
    bases = [array_y, array_y + pitch, array_y + pitch + 1.4, array_y + 2 * pitch + 1.4]
    ring[0].draw(array_x - shift, bases[0] - unit_finger - 1.0)
    for index, row in enumerate(rows):
        lower = index % 2 == 0
        row.draw(array_x - shift if lower else array_x + shift, bases[index], mirror=not lower)
        row.rise_all()
    ring[1].draw(array_x + shift, bases[3] + unit_finger + 1.0, mirror=True)
    array_left, array_right = low + array_x - shift, high + array_x + shift
    array_top = bases[3] + unit_finger + 2.4
    array_bottom = bases[0] - unit_finger - 2.4

    # each bit's centroid against the array's centre
    centre_x = (array_left + array_right) / 2
    centre_y = (bases[1] + bases[2]) / 2
    print("Q DAC units, centroid offset from the array's centre (um):")
    for net, count in counts:
        points = [(row.at(x, 0)[0], row.at(0, unit_finger / 2)[1]) for row in rows for name, x in row.units if name == net]
        dx = sum(x for x, _ in points) / len(points) - centre_x
        dy = sum(y for _, y in points) / len(points) - centre_y
        print(f"  {net:5s} {len(points):3d} units  dx {dx:6.2f}  dy {dy:6.2f}")
        if len(points) != count:
            print(f"{net} has {len(points)} units in the array, not {count}")
            sys.exit(1)

    # left links, the base nearest the array, and the switch rows beyond them
    left_links = ["base"] + [f"bit{bit}" for bit in range(len(DAC_BITS))] + ["vdd"]
    link_current = {"base": DAC_BASE_UNITS * UNIT_MA, "vdd": BIAS_MA}
    link_current.update({f"bit{bit}": units * UNIT_MA for bit, units in enumerate(DAC_BITS)})
    link_width = {net: max(0.6, width_for(current)) for net, current in link_current.items()}
    link_x = {}
    edge = array_left - 0.8
    for net in left_links:
        link_x[net] = edge - link_width[net] / 2
        edge -= link_width[net] + 0.4
    switch_right = edge - 0.6

    # switches, one row for each band free of the array's channels
    switch_rows = []
    bands = [pmos_top + 5.6, bases[0] + pitch / 2 + 5.0, bases[2] + pitch / 2 + 5.0]
    for index in range(3):
        members = [entry for entry in DAC_SWITCHES if entry[7] == index]
        row = Row()
        for name, w, l, ng, drain, gate, source, _ in members:
            row.device("nmos", w, l, ng, drain, gate, source, share=True)
        finger = max(w / ng for _, w, _, ng, *_ in members)
        sources = [net for entry in members for net in (entry[4], entry[6]) if net != "tail"]
        currents = {net: link_current[net] for net in sources}
        row.current = sum(currents.values())
        row.track("tail", -0.5 - width_for(row.current) / 2, width_for(row.current))
        edge = -0.2
        for net in sources:
            width = width_for(currents[net])
            row.track(net, edge + width / 2, width)
            edge += width + 0.25
        gate_start = max(finger + 1.0, edge + 0.4)
        for position, net in enumerate(entry[5] for entry in members):
            row.track(net, gate_start + position * 0.6, 0.35)
        row.tap(-0.5 - width_for(row.current) - 0.9)
        low, high = row.span()
        row.draw(switch_right - high, bands[index] + 3.1)
        switch_rows.append(row)

    # reference devices right of the array, below its first channel
    smalls = Row()
    for name, w, l, ng, drain, gate, source in SLOPE_NMOS:
        smalls.device("nmos", w, l, ng, drain, gate, source)
    for name, w, l, first_net, second_net in SLOPE_RPPD:
        if "s" not in (first_net, second_net):
            smalls.resistor(w, l, first_net, second_net, 0.6)
    for index, net in enumerate(["sinka", "sinkc", "x", "z", "iref", "nbias", "ndac", "vss_bias", "vss"]):
        smalls.track(net, 0.4 + index * 0.62, 0.4)
    smalls.tap(-1.4)
    low, high = smalls.span()
    smalls.draw(array_right + 8.0 - low, array_bottom + 1.2)

    # transconductor: tail halves, resistors and the input pair
    tail_w, tail_l, tail_ng = INPUT_TAIL
    gm_tracks = {"tankp": (0.9, 1.2), "tankn": (2.4, 1.2), "common": (4.3, 2.0), "vss": (6.25, 1.3),
                 "gatebias": (7.45, 0.4), "vdd": (7.45, 0.4), "nbias": (8.33, 0.3)}
    left = [
        lambda r: r.resistor(*INPUT_RPPD["R1"], 4.0),
        lambda r: r.device("nmos", tail_w, tail_l, tail_ng, "common", "nbias", "vss"),
        lambda r: r.resistor(*INPUT_RPPD["R2"], 4.0),
    ]
    right = [
        lambda r: r.resistor(*INPUT_RPPD["R3"], 4.0),
        lambda r: r.device("nmos", tail_w, tail_l, tail_ng, "vss", "nbias", "common"),
        lambda r: r.device("nmos", *GATE_BIAS, "gatebias", "nbias", "vss"),
    ]
    gm, centre = pair_row(INPUT_UNIT, INPUT_UNITS, ("tankn", "inp", "common"), ("tankp", "inn", "common"),
                          gm_tracks, {"inp": "top", "inn": "bottom", "common": "bottom"}, left, right,
                          up=("vss",), up_band=(0.1, 3.0))
    gm.tap(-1.4)
    gm_y = bases[3] + unit_finger + 1.0 + 3.3
    gm.draw(-centre, gm_y)
    gm_top = 8.7

    # input gates to their bias resistors
    for net in ("inp", "inn"):
        px, py = gm.pads[net]
        x0, x1, yc = gm.gates[net][0]
        end = x0 if px < x0 else x1
        rect("Metal2", px - 0.15, py, px + 0.15, yc + (0.11 if yc > py else -0.11), gm.trans)
        rect("Metal2", min(px - 0.15, end), yc - 0.11, max(px + 0.15, end), yc + 0.11, gm.trans)
        label("Metal2", net, *gm.at(px, py))

    # negative-gm pair above it, with a strap for its tail in the gap between the pairs
    neg_tracks = {"tankp": (-1.2, 2.0), "tail": (1.25, 2.0), "tankn": (3.6, 2.0)}
    neg, centre = pair_row(NEGATIVE_UNIT, NEGATIVE_UNITS, ("tankp", "tankn", "tail"), ("tankn", "tankp", "tail"),
                           neg_tracks, {"tankn": "top", "tankp": "bottom", "tail": "bottom"}, strip_width=0.28)
    neg.tap(-1.8)
    neg_low, neg_top = -2.45, 4.85
    strap_y0 = gm_y + gm_top + 0.5
    strap_y1 = strap_y0 + 2.6
    neg_y = strap_y1 + 0.5 - neg_low
    neg.draw(-centre, neg_y)

    # Metal4 lines joining the rows
    keepout = []
    for net in left_links:
        joined = switch_rows + rows if net.startswith("b") else [pmos] + switch_rows + [gm]
        x = link_x[net]
        counts_left = link(net, x, joined, bottom=0.0 if net == "vdd" else None, width=link_width[net])
        keepout.append((x - link_width[net] / 2, x + link_width[net] / 2))
        strap(f"{net} link to the switches (Metal4)", link_current[net], {"Metal4": link_width[net]})
        if net != "vdd":
            via_array(f"{net} link at each track", link_current[net] / 2, {"Via3": min(counts_left)})
        else:
            label("Metal4", net, x, 0.3)
    right_links = [("ndac", [pmos, smalls] + rows), ("x", [pmos, smalls]), ("z", [pmos, smalls]), ("vdd", [pmos]),
                   ("nbias", [smalls, gm]), ("iref", [smalls])]
    for index, (net, joined) in enumerate(right_links):
        x = array_right + 0.9 + index * 0.9
        pin = net in ("vdd", "nbias", "iref")
        link(net, x, joined, bottom=0.0 if pin else None)
        keepout.append((x - 0.3, x + 0.3))
        if pin:
            label("Metal4", net, x, 0.3)
    for row in switch_rows:
        for net in [net for net in row.tracks if net.startswith("q")]:
            x = sum(row.at(end, 0)[0] for end in row.track_ends[net]) / 2
            link(net, x, [row], bottom=0.0, width=0.3)
            keepout.append((x - 0.15, x + 0.15))
            label("Metal4", net, x, 0.3)
    kelvin = (array_right + 0.6 + len(right_links) * 0.9, array_right + 2.2 + len(right_links) * 0.9)
    vss_x = kelvin[1] + 1.6
    keepout += [kelvin, (vss_x - 0.3, vss_x + 0.3)]

    # vss plane in Metal5 over the array, the smalls and the bottom edge, with ears up to the
    # input tail's halves; every unit's sources rise to it straight from their strips
    keepout = merged(keepout)
    for row in (pmos, gm):
        row.rise_all(keepout)

    # each tail half's sources rise below the common track and through a plate on the vss track
    vss_y = gm.track_y("vss")
    vss_half = gm.tracks["vss"][1] / 2
    halves = []
    tail_cuts = {"Via3": 0, "Via4": 0}
    for kind, w, l, ng, dx, *nets in gm.devices:
        if w == tail_w:
            x0, x1 = interval(gm, dx, dx + ng * (l + 0.38) + 0.3)
            rect("Metal4", x0, vss_y - vss_half, x1, vss_y + vss_half)
            for lower in ("Metal3", "Metal4"):
                tail_cuts[VIA_ABOVE[lower]] = via(lower, x0 + 0.1, vss_y - vss_half + 0.06, x1 - 0.1, vss_y + vss_half - 0.06)
            halves.append((x0, x1))
    # The diode M1 and its mirrors MA and MC take their ground from the right tail half's vss
    # track over their own Metal4 line, so that nbias holds the tail's current; MD's source
    # rises to the plane beside the array it mirrors.
    small_y = smalls.track_y("vss")
    small_half = smalls.tracks["vss"][1] / 2
    x0, x1 = interval(smalls, *smalls.track_ends["vss"])
    rect("Metal4", x0, small_y - small_half, x1, small_y + small_half)
    for lower in ("Metal3", "Metal4"):
        via(lower, x0 + 0.1, small_y - small_half + 0.06, x1 - 0.1, small_y + small_half - 0.06)
    bias_y = smalls.track_y("vss_bias")
    bias_half = smalls.tracks["vss_bias"][1] / 2
    x0, _ = interval(smalls, *smalls.track_ends["vss_bias"])
    rect("Metal3", kelvin[0], bias_y - bias_half, x0 + 0.3, bias_y + bias_half)
    via("Metal3", kelvin[0] + 0.1, bias_y - bias_half + 0.06, kelvin[1] - 0.1, bias_y + bias_half - 0.06)
    _, x1 = interval(gm, *gm.track_ends["vss"])
    rect("Metal3", x1 - 0.3, vss_y - vss_half, kelvin[1], vss_y + vss_half)
    via("Metal3", kelvin[0] + 0.1, vss_y - vss_half + 0.06, kelvin[1] - 0.1, vss_y + vss_half - 0.06)
    rect("Metal4", kelvin[0], bias_y - bias_half, kelvin[1], vss_y + vss_half)
    strap("slope stage's ground line from the input tail (Metal4)", BIAS_MA, {"Metal4": kelvin[1] - kelvin[0]})

    plane_left = array_left - 0.4
    plane_right = max(smalls.at(smalls.span()[1], 0)[0], vss_x) + 1.0
    ears = []
    for x0, x1 in halves:
        xs = [x for x in gm.risen if x * x0 > 0] + [x0, x1]
        x0, x1 = min(xs) - 0.6, max(xs) + 0.6
        rect("Metal5", x0, array_top - 1.0, x1, vss_y + vss_half)
        ears.append((x0, x1))
    rect("Metal4", vss_x - 0.3, array_top - 8.0, vss_x + 0.3, neg_y + neg_top + 3.3)
    cuts("Via4", vss_x - 0.2, array_top - 7.8, vss_x + 0.2, array_top - 1.5)

    # The strips join along the bottom edge, where the pins are; a slit closed at both ends
    # would be a hole, which the wide-metal space rule reads as a 0.22 um gap.
    bar = 2.0
    slits = slit_places(plane_left, plane_right, array_top + 0.1, [(x0 - 0.4, x1 + 0.4) for x0, x1 in ears])
    edges = [plane_left] + [x for slit, width in slits for x in (slit - width / 2, slit + width / 2)] + [plane_right]
    for x0, x1 in zip(edges[0::2], edges[1::2]):
        rect("Metal5", x0, 0.0, x1, array_top)
    rect("Metal5", plane_left, 0.0, plane_right, bar)

    for x in (plane_left + 12.0, (plane_left + plane_right) / 2, plane_right - 12.0):
        label("Metal5", "vss", x, 0.3)
    strap("input tail, each half to the vss plane (Metal5 ear)", INPUT_TAIL_MA / 2, {"Metal5": ears[0][1] - ears[0][0]})
    via_array("input tail, each half's vss track to its ear", INPUT_TAIL_MA / 2,
              tail_cuts)
    via_array("DAC unit sources to the vss plane", DAC_BASE_UNITS * UNIT_MA + sum(DAC_BITS) * UNIT_MA,
              {"Via2": sum(row.rises["Via2"] for row in rows), "Via3": sum(row.rises["Via3"] for row in rows),
               "Via4": sum(row.rises["Via4"] for row in rows)})
    strap("vss plane, array to the bottom edge (Metal5)", INPUT_TAIL_MA + NEGATIVE_TAIL_MA + BIAS_MA,
          {"Metal5": plane_right - plane_left})

    # negative-gm tail: the track over the pair doubled in Metal4, down both ends to the strap
    # between the pairs, and along it to a Metal5 column over the switches
    tail_y = neg.track_y("tail")
    tail_half = neg.tracks["tail"][1] / 2
    pair_x0, pair_x1 = interval(neg, *neg.track_ends["tail"])
    jog = (RAIL_GAP / 2 + RAIL_WIDTH + 0.5, RAIL_GAP / 2 + RAIL_WIDTH + 3.0)
    rect("Metal3", -jog[1], tail_y - tail_half, jog[1], tail_y + tail_half)
    rect("Metal4", -jog[1], tail_y - tail_half, jog[1], tail_y + tail_half)
    along = via("Metal3", pair_x0 + 0.2, tail_y - tail_half + 0.1, pair_x1 - 0.2, tail_y + tail_half - 0.1)
    strap("negative-gm tail track over the pair, each end", NEGATIVE_TAIL_MA / 2, {"Metal3": 2 * tail_half, "Metal4": 2 * tail_half})
    via_array("negative-gm tail track to its Metal4, each half", NEGATIVE_TAIL_MA / 2, {"Via3": along // 2})
    tail_x0 = -CORE_HALF + 1.5
    jog_cuts = {}
    for side in (-1, 1):
        x0, x1 = sorted((side * jog[0], side * jog[1]))
        for name in ("Metal3", "Metal4", "Metal5"):
            rect(name, x0, strap_y0, x1, tail_y + tail_half)
        for lower in ("Metal3", "Metal4"):
            jog_cuts[VIA_ABOVE[lower]] = via(lower, x0 + 0.2, strap_y0 + 0.2, x1 - 0.2, tail_y + tail_half - 0.2)
    strap("negative-gm tail, each end down to the strap", NEGATIVE_TAIL_MA / 2,
          {"Metal3": jog[1] - jog[0], "Metal4": jog[1] - jog[0], "Metal5": jog[1] - jog[0]})
    via_array("negative-gm tail, each end's Metal3 to Metal5", NEGATIVE_TAIL_MA / 2, jog_cuts)
    strap_cuts = {}
    for name in ("Metal3", "Metal4", "Metal5"):
        rect(name, tail_x0, strap_y0, jog[1], strap_y1)
        if name != "Metal5":
            strap_cuts[VIA_ABOVE[name]] = via(name, tail_x0 + 0.2, strap_y0 + 0.2, -jog[1] - 0.2, strap_y1 - 0.2)
    strap("negative-gm tail strap, left of the pair", NEGATIVE_TAIL_MA,
          {"Metal3": strap_y1 - strap_y0, "Metal4": strap_y1 - strap_y0, "Metal5": strap_y1 - strap_y0})
    via_array("negative-gm tail strap, Metal3 to Metal5", NEGATIVE_TAIL_MA, strap_cuts)
    tail_y1 = strap_y1
    column_x1 = switch_right + 0.5
    column_y0 = min(row.track_y("tail") - row.tracks["tail"][1] / 2 for row in switch_rows)
    rect("Metal5", tail_x0, column_y0, column_x1, tail_y1)
    strap("negative-gm tail, column over the switches (Metal5)", NEGATIVE_TAIL_MA, {"Metal5": column_x1 - tail_x0})
    for row in switch_rows:
        y = row.track_y("tail")
        half = row.tracks["tail"][1] / 2
        x0, x1 = interval(row, *row.track_ends["tail"])
        stacks = {"Via3": 0, "Via4": 0}
        free = [x0 + 0.3]
        for k0, k1 in sorted(keepout):
            if k1 < x0 or k0 > x1:
                continue
            free += [k0 - 0.5, k1 + 0.5]
        free.append(x1 - 0.3)
        for start, stop in zip(free[0::2], free[1::2]):
            if stop - start < 0.6:
                continue
            rect("Metal4", start, y - half, stop, y + half)
            stacks["Via3"] += via("Metal3", start + 0.15, y - half + 0.1, stop - 0.15, y + half - 0.1)
            stacks["Via4"] += via("Metal4", start + 0.15, y - half + 0.1, stop - 0.15, y + half - 0.1)
        name = "+".join(entry[0] for entry in DAC_SWITCHES if entry[7] == switch_rows.index(row))
        strap(f"switch row {name}, tail track (Metal3)", row.current, {"Metal3": 2 * half})
        via_array(f"switch row {name}, tail track to the column", row.current, stacks)
        for net in row.tracks:
            if net in link_current:
                strap(f"switch row {name}, {net} track (Metal3)", link_current[net], {"Metal3": row.tracks[net][1]})

    # DAC channel tracks, each channel carrying its own units' current to the left links
    for index, units in enumerate(channel_units):
        for net in channel[:-1]:
            if units.count(net):
                strap(f"DAC channel {index + 1}, {net} track (Metal3)", units.count(net) * UNIT_MA,
                      {"Metal3": channel_width[net]})

    # input pair's common node and tank tracks, and the negative-gm pair's tank tracks
    strap("input pair common node, to each tail half (Metal3)", INPUT_TAIL_MA / 2, {"Metal3": gm.tracks["common"][1]})
    strap("input tail finger strip, two fingers (Metal1, Metal2)", INPUT_TAIL_MA / tail_ng, {"Metal1": 0.21, "Metal2": 0.21})
    neg_fingers = NEGATIVE_UNITS * NEGATIVE_UNIT[2]
    strap("negative-gm drain strip, two fingers (Metal1, Metal2)", NEGATIVE_TAIL_MA / neg_fingers,
          {"Metal1": 0.21, "Metal2": neg.strip_width})

    # capacitor bank at the top edge, its rails meeting the ones drawn here
    bank_y = neg_y + neg_top + 2.7
    bank_cell = bank.draw_bank(layout)
    top.insert(pya.DCellInstArray(bank_cell.cell_index(), pya.DTrans(pya.DVector(0, bank_y))))

    # tank rails down the axis on TopMetal2, each over a via farm at both pairs, and the
    # pairs' tank tracks doubled in Metal4 from the farm across to the other rail's farm
    paths = []
    for net in ("tankp", "tankn"):
        x = rail_x(net)
        x0, x1 = x - RAIL_WIDTH / 2 + 0.5, x + RAIL_WIDTH / 2 - 0.5
        rect("TopMetal2", x - RAIL_WIDTH / 2, gm.at(0, -0.8)[1], x + RAIL_WIDTH / 2, bank_y + 1.0)
        for name, row, low, high, current in (("input pair", gm, -0.8, gm_top, INPUT_TAIL_MA / 2),
                                              ("negative-gm pair", neg, neg_low, neg_top, NEGATIVE_TAIL_MA / 2)):
            left, right = (row.at(end, 0)[0] for end in row.track_ends[net])
            y = row.track_y(net)
            half = row.tracks[net][1] / 2
            rect("Metal3", min(left, right, x0), y - half, max(left, right, x1), y + half)
            double = (x1, -x1 - 0.3) if net == "tankp" else (-x0 + 0.3, x0)
            rect("Metal4", double[0], y - half, double[1], y + half)
            doubled = via("Metal3", double[0] + 0.2, y - half + 0.1, double[1] - 0.2, y + half - 0.1)
            y0, y1 = row.at(0, low)[1], row.at(0, high)[1]
            band = (y - half, y + half) if row is neg else None
            counts = farm(x0, min(y0, y1), x1, max(y0, y1), (y - half, y + half), band)
            strap(f"{name} {net} track, farm to the far drains", current, {"Metal3": 2 * half, "Metal4": 2 * half})
            via_array(f"{name} {net} track to its farm", current, {"Via3": counts["Via3"] + doubled})
            if net == "tankp":
                # the track's current reaches the farm from both ends of the row
                track = (max(left, right) - min(left, right) - (x1 - x0)) / 4 / (2 * half)
                paths.append((f"bank edge to {name} (tankp)",
                              {"TopMetal2": (bank_y - (y0 + y1) / 2) / RAIL_WIDTH, "Metal3": max(track, 0.0) / 2},
                              counts))

    # ports of the bank: tank feeds on the rails' top ends, code bits out to the sides on Metal3
    rails = pya.Region(bank_cell.begin_shapes_rec(layout.layer(134, 0)))
    for net, side in (("tankp", -1), ("tankn", 1)):
        sheet = rails & pya.Region(pya.Box(0, 0, side * 10**7, 10**8))
        box = max((p.bbox() for p in sheet.each()), key=lambda b: b.top).to_dtype(layout.dbu)
        label("TopMetal2", net, box.center().x, bank_y + box.top - 1.0)
    for bit in range(4):
        net = f"f{bit}"
        _, fx, _ = bank.PORTS[net]
        side = -1 if fx < 0 else 1
        y = bank_y - 0.8 * (1 if abs(fx) > 1 else 2)
        rect("Metal2", fx - 0.25, y - 0.25, fx + 0.25, bank_y + 0.3)
        via("Metal2", fx, y, fx, y)
        edge = side * CORE_HALF
        rect("Metal3", min(fx - 0.25, edge), y - 0.25, max(fx + 0.25, edge), y + 0.25)
        label("Metal3", net, edge - side * 0.5, y)

    # Fill exclusion over the bank, the tank rails and both pairs, so that chip-level fill
    # lands nowhere that the extraction has not seen. It goes into a GDS of its own for the
    # chip to merge before fill, because Magic, which extracts the core for sign-off, drops
    # the wiring capacitance under a nofill shape and reads Activ's as diffusion.
    pair_x = max(abs(x) for row in (gm, neg) for x in interval(row, *row.track_ends["tankp"]))
    bank_box = bank_cell.dbbox().moved(pya.DVector(0, bank_y))
    covered = [bank_box,
               pya.DBox(-RAIL_GAP / 2 - RAIL_WIDTH - 0.5, gm.at(0, -1.4)[1], RAIL_GAP / 2 + RAIL_WIDTH + 0.5, bank_y),
               pya.DBox(-pair_x - 1.0, gm.at(0, -1.4)[1], pair_x + 1.0, gm.at(0, gm_top)[1]),
               pya.DBox(-jog[1] - 0.5, neg.at(0, neg_low)[1], jog[1] + 0.5, neg.at(0, neg_top)[1])]
    nofill = pya.Layout()
    nofill.dbu = layout.dbu
    nofill_top = nofill.create_cell("cosqef_core_nofill")
    for name in NOFILL:
        for box in covered:
            nofill_top.shapes(nofill.layer(LAYERS[name], 23)).insert(box)

    # bank's vss ring down to the vss plane
    place(stack("Metal1", "Metal4", 3, 1), pya.DTrans(pya.DVector(vss_x, bank_y + 0.4)))

    # tank paths: the bank's own, then the rails drawn here
    for name, path in bank.TANK_PATHS:
        squares = {key: value for key, value in path.items() if key in SHEET_MOHM}
        vias = {key: value for key, value in path.items() if key in VIA_OHM}
        paths.append((name, squares, vias))
    print("tank paths, one half (the other mirrors it):")
    print(f"  {'path':44s} {'squares':>30s} {'vias':>36s} {'mOhm':>6s}")
    for name, squares, vias in paths:
        text_squares = ", ".join(f"{key} {value:.2f}" for key, value in squares.items())
        text_vias = ", ".join(f"{key} {value}" for key, value in vias.items())
        print(f"  {name:44s} {text_squares:>30s} {text_vias:>36s} {path_resistance(squares, vias) * 1000:6.1f}")

    # report the ports
    print("ports (layer, x, y in um):")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            for shape in top.shapes(index).each():
                text = shape.dtext
                print(f"  {text.string:6s} {info.layer}/25 {text.x:8.2f} {text.y:8.2f}")

    bbox = top.dbbox()
    print(f"core area {bbox.width():.1f} um x {bbox.height():.1f} um = {bbox.area() / 1e6:.4f} mm^2")
    over = report_straps()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print(f"wrote {out}")
    devices.write(layout, os.path.splitext(out)[0] + ".devices")
    nofill.write(os.path.splitext(out)[0] + "_nofill.gds")
    print(f"wrote {os.path.splitext(out)[0]}_nofill.gds: fill exclusion on {len(NOFILL)} layers, {len(covered)} boxes each")
    if over:
        print(f"{over} straps or via arrays over their limit")
        sys.exit(1)


if __name__ == "__main__":
    run()
