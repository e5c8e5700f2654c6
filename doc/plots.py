#!/usr/bin/env python3
import argparse
import bisect
import csv
import io
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

CORNER = "typ"
TRANSFER_HEADER = ["current_a", "range", "out_v", "reading_a", "error_pct"]
SIZE_INCHES = (6.4, 4.0)
DPI = 100

# a curve must agree with the figure that the same run printed
ZT_TOLERANCE_DB = 0.02
NOISE_TOLERANCE = 0.03


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not finite")
    return value


def read_columns(path, names):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    if len(lines) < 3:
        raise InputError(f"{path}: fewer than two data lines")
    header = lines[0]
    absent = [name for name in names if name not in header]
    if absent:
        raise InputError(f"{path}: no column {', '.join(absent)} in the header")
    columns = {name: [] for name in names}
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise InputError(f"{path}:{line_number}: {len(fields)} fields, header has {len(header)}")
        for name in names:
            columns[name].append(number(fields[header.index(name)], f"{path}:{line_number}"))
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise InputError(f"{path}: {names[0]} does not rise on every line")
    return columns


def check_report(path):
    if not path.is_file():
        raise InputError(f"{path}: missing, so the folder holds no whole sign-off run")
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except (ValueError, KeyError, TypeError):
        raise InputError(f"{path}: unreadable or without a verdict") from None

    # a partial, failed or voided run is no source for the datasheet
    if verdict not in ("PASS", "OPEN"):
        raise InputError(f"{path}: verdict {verdict}, not a whole run that passed or stands open")


def read_values(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path}: header lacks row, where and value")
        for record in reader:
            if record["value"] in (None, ""):
                continue
            values[(record["row"], record["where"])] = number(record["value"], f"{path}: {record['row']}")
    return values


def figure_of(values, row, path):
    try:
        return values[(row, CORNER)]
    except KeyError:
        raise InputError(f"{path}: no {row} at {CORNER}") from None


def read_transfer(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != TRANSFER_HEADER:
        raise InputError(f"{path}: header is not {','.join(TRANSFER_HEADER)}")
    points = []
    for line_number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(TRANSFER_HEADER):
            raise InputError(f"{path}:{line_number}: {len(fields)} fields, expected {len(TRANSFER_HEADER)}")
        point = dict(zip(TRANSFER_HEADER, (number(field, f"{path}:{line_number}") for field in fields)))
        if point["range"] not in (0.0, 1.0):
            raise InputError(f"{path}:{line_number}: range {fields[1]} is neither 0 nor 1")
        points.append(point)
    if len(points) < 2:
        raise InputError(f"{path}: fewer than two points")
    return points


def at_frequency(frequency, magnitude, target):
    index = bisect.bisect_left(frequency, target)
    if index == 0 or index == len(frequency):
        raise InputError(f"{target:g} Hz lies outside the sweep")
    low, high = frequency[index - 1], frequency[index]
    weight = math.log(target / low) / math.log(high / low)
    return magnitude[index - 1] + weight * (magnitude[index] - magnitude[index - 1])


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a 64-colour palette keeps every picture well under 60 kB
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path}")


def load_response(folder, values, values_path):
    high = read_columns(folder / "response_high.dat", ["frequency", "zt_high_dbohm"])
    low = read_columns(folder / "response_low.dat", ["frequency", "zt_low_dbohm"])
    for name, curve in (("high", high), ("low", low)):
        printed = figure_of(values, f"zt_{name}", values_path)
        measured = at_frequency(curve["frequency"], curve[f"zt_{name}_dbohm"], 1e6)
        if abs(measured - printed) > ZT_TOLERANCE_DB:
            raise InputError(
                f"{folder}: {name} range reads {measured:.3f} dBOhm at 1 MHz, the run printed {printed:.3f}"
            )
    return high, low, figure_of(values, "bw_high", values_path) * 1e6


def plot_response(response, output):
    high, low, bandwidth = response
    figure, axes = new_figure()
    axes.semilogx(high["frequency"], high["zt_high_dbohm"], label="high range")
    axes.semilogx(low["frequency"], low["zt_low_dbohm"], label="low range")
    axes.axvline(bandwidth, color="grey", linestyle=":", label=f"high range -3 dB, {bandwidth / 1e6:.0f} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_ylim(20, 70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    save(figure, output / "response.png")


def load_noise(folder, values, values_path):
    spectrum = read_columns(folder / "noise.dat", ["frequency", "inoise_spectrum"])
    frequency, density = spectrum["frequency"], spectrum["inoise_spectrum"]

    # trapezoids on the sweep's own points, against the total that .noise printed
    power = sum(
        (frequency[index + 1] - frequency[index]) * (density[index] ** 2 + density[index + 1] ** 2) / 2
        for index in range(len(frequency) - 1)
    )
    printed = figure_of(values, "noise", values_path)
    integrated = math.sqrt(power) * 1e9
    if abs(integrated - printed) > NOISE_TOLERANCE * printed:
        raise InputError(f"{folder}: spectrum integrates to {integrated:.1f} nA, the run printed {printed:.1f} nA")
    return frequency, density, printed


def plot_noise(noise, output):
    frequency, density, printed = noise
    figure, axes = new_figure()
    axes.loglog(frequency, [value * 1e12 for value in density], label=f"high range, {printed:.1f} nA rms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (pA/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right")
    save(figure, output / "noise.png")


def load_switch(folder):
    path = folder / "channel.dat"
    names = ["time", "v(out)", "v(xchannel.vth)", "v(range)", "i(vsense)"]
    trace = read_columns(path, names)
    time, current = trace["time"], trace["i(vsense)"]

    start = next((index for index, value in enumerate(current) if value > 0.9e-3), None)
    if start is None:
        raise InputError(f"{path}: no 1 mA window")
    opening = time[start]
    shown = [index for index, value in enumerate(time) if opening - 5e-9 <= value <= opening + 20e-9]
    if len(shown) < 10 or time[-1] < opening + 20e-9:
        raise InputError(f"{path}: the record ends within 20 ns of the 1 mA window")
    return trace, shown, opening


def plot_switch(switch, output):
    trace, shown, opening = switch
    time = trace["time"]

    def window(name):
        return [trace[name][index] for index in shown]

    nanoseconds = [(time[index] - opening) * 1e9 for index in shown]
    figure, (upper, lower) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(nanoseconds, window("v(out)"), label="out")
    upper.plot(nanoseconds, window("v(xchannel.vth)"), linestyle="--", label="vth")
    upper.set_ylabel("voltage (V)")
    upper.grid(True, alpha=0.3)
    upper.legend(loc="upper right")
    lower.plot(nanoseconds, window("v(range)"), color="tab:green")
    lower.set_xlabel("time from the 1 mA step (ns)")
    lower.set_ylabel("range (V)")
    lower.grid(True, alpha=0.3)
    save(figure, output / "switch.png")


def plot_transfer(points, output):
    logarithmic = all(point["current_a"] > 0 for point in points)

    figure, (left, right) = new_figure(1, 2)
    for value, label in ((0.0, "high range"), (1.0, "low range")):
        chosen = sorted((point for point in points if point["range"] == value), key=lambda point: point["current_a"])
        if not chosen:
            continue
        current = [point["current_a"] * 1e6 for point in chosen]
        left.plot(current, [point["out_v"] for point in chosen], marker=".", label=label)
        right.plot(current, [point["error_pct"] for point in chosen], marker=".", label=label)
    for axes in (left, right):
        if logarithmic:
            axes.set_xscale("log")
        axes.set_xlabel("photocurrent (uA)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(loc="best", fontsize="small")
    left.set_ylabel("out (V)")
    right.set_ylabel("reading error (%)")
    save(figure, output / "transfer.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/vtia", help="sign-off run folder")
    parser.add_argument("--transfer", default="build/transfer/transfer.csv", help="transfer record of the model")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    options = parser.parse_args(arguments)

    run = Path(options.run)
    output = Path(options.out)
    values_path = run / "spec" / "values.csv"
    try:
        if not output.is_dir():
            raise InputError(f"{output}: no such folder")
        check_report(run / "report.json")
        values = read_values(values_path)
        tia = run / "spec" / "tia" / CORNER
        response = load_response(tia, values, values_path)
        noise = load_noise(tia, values, values_path)
        switch = load_switch(run / "spec" / "channel" / CORNER)
        transfer = read_transfer(Path(options.transfer))

        plot_response(response, output)
        plot_switch(switch, output)
        plot_noise(noise, output)
        plot_transfer(transfer, output)
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
