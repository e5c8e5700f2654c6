import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

STEP = 10e-12
BASE = 0.54
VTH = 0.18


def test_figures_take_the_last_printed_value():
    text = "trial = 0\nzt_high_ohm = 976.3\nnoise\nzt_high_ohm = 980\nshift_ns = 0.63\n"
    assert model.figures(text, ["zt_high_ohm", "shift_ns"], "deck") == {"zt_high_ohm": 980.0, "shift_ns": 0.63}


@pytest.mark.parametrize("text", ["", "shift_ns = \n", "shift_ns = nan\n", "shift_ns = fast\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(model.BenchError):
        model.figures(text, ["shift_ns"], "deck")


def test_trim_step_from_the_search():
    # conductance 1 + 0.1 code, so the high range falls by 20 log10(1.7) from code 0 to 7
    readings = [60 - 20 * math.log10(1 + 0.1 * code) for code in range(8)]
    text = "".join(f"trial = {code}\nsearch_high = {value}\n" for code, value in enumerate(readings))
    assert model.trim_step(text) == pytest.approx(0.1, rel=1e-6)


def test_trim_step_needs_every_code():
    with pytest.raises(model.BenchError):
        model.trim_step("search_high = 61\nsearch_high = 60\n")


def frame(settle_tau, delay, t_open=100e-9, low=0.23, stop=116e-9, swap_edges=False):
    """A lit window: out falls past the threshold, holds at the floor, then settles with tau."""
    record = {key: [] for key in model.MODEL_COLUMNS}
    count = int(stop / STEP)
    for k in range(count):
        t = k * STEP
        lit = t_open <= t < t_open + 10e-9
        if swap_edges:
            lit = not lit and t > 50e-9
        record["time"].append(t)
        record["win"].append(1.0 if t_open + 0.2e-9 <= t < t_open + 10.2e-9 else 0.0)
        record["iph"].append(1e-3 if lit else 10e-6)
        record["vth"].append(VTH)
        record["rng"].append(0.0)
        if t < t_open:
            out = BASE
        elif t < t_open + delay:
            out = max(0.0, BASE - (t - t_open) * 1e9)
        else:
            out = low - (low - 0.0) * math.exp(-(t - t_open - delay) / settle_tau)
        record["out"].append(out)
    return record


def test_frame_settle_known_answer():
    # out falls at 1 V/ns and crosses 0.18 V after 0.36 ns; 2 % of the 0.31 V step is
    # 6.2 mV, reached tau ln(0.23/0.0062) after the delay
    tau, delay = 0.2e-9, 2.0e-9
    # the window search starts from the record's own win, which opens 0.2 ns after the pulse
    record = frame(tau, delay, t_open=99.8e-9)
    crossing = (BASE - VTH) * 1e-9
    expected = (delay - crossing + tau * math.log(0.23 / (0.02 * (BASE - 0.23)))) * 1e9
    assert model.frame_settle(record) == pytest.approx(expected, abs=0.03)


def test_frame_settle_doubles_with_tau():
    short = model.frame_settle(frame(0.2e-9, 1.0e-9, t_open=99.8e-9))
    long = model.frame_settle(frame(0.4e-9, 1.0e-9, t_open=99.8e-9))
    assert long - short == pytest.approx(0.2 * math.log(0.23 / (0.02 * 0.31)), abs=0.03)


def test_frame_without_a_lit_window_fails():
    record = frame(0.2e-9, 1.0e-9, t_open=99.8e-9, stop=90e-9)
    with pytest.raises(model.BenchError):
        model.frame_settle(record)


def test_frame_with_the_pulse_outside_the_window_fails():
    with pytest.raises(model.BenchError):
        model.frame_settle(frame(0.2e-9, 1.0e-9, t_open=99.8e-9, swap_edges=True))


def write_record(path, rows):
    with open(path, "w") as handle:
        handle.write("time out threshold iin win rel range rng rdy pre\n")
        for row in rows:
            handle.write(" ".join(str(field) for field in row) + "\n")


def test_read_model_takes_unknown_rng_as_nan(tmp_path):
    path = tmp_path / "model.dat"
    write_record(path, [(0, 0, 0.18, 1e-5, 0, "x", 0, "x", "x", "x"),
                        (1e-11, 0.1, 0.18, 1e-5, 0, 1, 0, 0, 0, 1),
                        (2e-11, 0.2, 0.18, 1e-5, 1, 1, 0, 1, 0, 1)])
    record = model.read_model(str(path))
    assert math.isnan(record["rng"][0]) and record["rng"][2] == 1.0
    assert record["out"] == [0.0, 0.1, 0.2]


@pytest.mark.parametrize("rows", [
    [(0, "x", 0.18, 1e-5, 0, 0, 0, 0, 0, 0)] * 3,
    [(0, 0.1, 0.18, 1e-5, 0, 0, 0, 0, 0)] * 3,
    [],
])
def test_read_model_garbled_fails(tmp_path, rows):
    path = tmp_path / "model.dat"
    write_record(path, rows)
    with pytest.raises(model.BenchError):
        model.read_model(str(path))


def test_read_model_missing_file_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.read_model(str(tmp_path / "absent.dat"))


def sweep_record(levels, gains, first=5, unknown_rng=False):
    """Windows of the given levels, each read at its gain; rng shows the range from E2."""
    record = {key: [] for key in model.MODEL_COLUMNS}
    stop = (first + len(levels)) * 20e-9 + 30e-9
    for k in range(int(stop / 50e-12)):
        t = k * 50e-12
        index = int(t // 20e-9) - first
        phase = t % 20e-9
        lit = 0 <= index < len(levels) and phase < 10e-9
        level = levels[index] if lit else 10e-6
        gain = gains[index] if 0 <= index < len(levels) else gains[0]
        shown_index = int((t - 10e-9) // 20e-9) - first
        shown = 1.0 if 0 <= shown_index < len(levels) and gains[shown_index] < 500 else 0.0
        record["time"].append(t)
        record["win"].append(1.0 if 0.2e-9 <= phase < 10.2e-9 else 0.0)
        record["iph"].append(level)
        record["vth"].append(VTH)
        record["out"].append(BASE - gain * (level - 10e-6))
        record["rng"].append(math.nan if unknown_rng else shown)
    return record


def test_transfer_reading_in_both_ranges():
    # 2 % high in the high range, 5 % low in the low range, so the errors have both signs
    levels = [50e-6, 200e-6, 600e-6, 1e-3]
    gains = [1020.0, 1020.0, 300.4, 300.4]
    rows = model.transfer_rows(sweep_record(levels, gains), levels, 5)
    assert [row[1] for row in rows] == [0, 0, 1, 1]
    for (level, _, _, reading, error), gain, nominal in zip(rows, gains, [1000, 1000, 316.23, 316.23]):
        expected = 10e-6 + gain * (level - 10e-6) / nominal
        assert reading == pytest.approx(expected, rel=1e-3)
        assert error == pytest.approx(100 * (expected - level) / level, abs=0.05)
    assert rows[0][4] > 0 > rows[3][4]


def test_transfer_with_missing_windows_fails():
    levels = [50e-6, 200e-6]
    with pytest.raises(model.BenchError):
        model.transfer_rows(sweep_record(levels, [1000.0, 1000.0]), levels + [1e-3], 5)


def test_transfer_with_unknown_rng_fails():
    levels = [50e-6, 200e-6]
    with pytest.raises(model.BenchError):
        model.transfer_rows(sweep_record(levels, [1000.0, 1000.0], unknown_rng=True), levels, 5)
