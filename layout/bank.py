# COSQEF capacitor bank layout

import pya

import devices

# Sizes follow the schematic. The fixed capacitor is re-centred after extraction, on its
# width; its height keeps each Metal3 to Metal5 plate under the kit's 30 um slit width.
FIXED_W = 39.0
FIXED_H = 28.0
UNIT_SIDE = 10.2
SWITCH_UNIT_W = 50.0
SWITCH_UNIT_NG = 6
SWITCH_L = 0.13
RES_W = 0.5
RES_L = 80.0

BITS = 4
UNIT_ROWS = ((1, 1, 0, None), (2, 2, 2, 2), (3, 3, 3, 3), (3, 3, 3, 3))
F_X = (-1.5, -0.5, 0.5, 1.5)

LIBRARY = "SG13_dev"
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0), "MIM": (36, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# sheet and via resistance, SG13G2 process specification, sections 2.13 and 2.14
SHEET_OHM = {"Metal5": 0.088, "Metal3-5": 0.088 / 3, "TopMetal1": 0.018, "TopMetal2": 0.011}
VIA_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

GRID = 0.005
PLATE = 0.6
SPACE_M5 = 0.6
SPACE_TM1 = 1.64
RING = 0.8
FIXED_AXIS = 3.0
FIXED_ROW_GAP = 2.0
RAIL_GAP = 2.5
BRIDGE = 8.0
VIA_SPACE = 0.81
RES_PITCH = 2.0
RES_BELOW_ARRAY = 16.85
GAP_ABOVE_FIXED = 5.5

PORTS = {}
FRAME = {}
TANK_PATHS = []


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def draw_bank(layout):
    """Draw cosqef_cap_bank from SG13_dev PCells and return the cell."""
    dbu = layout.dbu
    cell = layout.create_cell("cosqef_cap_bank")
    layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
    nets = {}
    mims = pya.Region()

    def um(value):
        return int(round(value / dbu))

    def pcell(name, params):
        device = layout.create_cell(name, LIBRARY, params)
        if device is None or device.bbox().empty():
            raise RuntimeError(f"PCell {name} {params} came back empty")
        return device

    def place(device, x, y, rotation=0, mirror=False):
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        return trans

    def device_boxes(device, layer, trans):
        region = pya.Region(device.begin_shapes_rec(layer_index[layer]))
        return region.transformed(trans.to_itrans(dbu))

    def record(net, layer, region):
        nets.setdefault(net, {}).setdefault(layer, pya.Region())
        nets[net][layer] += region

    def rect(layer, x1, x2, y1, y2, net=None):
        box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        cell.shapes(layer_index[layer]).insert(box)
        if net:
            record(net, layer, pya.Region(box))
        return box

    def mirrored(side, x1, x2):
        return (side * x1, side * x2)

    def fill_vias(layer, allowed, size, space):
        placed = pya.Region()
        pitch = size + space
        for polygon in allowed.each_merged():
            box = polygon.bbox()
            area = pya.Region(polygon)
            columns = int((box.width() * dbu + space) // pitch)
            rows = int((box.height() * dbu + space) // pitch)
            if columns < 1 or rows < 1:
                continue
            x0 = box.left * dbu + (box.width() * dbu - (columns * pitch - space)) / 2
            y0 = box.bottom * dbu + (box.height() * dbu - (rows * pitch - space)) / 2
            candidates = pya.Region()
            for column in range(columns):
                for row in range(rows):
                    x = snap(x0 + column * pitch)
                    y = snap(y0 + row * pitch)
                    candidates.insert(pya.Box(um(x), um(y), um(x + size), um(y + size)))
            placed += candidates.inside(area)
        cell.shapes(layer_index[layer]).insert(placed)
        return placed

    # Create the switches, fingers along x
    switches = []
    for bit in range(BITS):
        units = 2 ** bit
        params = {"w": f"{SWITCH_UNIT_W * units:g}u", "l": f"{SWITCH_L:g}u",
                  "ng": str(SWITCH_UNIT_NG * units)}
        switches.append(pcell("nmos", params))
    active = pya.Region(switches[0].begin_shapes_rec(layer_index["Activ"])).bbox()
    finger = active.height() * dbu
    half_finger = finger / 2
    spine_in = snap(half_finger + 0.735)
    spine_out = spine_in + 3.0
    strap_in = snap(half_finger + 0.135)
    res_x = [snap(spine_out + 0.9 + (BITS - 1 - bit) * RES_PITCH) for bit in range(BITS)]
    tap_x = snap(res_x[0] + RES_W + 0.9)
    array_x0 = snap(tap_x + 0.8 + 1.2)

    # Create the unit and fixed capacitors
    unit = pcell("cmim", {"w": f"{UNIT_SIDE:g}u", "l": f"{UNIT_SIDE:g}u"})
    fixed = pcell("cmim", {"w": f"{FIXED_W:g}u", "l": f"{FIXED_H:g}u"})
    unit_plate = UNIT_SIDE + 2 * PLATE
    pitch = snap(unit_plate + SPACE_M5)
    fixed_top = pya.Region(fixed.begin_shapes_rec(layer_index["TopMetal1"])).bbox()
    fixed_inset = fixed_top.left * dbu

    # Plan the rows: two fixed capacitors at the feed edge, then the unit array
    fixed_rows = (snap(RING + 0.6 + PLATE), snap(RING + 0.6 + 3 * PLATE + FIXED_H + FIXED_ROW_GAP))
    fixed_top_y = fixed_rows[1] + FIXED_H + PLATE
    fixed_edge = FIXED_AXIS + FIXED_W + PLATE
    array_y0 = snap(fixed_top_y + GAP_ABOVE_FIXED)
    array_top = array_y0 + 3 * pitch + unit_plate
    half_width = snap(max(array_x0 + 3 * pitch + unit_plate, fixed_edge) + 0.8 + RING)

    # Stack the switches on the axis from the top down
    column = []
    device_top = array_top + 0.4
    for bit in reversed(range(BITS)):
        box = pya.Region(switches[bit].begin_shapes_rec(layer_index["Activ"])).bbox()
        height = box.width() * dbu
        column.append((bit, device_top - height, height))
        device_top = device_top - height - 1.4
    column.sort()
    height_total = snap(max(array_top, column[3][1] + column[3][2] + 0.6) + 0.6 + RING)

    for bit, y_dev, height in column:
        device = switches[bit]
        trans = place(device, half_finger, y_dev, rotation=90)
        devices.record(cell, device, trans, "nmos", SWITCH_UNIT_W * 2 ** bit, SWITCH_L,
                       SWITCH_UNIT_NG * 2 ** bit, f"sn{bit}", f"f{bit}", f"sp{bit}")
        stripes = sorted(
            (box for box in device_boxes(device, "Metal1", trans).each()
             if box.bbox().width() * dbu > finger - 0.01),
            key=lambda polygon: polygon.bbox().bottom)
        for index, stripe in enumerate(stripes):
            y1 = stripe.bbox().bottom * dbu
            y2 = stripe.bbox().top * dbu
            side = -1 if index % 2 == 0 else 1
            net = f"sp{bit}" if side < 0 else f"sn{bit}"
            rect("Metal1", *mirrored(side, half_finger - 0.1, spine_in + 0.1), y1, y2, net)
        stripe_lo = y_dev + 0.07
        stripe_hi = y_dev + height - 0.07

        # Strap the gates and bring them out on Metal2
        bus_lo = y_dev + height + 0.24
        bus_hi = y_dev + height + 0.60
        for side in (-1, 1):
            rect("GatPoly", *mirrored(side, strap_in, strap_in + 0.3), y_dev + 0.3,
                 y_dev + height + 0.53)
            rect("Cont", *mirrored(side, strap_in + 0.07, strap_in + 0.23), y_dev + height + 0.3,
                 y_dev + height + 0.46)
        rect("Metal1", -strap_in - 0.37, strap_in + 0.37, bus_lo, bus_hi, f"f{bit}")
        bus_mid = (bus_lo + bus_hi) / 2
        rect("Via1", F_X[bit] - 0.095, F_X[bit] + 0.095, bus_mid - 0.095, bus_mid + 0.095)
        rect("Metal2", F_X[bit] - 0.25, F_X[bit] + 0.25, bus_mid - 0.25, height_total, f"f{bit}")

        # Draw the spines, Metal1 to Metal3 here, Via3 and Via4 under the whole strap
        rows = int((stripe_hi - stripe_lo - 0.1 + 0.22) // 0.41)
        columns = int((spine_out - spine_in - 0.1 + 0.22) // 0.41)
        stack = pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal3",
                                    "vn_columns": columns, "vn_rows": rows})
        for side in (-1, 1):
            net = f"sp{bit}" if side < 0 else f"sn{bit}"
            for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
                rect(layer, *mirrored(side, spine_in, spine_out), stripe_lo, stripe_hi, net)
            place(stack, side * (spine_in + spine_out) / 2, (stripe_lo + stripe_hi) / 2)
        switches[bit] = (y_dev, height, stripe_lo, stripe_hi, columns * rows)

    # Place the units, CP on the left and CN mirrored on the right
    unit_top = pya.Region(unit.begin_shapes_rec(layer_index["TopMetal1"]))
    groups = {}
    for row, bits in enumerate(UNIT_ROWS):
        for col, bit in enumerate(bits):
            if bit is None:
                continue
            plate_lo = array_x0 + col * pitch
            y_plate = array_y0 + row * pitch
            for side in (-1, 1):
                x_mim = side * (plate_lo + PLATE) - (UNIT_SIDE if side < 0 else 0)
                trans = place(unit, x_mim, y_plate + PLATE)
                mims.insert(pya.Box(um(x_mim), um(y_plate + PLATE), um(x_mim + UNIT_SIDE),
                                    um(y_plate + PLATE + UNIT_SIDE)))
                record("tankp" if side < 0 else "tankn", "TopMetal1",
                       unit_top.transformed(trans.to_itrans(dbu)))
            box = groups.get(bit)
            plate = (plate_lo, y_plate, plate_lo + unit_plate, y_plate + unit_plate)
            groups[bit] = plate if box is None else (min(box[0], plate[0]), min(box[1], plate[1]),
                                                     max(box[2], plate[2]), max(box[3], plate[3]))

    # Merge the bottom plates per bit and strap them to the spines
    straps = {}
    plates = pya.Region()
    for bit, (x1, y1, x2, y2) in groups.items():
        _, _, stripe_lo, stripe_hi, _ = switches[bit]
        if bit == 0:
            strap_lo, strap_hi = fixed_top_y + 0.65, array_y0 - 0.65
        else:
            strap_lo, strap_hi = max(y1, stripe_lo), min(y2, stripe_hi)
        deep_rows = int((strap_hi - strap_lo - 0.1 + 0.22) // 0.41)
        deep_columns = int((tap_x + 0.8 - spine_in - 0.1 + 0.22) // 0.41)
        deep_stack = pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5",
                                         "vn_columns": deep_columns, "vn_rows": deep_rows})
        for side in (-1, 1):
            net = f"sp{bit}" if side < 0 else f"sn{bit}"
            rect("Metal5", *mirrored(side, x1, x2), y1, y2, net)
            if bit == 0:
                rect("Metal5", *mirrored(side, spine_in, x2), strap_lo, strap_hi, net)
                rect("Metal5", *mirrored(side, x1, x2), strap_lo, y1, net)
            else:
                rect("Metal5", *mirrored(side, spine_in, x1), strap_lo, strap_hi, net)
            # Double the plates in Metal4 and Metal3 from the units to the spine. The LSB
            # keeps Metal5 alone, because the doubling's plate capacitance would shrink its
            # step against bit 1's, and its loss is a few uS.
            if bit == 0:
                for layer in ("Metal3", "Metal4"):
                    rect(layer, *mirrored(side, spine_in, tap_x + 0.8), strap_lo, strap_hi, net)
            else:
                for layer in ("Metal3", "Metal4"):
                    rect(layer, *mirrored(side, spine_in, x2), strap_lo, strap_hi, net)
                    rect(layer, *mirrored(side, x1, x2), y1, y2, net)
                plates.insert(pya.Box(um(min(mirrored(side, x1, x2))), um(y1), um(max(mirrored(side, x1, x2))), um(y2)))
            place(deep_stack, side * (spine_in + tap_x + 0.8) / 2, (strap_lo + strap_hi) / 2)
        straps[bit] = (strap_lo, strap_hi, deep_columns * deep_rows)

    # Place the fixed capacitors point-symmetric about the centre, the lower one under the
    # tankp rail and the upper one under the tankn rail. Each top plate takes TopVia2 from
    # its own rail over its whole area, and each bottom plate crosses the axis on Metal3 to
    # Metal5 to a landing under the other rail, so the crossing is one plate gap long and
    # as wide as the capacitor.
    fixed_top_region = pya.Region(fixed.begin_shapes_rec(layer_index["TopMetal1"]))
    fixed_boxes = {}
    for side, y_mim in zip((-1, 1), fixed_rows):
        top_net, bottom_net = ("tankp", "tankn") if side < 0 else ("tankn", "tankp")
        x_mim = side * FIXED_AXIS - (FIXED_W if side < 0 else 0)
        trans = place(fixed, x_mim, y_mim)
        mims.insert(pya.Box(um(x_mim), um(y_mim), um(x_mim + FIXED_W), um(y_mim + FIXED_H)))
        record(top_net, "TopMetal1", fixed_top_region.transformed(trans.to_itrans(dbu)))
        y_lo, y_hi = y_mim - PLATE, y_mim + FIXED_H + PLATE
        for layer in ("Metal3", "Metal4", "Metal5"):
            rect(layer, -fixed_edge, fixed_edge, y_lo, y_hi, bottom_net)
        plates.insert(pya.Box(um(-fixed_edge), um(y_lo), um(fixed_edge), um(y_hi)))
        land_x = FIXED_AXIS + fixed_inset - SPACE_TM1 - 0.01
        rect("TopMetal1", *mirrored(-side, -land_x, fixed_edge), y_lo, y_hi, bottom_net)
        fixed_boxes[side] = (x_mim, y_mim, land_x)

    # Tie the plates' Metal3, Metal4 and Metal5 together over their whole area
    for layer in ("Via3", "Via4"):
        fill_vias(layer, plates.sized(-um(0.3)), 0.19, VIA_SPACE)

    # Outline the rails, inserted only after the vias so that the slits miss them
    rails = {}
    for side in (-1, 1):
        net = "tankp" if side < 0 else "tankn"
        outer = half_width - RING - 0.8
        sheet = pya.Region(pya.Box(um(min(mirrored(side, RAIL_GAP, outer))), 0,
                                   um(max(mirrored(side, RAIL_GAP, outer))),
                                   um(fixed_top_y + 0.3)))
        sheet += pya.Region(pya.Box(um(min(mirrored(side, array_x0, outer))), 0,
                                    um(max(mirrored(side, array_x0, outer))),
                                    um(array_top + 0.2)))
        # a bridge over the top of the switch column for the core's rails to the pairs
        sheet += pya.Region(pya.Box(um(min(mirrored(side, RAIL_GAP, array_x0))), um(array_top + 0.2 - BRIDGE),
                                    um(max(mirrored(side, RAIL_GAP, array_x0))), um(array_top + 0.2)))
        rails[side] = sheet.merged()
        record(net, "TopMetal2", rails[side])

    # Slit the rails: TopMetal2 wider than 30 um needs slits (Slt.c.TM2). The slits over
    # the fixed capacitors are kept clear of TopVia2; elsewhere a slit that would meet a
    # TopVia2 is dropped.
    slit_x = (snap(array_x0 + 2 * pitch - SPACE_M5 / 2),
              snap((RAIL_GAP + array_x0 + 2 * pitch - SPACE_M5 / 2) / 2))
    slits = pya.Region()
    lanes = pya.Region()
    for side in (-1, 1):
        for index, x in enumerate(slit_x):
            y_top = array_top - 2.5 if index == 0 else fixed_top_y - 1.0
            y = 2.5
            while y < y_top:
                box = pya.Box(um(side * x - 1.0), um(y), um(side * x + 1.0), um(min(y + 10.0, y_top)))
                slits.insert(box)
                if y < fixed_top_y:
                    lanes.insert(box)
                y += 13.0

    # Fill the via fields between plates, landings and rails. Over the fixed capacitors the
    # fields are cut into columns 8 um apart, because Magic's resistance extraction joins
    # one unbroken via field into a single node at one point of it, and the current would
    # then read as crossing the whole field in metal.
    columns = pya.Region()
    x = 8.0
    while x < half_width:
        for side in (-1, 1):
            columns.insert(pya.Box(um(side * x - 0.75), 0, um(side * x + 0.75), um(fixed_top_y)))
        x += 8.0
    keep_out = mims.sized(um(1.2))
    placed = {}
    top_vias = pya.Region()
    for net in ("tankp", "tankn"):
        layers = nets[net]
        tv1 = (layers["Metal5"] & layers["TopMetal1"]).sized(-um(0.42)) - keep_out - columns
        tv2 = (layers["TopMetal1"] & layers["TopMetal2"]).sized(-um(0.5)) - lanes.sized(um(0.5)) - columns
        placed[net] = (fill_vias("TopVia1", tv1, 0.42, 0.42), fill_vias("TopVia2", tv2, 0.9, 1.06))
        top_vias += placed[net][1]
    slits = slits.not_interacting(top_vias.sized(um(0.5)))
    for side in (-1, 1):
        cell.shapes(layer_index["TopMetal2"]).insert(rails[side] - slits)

    # Hold every switch node at vss
    resistor = pcell("rppd", {"w": f"{RES_W:g}u", "l": f"{RES_L:g}u", "b": "0"})
    res_y = snap(array_top - RES_L - RES_BELOW_ARRAY)
    res_top = res_y + RES_L + 0.28
    for bit in range(BITS):
        _, _, stripe_lo, stripe_hi, _ = switches[bit]
        jog = min((stripe_lo + stripe_hi) / 2, res_top)
        for side in (-1, 1):
            net = f"sp{bit}" if side < 0 else f"sn{bit}"
            x_body = res_x[bit] if side > 0 else -res_x[bit] - RES_W
            place(resistor, x_body, res_y)
            x_mid = x_body + RES_W / 2
            rect("Metal1", x_body + 0.02, x_body + RES_W - 0.02, 0.4, res_y - 0.13, "vss")
            rect("Via1", x_mid - 0.095, x_mid + 0.095, res_top - 0.095, res_top + 0.095)
            rect("Metal2", x_body, x_body + RES_W, jog - 0.25, res_top + 0.25, net)
            rect("Metal2", *mirrored(side, spine_out - 0.3, res_x[bit] + RES_W), jog - 0.25,
                 jog + 0.25, net)

    # Draw the vss ring and the taps beside the switches
    ring = [(-half_width, 0, 2 * half_width, RING),
            (-half_width, height_total - RING, 2 * half_width, RING),
            (-half_width, RING, RING, height_total - 2 * RING),
            (half_width - RING, RING, RING, height_total - 2 * RING)]
    for side in (-1, 1):
        ring.append((side * (tap_x + 0.4) - 0.4, RING, 0.8, height_total - 2 * RING))
    for x, y, width, length in ring:
        tap = pcell("ptap1", {"w": f"{snap(width):g}u", "l": f"{snap(length):g}u"})
        place(tap, x, y)
    rect("Metal1", -half_width, half_width, 0.15, 0.65, "vss")
    rect("Metal1", -half_width, half_width, height_total - 0.65, height_total - 0.15, "vss")
    for x in (-half_width + 0.15, half_width - 0.65, -tap_x - 0.65, tap_x + 0.15):
        rect("Metal1", x, x + 0.5, 0.15, height_total - 0.15, "vss")

    # Record the ports
    PORTS.clear()
    PORTS["tankp"] = ("TopMetal2", -FIXED_AXIS - FIXED_W / 2, 1.0)
    PORTS["tankn"] = ("TopMetal2", FIXED_AXIS + FIXED_W / 2, 1.0)
    FRAME["height"] = height_total
    FRAME["bridge"] = (array_top + 0.2 - BRIDGE, array_top + 0.2)
    for bit in range(BITS):
        PORTS[f"f{bit}"] = ("Metal2", F_X[bit], 0.3)
    PORTS["vss"] = ("Metal1", -half_width / 2, 0.4)

    # Count the tank paths of the left half
    def inside(region, x1, x2, y1, y2):
        return region & pya.Region(pya.Box(um(x1), um(y1), um(x2), um(y2)))

    def rail_squares(y):
        # The feed enters at the fixed capacitors' edge and spreads across the full sheet.
        outer = half_width - RING - 0.8
        lower = min(y, fixed_top_y) / (outer - RAIL_GAP)
        upper = max(0.0, y - fixed_top_y) / (outer - array_x0)
        return lower + upper

    def centre(region):
        boxes = [polygon.bbox().center() for polygon in region.each()]
        return (sum(p.x for p in boxes) * dbu / len(boxes), sum(p.y for p in boxes) * dbu / len(boxes))

    tv1, tv2 = placed["tankp"]
    TANK_PATHS.clear()
    x_mim, y_mim, _ = fixed_boxes[-1]
    over = inside(tv2, x_mim, x_mim + FIXED_W, y_mim, y_mim + FIXED_H)
    TANK_PATHS.append(("tankp to CL top plate", {
        "TopMetal2": rail_squares(centre(over)[1]), "TopVia2": over.count()}))
    x_mim, y_mim, land_x = fixed_boxes[1]
    land = (-fixed_edge, land_x, y_mim - PLATE, y_mim + FIXED_H + PLATE)
    land_tv1 = inside(tv1, *land)
    land_tv2 = inside(tv2, *land)
    _, y_tv2 = centre(land_tv2)
    # Current enters the bottom plate evenly over the capacitor, so a third of its squares
    # count, and then crosses the axis to the landing's first TopVia1 column.
    TANK_PATHS.append(("CR bottom plate to tankp", {
        "Metal3-5": (FIXED_W / 3 + FIXED_AXIS - land_x + 0.42) / (FIXED_H + 2 * PLATE),
        "TopVia1": land_tv1.count(), "TopVia2": land_tv2.count(), "TopMetal2": rail_squares(y_tv2)}))
    for bit in range(BITS):
        x1, y1, x2, y2 = groups[bit]
        units = 2 ** bit
        vias_bit = inside(tv2, -x2, -x1, y1, y2).count()
        TANK_PATHS.append((f"tankp to CP{bit} top plates", {
            "TopMetal2": rail_squares((y1 + y2) / 2), "TopVia2": vias_bit,
            "units": units}))
    for bit in range(BITS):
        x1, y1, x2, y2 = groups[bit]
        strap_lo, strap_hi, deep = straps[bit]
        shallow = switches[bit][4]
        # Current enters evenly along a plate fed from one end, so a third of its squares count.
        if bit == 0:
            path = {"Metal5": ((x1 + x2) / 2 - tap_x - 0.8) / (strap_hi - strap_lo),
                    "Metal3-5": (tap_x + 0.8 - spine_out) / (strap_hi - strap_lo)}
        else:
            path = {"Metal3-5": (x2 - x1) / (3 * (y2 - y1)) + (x1 - spine_out) / (strap_hi - strap_lo)}
        path.update({"Via4": deep, "Via3": deep, "Via2": shallow, "Via1": shallow})
        TANK_PATHS.append((f"CP{bit} bottom plates to switch (sp{bit})", path))

    box = cell.dbbox()
    print(f"cosqef_cap_bank box ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, "
          f"{box.top:.2f}), {box.width():.2f} x {box.height():.2f} um")
    print("tank paths of the left half (the right half mirrors them), squares and vias in parallel:")
    for name, path in TANK_PATHS:
        ohm = 0.0
        parts = []
        for key, value in path.items():
            if key in SHEET_OHM:
                ohm += value * SHEET_OHM[key]
                parts.append(f"{key} {value:.2f} sq")
            elif key in VIA_OHM:
                ohm += VIA_OHM[key] / value
                parts.append(f"{key} {value}")
        print(f"  {name:40s} {', '.join(parts)}; about {ohm * 1000:.1f} mOhm")
    return cell

