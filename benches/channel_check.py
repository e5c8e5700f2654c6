"""Reads the channel bench record and prints ok, wake_ns, settle_ns and kick_pct."""

import math
import os
import sys

COLUMNS = {
    "time": "time",
    "out": "v(out)",
    "en": "v(en)",
    "win": "v(win)",
    "pre": "v(pre)",
    "rel": "v(rel)",
    "rdy": "v(rdy)",
    "rng": "v(rng)",
    "range": "v(range)",
    "iph": "i(vsense)",
    "vth": "v(xchannel.vth)",
    "vpre": "v(xchannel.vpre)",
}

# output within 4 mV of its dark level counts as woken (2 % of a 200 uA high-range step)
WAKE_TOLERANCE_V = 4e-3
SETTLE_BAND = 0.02
LOW_RANGE_CURRENT_A = 500e-6
LIGHT_CURRENT_A = 1e-6

# the return to the high range is judged where a pulse 1 ns early would start to rise in
# the next window, against the same point before the window, in parts of a 200 uA step
BEFORE_PULSE_S = 1.3e-9
STEP_CURRENT_A = (150e-6, 300e-6)


class RecordError(Exception):
    pass


def read_record(path, columns=COLUMNS, unknown=()):
    """Columns of a whitespace record by key; a column in unknown may read x or z (NaN)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise RecordError(f"{path} holds no data")
    header = lines[0]
    index = {}
    for key, name in columns.items():
        if name not in header:
            raise RecordError(f"column {name} is missing")
        index[key] = header.index(name)
    record = {key: [] for key in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"line {number} has {len(fields)} fields, not {len(header)}")
        for key, column in index.items():
            field = fields[column]
            if key in unknown and field in ("x", "z"):
                record[key].append(math.nan)
                continue
            try:
                record[key].append(float(field))
            except ValueError:
                raise RecordError(f"line {number} is not numeric")
    times = record["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError("time does not increase")
    return record


def crossings(times, values, level, direction):
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            share = before / (before - after)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def value_at(times, values, moment):
    if moment <= times[0]:
        return values[0]
    for k in range(1, len(times)):
        if times[k] >= moment:
            share = (moment - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def span(times, start, stop):
    return [k for k, moment in enumerate(times) if start <= moment <= stop]


def window_settle(record, t_open, t_close, level):
    """Nanoseconds from the threshold crossing to the output within 2 % of its step."""
    times = record["time"]
    base = value_at(times, record["iph"], t_open - 3e-9)
    middle = (base + level) / 2
    rising = [t for t in crossings(times, record["iph"], middle, +1)
              if t_open - 3e-9 < t < t_open + 3e-9]
    if not rising:
        raise RecordError("no pulse edge")
    t_pulse = rising[0]
    trip = [t for t in crossings(times, [o - v for o, v in zip(record["out"], record["vth"])], 0.0, -1)
            if t > t_pulse - 1e-9]
    if not trip or trip[0] > t_close:
        raise RecordError("out never crosses the threshold")
    t_trip = trip[0]
    # an early pulse ends before the window does, so the step is read before its fall
    falling = [t for t in crossings(times, record["iph"], middle, -1) if t > t_pulse]
    t_end = min([t_close] + falling[:1])
    t_final = t_end - 0.3e-9
    final = value_at(times, record["out"], t_final)
    start = value_at(times, record["out"], t_pulse - 0.3e-9)
    band = SETTLE_BAND * abs(start - final)
    outside = [times[k] for k in span(times, t_trip, t_final)
               if abs(record["out"][k] - final) > band]
    return ((outside[-1] if outside else t_trip) - t_trip) * 1e9


def evaluate(record):
    times = record["time"]
    failures = []
    vdd = max(record["en"])
    logic = vdd / 2

    enable = crossings(times, record["en"], logic, +1)
    if not enable:
        raise RecordError("en never rises")
    t_enable = enable[0]

    release = [t for t in crossings(times, record["pre"], logic, -1) if t > t_enable]
    ready = crossings(times, record["rdy"], logic, +1)
    if not release or not ready:
        raise RecordError("the precharge is never released or rdy never rises")
    t_release, t_ready = release[0], ready[0]
    if t_ready <= t_release:
        failures.append("rdy rises before the precharge releases")
    if any(record["rdy"][k] > logic for k in span(times, times[0], t_release)):
        failures.append("rdy is high during the precharge")

    lit = [times[k] for k, current in enumerate(record["iph"]) if abs(current) > LIGHT_CURRENT_A]
    if not lit:
        raise RecordError("the photodiode never conducts")
    t_light = lit[0]
    if t_light - 30e-9 < t_release:
        raise RecordError("no dark interval after the release")
    dark = span(times, t_light - 30e-9, t_light - 10e-9)
    dark_level = sum(record["out"][k] for k in dark) / len(dark)
    unsettled = [times[k] for k in span(times, t_enable, t_light - 10e-9)
                 if abs(record["out"][k] - dark_level) > WAKE_TOLERANCE_V]
    t_woken = unsettled[-1] if unsettled else t_enable
    wake_ns = (max(t_woken, t_ready) - t_enable) * 1e9

    # range falls only while rel is high
    for moment in crossings(times, record["range"], logic, -1):
        if value_at(times, record["rel"], moment) < logic:
            failures.append(f"range falls at {moment * 1e9:.2f} ns with rel low")

    opens = [t for t in crossings(times, record["win"], logic, +1) if t > t_light]
    closes = [t for t in crossings(times, record["win"], logic, -1) if t > t_light]
    settles = []
    residues = []
    steps = []
    windows = 0
    for index, t_open in enumerate(opens):
        later = [t for t in closes if t > t_open]
        if not later:
            break
        t_close = later[0]
        if t_close + 16e-9 > times[-1]:
            break
        windows += 1
        level = value_at(times, record["iph"], t_open + 5e-9)
        expected = 1 if level > LOW_RANGE_CURRENT_A else 0
        name = f"window at {t_open * 1e9:.1f} ns, {level * 1e6:.0f} uA"

        shown = value_at(times, record["rng"], t_close + 15e-9) > logic
        if int(shown) != expected:
            failures.append(f"{name}: rng is {int(shown)}")
        inside = span(times, t_open - 2e-9, t_close)
        latched = any(record["range"][k] > logic for k in inside)
        if latched != bool(expected):
            failures.append(f"{name}: range latch is {int(latched)}")

        before = value_at(times, record["out"], t_open - BEFORE_PULSE_S)
        if STEP_CURRENT_A[0] < level < STEP_CURRENT_A[1]:
            falling = [t for t in crossings(times, record["iph"], level / 2, -1) if t > t_open]
            t_end = min([t_close] + falling[:1])
            steps.append(abs(before - value_at(times, record["out"], t_end - 0.3e-9)))
        if expected and index + 1 < len(opens):
            early = opens[index + 1] - BEFORE_PULSE_S
            residues.append(abs(value_at(times, record["out"], early) - before))

        if expected:
            try:
                settles.append(window_settle(record, t_open, t_close, level))
            except RecordError as miss:
                failures.append(f"{name}: {miss}")

    if windows == 0:
        raise RecordError("no complete window after the light comes on")
    if not settles:
        failures.append("no window switched the range")
    if residues and not steps:
        raise RecordError("no 200 uA window to scale the range-return kick")
    if steps and min(steps) <= 0:
        raise RecordError("the 200 uA window makes no step")
    return {
        "ok": 0 if failures else 1,
        "wake_ns": wake_ns,
        "settle_ns": max(settles) if settles else None,
        "kick_pct": 100 * max(residues) / min(steps) if residues else None,
        "windows": windows,
        "failures": failures,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = evaluate(read_record(os.path.join(folder, "channel.dat")))
    except RecordError as error:
        print(f"channel record unusable: {error}")
        return 1
    for failure in result["failures"]:
        print(f"miss: {failure}")
    print(f"windows read: {result['windows']}")
    print(f"ok = {result['ok']}")
    print(f"wake_ns = {result['wake_ns']:.3f}")
    if result["settle_ns"] is not None:
        print(f"settle_ns = {result['settle_ns']:.3f}")
    if result["kick_pct"] is not None:
        print(f"kick_pct = {result['kick_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
