# Transconductor and negative-gm pair layout

# Both pairs are common-centroid rows on the core's axis, their units ABBA between two
# dummy fingers. The input pair's row also holds its gate bias device and bias resistors,
# its tail lies in rows of its own below it, and the negative-gm pair sits above it, past
# a gap for its tail's strap. The sizes follow the two schematics, in um.

from types import SimpleNamespace

import sys

from devices import INPUT_TAIL_MA, NEGATIVE_TAIL_MA, label, rect, strap, via_array, width_for
from rows import Row, link

INPUT_UNIT = (16, 0.13, 2)      # M1 and M2 are 8 units each
INPUT_UNITS = 8
INPUT_TAIL = (1680, 2, 105)     # M3
TAIL_FINGER = 16.0              # drawn finger height of M3
TAIL_ROWS = 3
GATE_BIAS = (8, 2, 1)           # M4
# name, w, l, nets from left to right as drawn
INPUT_RPPD = {"R1": (1, 15, "vdd", "gatebias"), "R2": (0.5, 2.4, "gatebias", "inp"), "R3": (0.5, 2.4, "inn", "gatebias")}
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


def tail_row(fingers):
    """One row of the input tail in two halves, sources and drains on tracks across the active."""
    w, l, ng = INPUT_TAIL
    row = Row({"nbias": "top"}, up=("vss",))
    half = fingers // 2
    for count in (half, fingers - half):
        row.device("nmos", count * TAIL_FINGER, l, count, "common", "nbias", "vss")
    width = width_for(INPUT_TAIL_MA / TAIL_ROWS)
    row.track("common", 1.0 + width / 2, width)
    row.track("vss", TAIL_FINGER - 3.0 - width / 2, width)
    row.track("nbias", TAIL_FINGER + 0.95, 0.5)
    row.tap(-1.4)
    row.tap(TAIL_FINGER + 0.7, height=1.0)
    return row


def draw(tail_y):
    """Draw the input tail's rows from tail_y up, the input pair above and the negative-gm pair."""
    # input tail, folded into rows of whole fingers
    w, l, ng = INPUT_TAIL
    fingers = round(w / TAIL_FINGER)
    if abs(fingers * TAIL_FINGER - w) > 1e-6 or fingers % TAIL_ROWS:
        print(f"M3: {w} um does not fold into {TAIL_ROWS} rows of {TAIL_FINGER} um fingers")
        sys.exit(1)
    tail_rows = []
    y = tail_y
    for index in range(TAIL_ROWS):
        row = tail_row(fingers // TAIL_ROWS)
        low, high = row.span()
        row.draw(-(low + high) / 2, y)
        tail_rows.append(row)
        y += TAIL_FINGER + 4.6
    tail_top = y - 4.6 + 1.7
    gm_y = tail_top + 2.6

    # transconductor: bias resistors, the input pair and the gate bias device
    gm_tracks = {"tankp": (0.9, 1.2), "tankn": (2.4, 1.2), "common": (4.3, 2.0), "vss": (6.25, 1.3),
                 "gatebias": (7.45, 0.4), "vdd": (7.45, 0.4), "nbias": (8.33, 0.3)}
    left = [
        lambda r: r.resistor(*INPUT_RPPD["R1"], 4.0),
        lambda r: r.resistor(*INPUT_RPPD["R2"], 4.0),
    ]
    right = [
        lambda r: r.resistor(*INPUT_RPPD["R3"], 4.0),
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
    # Strips 0.3 um wide in Metal1 and Metal2 carry two fingers' share of the top code's tail.
    neg_tracks = {"tankp": (-1.4, 2.4), "tail": (1.25, 2.4), "tankn": (3.9, 2.4)}
    neg, centre = pair_row(NEGATIVE_UNIT, NEGATIVE_UNITS, ("tankp", "tankn", "tail"), ("tankn", "tankp", "tail"),
                           neg_tracks, {"tankn": "top", "tankp": "bottom", "tail": "bottom"}, strip_width=0.3,
                           strip_metal1=0.3)
    neg.tap(-1.8)
    # the row's extent, 0.25 um past its outer tracks
    neg_low = min(y - width / 2 for y, width in neg_tracks.values()) - 0.25
    neg_top = max(y + width / 2 for y, width in neg_tracks.values()) + 0.25
    strap_y0 = gm_y + gm_top + 0.5
    strap_y1 = strap_y0 + 3.2
    neg_y = strap_y1 + 0.5 - neg_low
    neg.draw(-centre, neg_y)

    # the tail's drains up to the pair's common track over a Metal4 line at each end
    width = width_for(INPUT_TAIL_MA / 2)
    common_x = []
    common_cuts = []
    for end in (0, 1):
        row = tail_rows[0]
        x = row.at(row.span()[end], 0)[0] + (width / 2 + 0.4) * (1 if end else -1)
        common_cuts.append(min(link("common", x, tail_rows + [gm], width=width)))
        common_x.append((x - width / 2, x + width / 2))

    return SimpleNamespace(gm=gm, neg=neg, gm_top=gm_top, neg_y=neg_y, neg_low=neg_low, neg_top=neg_top,
                           strap_y0=strap_y0, strap_y1=strap_y1, tail_rows=tail_rows, tail_top=tail_top,
                           common_x=common_x, common_width=width, common_cuts=common_cuts)


def record_straps(pair):
    """Record the input pair's common node and the finger strips that carry a tail."""
    tail = pair.tail_rows[0]
    fingers = round(INPUT_TAIL[0] / TAIL_FINGER)
    strap("input pair common node, to each tail line (Metal3)", INPUT_TAIL_MA / 2, {"Metal3": pair.gm.tracks["common"][1]})
    strap("input tail common line, each end (Metal4)", INPUT_TAIL_MA / 2, {"Metal4": pair.common_width})
    via_array("input tail common line at each track", INPUT_TAIL_MA / 2, {"Via3": min(pair.common_cuts)})
    strap("input tail row, common track to each end (Metal3)", INPUT_TAIL_MA / TAIL_ROWS / 2,
          {"Metal3": tail.tracks["common"][1]})
    strap("input tail finger strip, two fingers (Metal1, Metal2)", 2 * INPUT_TAIL_MA / fingers, {"Metal1": 0.21, "Metal2": 0.21})
    neg_fingers = NEGATIVE_UNITS * NEGATIVE_UNIT[2]
    strap("negative-gm drain strip, two fingers (Metal1, Metal2)", NEGATIVE_TAIL_MA / neg_fingers,
          {"Metal1": pair.neg.strip_metal1, "Metal2": pair.neg.strip_width})
