"""Takes the model's figures from block simulations at this corner, runs the model and
one transistor frame on the same stimulus, and prints the settling error of the model.

Called by signoff as a command bench: python3 benches/model.py
With --transfer CSV it runs the model alone over window levels from 10 uA to 1 mA instead,
and writes the transfer curve and the reading error into CSV.
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_check  # noqa: E402
import logic  # noqa: E402
import trimmed  # noqa: E402
from trimmed import ROOT, BenchError  # noqa: E402

FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)\s*$", re.M)
FRAME_WINDOW = 5
FRAME_STOP_NS = 116
MODEL_BENCH = {"top": "vtia_model_bench",
               "sources": ["benches/model_tb.sv", "rtl/vtia_model.sv", "rtl/vtia_sequencer.sv"]}
MODEL_COLUMNS = {"time": "time", "out": "out", "vth": "threshold", "iph": "iin", "win": "win",
                 "rng": "rng"}
LOGIC_COLUMNS = ("rng",)

# transfer sweep, read by the host at the window-closing edge with the nominal gains
TRANSFER_LEVELS = 81
TRANSFER_SPAN_A = (10e-6, 1e-3)
NOMINAL_OHM = (1000.0, 10 ** (50 / 20))
I_BASE_A = 10e-6


def figures(text, names, source):
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    result = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source} printed no {name}")
        value = found[name][-1]
        if not math.isfinite(value):
            raise BenchError(f"{source} printed {name} = {value}")
        result[name] = value
    return result


def trim_step(text):
    """Relative conductance that each code adds, from the search's high-range readings."""
    readings = [float(value) for name, value in FIGURE.findall(text) if name == "search_high"]
    if len(readings) != 8:
        raise BenchError(f"the trim search printed {len(readings)} high-range readings, not 8")
    return (10 ** ((readings[0] - readings[7]) / 20) - 1) / 7


def block_parameters(folder):
    core_log = trimmed.simulate(folder, trimmed.write_deck(
        folder, "model_core.sp", os.path.join(ROOT, "benches", "model_core.sp")))
    code = trimmed.trim_code(core_log)
    core = figures(core_log, ["base_v", "vpre_v", "zt_high_ohm", "zt_low_ohm", "pole_high_mhz",
                              "pole_low_mhz", "floor_v", "shift_ns", "switch_settle_ns"], "model_core")
    threshold = figures(trimmed.simulate(folder, trimmed.write_deck(
        folder, "threshold.sp", os.path.join(ROOT, "benches", "threshold.sp"))),
        ["depth_v", "tcmp_ns", "tlatch_ns"], "threshold")
    wake = figures(trimmed.simulate(folder, trimmed.write_deck(
        folder, "wake.sp", os.path.join(ROOT, "benches", "wake.sp"))),
        ["precharge_ns", "held"], "wake")
    return code, {
        "V_BASE": core["base_v"],
        "V_PRE": core["vpre_v"],
        "V_HELD": wake["held"],
        "V_FLOOR": core["floor_v"],
        "ZT_HIGH": core["zt_high_ohm"],
        "ZT_LOW": core["zt_low_ohm"],
        "POLE_HIGH": core["pole_high_mhz"] * 1e6,
        "POLE_LOW": core["pole_low_mhz"] * 1e6,
        "CODE": code,
        "TRIM_STEP": trim_step(core_log),
        "DEPTH": threshold["depth_v"],
        "T_DETECT": (threshold["tcmp_ns"] + threshold["tlatch_ns"]) * 1e-9,
        "T_SHIFT": core["shift_ns"] * 1e-9,
        "T_SWITCH_SETTLE": core["switch_settle_ns"] * 1e-9,
        "T_PRECHARGE": wake["precharge_ns"] * 1e-9,
    }


def run_model(folder, parameters, levels, first, stop_ns, record):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    options = [f"-P{MODEL_BENCH['top']}.{name}={value!r}"
               for name, value in dict(parameters, VDD=vdd).items()]
    plusargs = [f"+levels={levels}", f"+record={record}", f"+first={first}", f"+stop={stop_ns}"]
    try:
        logic.simulate(MODEL_BENCH, folder, options, plusargs)
    except logic.LogicError as problem:
        raise BenchError(f"model: {problem}")


def read_model(path):
    # the sequencer's outputs are unknown until its first clock edge with en low
    try:
        return channel_check.read_record(path, MODEL_COLUMNS, LOGIC_COLUMNS)
    except channel_check.RecordError as problem:
        raise BenchError(f"model record: {problem}")


def frame_settle(record):
    """Settling of the lit window that opens after FRAME_WINDOW frames."""
    opens = [t for t in channel_check.crossings(record["time"], record["win"], 0.5 * max(record["win"]), +1)
             if t > FRAME_WINDOW * 20e-9 - 1e-9]
    if not opens:
        raise BenchError("the lit window never opens")
    t_open = opens[0]
    level = channel_check.value_at(record["time"], record["iph"], t_open + 5e-9)
    try:
        return channel_check.window_settle(record, t_open, t_open + 10e-9, level)
    except channel_check.RecordError as miss:
        raise BenchError(f"frame: {miss}")


def transfer_levels():
    low, high = TRANSFER_SPAN_A
    ratio = (high / low) ** (1 / (TRANSFER_LEVELS - 1))
    return [low * ratio ** k for k in range(TRANSFER_LEVELS)]


def transfer_rows(record, levels, first):
    """Level, range shown on rng, output at the window-closing edge and the reading of each window."""
    times = record["time"]
    opens = [t for t in channel_check.crossings(times, record["win"], 0.5, +1) if t > first * 20e-9 - 1e-9]
    if len(opens) < len(levels):
        raise BenchError(f"the record holds {len(opens)} windows, not {len(levels)}")
    rows = []
    for level, t_open in zip(levels, opens):
        lit = channel_check.value_at(times, record["iph"], t_open + 5e-9)
        if abs(lit - level) > 0.01 * level:
            raise BenchError(f"the window at {t_open * 1e9:.1f} ns carries {lit:.3g} A, not {level:.3g} A")
        t_close = t_open + 9.8e-9
        if t_close + 15e-9 > times[-1]:
            raise BenchError("the record ends before the last window is shown on rng")
        out = channel_check.value_at(times, record["out"], t_close - 0.3e-9)
        shown = channel_check.value_at(times, record["rng"], t_close + 15e-9)
        if math.isnan(shown):
            raise BenchError(f"rng is unknown after the window at {t_open * 1e9:.1f} ns")
        shown = int(shown > 0.5)
        base = channel_check.value_at(times, record["out"], t_open - 1.3e-9)
        reading = I_BASE_A + (base - out) / NOMINAL_OHM[shown]
        rows.append((level, shown, out, reading, 100 * (reading - level) / level))
    return rows


def write_transfer(path, rows):
    with open(path, "w") as handle:
        handle.write("current_a,range,out_v,reading_a,error_pct\n")
        for level, shown, out, reading, error in rows:
            handle.write(f"{level:.6e},{shown},{out:.6f},{reading:.6e},{error:.4f}\n")


def sweep(folder, parameters, path):
    levels = transfer_levels()
    levels_path = os.path.join(folder, "transfer_levels.txt")
    with open(levels_path, "w") as handle:
        handle.write("".join(f"{level:.6e}\n" for level in levels))
    record = os.path.join(folder, "transfer.dat")
    run_model(folder, parameters, levels_path, FRAME_WINDOW, FRAME_WINDOW * 20 + 20 * len(levels) + 30, record)
    rows = transfer_rows(read_model(record), levels, FRAME_WINDOW)
    write_transfer(path, rows)
    return rows


def print_parameters(parameters):
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) > 1 and (len(argv) != 3 or argv[1] != "--transfer"):
        print("usage: model.py [--transfer CSV]")
        return 2
    try:
        code, parameters = block_parameters(folder)
        if len(argv) == 3:
            rows = sweep(folder, parameters, os.path.join(folder, argv[2]))
            print_parameters(parameters)
            for shown, name in ((0, "high"), (1, "low")):
                errors = [abs(row[4]) for row in rows if row[1] == shown]
                if errors:
                    print(f"error_{name}_pct = {max(errors):.3f}")
            switched = [row[0] for row in rows if row[1] == 1]
            if switched:
                print(f"switch_ua = {min(switched) * 1e6:.1f}")
            return 0
        levels = os.path.join(folder, "frame_levels.txt")
        with open(levels, "w") as handle:
            handle.write("1e-3\n")
        run_model(folder, parameters, levels, FRAME_WINDOW, FRAME_STOP_NS,
                  os.path.join(folder, "model.dat"))
        model_ns = frame_settle(read_model(os.path.join(folder, "model.dat")))
        deck = trimmed.write_deck(folder, "frame.sp", os.path.join(ROOT, "benches", "frame.sp"),
                                  f".param code={code}")
        trimmed.simulate(folder, deck)
        try:
            frame = channel_check.read_record(os.path.join(folder, "frame.dat"))
        except channel_check.RecordError as problem:
            raise BenchError(f"frame record: {problem}")
        transistor_ns = frame_settle(frame)
    except (BenchError, OSError) as problem:
        print(f"model bench failed: {problem}")
        return 1
    print_parameters(parameters)
    print(f"model_settle_ns = {model_ns:.4f}")
    print(f"transistor_settle_ns = {transistor_ns:.4f}")
    print(f"settle_err_pct = {100 * abs(model_ns - transistor_ns) / transistor_ns:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
