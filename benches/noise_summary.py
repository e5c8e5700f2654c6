"""Groups the tia bench's per-device noise summary by block and prints each group in nA rms."""

import math
import os
import re
import sys

SUMMARY = "noise_summary.txt"
NETLISTS = ("run.sp", "cells.spice")
GROUPS = ("rh", "rl", "sw", "bias", "gate", "inv", "other")
RSS_TOLERANCE = 0.01
BOLTZMANN = 1.380649e-23

# the sequencer holds rfs high for the last 5 ns of every 20 ns frame
REFRESH_NS = 5.0
REFRESH_FIGURES = ("c_pg_pf", "tau_refresh_ns", "vbp_noise_uv", "pg_gain", "high_dbohm")

# nets that end a feedback network: rsil strips are followed from mh or ml up to these
NETWORK_ENDS = {"in", "out", "x", "vss", "0", "gnd"}
BIAS_NAMES = re.compile(r"xmpb.*|xtop.|xrref.*|xmsw.*|xoff")


class SummaryError(Exception):
    pass


def read_summary(path):
    """The onoise totals by device and inoise_total/onoise_total, from ngspice's print all."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error.strerror}")
    values, twice = {}, set()
    for number, line in enumerate(lines, start=1):
        name, equals, field = line.rpartition(" = ")
        try:
            value = float(field)
        except ValueError:
            value = math.nan
        if not equals or not name or not math.isfinite(value):
            raise SummaryError(f"line {number} of {os.path.basename(path)} is not 'name = number'")
        name = name.lower()
        if values.get(name, value) != value:
            twice.add(name)
        values[name] = value
    for total in ("inoise_total", "onoise_total"):
        if total not in values:
            raise SummaryError(f"{total} is missing from {os.path.basename(path)}")
    if values["onoise_total"] <= 0:
        raise SummaryError("onoise_total is not positive")
    prefix = "onoise_total_"
    names = {name[len(prefix):] for name in values if name.startswith(prefix)}
    # the parts of a device (_flicker, _body thermal noise, ...) extend its name after an underscore;
    # a device whose name extends another's would be dropped, and fails the rss check below
    devices = {name: values[prefix + name] for name in names
               if not any(name[:k] in names for k, char in enumerate(name) if char == "_")}
    if not devices:
        raise SummaryError("the summary lists no device")
    for name in devices:
        if prefix + name in twice:
            raise SummaryError(f"onoise_total_{name} is given twice with different values")
    rss = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(rss / values["onoise_total"] - 1) > RSS_TOLERANCE:
        raise SummaryError(f"device totals add up to {rss:.4g} V, onoise_total is "
                           f"{values['onoise_total']:.4g} V")
    return devices, values["inoise_total"] / values["onoise_total"]


def read_cards(path, title):
    try:
        with open(path) as handle:
            lines = handle.read().lower().splitlines()
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error.strerror}")
    cards, control = [], False
    for line in lines[1:] if title else lines:
        line = re.split(r";|\s\$\s", line)[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif line.strip() and not control and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def read_netlist(folder):
    """Leaf devices of the run's deck and cells, flattened: {path: (model, [nets])}."""
    subckts, top, body = {}, [], None
    for name in NETLISTS:
        for card in read_cards(os.path.join(folder, name), title=name == NETLISTS[0]):
            words = card.split()
            if words[0] == ".subckt":
                body = subckts[words[1]] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                body = None
            elif not words[0].startswith("."):
                (body[1] if body else top).append(words)
    devices = {}

    def expand(cards, prefix, nets):
        for words in cards:
            path = prefix + words[0]
            args = [w for w in words[1:] if "=" not in w]
            kind = words[0][0]
            if kind == "x":
                model, terminals = args[-1], args[:-1]
            elif kind in "rcl":
                model, terminals = kind, args[:2]
            elif kind == "m":
                model, terminals = args[4], args[:4]
            else:
                continue
            local = [n if n in ("0", "gnd") else nets.get(n, prefix + n) for n in terminals]
            if model in subckts:
                ports, inner = subckts[model]
                expand(inner, path + ".", dict(zip(ports, local)))
            else:
                devices[path] = (model, local)

    expand(top, "", {})
    if not devices:
        raise SummaryError("the netlist holds no device")
    return devices


def network(devices, end):
    """rsil strips reached from the net that ends in `end`, through nets other than its ends."""
    pattern = re.compile(rf"(^|[._]){end}$")
    strips = {path: nets[:2] for path, (model, nets) in devices.items() if model == "rsil"}
    reached = {net for nets in strips.values() for net in nets if pattern.search(net)}
    found, grown = set(), True
    while grown:
        grown = False
        for path, nets in strips.items():
            if path not in found and reached.intersection(nets):
                found.add(path)
                fresh = {n for n in nets if n.rpartition(".")[2] not in NETWORK_ENDS} - reached
                reached |= fresh
                grown = True
    return found


def classify(path, device, r_h, r_l):
    model, nets = device
    names = path.split(".")
    drain_source = nets[0:3:2]
    gate = nets[1] if len(nets) > 1 else None
    wake = names[1] if names[0] == "xwake" and len(names) > 1 else ""
    if "xbias" in names[:-1] or BIAS_NAMES.fullmatch(wake):
        return "bias"
    if path in r_h:
        return "rh"
    if path in r_l:
        return "rl"
    if model == "rhigh" or wake[:3] in ("xpg", "xrf") and "pg" in nets:
        return "gate"
    if (model == "sg13_lv_pmos" and gate == "pg" or model == "sg13_lv_nmos" and gate == "ig") \
            and "out" in drain_source or model == "sg13_hv_nmos" and gate == "enh":
        return "inv"
    if model == "sg13_hv_nmos" and gate in ("tg0", "tg1", "tg2", "gate"):
        return "sw"
    return "other"


def device_path(name, devices):
    """The netlist device of a noise source: n.xcore.x13.nsg13_lv_pmos is xcore.x13."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    for k in range(len(parts), 0, -1):
        if ".".join(parts[:k]) in devices:
            return ".".join(parts[:k])
    return None


def evaluate(folder):
    sources, gain = read_summary(os.path.join(folder, SUMMARY))
    devices = read_netlist(folder)
    r_h, r_l = network(devices, "mh"), network(devices, "ml")
    squares = dict.fromkeys(GROUPS, 0.0)
    unknown = []
    for name, onoise in sorted(sources.items()):
        path = device_path(name, devices)
        group = classify(path, devices[path], r_h, r_l) if path else "other"
        if not path:
            unknown.append(name)
        squares[group] += (onoise * gain) ** 2
    figures = {group: math.sqrt(value) * 1e9 for group, value in squares.items()}
    figures["sum"] = math.sqrt(sum(squares.values())) * 1e9
    return figures, unknown


def read_log(path, names):
    """The last value printed under each name in the deck's log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error.strerror}")
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        try:
            values[name] = float(found[-1]) if found else math.nan
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise SummaryError(f"{name} is missing from {os.path.basename(path)} or not positive")
    return values


def refresh_step(values, celsius):
    """Window-to-window step of the dark level, input-referred, in nA rms: (kT/C, vbp, total).

    The refresh joins pg to vbp for REFRESH_NS a frame with time constant tau, so a part
    a = exp(-REFRESH_NS/tau) of pg's error is kept. The step's variance is 2(1 - a) kT/C
    from the gate's own sampled noise plus 2(1 - a)^2/(1 + a) times vbp's variance up to the
    switch's bandwidth, and it reaches the input as pg_gain over the high range's Z_T.
    """
    kept = math.exp(-REFRESH_NS / values["tau_refresh_ns"])
    ktc = BOLTZMANN * (celsius + 273.15) / (values["c_pg_pf"] * 1e-12)
    var_ktc = 2 * (1 - kept) * ktc
    var_vbp = 2 * (1 - kept) ** 2 / (1 + kept) * (values["vbp_noise_uv"] * 1e-6) ** 2
    scale = values["pg_gain"] / 10 ** (values["high_dbohm"] / 20) * 1e9
    return (math.sqrt(var_ktc) * scale, math.sqrt(var_vbp) * scale,
            math.sqrt(var_ktc + var_vbp) * scale)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    celsius = os.environ.get("SIGNOFF_TEMP")
    try:
        figures, unknown = evaluate(folder)
        if celsius is None:
            raise SummaryError("SIGNOFF_TEMP is not set")
        refresh = refresh_step(read_log(os.path.join(folder, "run.log"), REFRESH_FIGURES),
                               float(celsius))
    except (SummaryError, ValueError) as error:
        print(f"noise summary unusable: {error}")
        return 1
    if unknown:
        print(f"not classified, counted in in_other_na: {', '.join(unknown)}")
    for group, value in figures.items():
        print(f"in_{group}_na = {value:.3f}")
    for name, value in zip(("refresh_ktc_na", "refresh_vbp_na", "refresh_step_na"), refresh):
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
