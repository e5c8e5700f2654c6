"""Runs the sequencer's own bench around the model, or its reset test, under Icarus and prints its figure.

Called by signoff as a command bench: python3 benches/logic.py sequencer|static_trim|reset [FOLDER]
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BENCHES = {
    "sequencer": {
        "top": "vtia_sequencer_bench",
        "sources": ["benches/sequencer_tb.sv", "rtl/vtia_model.sv", "rtl/vtia_sequencer.sv"],
        "figure": "failures",
    },
    "static_trim": {
        "top": "vtia_static_trim_bench",
        "sources": ["benches/static_trim_tb.sv", "rtl/vtia_model.sv", "rtl/vtia_sequencer.sv"],
        "figure": "failures",
    },
    "reset": {
        "top": "vtia_reset_bench",
        "sources": ["benches/reset_tb.sv", "rtl/vtia_sequencer.sv"],
        "figure": "unknowns",
    },
}

MISS = re.compile(r"^miss: ")
FINISHED = re.compile(r"\$finish called at ")
TROUBLE = re.compile(r"error|sorry:|fatal", re.I)


class LogicError(Exception):
    pass


def figure(text, name):
    """The count printed as 'name = N' by a bench that ran to its end, with its miss lines."""
    if trouble := next((line for line in text.splitlines() if TROUBLE.search(line)), None):
        raise LogicError(f"simulator reported: {trouble.strip()}")
    if not FINISHED.search(text):
        raise LogicError("the simulation did not reach its $finish")
    lines = [line.strip() for line in text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise LogicError(f"expected one '{name} =' line, found {len(lines)}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"unreadable figure line: {lines[0]}")
    count = int(match[1])
    misses = [line for line in text.splitlines() if MISS.match(line)]
    if misses and count == 0:
        raise LogicError(f"{len(misses)} miss lines beside {name} = 0")
    return count, misses


def run(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed")
    with open(os.path.join(folder, log_name), "w") as log:
        log.write(done.stdout)
    if done.returncode != 0:
        raise LogicError(f"{command[0]} stopped with exit code {done.returncode}, see {log_name}")
    return done.stdout


def simulate(bench, folder, options=(), plusargs=()):
    """Compiles a bench (top and sources) with Icarus and runs it; options go to iverilog."""
    binary = os.path.join(folder, f"{bench['top']}.vvp")
    if os.path.exists(binary):
        os.remove(binary)
    sources = [os.path.join(ROOT, source) for source in bench["sources"]]
    compiled = run(["iverilog", "-g2012", "-Wall", "-s", bench["top"], "-o", binary, *options] + sources,
                   folder, "compile.log")
    if unsupported := next((line for line in compiled.splitlines() if re.search(r"sorry:|error", line, re.I)),
                           None):
        raise LogicError(f"iverilog reported: {unsupported.strip()}")
    return run(["vvp", "-n", binary, *plusargs], folder, "sim.log")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: logic.py {'|'.join(BENCHES)} [FOLDER]")
        return 2
    bench = BENCHES[argv[1]]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR") or os.path.join(
        ROOT, "build", "logic", argv[1])
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    try:
        count, misses = figure(simulate(bench, folder), bench["figure"])
    except LogicError as failure:
        print(f"{argv[1]} bench failed: {failure}")
        return 1
    for line in misses:
        print(line)
    print(f"{bench['figure']} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
