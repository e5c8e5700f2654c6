import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import channel_check  # noqa: E402

VDD = 1.2
STEP = 50e-12
DARK = 0.55
DEPTH = 0.35
SWING = 0.6


ZT_HIGH = 1000.0


def synthetic(windows, wake_tau=5e-9, t_enable=10e-9, t_release=75e-9, t_ready=90e-9,
              early_range_fall=False, stop=None, kick=(0.0, 1e-9)):
    """Waveforms of a channel with known answers; windows are (open, level, tau) tuples."""
    stop = stop or windows[-1][0] + 40e-9
    count = int(stop / STEP) + 1
    record = {key: [0.0] * count for key in channel_check.COLUMNS}
    for k in range(count):
        t = k * STEP
        record["time"][k] = t
        record["en"][k] = VDD if t >= t_enable else 0.0
        record["pre"][k] = VDD if t < t_release else 0.0
        record["rdy"][k] = VDD if t >= t_ready else 0.0
        record["vpre"][k] = DARK
        record["vth"][k] = DARK - DEPTH
        out = DARK + 0.05 * math.exp(-(t - t_enable) / wake_tau) if t >= t_enable else 0.0
        rel = t < t_release
        iph = 10e-6 if t >= 190e-9 else 0.0
        win = 0.0
        latch = 0.0
        shown = 0.0
        for t_open, level, tau, *early in windows:
            t_close = t_open + 10e-9
            t_end = t_close - (early[0] if early else 0.0)
            if t_open <= t < t_close:
                win = VDD
            if t_open <= t < t_end:
                iph = level
            if t_close <= t < t_close + 5e-9:
                rel = True
            low = level > 500e-6
            if not low and t_open <= t:
                if t < t_end:
                    out = DARK - level * ZT_HIGH * (1 - math.exp(-(t - t_open) / tau))
                elif t < t_close + 5e-9:
                    out = DARK - level * ZT_HIGH * math.exp(-(t - t_end) / 0.3e-9)
            if low and t_open <= t:
                if t < t_end:
                    out = DARK - SWING + SWING * math.exp(-(t - t_open) / tau)
                elif t < t_close:
                    out = DARK - SWING * math.exp(-(t - t_end) / 0.3e-9)
                if t_open + 1e-9 <= t < t_close + 0.5e-9:
                    latch = VDD
                if early_range_fall and t_open + 5e-9 <= t < t_close + 0.5e-9:
                    latch = 0.0
            if t_close + 10e-9 <= t < t_close + 30e-9 and low:
                shown = VDD
        # the range switch's gate falls 1.5 ns after rel rises and kicks out upwards
        amplitudes, kick_tau = kick
        low_windows = [t_open for t_open, level, *rest in windows if level > 500e-6]
        for index, t_open in enumerate(low_windows):
            amplitude = amplitudes[index] if isinstance(amplitudes, list) else amplitudes
            since = t - (t_open + 10e-9 + 1.5e-9)
            if since >= 0:
                out += amplitude * math.exp(-since / kick_tau)
        record["out"][k] = out
        record["rel"][k] = VDD if rel else 0.0
        record["iph"][k] = iph
        record["win"][k] = win
        record["range"][k] = latch
        record["rng"][k] = shown
    return record


def expected_settle_ns(tau):
    # out = final + swing exp(-t/tau); the threshold sits depth below the start
    trip = -tau * math.log((SWING - DEPTH) / SWING)
    settled = tau * math.log(1 / channel_check.SETTLE_BAND)
    return (settled - trip) * 1e9


def train(taus):
    windows = [(200e-9, 10e-6, 1e-9), (220e-9, 100e-6, 1e-9)]
    for k, tau in enumerate(taus):
        windows.append((240e-9 + 40e-9 * k, 1e-3, tau))
        windows.append((260e-9 + 40e-9 * k, 200e-6, 1e-9))
    return windows


def write(record, folder, mangle=None):
    names = [channel_check.COLUMNS[key] for key in channel_check.COLUMNS]
    lines = [" ".join(names)]
    for k in range(len(record["time"])):
        lines.append(" ".join(f"{record[key][k]:.9e}" for key in channel_check.COLUMNS))
    if mangle:
        lines = mangle(lines)
    with open(os.path.join(folder, "channel.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_settle_known_answer():
    result = channel_check.evaluate(synthetic(train([1e-9])))
    assert result["ok"] == 1, result["failures"]
    assert result["settle_ns"] == pytest.approx(expected_settle_ns(1e-9), abs=0.06)


def test_settle_read_before_an_early_pulse_ends():
    windows = train([1e-9])
    windows[2] = (240e-9, 1e-3, 1e-9, 1e-9)
    result = channel_check.evaluate(synthetic(windows))
    assert result["ok"] == 1, result["failures"]
    assert result["settle_ns"] == pytest.approx(expected_settle_ns(1e-9), abs=0.06)


def test_settle_scales_with_tau():
    fast = channel_check.evaluate(synthetic(train([0.5e-9])))["settle_ns"]
    slow = channel_check.evaluate(synthetic(train([1e-9])))["settle_ns"]
    assert slow / fast == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("taus", [[0.6e-9, 1.2e-9], [1.2e-9, 0.6e-9]])
def test_settle_takes_worst_window(taus):
    result = channel_check.evaluate(synthetic(train(taus)))
    assert result["settle_ns"] == pytest.approx(expected_settle_ns(1.2e-9), abs=0.06)


def test_wake_known_answer():
    result = channel_check.evaluate(synthetic(train([1e-9]), wake_tau=10e-9, t_ready=20e-9, t_release=15e-9))
    woken = 10e-9 * math.log(0.05 / channel_check.WAKE_TOLERANCE_V) * 1e9
    assert result["wake_ns"] == pytest.approx(woken, abs=0.1)


def test_wake_waits_for_rdy():
    result = channel_check.evaluate(synthetic(train([1e-9]), wake_tau=1e-9, t_ready=90e-9))
    assert result["wake_ns"] == pytest.approx(80.0, abs=0.1)


def test_range_falling_with_rel_low_fails():
    result = channel_check.evaluate(synthetic(train([1e-9]), early_range_fall=True))
    assert result["ok"] == 0
    assert any("rel low" in failure for failure in result["failures"])


def test_rdy_before_release_fails():
    result = channel_check.evaluate(synthetic(train([1e-9]), t_ready=50e-9, t_release=75e-9))
    assert result["ok"] == 0


def test_wrong_range_bit_fails():
    record = synthetic(train([1e-9]))
    record["rng"] = [0.0] * len(record["rng"])
    result = channel_check.evaluate(record)
    assert result["ok"] == 0
    assert any("rng" in failure for failure in result["failures"])


def test_swapped_threshold_sign_fails():
    record = synthetic(train([1e-9]))
    record["vth"] = [DARK + DEPTH] * len(record["vth"])
    result = channel_check.evaluate(record)
    assert result["ok"] == 0


def test_missing_record_fails(tmp_path, capsys):
    assert channel_check.main(["channel_check", str(tmp_path)]) == 1
    assert "ok =" not in capsys.readouterr().out


def test_garbled_record_fails(tmp_path, capsys):
    write(synthetic(train([1e-9])), tmp_path, mangle=lambda lines: lines[:100] + ["0.1 nan? x"] + lines[100:])
    assert channel_check.main(["channel_check", str(tmp_path)]) == 1
    assert "ok =" not in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    write(synthetic(train([1e-9])), tmp_path,
          mangle=lambda lines: [lines[0].replace("v(rel)", "v(other)")] + lines[1:])
    assert channel_check.main(["channel_check", str(tmp_path)]) == 1


def test_whole_record_round_trip(tmp_path, capsys):
    write(synthetic(train([1e-9])), tmp_path)
    assert channel_check.main(["channel_check", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "ok = 1" in printed
    assert "settle_ns = " in printed


def expected_kick_pct(amplitude, tau):
    # the next window opens 20 ns after this one, the kick starts 11.5 ns after it
    since = 20e-9 - channel_check.BEFORE_PULSE_S - 11.5e-9
    residue = amplitude * math.exp(-since / tau)
    return 100 * residue / (200e-6 * ZT_HIGH)


def test_kick_known_answer():
    result = channel_check.evaluate(synthetic(train([1e-9]), kick=(0.02, 2e-9)))
    assert result["ok"] == 1, result["failures"]
    assert result["kick_pct"] == pytest.approx(expected_kick_pct(0.02, 2e-9), rel=0.05)


def test_kick_scales_with_amplitude():
    small = channel_check.evaluate(synthetic(train([1e-9]), kick=(0.02, 3e-9)))["kick_pct"]
    large = channel_check.evaluate(synthetic(train([1e-9]), kick=(0.04, 3e-9)))["kick_pct"]
    assert large / small == pytest.approx(2.0, rel=0.05)


def test_kick_slower_decay_reads_larger():
    result = channel_check.evaluate(synthetic(train([1e-9]), kick=(0.3, 2e-9)))
    assert result["kick_pct"] == pytest.approx(expected_kick_pct(0.3, 2e-9), rel=0.05)
    assert result["kick_pct"] > 2.0


def test_kick_upward_and_downward_read_alike():
    up = channel_check.evaluate(synthetic(train([1e-9]), kick=(0.05, 2e-9)))["kick_pct"]
    down = channel_check.evaluate(synthetic(train([1e-9]), kick=(-0.05, 2e-9)))["kick_pct"]
    assert up == pytest.approx(down, rel=0.05)


def test_no_kick_reads_zero():
    result = channel_check.evaluate(synthetic(train([1e-9])))
    assert result["kick_pct"] == pytest.approx(0.0, abs=0.01)


def test_kick_without_a_200_ua_window_fails():
    windows = [(200e-9, 10e-6, 1e-9), (220e-9, 1e-3, 1e-9), (240e-9, 100e-6, 1e-9)]
    with pytest.raises(channel_check.RecordError):
        channel_check.evaluate(synthetic(windows))



@pytest.mark.parametrize("amplitudes", [[0.02, 0.06], [0.06, 0.02]])
def test_kick_takes_worst_window(amplitudes):
    result = channel_check.evaluate(synthetic(train([1e-9, 1e-9]), kick=(amplitudes, 2e-9)))
    assert result["kick_pct"] == pytest.approx(expected_kick_pct(0.06, 2e-9), rel=0.05)
