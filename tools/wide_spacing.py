#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wide_spacing.py  metal spacing beside wide lines, IHP SG13G2
# ----------------------------------------------------------------------------
import json
import os
import sys

import klayout.db as db

# rule, GDS layer, kit keys of space, width and parallel run
RULES = [
    ("M1.e",   (8, 0),   "M1_e",   "M1_e_w",   "M1_e_cr"),
    ("M1.f",   (8, 0),   "M1_f",   "M1_f_w",   "M1_f_cr"),
    ("M2.e",   (10, 0),  "Mn_e",   "Mn_e_w",   "Mn_e_cr"),
    ("M2.f",   (10, 0),  "Mn_f",   "Mn_f_w",   "Mn_f_cr"),
    ("M3.e",   (30, 0),  "Mn_e",   "Mn_e_w",   "Mn_e_cr"),
    ("M3.f",   (30, 0),  "Mn_f",   "Mn_f_w",   "Mn_f_cr"),
    ("M4.e",   (50, 0),  "Mn_e",   "Mn_e_w",   "Mn_e_cr"),
    ("M4.f",   (50, 0),  "Mn_f",   "Mn_f_w",   "Mn_f_cr"),
    ("M5.e",   (67, 0),  "Mn_e",   "Mn_e_w",   "Mn_e_cr"),
    ("M5.f",   (67, 0),  "Mn_f",   "Mn_f_w",   "Mn_f_cr"),
    ("TM2.bR", (134, 0), "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
]

IND = (27, 0)
STEP_UM = 0.001


class CannotRun(Exception):
    pass


def kit_rules(path):
    try:
        with open(path) as stream:
            values = json.load(stream)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CannotRun(f"rule values unread from {path}: {error}")
    rules = []
    for name, layer, space, width, run in RULES:
        try:
            figures = [float(values[key]) for key in (space, width, run)]
        except (KeyError, TypeError, ValueError):
            raise CannotRun(f"{path} gives no usable {space}, {width} and {run} for {name}")
        rules.append((name, layer, *figures))
    return rules


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# The kit's deck takes the wide part by an opening and runs a shielded
# separation against the whole layer. The wide part's edges lie on the
# layer's own, which then shield every pair, so the check is run unshielded.
def violations(layout, cell, name, layer, space_um, width_um, run_um):
    metal = region(layout, cell, layer)
    if name.startswith("TM2"):
        metal_wide = metal - region(layout, cell, IND)
    else:
        metal_wide = metal
    half = round(width_um / 2 / layout.dbu)
    wide = metal_wide.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, round(space_um / layout.dbu), False, db.Metrics.Euclidian,
        None, round((run_um + STEP_UM) / layout.dbu), None, False)

    # A pair of two wide lines is found from either side.
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        if key in found:
            continue
        run = min(pair.first.length(), pair.second.length())
        found[key] = (pair.distance() * layout.dbu, run * layout.dbu,
                      box.center().x * layout.dbu, box.center().y * layout.dbu)
    return metal.count(), sorted(found.values(), key=lambda item: (item[2], item[3]))


def main(argv):
    arguments = list(argv)
    rules_path = None
    if "--rules" in arguments:
        at = arguments.index("--rules")
        if at + 1 >= len(arguments):
            raise CannotRun("--rules takes a file")
        rules_path = arguments[at + 1]
        del arguments[at:at + 2]
    if len(arguments) not in (1, 2):
        raise CannotRun("usage: wide_spacing.py GDS [CELL] [--rules JSON]")
    if rules_path is None:
        if "PDK_ROOT" not in os.environ:
            raise CannotRun("PDK_ROOT is not set")
        rules_path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                  "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    rules = kit_rules(rules_path)

    gds = arguments[0]
    if not os.path.isfile(gds):
        raise CannotRun(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise CannotRun(f"{gds} unread: {error}")
    if len(arguments) == 2:
        if not layout.has_cell(arguments[1]):
            raise CannotRun(f"{gds} holds no cell {arguments[1]}")
        cell = layout.cell(arguments[1])
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotRun(f"{gds} holds {len(tops)} top cells, so give the cell")
        cell = tops[0]

    # checks
    total = 0
    shapes = 0
    for rule in rules:
        count, found = violations(layout, cell, *rule)
        shapes += count
        for gap, run, x, y in found:
            print(f"{cell.name}/{rule[0]}: {gap:.3f} um over {run:.3f} um, below {rule[2]:.2f} um,"
                  f" at ({x:.3f}, {y:.3f})")
        total += len(found)
    if shapes == 0:
        raise CannotRun(f"{cell.name} holds no metal")
    print(f"wide_spacing: {total} spaces below the wide-line rules in {cell.name}")
    return 1 if total else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CannotRun as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        sys.exit(2)
