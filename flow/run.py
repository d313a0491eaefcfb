#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(ROOT))

from flow.reports import (  # noqa: E402
    ReportError,
    cell_usage,
    check_clock_gate,
    corner_slack,
    finish_worst_setup,
    netlist_cells,
    route_violations,
)

WORK = ROOT / "build" / "flow"
STAGES = WORK / "results" / "sky130hd" / "kaytrim_cal" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "kaytrim_cal" / "base"
LOGS = WORK / "logs" / "sky130hd" / "kaytrim_cal" / "base"
CORNERS = ("slow", "fast")

# the flow's last slack is rounded to 10 ps
AGREEMENT_NS = 0.01


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def make(targets, log, environment):
    flow_home = environment["FLOW_HOME"]
    command = [
        "make", "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={WORK}",
        "NUM_CORES=2",
        *targets,
    ]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        errors = [line for line in log.read_text(errors="replace").splitlines()
                  if "Error" in line or "ERROR" in line]
        for line in errors[-5:]:
            print(f"flow: {line}", file=sys.stderr)
        fail(f"make {' '.join(targets)} exited with {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    # abc writes its scratch files under TMPDIR
    environment["TMPDIR"] = "/tmp"

    # a fresh work folder, so no report of an earlier run is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    start = time.monotonic()
    make(["all"], WORK / "flow.log", environment)
    make(["run", f"RUN_SCRIPT={FLOW / 'corner_slack.tcl'}", "RUN_LOG_NAME_STEM=7_corner_slack"],
         WORK / "corner_slack.log", environment)
    wall = time.monotonic() - start

    try:
        violations = route_violations(read(REPORTS / "5_route_drc.rpt"),
                                      read(LOGS / "5_2_route.log"))
        slack = corner_slack(read(REPORTS / "7_corner_slack.rpt"), CORNERS)
        flow_setup = finish_worst_setup(read(REPORTS / "6_finish.rpt"))
        cells = netlist_cells(read(STAGES / "6_final.v"))
        check_clock_gate(cells)
        count, area = cell_usage(read(LOGS / "6_report.log"))
    except ReportError as error:
        fail(str(error))

    # same database, parasitics and constraints as the flow's final report
    own_setup = min(slack[(corner, "max")] for corner in CORNERS)
    if abs(own_setup - flow_setup) > AGREEMENT_NS:
        fail(f"worst setup slack {own_setup:.3f} ns here against {flow_setup:.2f} ns in the "
             "flow's final report")

    # write_verilog leaves out the fill and tap cells that the count leaves out
    if sum(cells.values()) != count:
        fail(f"final netlist has {sum(cells.values())} cells, the cell type report {count}")

    gate = next(cell for cell in cells if cell.startswith("sky130_fd_sc_hd__dlclkp"))
    print(f"flow: wall time {wall:.0f} s on 2 cores")
    print(f"flow: {count} cells, {area:.1f} um^2 of logic, fill and tap cells left out")
    print(f"flow: clock gate {gate}, no latch cell")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[(corner, 'max')]:.3f}")
        print(f"hold_slack_{corner}_ns = {slack[(corner, 'min')]:.3f}")


if __name__ == "__main__":
    main()
