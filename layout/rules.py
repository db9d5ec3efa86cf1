# ==============================================================================
# rules.py  --  substrate-tie distance and wide-metal spacing
# ==============================================================================
import argparse
import math
import os
import sys

import klayout.db as db

# GDS layers from the kit's klayout/tech/drc/rule_decks/layers_def.drc
ACTIV     = (1, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL     = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
             "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# Every drawn cell has transistors, ties and first metal
REQUIRED = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "Metal1": METAL["Metal1"]}

LU_B_UM = 20.0

# rule, layer, line wider than, run above, least space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",   10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",   10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",   10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",   10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",   10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),
]


class Unreadable(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path, top):
    if not os.path.isfile(path):
        raise Unreadable(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}")
    if not layout.has_cell(top):
        raise Unreadable(f"no cell {top} in {path}")
    return layout, layout.cell(top)


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# The 20 um reach is a 1440-gon drawn just outside the circle, so a point is
# flagged only when it lies more than about 1 nm beyond 20 um of every tie.
def reach_polygon(radius):
    count = 1440
    outer = radius / math.cos(math.pi / count) + 1
    points = [db.Point(round(outer * math.cos(2 * math.pi * k / count)),
                       round(outer * math.sin(2 * math.pi * k / count)))
              for k in range(count)]
    return db.Polygon(points)


def check_lu_b(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    tie = (activ & psd) - nwell
    tie = tie.interacting(region(layout, cell, CONT))

    reach = db.Region()
    if not tie.is_empty():
        reach = tie.minkowski_sum(reach_polygon(LU_B_UM / dbu))
        reach.merge()
    far = nplus - reach

    found = []
    for polygon in far.each():
        box = polygon.bbox().to_dtype(dbu)
        found.append(("LU.b", f"N+ area {polygon.area() * dbu * dbu:.4f} um2 "
                      f"at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) "
                      f"is more than {LU_B_UM:g} um from a substrate tie"))
    return found, f"{nplus.count()} N+ areas, {tie.count()} substrate ties"


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

# Geometry is doubled before the check, so that "wider than w" becomes an
# opening by w + 1 database unit on an integer grid.
def check_wide(layout, cell, rule, name, width_um, run_um, space_um):
    scale = 2.0 / layout.dbu
    metal = region(layout, cell, METAL[name]).transformed(db.ICplxTrans(2.0))
    if metal.is_empty():
        return [], f"{name} empty"

    half = round(width_um * scale) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return [], f"{name} has no line wider than {width_um:g} um"

    pairs = metal.separation_check(wide, round(space_um * scale), False, db.Region.Euclidian,
                                   None, round(run_um * scale) + 2, None)
    found = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        run = overlap(first, second) / scale
        box = pair.bbox()
        found.append((rule, f"{name} space {pair.distance() / scale:.3f} um < {space_um:g} um "
                      f"beside a line wider than {width_um:g} um over {run:.3f} um "
                      f"at ({box.left / scale:.3f}, {box.bottom / scale:.3f}; "
                      f"{box.right / scale:.3f}, {box.top / scale:.3f})"))
    return found, f"{name} checked"


def overlap(first, second):
    direction = db.DVector(first.d()) * (1.0 / first.length())
    a = sorted([0.0, first.length()])
    b = sorted([db.DVector(second.p1 - first.p1).sprod(direction),
                db.DVector(second.p2 - first.p1).sprod(direction)])
    return max(0.0, min(a[1], b[1]) - max(a[0], b[0]))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on one cell")
    parser.add_argument("gds")
    parser.add_argument("top")
    options = parser.parse_args()

    try:
        layout, cell = load(options.gds, options.top)
        for layer, spec in REQUIRED.items():
            if region(layout, cell, spec).is_empty():
                raise Unreadable(f"cell {options.top} has no {layer} ({spec[0]}/{spec[1]})")

        violations, summary = check_lu_b(layout, cell)
        print(f"LU.b    {summary}")
        for rule, name, width, run, space in WIDE_RULES:
            found, summary = check_wide(layout, cell, rule, name, width, run, space)
            violations += found
            print(f"{rule:7} {summary}")
    except (Unreadable, RuntimeError) as error:
        print(f"ERROR {error}")
        print(f"{options.top}: rules not checked")
        return 2

    for rule, text in violations:
        print(f"VIOLATION {rule} {text}")
    counts = {}
    for rule, _ in violations:
        counts[rule] = counts.get(rule, 0) + 1
    for rule in sorted(counts):
        print(f"{rule}: {counts[rule]} violations")
    print(f"{options.top}: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
