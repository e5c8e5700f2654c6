import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_summary  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")

# onoise totals in uV times inoise_total/onoise_total = 1e-3 A/V are nA: each group is the
# rss of its devices' values in the case's summary
KNOWN = {"rh": math.sqrt(36 + 4 + 4 + 1), "rl": 1.0, "sw": 1.0, "bias": math.sqrt(25 + 1 + 1),
         "gate": math.sqrt(9 + 1 + 1), "inv": math.sqrt(9 + 4 + 1), "other": 1.0, "sum": 10.0}


# a kept half a frame (tau = 5 ns/ln 2) and 1 pF at 27 C: 2(1 - a) kT/C is kT/C, 64.37 uV, and
# 100 uV on vbp gives 2(1 - a)^2/(1 + a) of its variance, 57.74 uV; times 0.5 over 1 kohm
REFRESH = {"c_pg_pf": 1.0, "tau_refresh_ns": 5 / math.log(2), "vbp_noise_uv": 100.0,
           "pg_gain": 0.5, "high_dbohm": 60.0}
REFRESH_KNOWN = (32.187, 28.868, 43.236)


@pytest.fixture(autouse=True)
def room_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def case(tmp_path, name="extracted", edit=None):
    folder = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), folder)
    if edit:
        path = folder / noise_summary.SUMMARY
        path.write_text(edit(path.read_text()))
    return str(folder)


@pytest.mark.parametrize("name", ["extracted", "schematic"])
def test_known_answer(name):
    figures, unknown = noise_summary.evaluate(os.path.join(CASES, name))
    assert unknown == []
    assert figures == pytest.approx(KNOWN, abs=1e-6)


def test_first_rule_that_holds_takes_the_device():
    # the strip on mh and the rhigh in xbias are bias, not R_H or gate; xrfp on pg is gate, not
    # bias; xrfbn of the wake-up block is not on pg, so other
    figures, _ = noise_summary.evaluate(os.path.join(CASES, "order"))
    assert figures == pytest.approx({"rh": 6, "rl": 2, "sw": 2, "bias": 6, "gate": 4, "inv": 0,
                                     "other": 2, "sum": 10}, abs=1e-6)


def test_unknown_device_is_other_and_listed(tmp_path, capsys):
    folder = case(tmp_path, edit=lambda text: text + "onoise_total_n.xghost.x1.nsg13_lv_pmos = 5e-07\n")
    assert noise_summary.main(["noise_summary", folder]) == 0
    printed = capsys.readouterr().out
    assert "not classified, counted in in_other_na: n.xghost.x1.nsg13_lv_pmos" in printed
    assert f"in_other_na = {math.sqrt(1.25):.3f}" in printed


def test_whole_summary_round_trip(capsys):
    assert noise_summary.main(["noise_summary", os.path.join(CASES, "extracted")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"in_{group}_na = {value:.3f}" for group, value in KNOWN.items()] + [
        f"{name} = {value:.3f}" for name, value in
        zip(("refresh_ktc_na", "refresh_vbp_na", "refresh_step_na"), REFRESH_KNOWN)]


def test_refresh_step_known_answer():
    assert noise_summary.refresh_step(REFRESH, 27.0) == pytest.approx(REFRESH_KNOWN, abs=1e-3)


def test_refresh_step_falls_with_a_slower_refresh():
    slow = dict(REFRESH, tau_refresh_ns=2 * REFRESH["tau_refresh_ns"])
    assert noise_summary.refresh_step(slow, 27.0)[2] < REFRESH_KNOWN[2]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("c_pg_pf", "c_gate_pf"),
    lambda text: text.replace("= 0.5", "= nan"),
    lambda text: text.replace("= 0.5", "= -0.5"),
    lambda text: "",
], ids=["missing", "nan", "negative", "empty"])
def test_unusable_refresh_figures_fail(tmp_path, capsys, edit):
    folder = case(tmp_path)
    path = os.path.join(folder, "run.log")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(edit(text))
    assert noise_summary.main(["noise_summary", folder]) == 1
    assert capsys.readouterr().out.startswith("noise summary unusable")


def test_missing_temperature_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert noise_summary.main(["noise_summary", case(tmp_path)]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().out


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("onoise_total_n.xcore.x3.nr1 = 1.0000000000e-06",
                              "onoise_total_n.xcore.x3.nr1 = 1.0e-06 V"),
    lambda text: text + "onoise_total_n.xcore.x9\n",
    lambda text: text.replace("= 2.0000000000e-06", "= nan", 1),
    lambda text: text.replace("onoise_total_n.xcore.x0.nr1 = 6", "onoise_total_n.xcore.x0.nr1 = 7"),
    lambda text: text + "onoise_total_n.xcore.x4.nr1 = 1.0e-06\n",
    lambda text: text.replace("inoise_total = ", "inoise_sum = "),
    lambda text: text.replace("onoise_total_", "inoise_total_"),
], ids=["empty", "unit", "no value", "nan", "rss", "twice", "no inoise_total", "no device"])
def test_unusable_summary_fails(tmp_path, capsys, edit):
    assert noise_summary.main(["noise_summary", case(tmp_path, edit=edit)]) == 1
    printed = capsys.readouterr().out
    assert printed.count("\n") == 1 and printed.startswith("noise summary unusable")


@pytest.mark.parametrize("missing", [noise_summary.SUMMARY, "cells.spice", "run.sp", "run.log"])
def test_missing_file_fails(tmp_path, capsys, missing):
    folder = case(tmp_path)
    os.remove(os.path.join(folder, missing))
    assert noise_summary.main(["noise_summary", folder]) == 1
    assert "in_" not in capsys.readouterr().out
