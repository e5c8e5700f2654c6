import math
import subprocess
import sys
from pathlib import Path

import pytest
from PIL import Image

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
PICTURES = ["response.png", "switch.png", "noise.png", "transfer.png"]


def single_pole(frequency, gain_db, pole_hz):
    return gain_db - 10 * math.log10(1 + (frequency / pole_hz) ** 2)


def write_run(root):
    tia = root / "spec" / "tia" / "typ"
    channel = root / "spec" / "channel" / "typ"
    tia.mkdir(parents=True)
    channel.mkdir(parents=True)

    # responses on a 10 points a decade grid, so that 1 MHz is a point
    sweep = [1e5 * 10 ** (step / 10) for step in range(51)]
    for name, gain in (("high", 60.0), ("low", 50.0)):
        lines = [f" frequency zt_{name}_dbohm"]
        lines += [f" {frequency:.8e} {single_pole(frequency, gain, 845e6):.8e}" for frequency in sweep]
        (tia / f"response_{name}.dat").write_text("\n".join(lines) + "\n")

    # flat 4 pA/sqrt(Hz) from 1 kHz to 150 MHz
    noise = [1e3 * 10 ** (step / 20) for step in range(104)] + [150e6]
    lines = [" frequency inoise_spectrum"] + [f" {frequency:.8e} 4.0e-12" for frequency in noise]
    (tia / "noise.dat").write_text("\n".join(lines) + "\n")
    rms_na = 4e-12 * math.sqrt(150e6 - 1e3) * 1e9

    # a 1 mA window from 20 to 30 ns that trips the range
    names = "time v(out) v(en) v(win) v(pre) v(rel) v(rdy) v(rng) v(range) i(vsense) v(xchannel.vth) v(xchannel.vpre)"
    lines = [" " + names]
    for step in range(601):
        time = step * 1e-10
        lit = 20e-9 <= time < 30e-9
        current = 1e-3 if lit else 10e-6
        out = 0.24 if lit else 0.55
        tripped = 1.2 if 21e-9 <= time < 31e-9 else 0.0
        lines.append(f" {time:.7e} {out} 1.2 0 0 0 1.2 0 {tripped} {current} 0.19 0.55")
    (channel / "channel.dat").write_text("\n".join(lines) + "\n")

    values = [
        "row,where,value,unit,netlist",
        f"zt_high,typ,{single_pole(1e6, 60.0, 845e6)},dBOhm,schematic",
        "zt_high,slow,61.1,dBOhm,schematic",
        f"zt_low,typ,{single_pole(1e6, 50.0, 845e6)},dBOhm,schematic",
        "bw_high,typ,845.0,MHz,schematic",
        f"noise,typ,{rms_na},nA,schematic",
        "settle,typ,2.5,ns,schematic",
    ]
    (root / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    (root / "report.json").write_text('{"name": "vtia", "verdict": "OPEN", "not_run": []}\n')

    lines = ["current_a,range,out_v,reading_a,error_pct"]
    for step in range(21):
        current = 10e-6 * 10 ** (step / 10)
        low = current > 250e-6
        gain = 316.2 if low else 1000.0
        lines.append(f"{current:.6e},{int(low)},{0.55 - current * gain:.6f},{current * 1.001:.6e},0.1")
    transfer = root / "transfer.csv"
    transfer.write_text("\n".join(lines) + "\n")
    return transfer


def run_plots(root, transfer, output):
    output.mkdir(exist_ok=True)
    command = [sys.executable, str(SCRIPT), str(root), "--transfer", str(transfer), "--out", str(output)]
    return subprocess.run(command, capture_output=True, text=True)


def test_valid_run_makes_every_picture(tmp_path):
    transfer = write_run(tmp_path / "run")
    result = run_plots(tmp_path / "run", transfer, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    for name in PICTURES:
        path = tmp_path / "doc" / name
        assert path.stat().st_size < 60_000
        with Image.open(path) as picture:
            assert picture.size == (640, 400)


@pytest.mark.parametrize(
    "missing",
    ["report.json", "spec/values.csv", "spec/tia/typ/noise.dat", "spec/channel/typ/channel.dat", "transfer.csv"],
)
def test_missing_input_fails(tmp_path, missing):
    transfer = write_run(tmp_path / "run")
    (tmp_path / "run" / missing).unlink()
    result = run_plots(tmp_path / "run", transfer, tmp_path / "doc")
    assert result.returncode != 0
    assert Path(missing).name in result.stderr
    assert not any((tmp_path / "doc" / name).exists() for name in PICTURES)


def garble_number(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def garble_header(path):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("error_pct", "error")
    path.write_text("\n".join(lines) + "\n")


def garble_range(path):
    lines = path.read_text().splitlines()
    fields = lines[3].split(",")
    fields[1] = "2"
    lines[3] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def garble_truncate(path):
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][: len(lines[-1]) // 2]
    path.write_text("\n".join(lines) + "\n")


def garble_verdict(path):
    path.write_text(path.read_text().replace("OPEN", "PARTIAL"))


def garble_other_run(path):
    lines = path.read_text().splitlines()
    lines = [line.replace("zt_high,typ,", "zt_high,typ,1") for line in lines]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "target, garble",
    [
        ("spec/tia/typ/response_low.dat", garble_number),
        ("spec/channel/typ/channel.dat", garble_truncate),
        ("transfer.csv", garble_header),
        ("transfer.csv", garble_range),
        ("spec/values.csv", garble_other_run),
        ("report.json", garble_verdict),
        ("report.json", garble_truncate),
    ],
)
def test_garbled_input_fails(tmp_path, target, garble):
    transfer = write_run(tmp_path / "run")
    garble(tmp_path / "run" / target)
    result = run_plots(tmp_path / "run", transfer, tmp_path / "doc")
    assert result.returncode != 0
    assert result.stderr.startswith("plots: ")
    assert not any((tmp_path / "doc" / name).exists() for name in PICTURES)


def test_record_without_a_bright_window_fails(tmp_path):
    transfer = write_run(tmp_path / "run")
    path = tmp_path / "run" / "spec" / "channel" / "typ" / "channel.dat"
    path.write_text(path.read_text().replace(" 0.001 ", " 0.0001 "))
    result = run_plots(tmp_path / "run", transfer, tmp_path / "doc")
    assert result.returncode != 0
    assert "no 1 mA window" in result.stderr
