# Transconductor and negative-gm pair layout

# Both pairs are common-centroid rows on the core's axis, their units ABBA between two
# dummy fingers. The input pair's row also holds its tail halves, gate bias device and
# bias resistors, and the negative-gm pair sits above it, past a gap for its tail's strap.
# The sizes follow the two schematics, in um.

from types import SimpleNamespace

from devices import INPUT_TAIL_MA, NEGATIVE_TAIL_MA, VIA_ABOVE, label, rect, strap, via
from rows import Row, interval

INPUT_UNIT = (16, 0.13, 2)      # M1 and M2 are 8 units each
INPUT_UNITS = 8
INPUT_TAIL = (88, 0.3, 11)      # M3 in two halves beside the pair
GATE_BIAS = (1, 0.3, 1)         # M4
# name, w, l, nets from left to right as drawn
INPUT_RPPD = {"R1": (1, 15, "vdd", "gatebias"), "R2": (0.5, 19, "gatebias", "inp"), "R3": (0.5, 19, "inn", "gatebias")}
NEGATIVE_UNIT = (10, 0.13, 4)   # M1 and M2 are 4 units each
NEGATIVE_UNITS = 4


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


def draw(gm_y):
    """Draw the input pair at gm_y and the negative-gm pair above it."""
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

    # a via plate on the vss track over each tail half, up to the vss plane's ear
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

    return SimpleNamespace(gm=gm, neg=neg, gm_top=gm_top, neg_y=neg_y, neg_low=neg_low, neg_top=neg_top,
                           strap_y0=strap_y0, strap_y1=strap_y1, halves=halves, tail_cuts=tail_cuts)


def record_straps(pair):
    """Record the input pair's common node and the finger strips that carry a tail."""
    strap("input pair common node, to each tail half (Metal3)", INPUT_TAIL_MA / 2, {"Metal3": pair.gm.tracks["common"][1]})
    strap("input tail finger strip, two fingers (Metal1, Metal2)", INPUT_TAIL_MA / INPUT_TAIL[2], {"Metal1": 0.21, "Metal2": 0.21})
    neg_fingers = NEGATIVE_UNITS * NEGATIVE_UNIT[2]
    strap("negative-gm drain strip, two fingers (Metal1, Metal2)", NEGATIVE_TAIL_MA / neg_fingers,
          {"Metal1": 0.21, "Metal2": pair.neg.strip_width})
