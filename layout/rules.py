"""Measures two of the kit's layout rules on a GDS and prints each as a figure.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.
Wide metal: the space beside a wide line, over a parallel run longer than the rule's run,
is at least 0.22 um on Metal1 (wider than 0.3 um), 0.24 um on Metal2 to Metal5 (wider than
0.39 um), 0.6 um on Metal1 to Metal5 where width and run pass 10 um, and 5 um on TopMetal2
(wider than 5 um, run above 50 um).

usage: python3 layout/rules.py LAYOUT.gds [CELL]
Exits 1 when a rule is broken, 2 when the layout cannot be read.
"""

import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# layer, wider than, run above, space at least (um)
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mx.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.c", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def read(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise LayoutError(f"{path} has {len(tops)} top cells; name one")
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} of {path} is empty")
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lu_b_distance(layout, cell):
    """Largest distance in um from any N+ area outside a well to the nearest substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    if nplus.is_empty():
        return 0.0
    ties = (activ & psd) - nwell
    if ties.is_empty():
        return float("inf")
    dbu = layout.dbu
    low, high = 0, int(round(4 * LU_B_UM / dbu))
    if not (nplus - ties.sized(high)).is_empty():
        return float("inf")
    # bisection on the grown ties, to 10 nm
    while high - low > int(round(0.01 / dbu)):
        middle = (low + high) // 2
        if (nplus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def wide_space_violations(layout, cell):
    """Pairs of edges that break a wide-metal spacing rule, by rule and layer."""
    dbu = layout.dbu
    found = {}
    for rule, layers, wider, run, space in WIDE_RULES:
        for name in layers:
            metal = region(layout, cell, METALS[name])
            if metal.is_empty():
                continue
            # the parts of the metal wider than the rule's width
            half = int(round(wider / dbu)) // 2 + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection,
                                      None, int(round(run / dbu)) + 1)
            # one side of the pair must be the edge of a wide part along the whole run
            wide_edges = wide.edges()
            least = int(round(run / dbu))
            count = sum(1 for pair in pairs.each()
                        if max((db.Edges([pair.first]) & wide_edges).length(),
                               (db.Edges([pair.second]) & wide_edges).length()) > least)
            if count:
                found[f"{rule} {name}"] = count
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [CELL]")
        return 2
    try:
        layout, cell = read(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"rules: {error}")
        return 2
    distance = lu_b_distance(layout, cell)
    violations = wide_space_violations(layout, cell)
    for where, count in sorted(violations.items()):
        print(f"miss: {where}, {count} spaces")
    print(f"lu_b_max_um = {distance:.2f}")
    print(f"wide_space_violations = {sum(violations.values())}")
    return 0 if distance <= LU_B_UM and not violations else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
