"""Types out the trim legs of vtia_tia as chains of rsil strips, in place in cells/vtia_tia.spice.

usage: python3 cells/tia_strips.py
"""

import os

from typed_out import type_out

CELL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "vtia_tia.spice")
STRIP = "rsil w=0.5u l=31u b=0"
MARKER = "* legs of {network}, typed out by cells/tia_strips.py"

# network, tap node, legs as (name, strips, end node)
LEGS = {
    "r_h": ("mh", [("h0", 16, "zh0"), ("h1", 8, "zh1"), ("h2", 4, "zh2")]),
    "r_l": ("ml", [("l0", 8, "zl0"), ("l1", 4, "zl1"), ("l2", 2, "zl2")]),
}


def chain(name, tap, strips, end):
    lines = []
    previous = tap
    for index in range(1, strips + 1):
        node = end if index == strips else f"{name}_{index}"
        line = f"xr{name}_{index} {previous} {node} vss {STRIP}"
        if index == 1:
            line = f"{line:<57}; {strips} strips"
        lines.append(line)
        previous = node
    return lines


def main():
    blocks = [(MARKER.format(network=network),
               [line for leg in legs for line in chain(leg[0], tap, leg[1], leg[2])])
              for network, (tap, legs) in LEGS.items()]
    type_out(CELL, blocks, r"xr[hl][0-2]_\d+")


if __name__ == "__main__":
    main()
