import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

FINISH = "benches/sequencer_tb.sv:351: $finish called at 20010000000 (1fs)\n"
CLEAN = ("windows checked 767, 365 in the low range, 402 in the high range\n"
         "failures = 0\n" + FINISH)
MISSED = ("miss: 100.001 ns rel is 1 after a falling edge, expected 0\n"
          "miss: 1569 more rel misses not shown\n"
          "failures = 1573\n" + FINISH)


def test_clean_run():
    assert logic.figure(CLEAN, "failures") == (0, [])


def test_run_with_misses():
    count, misses = logic.figure(MISSED, "failures")
    assert count == 1573
    assert misses == MISSED.splitlines()[:2]


def test_reset_figure():
    assert logic.figure("reset cases 12\nunknowns = 0\n" + FINISH, "unknowns") == (0, [])


@pytest.mark.parametrize("text", [
    "",
    FINISH,
    "failures = 0\n",
    "unknowns = 0\n" + FINISH,
    "failures =\n" + FINISH,
    "failures = 1.5\n" + FINISH,
    "failures = -1\n" + FINISH,
    "failures = x\n" + FINISH,
    "failures = 0 and more\n" + FINISH,
    "failures = 0\nfailures = 0\n" + FINISH,
    "miss: 105.001 ns rdy is 1 after a rising edge, expected 0\nfailures = 0\n" + FINISH,
    "ERROR: sequencer_tb.sv:40: array index out of range\nfailures = 0\n" + FINISH,
    "FATAL: sequencer_tb.sv:52: no levels\nfailures = 0\n" + FINISH,
    "sorry: constant selects in always_* processes are not currently supported\nfailures = 0\n" + FINISH,
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "failures")


def test_failed_simulation_prints_no_figure(monkeypatch, tmp_path, capsys):
    def stopped(bench, folder):
        raise logic.LogicError("vvp stopped with exit code 1, see sim.log")

    monkeypatch.setattr(logic, "simulate", stopped)
    assert logic.main(["logic.py", "sequencer", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out


def test_unknown_mode_fails(capsys):
    assert logic.main(["logic.py", "mutants"]) != 0
    assert "=" not in capsys.readouterr().out


def test_broken_source_fails_to_compile(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module vtia_reset_bench;\n  initial $display(\"unknowns = 0\")\nendmodule\n")
    monkeypatch.setitem(logic.BENCHES, "reset", dict(logic.BENCHES["reset"], sources=[str(broken)]))
    assert logic.main(["logic.py", "reset", str(tmp_path / "run")]) == 1
    assert "unknowns =" not in capsys.readouterr().out
