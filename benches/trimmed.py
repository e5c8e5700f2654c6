"""Runs a channel deck with the trim code that the core-only search deck finds at this corner.

Called by signoff as a command bench: python3 benches/trimmed.py DECK [POST ...]
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEARCH_DECK = os.path.join(ROOT, "benches", "search.sp")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
CODE = re.compile(r"^trim_code\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class BenchError(Exception):
    pass


def defined_cells(path):
    try:
        with open(path) as handle:
            return {match[1].lower() for line in handle if (match := SUBCKT.match(line.strip()))}
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


def expand(path, skip):
    """The deck's lines with $ROOT set and every include read in, less the subcircuits in skip."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    lines = []
    dropping = False
    for line in re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, text).split("\n"):
        stripped = line.strip()
        if dropping:
            dropping = not ENDS.match(stripped)
            continue
        if (match := SUBCKT.match(stripped)) and match[1].lower() in skip:
            dropping = True
            continue
        if match := INCLUDE.match(stripped):
            lines.extend(expand(match[1], skip))
            continue
        lines.append(line)
    if dropping:
        raise BenchError(f"{path} ends inside a subcircuit")
    return lines


def write_deck(folder, name, body, params=""):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    skip = defined_cells(netlist)
    lines = expand(body, skip)
    title, rest = lines[0], lines[1:]
    deck = [title, f".include {header}", f".include {netlist}", f".include {stdcells}"]
    deck += [params] if params else []
    deck += [line for line in rest if not re.match(r"^\.end\s*$", line.strip(), re.I)]
    deck.append(".end")
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def simulate(folder, deck):
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(deck[:-3] + ".log", "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}")
    return done.stdout


def trim_code(text):
    found = CODE.findall(text)
    if len(found) != 1:
        raise BenchError("the search deck printed no single trim code")
    code = float(found[0])
    if code != int(code) or not 0 <= code <= 7:
        raise BenchError(f"the search deck printed trim code {found[0]}")
    return int(code)


def main(argv):
    if len(argv) < 2:
        print("usage: trimmed.py DECK [POST ...]")
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        search = simulate(folder, write_deck(folder, "search.sp", SEARCH_DECK))
        code = trim_code(search)
        print(search)
        # the deck's own code is overridden by the one found
        deck = write_deck(folder, "run.sp", os.path.join(ROOT, argv[1]), f".param code={code}")
        print(simulate(folder, deck))
    except BenchError as error:
        print(f"trimmed bench failed: {error}")
        return 1
    if len(argv) > 2:
        return subprocess.run(argv[2:], cwd=ROOT).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
