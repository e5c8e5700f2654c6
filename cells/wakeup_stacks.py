"""Types out the bias diode's stacks of vtia_wakeup, in place in cells/vtia_wakeup.spice.

usage: python3 cells/wakeup_stacks.py
"""

import os

from typed_out import type_out

CELL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "vtia_wakeup.spice")
FINGER = "vdd sg13_lv_pmos w=32u l=0.13u ng=16"
MARKER = "* stack {name}, typed out by cells/wakeup_stacks.py"
DEPTH = 8

# stack name and the node that feeds its top
STACKS = [("a", "topa"), ("b", "topb"), ("c", "topc"), ("d", "topd")]


def stack(name, top):
    lines = []
    for index in range(1, DEPTH + 1):
        drain = "vbp" if index == 1 else f"{name}s{index - 1}"
        source = top if index == DEPTH else f"{name}s{index}"
        lines.append(f"xmpb{name}{index} {drain} vbp {source} {FINGER}")
    return lines


def main():
    blocks = [(MARKER.format(name=name), stack(name, top)) for name, top in STACKS]
    type_out(CELL, blocks, r"xmpb[a-z]\d+")


if __name__ == "__main__":
    main()
