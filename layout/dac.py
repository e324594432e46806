# Q DAC and slope stage layout

# The DAC's base and binary units form one common-centroid array of four rows in a ring of
# dummies. Its switches sit in three rows on the left, the slope stage's PMOS loop along the
# bottom edge and its NMOS reference devices in one row on the right. The tables follow
# xschem/cosqef_q_dac.sch, with sizes in um.

import math
import sys
from types import SimpleNamespace

from devices import BIAS_MA, CUT_MAX, UNIT_MA, label, rect, strap, via, via_array, width_for
from rows import Row, interval, link

# name, w, l, ng, drain, gate, source; each cascode is drawn in two halves mirrored about
# the row's centre, and the single-finger mirrors MA, M1 and MC sit between them in this
# order, M1 at the centre
REFERENCE = [
    ("MCA", 32, 0.5, 4, "x", "iref", "sinka"),
    ("MCC", 32, 0.5, 4, "z", "iref", "sinkc"),
    ("MA", 16, 2, 1, "sinka", "nbias", "vss_bias"),
    ("M1", 16, 2, 1, "nbias", "nbias", "vss_bias"),
    ("MC", 16, 2, 1, "sinkc", "nbias", "vss_bias"),
]
REFERENCE_DUMMY = (8, 2)    # finger height and length of the dummy at each end
REFERENCE_UA = 50           # iref, which M1 carries
# name, w, l, ng, drain, gate, source, well, in drawing order, one list a row from the
# bottom edge up. MPD is drawn in two parts either side of MPA, so that both take their
# sources from the same stretch of y, and MP0 feeds that row through the y link, whose drop
# is then common to MPA and MPD. The x and z links leave the rows at their right ends, so
# MPB sits left of MPA, and MPD's row hangs below MPC's: their gates then tap x and z where
# no drain current flows, because a millivolt between MPA's drain and MPB's gate moves the
# tail by about 3 %. MPB and MPC have a well each.
SLOPE_ROWS = [
    [("MPB", 300, 0.5, 15, "vss", "x", "s", "s"),
     ("MPD", 1000, 0.5, 50, "ndac", "z", "y", "y"),
     ("MPA", 200, 0.5, 10, "x", "x", "y", "y"),
     ("MPD", 1000, 0.5, 50, "ndac", "z", "y", "y")],
    [("MPC", 200, 0.5, 10, "z", "z", "s", "s"),
     ("MP0", 880, 0.5, 44, "y", "y", "vdd", "vdd")],
]
WELL_NET = {}
# name, w, l, first net, second net
SLOPE_RPPD = [
    ("RS", 0.5, 2, "iref", "nbias"),
    ("RF", 1, 18.5, "vdd", "s"),
]
# one unit device (MB, MU and the diode MD): w, l, ng; drain to its net, gate ndac, source vss
DAC_UNIT = (48, 0.5, 8)
DAC_BASE_UNITS = 4
DAC_DIODE_UNITS = 1
DAC_BITS = [1, 2, 4, 8, 16]
# the array sits this far right of the axis, so that the switch rows stay inside the core
ARRAY_OFFSET = 2.0
NDAC_TRACK = 1.6
# name, w, l, ng, drain, gate, source, switch row; 6 um fingers keep each row's source tracks
# under its gate line
DAC_SWITCHES = [
    ("MSB", 48, 0.13, 8, "base", "vdd", "tail", 0),
    ("MS4", 192, 0.13, 32, "bit4", "q4", "tail", 1),
    ("MS0", 12, 0.13, 2, "bit0", "q0", "tail", 2),
    ("MS1", 24, 0.13, 4, "bit1", "q1", "tail", 2),
    ("MS2", 48, 0.13, 8, "bit2", "q2", "tail", 2),
    ("MS3", 96, 0.13, 16, "bit3", "q3", "tail", 2),
]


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
    if singles and columns % 2 == 0:
        # an odd column count puts the odd units in the middle column, one above the other
        columns += 1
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
        # a filler keeps the wide gap, where the gate line leaves for its track
        gap = 1.6 if index == 0 or "dummy" in (net, nets[index - 1]) else 0.6
        if dummy:
            row.device("nmos", w, l, ng, "vss", "vss", "vss", gap=gap)
        elif net == "dummy":
            # a filler where the units leave a slot, at a row's end, tied to vss like the ring
            row.device("nmos", w, l, ng, "vss", "vss", "vss", gap=gap)
        else:
            x = row.device("nmos", w, l, ng, net, "ndac", "vss", gap=gap)
            row.units.append((net, x + ng * (l + 0.38) / 2))
    row.device("nmos", w, l, ng, "vss", "vss", "vss", gap=1.6)
    return row


def slope_row(pieces, resistors):
    """One row of the PMOS loop: each well's devices side by side in their own n-well."""
    row = Row(up=("vss",))
    wells = []
    previous = None
    for name, w, l, ng, drain, gate, source, well in pieces:
        x = row.device("pmos", w, l, ng, drain, gate, source, share=(well == previous), gap=6.6)
        if well != previous:
            wells.append([well, x, row.cursor])
        wells[-1][2] = row.cursor
        previous = well
    for name, w, l, first_net, second_net in resistors:
        row.resistor(w, l, first_net, second_net, 13.0, gap=3.0)
    finger = max(w / ng for _, w, _, ng, *_ in pieces)
    for net, y, width in (("vdd", 1.1, 1.4), ("y", 3.4, 2.4), ("s", 5.6, 1.2), ("vss", 7.0, 0.8),
                          ("ndac", 8.2, 0.8),
                          ("x", finger + 0.95, 0.5), ("z", finger + 1.7, 0.5)):
        row.track(net, y, width)

    # well ties above and below: the fingers are taller than the latch-up distance allows
    for well, x0, x1 in wells:
        net = WELL_NET.get(well, well)
        row.tap(finger + 0.7, x0, x1, net=net, kind="ntap1", height=1.0, margin=1.0)
        left, right = row.tap(-1.5, x0, x1, net=net, kind="ntap1", height=1.0, margin=1.0)
        row.well(left - 0.3, -1.8, right + 0.3, finger + 2.0)
    row.height = finger + 2.0
    return row


def reference_row():
    """The cascodes in halves mirrored about the row's centre, MA, M1 and MC whole between them."""
    row = Row({"vss": "bottom"})
    dummy_finger, dummy_length = REFERENCE_DUMMY
    halves = [entry for entry in REFERENCE if entry[3] > 1]
    whole = [entry for entry in REFERENCE if entry[3] == 1]
    row.device("nmos", dummy_finger, dummy_length, 1, "vss", "vss", "vss")
    for name, w, l, ng, drain, gate, source in halves:
        row.device("nmos", w / 2, l, ng // 2, drain, gate, source)
    for name, w, l, ng, drain, gate, source in whole:
        row.device("nmos", w, l, ng, drain, gate, source)
    for name, w, l, ng, drain, gate, source in halves[::-1]:
        row.device("nmos", w / 2, l, ng // 2, drain, gate, source)
    row.device("nmos", dummy_finger, dummy_length, 1, "vss", "vss", "vss")
    for name, w, l, first_net, second_net in SLOPE_RPPD:
        if "s" not in (first_net, second_net):
            row.resistor(w, l, first_net, second_net, 0.6)
    # vss_bias carries the reference's whole current to its ground line, so it is wider;
    # every track is wider than 0.39 um, so each space is the kit's 0.24 um beside such a line
    y = 0.2
    for net in ["sinka", "sinkc", "x", "z", "iref", "nbias", "vss_bias", "vss"]:
        width = 1.2 if net == "vss_bias" else 0.4
        row.track(net, y + width / 2, width)
        y += width + 0.24
    row.tap(-1.4)
    row.height = max([w / ng for _, w, _, ng, *_ in REFERENCE] + [dummy_finger]) + 0.6
    return row


def draw():
    """Draw the slope stage, the unit array, the switch rows and the reference row."""
    unit_finger = DAC_UNIT[0] / DAC_UNIT[2]
    unit_pitch = DAC_UNIT[1] + 0.38

    # Q DAC placement and the currents of its channel tracks
    # MD comes before bit 0, so that it takes the middle of the lower inner row, whose
    # channel the loop's current reaches first and so crosses no other channel to MD
    counts = ([("base", DAC_BASE_UNITS), ("ndac", DAC_DIODE_UNITS)]
              + [(f"bit{bit}", units) for bit, units in enumerate(DAC_BITS)])
    grid = centroid_grid(counts)
    channel = ["base"] + [f"bit{bit}" for bit in range(len(DAC_BITS))] + ["ndac"]
    channel_units = [grid[0] + grid[1], grid[2] + grid[3]]
    channel_width = {net: width_for(max(units.count(net) for units in channel_units) * UNIT_MA) for net in channel}
    # ndac's track carries MD's current past the gate taps of the other channel's rows, so
    # it is wide enough to hold them within a millivolt of MD's gate
    channel_width["ndac"] = NDAC_TRACK
    offsets = {}
    edge = unit_finger + 0.55
    for net in channel:
        offsets[net] = edge + channel_width[net] / 2
        edge += channel_width[net] + 0.3
    pitch = edge - 0.3 + 0.55 + unit_finger

    # slope stage: the PMOS loop in rows from the bottom edge up, RF at the end
    pmos_rows = []
    pmos_top = 1.8
    for index, row_pieces in enumerate(SLOPE_ROWS):
        last = index == len(SLOPE_ROWS) - 1
        row = slope_row(row_pieces, [entry for entry in SLOPE_RPPD if last and "s" in entry[3:]])
        low, high = row.span()
        if pmos_rows:
            pmos_top += 3.6
        row.draw(-(low + high) / 2, pmos_top)
        pmos_top += row.height
        pmos_rows.append(row)

    # reference row between the loop and the array, under the array's right half
    smalls = reference_row()
    smalls_y = pmos_top + 3.2
    array_y = smalls_y + smalls.height + 4.2 + unit_finger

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
    array_x = -(low + high) / 2 + ARRAY_OFFSET

    # The rows of a pair sit half a strip pitch apart, so that their strips pass each other
    # in the channel; shifting each by a quarter keeps every pair point-symmetric.
    shift = unit_pitch / 4
    # the inner rows sit back to back about a substrate tie, which holds every unit within
    # the latch-up distance of one
    bases = [array_y, array_y + pitch, array_y + pitch + 3.0, array_y + 2 * pitch + 3.0]
    rows[2].tap(-1.5)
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
        print(f"  {'MD' if net == 'ndac' else net:5s} {len(points):3d} units  dx {dx:6.2f}  dy {dy:6.2f}")
        if len(points) != count:
            print(f"{net} has {len(points)} units in the array, not {count}")
            sys.exit(1)

    # left links, the base nearest the array, and the switch rows beyond them
    left_links = ["base"] + [f"bit{bit}" for bit in range(len(DAC_BITS))] + ["vdd"]
    link_current = {"base": DAC_BASE_UNITS * UNIT_MA, "vdd": BIAS_MA}
    link_current.update({f"bit{bit}": units * UNIT_MA for bit, units in enumerate(DAC_BITS)})
    # a link is wide enough for the cuts onto a one-row track, half its current at each end
    link_width = {}
    for net, current in link_current.items():
        columns = math.ceil(current / 2 / (CUT_MAX * 0.9))
        link_width[net] = max(0.6, width_for(current), math.ceil((0.4 + columns * 0.41) * 10) / 10)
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

    # reference row under the array's right half
    low, high = smalls.span()
    smalls.draw(array_right - 1.0 - high, smalls_y)

    return SimpleNamespace(pmos_rows=pmos_rows, rows=rows, switch_rows=switch_rows, smalls=smalls,
                           array_left=array_left, array_right=array_right, array_top=array_top,
                           upper_ring_y=bases[3] + unit_finger + 1.0, switch_right=switch_right, pmos_top=pmos_top,
                           left_links=left_links, link_x=link_x, link_width=link_width,
                           link_current=link_current, channel=channel, channel_units=channel_units,
                           channel_width=channel_width)


def draw_links(q_dac, pair):
    """Join the rows' tracks with Metal4 lines and ground the reference row at the input tail.

    Returns the lines' x intervals, where no source may rise to the vss plane, and the
    ground line's interval.
    """
    pmos, rows, switch_rows, smalls = q_dac.pmos_rows, q_dac.rows, q_dac.switch_rows, q_dac.smalls
    gm, tail = pair.gm, pair.tail_rows
    link_x, link_width, link_current = q_dac.link_x, q_dac.link_width, q_dac.link_current
    array_right = q_dac.array_right

    # Metal4 lines joining the rows
    keepout = []
    q_dac.array_links = []
    for net in q_dac.left_links:
        joined = switch_rows + rows if net.startswith("b") else pmos + switch_rows + [gm]
        x = link_x[net]
        counts_left = link(net, x, joined, bottom=0.0 if net == "vdd" else None, width=link_width[net])
        keepout.append((x - link_width[net] / 2, x + link_width[net] / 2))
        if net != "vdd":
            q_dac.array_links.append(keepout[-1])
        strap(f"{net} link to the switches (Metal4)", link_current[net], {"Metal4": link_width[net]})
        if net != "vdd":
            via_array(f"{net} link at each track", link_current[net] / 2, {"Via3": min(counts_left)})
        else:
            label("Metal4", net, x, 0.3)
    right_links = [("ndac", pmos + [smalls] + rows), ("x", pmos + [smalls]), ("z", pmos + [smalls]), ("vdd", pmos),
                   ("nbias", [smalls, gm] + tail), ("iref", [smalls])]
    right_links += [(net, pmos) for net in ("y", "s") if sum(net in row.track_ends for row in pmos) > 1]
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
    # the ground line rises past the input tail's rows, so it keeps clear of their common link
    start = max(array_right + 0.6 + len(right_links) * 0.9, max(x1 for _, x1 in pair.common_x) + 0.6)
    kelvin = (start, start + 1.6)
    keepout.append(kelvin)

    # The diode M1 and its mirrors MA and MC take their ground from the input tail's vss
    # track over their own Metal4 line, so that nbias holds the tail's current; MD's source
    # rises to the plane inside the array it mirrors.
    vss_y = tail[0].track_y("vss")
    vss_half = tail[0].tracks["vss"][1] / 2
    small_y = smalls.track_y("vss")
    small_half = smalls.tracks["vss"][1] / 2
    # the reference row's own vss, which carries only its dummies and tap, rises at both ends
    left, right = interval(smalls, *smalls.track_ends["vss"])
    for x0, x1 in ((left, left + 1.0), (right - 1.0, right)):
        rect("Metal4", x0, small_y - small_half, x1, small_y + small_half)
        for lower in ("Metal3", "Metal4"):
            via(lower, x0 + 0.1, small_y - small_half + 0.06, x1 - 0.1, small_y + small_half - 0.06)
    bias_y = smalls.track_y("vss_bias")
    bias_half = smalls.tracks["vss_bias"][1] / 2
    x0, _ = interval(smalls, *smalls.track_ends["vss_bias"])
    rect("Metal3", x0 + 0.3, bias_y - bias_half, kelvin[1], bias_y + bias_half)
    via("Metal3", kelvin[0] + 0.1, bias_y - bias_half + 0.06, kelvin[1] - 0.1, bias_y + bias_half - 0.06)
    _, x1 = interval(tail[0], *tail[0].track_ends["vss"])
    rect("Metal3", x1 - 0.3, vss_y - vss_half, kelvin[1], vss_y + vss_half)
    via("Metal3", kelvin[0] + 0.1, vss_y - vss_half + 0.06, kelvin[1] - 0.1, vss_y + vss_half - 0.06)
    for metal in ("Metal3", "Metal4"):
        rect(metal, kelvin[0], bias_y - bias_half, kelvin[1], vss_y + vss_half)
    reference_ma = sum(entry[1] for entry in REFERENCE if entry[6] == "vss_bias") / REFERENCE[-1][1] * REFERENCE_UA / 1000
    strap("reference's ground line from the input tail (Metal3, Metal4)", reference_ma,
          {"Metal3": kelvin[1] - kelvin[0], "Metal4": kelvin[1] - kelvin[0]})
    return keepout, kelvin


def record_channels(q_dac):
    """Record the channel tracks, each carrying its own units' current to the left links."""
    for index, units in enumerate(q_dac.channel_units):
        for net in q_dac.channel[:-1]:
            if units.count(net):
                strap(f"DAC channel {index + 1}, {net} track (Metal3)", units.count(net) * UNIT_MA,
                      {"Metal3": q_dac.channel_width[net]})
