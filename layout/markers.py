"""Adds the marker layers that Magic leaves out of the written GDS.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), so the kit's
decks read neither as a resistor. Every resistor body (PolyRes, 128/0) that has no EXTBlock gets
one, grown by 0.18 um over its poly, and the bodies in cells named after rhigh get nSD too.

usage: python3 layout/markers.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_UM = 0.18
BRIDGE_UM = 0.155


def add_markers(layout):
    grow = int(round(GROW_UM / layout.dbu))
    bridge = int(round(BRIDGE_UM / layout.dbu))
    poly, body, block = (layout.layer(*pair) for pair in (POLY, POLYRES, EXTBLOCK))
    changed = []
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty() or not cell.shapes(block).is_empty():
            continue
        marker = (db.Region(cell.shapes(poly)).interacting(bodies) + bodies).merged().sized(grow)
        marker = marker.sized(bridge).sized(-bridge)
        cell.shapes(block).insert(marker)
        if "rhigh" in cell.name:
            cell.shapes(layout.layer(*NSD)).insert(marker)
        changed.append(cell.name)
    return changed


def main(argv):
    if len(argv) != 3:
        print("usage: markers.py IN.gds OUT.gds")
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        print(f"cannot read {argv[1]}: {error}")
        return 1
    changed = add_markers(layout)
    if not changed:
        print(f"{argv[1]} holds no resistor body without EXTBlock")
        return 1
    layout.write(argv[2])
    print("markers added in " + ", ".join(sorted(changed)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
