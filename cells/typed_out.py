"""Writes generated device lines into a hand-written cell, each block below its marker line."""

import re


def type_out(cell, blocks, device):
    """blocks: (marker, lines) pairs; device: a pattern for the names of the lines to replace."""
    with open(cell) as handle:
        text = handle.read()
    for marker, lines in blocks:
        pattern = re.compile(re.escape(marker) + rf"\n(?:{device} .*\n)*")
        if not pattern.search(text):
            raise SystemExit(f"{cell} has no line '{marker}'")
        body = "\n".join([marker] + lines) + "\n"
        text = pattern.sub(lambda match: body, text)
    with open(cell, "w") as handle:
        handle.write(text)
