import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "net_cap.py")

DECK = """* extracted
.subckt core in out x vss
X0 out in vss vss sg13_lv_nmos w=4u l=0.13u
+ ad=0.76p
C0 out vss 2.5e-15
C1 x out 1.5f
C2 in out
+ 0.25fF
C3 in vss 9f
C4 out 0 1e-16
.ends core
"""


def run(folder, text, net):
    path = os.path.join(folder, "core.spice")
    with open(path, "w") as deck:
        deck.write(text)
    done = subprocess.run([sys.executable, SCRIPT, path, net], capture_output=True, text=True)
    return done.returncode, done.stdout


def test_every_capacitor_on_the_net_counts(tmp_path):
    returncode, output = run(tmp_path, DECK, "out")
    assert returncode == 0
    assert "out_wire_ff = 4.35" in output
    assert "to vss" in output and "to x" in output and "to 0" in output


def test_other_nets_are_left_out(tmp_path):
    returncode, output = run(tmp_path, DECK, "in")
    assert returncode == 0
    assert "in_wire_ff = 9.25" in output


def test_net_without_capacitor_fails(tmp_path):
    returncode, _ = run(tmp_path, DECK, "vdd")
    assert returncode == 1


def test_unread_value_fails(tmp_path):
    returncode, _ = run(tmp_path, DECK.replace("2.5e-15", "two"), "out")
    assert returncode == 1


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, os.path.join(tmp_path, "absent.spice"), "out"],
                          capture_output=True, text=True)
    assert done.returncode == 1
