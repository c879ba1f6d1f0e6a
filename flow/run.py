#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING_SCRIPT = FLOW / "timing.tcl"
CORES = 2
CORNERS = ("slow", "fast")
ORFS_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


# REPORT PARSING

def worst_slack(text, source):
    """Worse of setup and hold slack in ns, from the log of one corner's timing.tcl run."""
    verdicts = re.findall(r"^check_setup (\S+)\s*$", text, re.M)
    if verdicts != ["clean"]:
        raise FlowError(f"{source}: check_setup did not report clean ({', '.join(verdicts) or 'no verdict'})")

    slacks = {}
    for kind, value in re.findall(r"^worst slack (\S+)(.*)$", text, re.M):
        if kind not in ("max", "min"):
            raise FlowError(f"{source}: unknown worst slack kind '{kind}'")
        if kind in slacks:
            raise FlowError(f"{source}: more than one worst {kind} slack")
        slacks[kind] = _finite(value, f"{source}: worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{source}: no worst {kind} slack")
    return min(slacks.values())


def route_violations(log_text, report_text, source):
    """Violations left by the detailed router, from its log, checked against its DRC report."""
    ends = [match.end() for match in re.finditer(r"^\[INFO DRT-0198\] Complete detail routing\.", log_text, re.M)]
    if not ends:
        raise FlowError(f"{source}: detailed routing did not complete")
    counts = re.findall(r"Number of violations =(.*)$", log_text[:ends[-1]], re.M)
    if not counts:
        raise FlowError(f"{source}: no violation count before the end of detailed routing")
    if re.search(r"Number of violations =", log_text[ends[-1]:]):
        raise FlowError(f"{source}: a later detailed routing pass did not complete")
    match = re.fullmatch(r"\s*(\d+)\.\s*", counts[-1])
    if not match:
        raise FlowError(f"{source}: unreadable violation count '{counts[-1].strip()}'")
    count = int(match.group(1))

    listed = len(re.findall(r"^violation type:", report_text, re.M))
    if listed != count:
        raise FlowError(f"{source}: the log counts {count} violations, the DRC report lists {listed}")
    return count


def make_variables(text, names):
    """Values printed by the flow's print-NAME targets, as 'NAME: value' lines."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}: (.*)$", text, re.M)
        if len(found) != 1 or not found[0].strip():
            raise FlowError(f"flow variable {name} not printed once with a value")
        values[name] = found[0].split()
    return values


def _finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: '{text.strip()}'") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: '{text.strip()}'")
    return value


# FLOW

def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder).resolve() if folder else ROOT / "build" / "flow"


def run(command, log, environment, cwd, what):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=cwd)
        except OSError as error:
            raise FlowError(f"{what}: {error}") from None
    if result.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()
        tail = "\n".join(lines[-30:])
        raise FlowError(f"{what} failed with exit code {result.returncode} (log {log}):\n{tail}")


def require(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path


def read(path):
    return require(path).read_text(errors="replace")


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile}: missing")

    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)
    # The flow does not track config.mk, so every run starts from synthesis.
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    # Yosys's abc hangs when TMPDIR is a long path, so the flow gets a short one of its own.
    with tempfile.TemporaryDirectory(prefix="flow", dir="/tmp") as scratch:
        environment = dict(os.environ, TMPDIR=scratch)
        make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

        # STOCK FLOW
        run(make + ["finish"], work / "flow.log", environment, work, "flow")

        names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        run(make + [f"print-{name}" for name in names], work / "variables.log", environment, work, "flow variables")
        variables = make_variables(read(work / "variables.log"), names)

    results = Path(variables["RESULTS_DIR"][0])
    logs = Path(variables["LOG_DIR"][0])
    reports = Path(variables["REPORTS_DIR"][0])

    # ROUTING
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"),
                                  str(logs / "5_2_route.log"))

    # TIMING AT EACH CORNER
    slacks = {}
    for corner in CORNERS:
        environment = dict(
            os.environ,
            TIMING_LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]),
            TIMING_ODB=str(results / "6_final.odb"),
            TIMING_SPEF=str(results / "6_final.spef"),
            TIMING_SDC=str(SDC),
        )
        for name in ("TIMING_ODB", "TIMING_SPEF"):
            require(Path(environment[name]))
        log = work / f"timing_{corner}.log"
        command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), str(TIMING_SCRIPT)]
        run(command, log, environment, work, f"timing at the {corner} corner")
        slacks[corner] = worst_slack(read(log), str(log))

    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.3f}")
    print(f"route_violations = {violations}")

    # The detailed router stops early only when it is clean, so any violation left means that it
    # ran out of iterations (DETAILED_ROUTE_END_ITERATION), which counts as a time-out.
    if violations:
        raise FlowError(f"the detailed router stopped at its iteration limit with {violations} violations")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
