# MOS PCell list of the core

import pya

DIFFUSION = (1, 0)
POLY = (5, 0)

placed = []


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
