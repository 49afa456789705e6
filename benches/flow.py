"""nascam_logic through the kit's stock OpenROAD flow, then timed at the kit's slow and fast corners.

The flow places and routes the synthesised netlist (build/nascam_logic.v) in a run folder of its own, repairing
against both Liberty corners at once. The routed block is then timed one corner at a time, with the parasitics
that the flow extracted and that corner's timer edges (rtl/nascam_logic.sdc). Prints the worst setup and hold
slack at each corner and the detailed router's violations. Runs in $SIGNOFF_DIR, or in build/flow.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import logic

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "benches" / "flow"
SDC = ROOT / "rtl" / "nascam_logic.sdc"
PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "nascam_logic", "base"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C", "fast": "sg13g2_stdcell_fast_1p32V_m40C"}
CHECKS = {"setup": "max", "hold": "min"}
FLOW_TIMEOUT_S = 1200
STA_TIMEOUT_S = 300

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """A flow step that failed, or a report that is missing or cannot be read."""


# REPORTS
def worst_slack(text, check, corner):
    """Worst slack in ns of a report of every endpoint's worst path (report_checks -format full).

    The report must start with the library that timed it, which must be the corner's, and every path must be of
    the check's type (max for setup, min for hold). A latch that borrows time reports zero slack; its slack is
    then what it may still borrow, the closing edge less its setup time and the arrival.
    """
    header = re.match(r"library (\S+)\n", text)
    if not header:
        raise FlowError(f"{check} report at {corner}: no library line at the top")
    if header.group(1) != CORNERS[corner]:
        raise FlowError(f"{check} report at {corner} was timed with {header.group(1)}, not {CORNERS[corner]}")
    paths = text.split("Startpoint: ")[1:]
    if not paths:
        raise FlowError(f"{check} report at {corner}: no path")
    slacks = []
    for path in paths:
        endpoint = path.split("\n", 1)[0]
        kind = re.search(r"^Path Type: (\w+)$", path, re.M)
        if not kind or kind.group(1) != CHECKS[check]:
            raise FlowError(f"{check} report at {corner}: path to {endpoint} is not of type {CHECKS[check]}")
        slack = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", path, re.M)
        if len(slack) != 1:
            raise FlowError(f"{check} report at {corner}: path to {endpoint} gives {len(slack)} slack lines")
        value = float(slack[0])
        borrow = [re.findall(rf"^{what} time borrow\s+({NUMBER})\s*$", path, re.M) for what in ("max", "actual")]
        if any(borrow):
            if [len(found) for found in borrow] != [1, 1]:
                raise FlowError(f"{check} report at {corner}: path to {endpoint} has an incomplete borrow table")
            value = float(borrow[0][0]) - float(borrow[1][0])
        slacks.append(value)
    return min(slacks)


def route_violations(text):
    """Violations left by the detailed router: its last count, once routing has completed."""
    if "Complete detail routing" not in text:
        raise FlowError("the detailed router's log does not say that routing completed")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    return int(counts[-1])


# RUNS
def run_flow(work):
    """Place and route in work/ with the stock flow; returns the results folder."""
    flow_home = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no OpenROAD-flow-scripts Makefile")
    logic.synthesised_netlist()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    config = work / "config.mk"
    shutil.copy(FLOW / "config.mk", config)
    report_log = work / "logs" / PLATFORM / DESIGN / VARIANT / "6_report.log"
    # NUM_CORES=1 and one make job: the bench takes one core.
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
               f"FLOW_HOME={flow_home}", f"FLOW_VARIANT={VARIANT}", f"NASCAM_ROOT={ROOT}", "NUM_CORES=1",
               str(report_log)]
    with (work / "make.log").open("w") as log:
        try:
            done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_TIMEOUT_S} s; see {work / 'make.log'}") from None
    if done.returncode or not report_log.is_file():
        raise FlowError(f"the flow failed (make exited with {done.returncode}); see {work / 'make.log'}")
    return work / "results" / PLATFORM / DESIGN / VARIANT


def time_corner(results, corner, reports):
    """Setup and hold reports of the routed block at one corner, written to reports/."""
    liberty = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / f"{CORNERS[corner]}.lib"
    if not liberty.is_file():
        raise FlowError(f"the kit's {corner} Liberty is missing: {liberty}")
    for check in CHECKS:
        (reports / f"{check}_{corner}.rpt").unlink(missing_ok=True)
    environment = dict(os.environ, NASCAM_CORNER=corner, NASCAM_RESULTS=str(results), NASCAM_LIBERTY=str(liberty),
                       NASCAM_SDC=str(SDC), NASCAM_REPORTS=str(reports))
    log = reports / f"sta_{corner}.log"
    with log.open("w") as stream:
        try:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
                                  env=environment, stdout=stream, stderr=subprocess.STDOUT, timeout=STA_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"timing at {corner} ran past {STA_TIMEOUT_S} s; see {log}") from None
    if done.returncode:
        raise FlowError(f"timing at {corner} failed (openroad exited with {done.returncode}); see {log}")
    return {check: worst_slack(read(reports / f"{check}_{corner}.rpt"), check, corner) for check in CHECKS}


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    try:
        results = run_flow(work / "orfs")
        figures = {}
        for corner in CORNERS:
            for check, slack in time_corner(results, corner, work).items():
                figures[f"{check}_slack_{corner}_ns"] = slack
        route_log = work / "orfs" / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.log"
        figures["route_violations"] = route_violations(read(route_log))
    except (FlowError, logic.LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
