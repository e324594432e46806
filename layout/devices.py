# Core layout primitives and PCell list

# The layout and its top cell, with the drawing calls that every block of the core shares.
# Each placed MOS PCell is listed for layout/merge_fingers.py, and each DC strap and via
# array for the current density table that core.py prints.

import math
import sys

import pya

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}
# vss_bias is the slope stage's own ground, a piece of vss joined to it at the input tail
ALIAS = {"vss_bias": "vss"}
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
DIFFUSION = (LAYERS["Activ"], 0)
POLY = (LAYERS["GatPoly"], 0)

# DC currents of the schematic core at tt (1.2 V, 27 C, f = 7), from an operating point of
# build/cosqef_core.spice with both tank nodes at vdd and 50 uA into iref (mA)
INPUT_TAIL_MA = 5.44        # xgm.xm3, the same at every Q code
NEGATIVE_TAIL_MA = 14.29    # xneg.xm1 and xm2 together at q = 31, the largest tail
UNIT_MA = 0.46              # one DAC unit at q = 0, where the tail node sits highest
BIAS_MA = 0.72              # slope stage, gate bias divider and nbias diode together
# Straps are drawn for at most this density, against 2 mA/um for Metal2 to Metal5 and
# 0.4 mA per Via1 to Via4 cut in the kit's technology LEF
DENSITY_MAX = 1.5           # mA/um
CUT_MAX = 0.3               # mA per cut
DENSITY_DRAWN = 1.3         # mA/um, the target that sets a strap's width

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cosqef_core")
pcells = {}
placed = []
STRAPS = []
VIAS = []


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
    # snap the first cut alone, so that every space stays exactly as wide as asked
    start_x = round(((x0 + x1) / 2 - (count_x - 1) * (size + space) / 2 - size / 2) / 0.005) * 0.005
    start_y = round(((y0 + y1) / 2 - (count_y - 1) * (size + space) / 2 - size / 2) / 0.005) * 0.005
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            rect(name, x, y, x + size, y + size, trans)
    return count_x * count_y


def via(lower, x0, y0, x1, y1, trans=pya.DTrans()):
    # one metal step up over a box that both metals already cover
    return cuts(VIA_ABOVE[lower], x0, y0, x1, y1, trans=trans)


def label(metal, text, x, y):
    top.shapes(layer(metal, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def record(parent, cell, trans, kind, w, l, ng, drain, gate, source):
    placed.append((parent, cell, pya.DCplxTrans(trans), kind, w, l, ng, drain, gate, source))


def strips(layout, cell):
    """Source and drain strips of a PCell in its own frame, left to right."""
    active = pya.Region(cell.begin_shapes_rec(layout.layer(*DIFFUSION)))
    poly = pya.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
    return sorted((active - poly).merged().each(), key=lambda polygon: polygon.bbox().left)


def diffusion(layout):
    """Drawn (as, ad, ps, pd) of every placed PCell in um^2 and um.

    A strip that overlaps a neighbour's strip is one piece of diffusion, so each of the
    devices on it takes an equal part of the union, as Magic splits it.
    """
    dbu = layout.dbu
    shapes = []
    for parent, cell, trans, kind, w, l, ng, *_ in placed:
        local = strips(layout, cell)
        if len(local) != ng + 1:
            raise RuntimeError(f"{kind} w={w} l={l} ng={ng} has {len(local)} diffusion strips, not {ng + 1}")
        itrans = trans.to_itrans(dbu)
        shapes.append([pya.Region(polygon.transformed(itrans)) for polygon in local])

    # find the strips that neighbouring PCells share
    boxes = [sum((strip.bbox() for strip in device), pya.Box()) for device in shapes]
    figures = []
    for index, device in enumerate(shapes):
        parent = placed[index][0]
        others = [other for other in range(len(shapes)) if other != index and placed[other][0] is parent
                  and boxes[other].overlaps(boxes[index])]
        areas = []
        for strip in device:
            union = strip.dup()
            count = 1
            for other in others:
                for neighbour in shapes[other]:
                    if not (strip & neighbour).is_empty():
                        union += neighbour
                        count += 1
            union.merge()
            areas.append((union.area() * dbu * dbu / count, union.perimeter() * dbu / count))
        source = areas[0::2]
        drain = areas[1::2]
        figures.append((sum(a for a, _ in source), sum(a for a, _ in drain),
                        sum(p for _, p in source), sum(p for _, p in drain)))
    return figures


def write(layout, path):
    """Write the placed PCells beside the GDS for layout/merge_fingers.py."""
    figures = diffusion(layout)
    with open(path, "w") as handle:
        handle.write("# MOS PCells of cosqef_core, written by layout/core.py; do not edit\n")
        handle.write("# parent kind w l ng drain gate source as ad ps pd (um, um^2)\n")
        for (parent, _, _, kind, w, l, ng, drain, gate, source), areas in zip(placed, figures):
            numbers = " ".join(f"{value:.6g}" for value in areas)
            handle.write(f"{parent.name} {kind} {w:g} {l:g} {ng} {drain} {gate} {source} {numbers}\n")
        fingers = sum(entry[6] for entry in placed)
        handle.write(f"end {len(placed)} {fingers}\n")
    print(f"wrote {path}: {len(placed)} MOS PCells, {fingers} fingers")


def width_for(current):
    """Strap width in um for a current in mA, on a 0.1 um grid and at least 0.5 um."""
    return max(0.5, math.ceil(current / DENSITY_DRAWN * 10 - 1e-9) / 10)


def strap(name, current, widths):
    """Record a DC strap: its current in mA and the width of each metal in parallel."""
    STRAPS.append((name, current, widths))


def via_array(name, current, counts):
    """Record the cuts at a change of layer: its current in mA and the cuts of each via layer."""
    VIAS.append((name, current, counts))
