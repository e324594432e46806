# COSQEF core layout

# The floorplan stacks the slope stage and Q DAC, the input pair, the negative-gm pair and
# the capacitor bank up the core's axis. This script places them and draws what joins
# them: the vss plane, the negative-gm tail's strap and column, the tank rails over their
# via farms, the pins and the fill exclusion. It prints the tank paths and every DC strap.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bank  # noqa: E402
import dac  # noqa: E402
import devices  # noqa: E402
import pairs  # noqa: E402
from devices import (BIAS_MA, CUT_MAX, DENSITY_MAX, INPUT_TAIL_MA, LAYERS, NEGATIVE_TAIL_MA, STRAPS,  # noqa: E402
                     UNIT_MA, VIA_ABOVE, VIAS, cuts, label, layer, layout, place, rect, stack, strap, top, via,
                     via_array)
from rows import interval, merged  # noqa: E402

# Floorplan (um); the core spans x = -CORE_HALF to CORE_HALF with its axis at x = 0
CORE_HALF = 97.0
RAIL_WIDTH = 8.0
RAIL_GAP = 5.0

# layers whose fill the kit's fill scripts leave out under their purpose 23 (nofill)
NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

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


def rail_x(net):
    offset = RAIL_GAP / 2 + RAIL_WIDTH / 2
    return -offset if net == "tankp" else offset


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


def run():
    out = os.environ.get("out") or (len(sys.argv) > 1 and sys.argv[1]) or "build/gds/cosqef_core.gds"

    # slope stage and Q DAC along the bottom edge, the input tail and the pairs above them
    q_dac = dac.draw()
    pair = pairs.draw(q_dac.upper_ring_y + 3.3)
    gm, neg = pair.gm, pair.neg
    array_top = q_dac.array_top
    switch_rows = q_dac.switch_rows
    pmos_rows = q_dac.pmos_rows

    # links between the rows and the reference's ground line, with a vss column right of them
    keepout, kelvin = dac.draw_links(q_dac, pair)
    vss_x = kelvin[1] + 1.6
    keepout.append((vss_x - 0.3, vss_x + 0.3))
    keepout += pair.common_x

    # The vss plane in Metal5 covers the array, the reference row and the input tail, and
    # widens over the loop's rows along the bottom edge. Every unit's and the tail's sources
    # rise to it straight from their strips, and an ear reaches up to the input pair's row.
    plane_left = q_dac.array_left - 0.4
    plane_right = vss_x + 1.0
    plane_top = pair.tail_top + 0.5
    wide = [min(row.at(row.span()[0] - 1.0, 0)[0] for row in pmos_rows) - 1.0,
            max(row.at(row.span()[1] + 1.0, 0)[0] for row in pmos_rows) + 1.0]
    wide = [min(wide[0], plane_left), max(wide[1], plane_right)]
    wide_top = q_dac.pmos_top + 0.6
    # the base and bit links stop at the switch rows, so the loop's rows rise under them
    low_keepout = merged([span for span in keepout if span not in q_dac.array_links])
    keepout = merged(keepout)
    for row in pmos_rows:
        row.rise_all(low_keepout + [(-1e6, wide[0] + 0.6), (wide[1] - 0.6, 1e6)])
    for row in pair.tail_rows + [gm]:
        row.rise_all(keepout)

    vss_y = gm.track_y("vss")
    vss_half = gm.tracks["vss"][1] / 2
    xs = gm.risen
    ear = (min(xs) - 0.6, max(xs) + 0.6)
    rect("Metal5", ear[0], plane_top - 1.0, ear[1], vss_y + vss_half)
    rect("Metal4", vss_x - 0.3, array_top - 8.0, vss_x + 0.3, pair.neg_y + pair.neg_top + 3.3)
    cuts("Via4", vss_x - 0.2, array_top - 7.8, vss_x + 0.2, array_top - 1.5)

    # The strips join along the bottom edge, where the pins are; a slit closed at both ends
    # would be a hole, which the wide-metal space rule reads as a 0.22 um gap.
    bar = 2.0
    # slits keep clear of the upper plane's edges, which would leave slivers beside them
    edges_busy = [(edge - 1.0, edge + 1.0) for edge in (plane_left, plane_right)]
    slits = slit_places(wide[0], wide[1], plane_top + 0.1, [(ear[0] - 0.4, ear[1] + 0.4)] + edges_busy)
    edges = [wide[0]] + [x for slit, width in slits for x in (slit - width / 2, slit + width / 2)] + [wide[1]]
    for x0, x1 in zip(edges[0::2], edges[1::2]):
        rect("Metal5", x0, 0.0, x1, wide_top)
        if x1 > plane_left and x0 < plane_right:
            rect("Metal5", max(x0, plane_left), 0.0, min(x1, plane_right), plane_top)
    rect("Metal5", wide[0], 0.0, wide[1], bar)

    for x in (plane_left + 12.0, (plane_left + plane_right) / 2, plane_right - 12.0):
        label("Metal5", "vss", x, 0.3)
    tail_rises = {name: sum(row.rises.get(name, 0) for row in pair.tail_rows) for name in ("Via3", "Via4")}
    via_array("input tail sources to the vss plane", INPUT_TAIL_MA, tail_rises)
    rows = q_dac.rows
    units = dac.DAC_BASE_UNITS + sum(dac.DAC_BITS) + dac.DAC_DIODE_UNITS
    via_array("DAC unit sources to the vss plane", units * UNIT_MA,
              {"Via2": sum(row.rises["Via2"] for row in rows), "Via3": sum(row.rises["Via3"] for row in rows),
               "Via4": sum(row.rises["Via4"] for row in rows)})
    strap("vss plane, array to the bottom edge (Metal5)", INPUT_TAIL_MA + NEGATIVE_TAIL_MA + BIAS_MA,
          {"Metal5": plane_right - plane_left})

    # negative-gm tail: the track over the pair doubled in Metal4, down both ends to the strap
    # between the pairs, and along it to a Metal5 column over the switches
    tail_y = neg.track_y("tail")
    tail_half = neg.tracks["tail"][1] / 2
    pair_x0, pair_x1 = interval(neg, *neg.track_ends["tail"])
    # the jogs keep outside the pair's row and its tank tracks, however long the row is drawn
    row_end = max(abs(neg.at(end, 0)[0]) for end in neg.span())
    jog_start = max(RAIL_GAP / 2 + RAIL_WIDTH + 0.5, row_end + 0.5)
    jog = (jog_start, jog_start + 2.5)
    rect("Metal3", -jog[1], tail_y - tail_half, jog[1], tail_y + tail_half)
    rect("Metal4", -jog[1], tail_y - tail_half, jog[1], tail_y + tail_half)
    along = via("Metal3", pair_x0 + 0.2, tail_y - tail_half + 0.1, pair_x1 - 0.2, tail_y + tail_half - 0.1)
    strap("negative-gm tail track over the pair, each end", NEGATIVE_TAIL_MA / 2, {"Metal3": 2 * tail_half, "Metal4": 2 * tail_half})
    via_array("negative-gm tail track to its Metal4, each half", NEGATIVE_TAIL_MA / 2, {"Via3": along // 2})
    tail_x0 = -CORE_HALF + 1.5
    strap_y0, strap_y1 = pair.strap_y0, pair.strap_y1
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
    column_x1 = q_dac.switch_right + 0.5
    column_y0 = min(row.track_y("tail") - row.tracks["tail"][1] / 2 for row in switch_rows)
    # the column covers the switch rows' tail tracks alone, so that it needs no slit
    column_x0 = max(tail_x0, min(interval(row, *row.track_ends["tail"])[0] for row in switch_rows) - 0.5)
    rect("Metal5", column_x0, column_y0, column_x1, tail_y1)
    strap("negative-gm tail, column over the switches (Metal5)", NEGATIVE_TAIL_MA, {"Metal5": column_x1 - column_x0})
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
        name = "+".join(entry[0] for entry in dac.DAC_SWITCHES if entry[7] == switch_rows.index(row))
        strap(f"switch row {name}, tail track (Metal3)", row.current, {"Metal3": 2 * half})
        via_array(f"switch row {name}, tail track to the column", row.current, stacks)
        for net in row.tracks:
            if net in q_dac.link_current and net != "vdd":
                strap(f"switch row {name}, {net} track (Metal3)", q_dac.link_current[net], {"Metal3": row.tracks[net][1]})

    # straps inside the blocks, listed after the column's
    dac.record_channels(q_dac)
    pairs.record_straps(pair)

    # capacitor bank at the top edge, mirrored so that its fixed capacitors meet the
    # spiral's feeds and its switches face the pairs
    bank_y = pair.neg_y + pair.neg_top + 2.7
    bank_cell = bank.draw_bank(layout)
    bank_height = bank.FRAME["height"]
    bank_trans = pya.DTrans(pya.DTrans.M0, pya.DVector(0, bank_y + bank_height))
    top.insert(pya.DCellInstArray(bank_cell.cell_index(), bank_trans))
    rail_top = bank_y + bank_height - sum(bank.FRAME["bridge"]) / 2

    # tank rails down the axis on TopMetal2, each over a via farm at both pairs, and the
    # pairs' tank tracks doubled in Metal4 from the farm across to the other rail's farm
    paths = []
    for net in ("tankp", "tankn"):
        x = rail_x(net)
        x0, x1 = x - RAIL_WIDTH / 2 + 0.5, x + RAIL_WIDTH / 2 - 0.5
        rect("TopMetal2", x - RAIL_WIDTH / 2, gm.at(0, -0.8)[1], x + RAIL_WIDTH / 2, rail_top)
        for name, row, low, high, current in (("input pair", gm, -0.8, pair.gm_top, INPUT_TAIL_MA / 2),
                                              ("negative-gm pair", neg, pair.neg_low, pair.neg_top, NEGATIVE_TAIL_MA / 2)):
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

    # ports of the bank: tank feeds over the fixed capacitors at the top edge, code bits
    # out to the sides on Metal3
    for net in ("tankp", "tankn"):
        _, fx, fy = bank.PORTS[net]
        point = bank_trans * pya.DPoint(fx, fy)
        label("TopMetal2", net, point.x, point.y)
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
    bank_box = bank_trans * bank_cell.dbbox()
    covered = [bank_box,
               pya.DBox(-RAIL_GAP / 2 - RAIL_WIDTH - 0.5, gm.at(0, -1.4)[1], RAIL_GAP / 2 + RAIL_WIDTH + 0.5, bank_y),
               pya.DBox(-pair_x - 1.0, gm.at(0, -1.4)[1], pair_x + 1.0, gm.at(0, pair.gm_top)[1]),
               pya.DBox(-jog[1] - 0.5, neg.at(0, pair.neg_low)[1], jog[1] + 0.5, neg.at(0, pair.neg_top)[1])]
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
