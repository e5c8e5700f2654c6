import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trimmed  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "trimmed")


@pytest.mark.parametrize("text, code", [
    ("trial = 0\ntrim_code = 3.0000000000e+00\nbest_miss = 0.2\n", 3),
    ("trim_code = 0.000000e+00\n", 0),
    ("trim_code = 7\n", 7),
])
def test_trim_code_known_answer(text, code):
    assert trimmed.trim_code(text) == code


@pytest.mark.parametrize("text", [
    "",
    "best_miss = 0.2\n",
    "trim_code = -1.000000e+00\n",
    "trim_code = 8\n",
    "trim_code = 3.5\n",
    "trim_code = 3\ntrim_code = 4\n",
    "trim_code = three\n",
])
def test_trim_code_missing_or_garbled_fails(text):
    with pytest.raises(trimmed.BenchError):
        trimmed.trim_code(text)


def test_expand_drops_cells_the_netlist_defines():
    skip = trimmed.defined_cells(os.path.join(CASES, "netlist.spice"))
    assert skip == {"vtia_core", "vtia_wakeup"}
    lines = trimmed.expand(os.path.join(CASES, "deck.sp"), skip)
    text = "\n".join(lines)
    assert ".subckt vtia_core" not in text
    assert "r1 in out 2k" not in text
    assert ".subckt vtia_channel" in text
    assert "$ROOT" not in text and ".include" not in text


def test_expand_keeps_everything_without_a_netlist_copy():
    lines = trimmed.expand(os.path.join(CASES, "deck.sp"), set())
    assert "r1 in out 2k" in lines


def test_missing_deck_fails():
    with pytest.raises(trimmed.BenchError):
        trimmed.expand(os.path.join(CASES, "absent.sp"), set())


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "open.sp"
    path.write_text("title\n.subckt vtia_core a b\nr1 a b 1k\n")
    with pytest.raises(trimmed.BenchError):
        trimmed.expand(str(path), {"vtia_core"})


def test_deck_without_signoff_files_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(trimmed.BenchError):
        trimmed.write_deck(str(tmp_path), "run.sp", os.path.join(CASES, "deck.sp"))


def test_deck_carries_header_netlist_and_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "netlist.spice"))
    path = trimmed.write_deck(str(tmp_path), "run.sp", os.path.join(CASES, "deck.sp"), ".param code=5")
    lines = open(path).read().splitlines()
    assert lines[0] == "trimmed runner test deck"
    assert lines[1] == ".include /header.spice"
    assert lines[2].endswith("netlist.spice")
    assert ".param code=5" in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1
