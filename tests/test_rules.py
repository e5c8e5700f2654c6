import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
CASES = os.path.join(os.path.dirname(__file__), "cases", "rules")


def build(case, folder):
    """Writes the rectangles of a case file as one cell of a GDS."""
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("case")
    with open(os.path.join(CASES, case + ".txt")) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            pair, *corners = line.split()
            layer, datatype = (int(part) for part in pair.split("/"))
            x1, y1, x2, y2 = (float(value) for value in corners)
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, case + ".gds")
    layout.write(path)
    return path


def run(path):
    done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures, done.stdout


@pytest.mark.parametrize("case, distance, code", [
    ("tie_at_19", 19.0, 0),
    ("tie_at_21", 21.0, 1),
    ("near_then_far", 19.0, 0),
    ("far_then_near", 19.0, 0),
    ("well_without_tie", 3.0, 0),
])
def test_substrate_tie_distance(tmp_path, case, distance, code):
    returncode, figures, _ = run(build(case, tmp_path))
    assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.05)
    assert returncode == code


@pytest.mark.parametrize("case, count", [
    ("metal1_space_021", 1),
    ("metal1_space_023", 0),
    ("metal1_narrow_first", 1),
    ("metal1_run_09", 0),
    ("metal1_run_11", 1),
    ("metal1_narrow_pair", 0),
    ("metal2_space_023", 1),
    ("metal3_space_025", 0),
    ("metal4_very_wide", 1),
    ("topmetal2_wide", 1),
])
def test_wide_metal_space(tmp_path, case, count):
    returncode, figures, output = run(build(case, tmp_path))
    assert figures["wide_space_violations"] == count
    assert returncode == (1 if count else 0)
    assert output.count("miss:") == (1 if count else 0)


def test_missing_layout_fails(tmp_path):
    returncode, figures, output = run(os.path.join(tmp_path, "absent.gds"))
    assert returncode == 2
    assert not figures


def test_garbled_layout_fails(tmp_path):
    path = os.path.join(tmp_path, "garbled.gds")
    with open(path, "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    returncode, figures, _ = run(path)
    assert returncode == 2
    assert not figures


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("case")
    path = os.path.join(tmp_path, "empty.gds")
    layout.write(path)
    returncode, figures, _ = run(path)
    assert returncode == 2
