# Transistor rows of the core

# A row places MOS PCells and resistors side by side and wires every terminal to its net's
# Metal3 track, and link() joins a net's tracks across rows with a Metal4 line.

import pya

from devices import ALIAS, VIA_ABOVE, cuts, mos, pcell, place, record, rect, stack, top, um, via


class Row:
    """Transistors side by side on one baseline, wired to horizontal Metal3 tracks.

    Every source and drain gets a Metal2 strip over its Metal1, and the strip runs to its
    net's track. Gate fingers of one net are strapped in poly above or below the active and
    joined by a Metal1 line doubled in Metal2.
    """

    def __init__(self, sides=None, riser_left=False, riser_offset=0.55, up=(), strip_width=0.21, up_band=None,
                 strip_metal1=0.21):
        self.sides = sides or {}
        self.up = set(up)
        self.up_band = up_band
        self.strip_width = strip_width
        self.strip_metal1 = strip_metal1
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
            record(top, cell, trans, kind, w, l, ng, *(ALIAS.get(net, net) for net in nets))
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
            rect("Metal1", sx - self.strip_metal1 / 2, 0, sx + self.strip_metal1 / 2, finger, t)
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


def interval(row, x0, x1):
    a, b = row.at(x0, 0)[0], row.at(x1, 0)[0]
    return min(a, b), max(a, b)


def merged(intervals):
    """Overlapping x intervals joined, in order."""
    out = []
    for x0, x1 in sorted(intervals):
        if out and x0 <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], x1))
        else:
            out.append((x0, x1))
    return out
