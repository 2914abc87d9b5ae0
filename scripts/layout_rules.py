#!/usr/bin/env python3
# ============================================================================
# layout_rules.py  Own measurement of LU.b and wide-line spacing
# ============================================================================

import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    sys.stderr.write(f"layout_rules: klayout.db cannot be imported by "
                     f"{sys.executable} ({error})\n")
    sys.exit(2)

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# A layout without these cannot carry either rule, so it is refused.
REQUIRED = ("Activ", "Metal1")

TIE_REACH = 20.0

# rule       layer        wider than  run above  space
SPACING = [
    ("M1.e",   "Metal1",     0.30,       1.0,    0.22),
    ("M1.f",   "Metal1",    10.0,       10.0,    0.60),
    ("M2.e",   "Metal2",     0.39,       1.0,    0.24),
    ("M2.f",   "Metal2",    10.0,       10.0,    0.60),
    ("M3.e",   "Metal3",     0.39,       1.0,    0.24),
    ("M3.f",   "Metal3",    10.0,       10.0,    0.60),
    ("M4.e",   "Metal4",     0.39,       1.0,    0.24),
    ("M4.f",   "Metal4",    10.0,       10.0,    0.60),
    ("M5.e",   "Metal5",     0.39,       1.0,    0.24),
    ("M5.f",   "Metal5",    10.0,       10.0,    0.60),
    ("TM2.bR", "TopMetal2",  5.0,       50.0,    5.00),
]

DISK_POINTS = 256


class Refusal(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        raise Refusal(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refusal(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Refusal(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Refusal(f"{path} has {len(tops)} top cells, so one must be named")
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, name):
    layer = layout.find_layer(*LAYERS[name])
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
# PWell is everything outside NWell and PWell.block, with the DigiSub outline
# cut out, as in the kit's derivation. A tie must carry a contact.

def disk(radius):
    points = []
    for index in range(DISK_POINTS):
        angle = 2 * math.pi * index / DISK_POINTS
        points.append(db.Point(round(radius * math.cos(angle)),
                               round(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, cell):
    layer = {name: shapes(layout, cell, name)
             for name in ("Activ", "pSD", "nSD.block", "NWell", "PWell.block",
                          "DigiSub", "Cont")}

    outline = layer["DigiSub"] - layer["DigiSub"].sized(-1)
    pwell = db.Region(cell.bbox()) - layer["PWell.block"] - layer["NWell"] - outline

    n_plus = (layer["Activ"] - (layer["pSD"] | layer["nSD.block"])) & pwell
    p_plus = layer["Activ"] & layer["pSD"] & pwell
    ties = p_plus.covering(layer["Cont"] & p_plus)

    # The disk is inscribed in the 20 um circle, so reach is never overstated.
    reach = ties.minkowski_sum(disk(TIE_REACH / layout.dbu)).merged()
    far = n_plus - reach
    return n_plus.interacting(far).count(), n_plus.count(), ties.count()


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
# Wide parts are what survives shrinking by half the width limit and growing
# back, so a line exactly at the limit is not wide. The check runs unshielded
# because the wide parts' edges lie on the line's own edges and would shield
# every pair.

def spacing(layout, cell, layer_name, width, run, space, exempt=None):
    dbu = layout.dbu
    metal = shapes(layout, cell, layer_name)
    source = metal - exempt if exempt is not None else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)

    pairs = metal.separation_check(
        wide, round(space / dbu),
        metrics=db.Region.Euclidian,
        min_projection=round(run / dbu) + 1,
        shielded=False)
    markers = pairs.polygons(1).merged()
    return markers.count(), metal.count()


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def measure(path, cell_name):
    layout, cell = load(path, cell_name)
    for name in REQUIRED:
        if shapes(layout, cell, name).is_empty():
            raise Refusal(f"cell {cell.name} has no {name} "
                          f"({LAYERS[name][0]}/{LAYERS[name][1]})")

    print(f"cell {cell.name} of {path}, flattened")
    results = []

    violations, areas, ties = latchup(layout, cell)
    print(f"LU.b: N+ areas outside a well {areas}, substrate ties {ties}")
    results.append(("LU.b", violations))

    inductor = shapes(layout, cell, "IND")
    empty = []
    for rule, layer_name, width, run, space in SPACING:
        exempt = inductor if rule == "TM2.bR" else None
        violations, count = spacing(layout, cell, layer_name, width, run, space, exempt)
        if count == 0 and layer_name not in empty:
            empty.append(layer_name)
        results.append((rule, violations))
    if empty:
        print(f"no shapes, so no wide lines: {', '.join(empty)}")

    for rule, violations in results:
        print(f"{rule} violations = {violations}")
    failed = [rule for rule, violations in results if violations]
    if failed:
        print(f"rules not met: {' '.join(failed)}")
    return bool(failed)


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?", help="cell to measure (default: the top cell)")
    arguments = parser.parse_args()

    # Any failure to measure exits 2, never 1, so it cannot pass for a count.
    try:
        failed = measure(arguments.gds, arguments.cell)
    except Refusal as error:
        sys.stderr.write(f"layout_rules: {error}\n")
        return 2
    except Exception as error:
        sys.stderr.write(f"layout_rules: {type(error).__name__}: {error}\n")
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
