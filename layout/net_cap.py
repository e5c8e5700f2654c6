"""Sums the wiring capacitance that an extracted netlist puts on one net.

Every capacitor with the net on one terminal counts in full, whether its other terminal is
ground, a supply or a signal (coupling). Device junction and gate capacitance is not in the
sum, since the extracted netlist carries it in the device parameters and the models.

usage: python3 layout/net_cap.py NETLIST.spice NET [--top N]
Prints `NET_wire_ff = value` and the largest shares by the other terminal.
Exits 1 when the netlist cannot be read or holds no capacitor on the net.
"""

import argparse
import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18,
            "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumakgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"unread capacitor value {text!r}")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get(suffix, 1.0)


def lines(path):
    joined = []
    with open(path) as deck:
        for raw in deck:
            line = raw.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    return joined


def shares(path, net):
    found = {}
    for line in lines(path):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"unread capacitor line {line!r}")
        first, second = words[1], words[2]
        if net not in (first, second):
            continue
        other = second if first == net else first
        found[other] = found.get(other, 0.0) + value(words[3])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("net")
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args()

    try:
        found = shares(args.netlist, args.net)
    except (OSError, ValueError) as problem:
        print(f"net_cap: {problem}", file=sys.stderr)
        return 1
    if not found:
        print(f"net_cap: no capacitor on {args.net} in {args.netlist}", file=sys.stderr)
        return 1

    total = sum(found.values())
    print(f"{args.net}_wire_ff = {total * 1e15:.2f}")
    for other, farads in sorted(found.items(), key=lambda item: -item[1])[:args.top]:
        print(f"  to {other:<24} {farads * 1e15:7.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
