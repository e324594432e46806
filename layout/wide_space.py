# Space beside wide metal on the core, as the kit's design rules state it
#
# M1.e, M1.f, Mn.e, Mn.f and TM2.bR: beside a line wider than w, over a parallel run longer
# than r, the space is at least s. The kit's KLayout deck (signoff's drc) finds a narrow line
# too close to a wide one, but not two wide lines too close to each other. This check reads
# the rules' values from the kit's rule table and finds both, on one thread.

import json
import os
import sys

import klayout.db as db

from kit_deck import DECKS

USAGE = "usage: python3 layout/wide_space.py GDS [CELL]"
RULES_JSON = os.path.join(DECKS, "sg13g2_tech_default.json")
# rule, its key in the kit's table, GDS layer and datatype
RULES = [
    ("M1.e", "M1_e", (8, 0)), ("M1.f", "M1_f", (8, 0)),
    ("M2.e", "Mn_e", (10, 0)), ("M2.f", "Mn_f", (10, 0)),
    ("M3.e", "Mn_e", (30, 0)), ("M3.f", "Mn_f", (30, 0)),
    ("M4.e", "Mn_e", (50, 0)), ("M4.f", "Mn_f", (50, 0)),
    ("M5.e", "Mn_e", (67, 0)), ("M5.f", "Mn_f", (67, 0)),
    ("TM2.bR", "TM2_bR", (134, 0)),
]


class CheckError(Exception):
    pass


def rule_values(table, key):
    """Space, width and run of one rule, in um."""
    try:
        return float(table[key]), float(table[f"{key}_w"]), float(table[f"{key}_cr"])
    except (KeyError, TypeError, ValueError):
        raise CheckError(f"the kit's rule table has no space, width and run under {key}") from None


def too_close(metal, space, width, run, dbu):
    """Edge pairs closer than space over more than run, of which one side is a part wider than width."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    wide_edges = wide.edges()
    longer = round(run / dbu) + 1
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, longer, None)
    return [pair for pair in pairs.each()
            if any((db.Edges([edge]) & wide_edges).length() >= longer for edge in (pair.first, pair.second))]


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(USAGE)
    gds = sys.argv[1]
    cell_name = sys.argv[2] if len(sys.argv) == 3 else "cosqef_core"
    try:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CheckError("PDK_ROOT is not set")
        table_path = os.path.join(root, RULES_JSON)
        for path in (table_path, gds):
            if not os.path.isfile(path):
                raise CheckError(f"{path} is missing")
        with open(table_path) as handle:
            table = json.load(handle).get("drc_rules")
        if not isinstance(table, dict):
            raise CheckError(f"{table_path} has no drc_rules")
        layout = db.Layout()
        layout.read(gds)
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{gds} has no cell {cell_name}")
        misses = 0
        for rule, key, (layer, datatype) in RULES:
            space, width, run = rule_values(table, key)
            index = layout.find_layer(layer, datatype)
            metal = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
            metal.merge()
            pairs = too_close(metal, space, width, run, layout.dbu)
            misses += len(pairs)
            places = ", ".join(f"({pair.bbox().center().x * layout.dbu:.3f}, {pair.bbox().center().y * layout.dbu:.3f})"
                               for pair in pairs[:5])
            print(f"  {rule}: {len(pairs)} spaces under {space} um beside a line wider than {width} um"
                  f" over more than {run} um{': ' + places if pairs else ''}")
    except CheckError as error:
        print(f"wide space: {error}")
        sys.exit(2)
    print(f"wide space: {misses} spaces too narrow over {len(RULES)} rules on {cell_name}")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
