"""Takes the sequencer through the stock OpenROAD flow and prints its routed slack and route violations.

Called by signoff as a command bench (python3 flow/run.py), or by make into build/flow.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "vtia_sequencer"
PLATFORM = "ihp-sg13g2"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# library corner and check of each figure
CORNERS = {
    "setup_slack_ns": ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib", "max"),
    "hold_slack_ns": ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib", "min"),
}

WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
TROUBLE = re.compile(r"^(\[ERROR|Error|\[WARNING STA-)", re.M)
VIOLATION = re.compile(r"^\s*violation type:", re.M)
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def worst_slack(text, check):
    """Worst slack in ns of one check (max or min) from an openroad log of flow/timing.tcl."""
    if trouble := TROUBLE.search(text):
        line = text[trouble.start():].split("\n", 1)[0]
        raise FlowError(f"timing session reported: {line}")
    values = [match[2] for match in WORST.finditer(text) if match[1] == check]
    if len(values) != 1:
        raise FlowError(f"expected one worst {check} slack, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise FlowError(f"worst {check} slack is not a number: {values[0]}")
    if not math.isfinite(slack) or abs(slack) > 1000:
        raise FlowError(f"worst {check} slack is unconstrained: {values[0]}")
    return slack


def route_violations(metrics_text, report_text):
    """Violations left by detailed routing, from its metrics, which the DRC report must agree with."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError:
        raise FlowError("detailed-route metrics are not JSON")
    count = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"detailed-route metrics hold no count {DRC_METRIC}")
    listed = len(VIOLATION.findall(report_text))
    if listed != count:
        raise FlowError(f"route report lists {listed} violations, metrics count {count}")
    return count


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def run_flow(work):
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)

    # yosys-abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    flow_home = env.setdefault("FLOW_HOME", "/opt/orfs/flow")

    # The flow's own lvs target fails as installed, so it is not run.
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={orfs}", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=orfs, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow stopped with exit code {done.returncode}, see {work / 'flow.log'}")
    return orfs


def time_corner(work, results, corner, liberty, check):
    env = dict(os.environ,
               FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(FLOW / f"{DESIGN}.sdc"),
               FLOW_LIBERTY=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY, liberty),
               FLOW_CHECK=check)
    for name in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIBERTY"):
        if not os.path.isfile(env[name]):
            raise FlowError(f"missing {env[name]}")
    log_path = work / f"timing_{corner}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")],
                              cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    text = read(log_path)
    if done.returncode != 0:
        raise FlowError(f"timing session stopped with exit code {done.returncode}, see {log_path}")
    return worst_slack(text, check)


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        orfs = run_flow(work)
        results = orfs / "results" / PLATFORM / DESIGN / "base"
        figures = {name: time_corner(work, results, *corner) for name, corner in CORNERS.items()}
        figures["route_violations"] = route_violations(
            read(orfs / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"),
            read(orfs / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"))
    except FlowError as failure:
        print(f"flow failed: {failure}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
