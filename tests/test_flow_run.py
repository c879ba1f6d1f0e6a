import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow_run)


def text(case, name):
    return (CASES / case / name).read_text()


# TIMING LOGS

def test_slow_corner_takes_setup():
    assert flow_run.worst_slack(text("flow_routed", "timing_slow.log"), "slow") == pytest.approx(0.684)


def test_fast_corner_takes_hold():
    assert flow_run.worst_slack(text("flow_routed", "timing_fast.log"), "fast") == pytest.approx(0.268)


@pytest.mark.parametrize(
    "old, new",
    [
        ("worst slack max 0.684", "worst slack max INF"),
        ("worst slack max 0.684", "worst slack max 0.6.84"),
        ("worst slack max 0.684", "worst slack max"),
        ("worst slack min 1.482\n", ""),
        ("worst slack max 0.684", "worst slack max 0.684\nworst slack max 0.700"),
        ("worst slack max 0.684", "worst slack late 0.684"),
        ("check_setup clean", "check_setup failed"),
        ("check_setup clean\n", ""),
    ],
)
def test_garbled_timing_log_fails(old, new):
    original = text("flow_routed", "timing_slow.log")
    assert old in original
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack(original.replace(old, new), "slow")


def test_empty_timing_log_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack("", "slow")


# ROUTER LOGS

def test_clean_route():
    log = text("flow_routed", "5_2_route.log")
    report = text("flow_routed", "5_route_drc.rpt")
    assert flow_run.route_violations(log, report, "route") == 0


def test_route_takes_last_count():
    log = text("flow_stuck", "5_2_route.log")
    report = text("flow_stuck", "5_route_drc.rpt")
    assert flow_run.route_violations(log, report, "route") == 4


@pytest.mark.parametrize(
    "old, new",
    [
        ("[INFO DRT-0198] Complete detail routing.\n", ""),
        ("Number of violations = 0.", "Number of violations = none."),
        ("Number of violations = 0.", "Number of violations = 0x."),
        ("[INFO DRT-0180] Post processing.", "[INFO DRT-0199]   Number of violations = 3."),
    ],
)
def test_garbled_route_log_fails(old, new):
    original = text("flow_routed", "5_2_route.log")
    assert old in original
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(original.replace(old, new), "", "route")


def test_route_log_without_counts_fails():
    log = "\n".join(line for line in text("flow_routed", "5_2_route.log").splitlines()
                    if "Number of violations" not in line)
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(log, "", "route")


def test_route_log_and_report_disagree():
    log = text("flow_routed", "5_2_route.log")
    report = text("flow_stuck", "5_route_drc.rpt")
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(log, report, "route")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.read(tmp_path / "5_2_route.log")


# FLOW VARIABLES

def test_make_variables():
    printed = "make: Nothing to be done.\nRESULTS_DIR: /work/results\nSLOW_LIB_FILES: /pdk/a.lib /pdk/b.lib \n"
    values = flow_run.make_variables(printed, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values == {"RESULTS_DIR": ["/work/results"], "SLOW_LIB_FILES": ["/pdk/a.lib", "/pdk/b.lib"]}


@pytest.mark.parametrize("printed", ["RESULTS_DIR: \n", "", "RESULTS_DIR: /a\nRESULTS_DIR: /b\n"])
def test_missing_make_variable_fails(printed):
    with pytest.raises(flow_run.FlowError):
        flow_run.make_variables(printed, ["RESULTS_DIR"])


# CONSTRAINTS

def test_sdc_takes_the_access_time_limit():
    limits = tomllib.loads((ROOT / "signoff" / "sram16x16.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["name"] == "access_time"]
    assert len(rows) == 1
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    values = re.findall(r"^set macro_access_max (\S+)", sdc, re.M)
    assert len(values) == 1
    assert float(values[0]) == rows[0]["max"]


def test_sdc_leaves_sleep_untimed():
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    lines = [line for line in sdc.splitlines() if "SLEEP" in line and not line.lstrip().startswith("#")]
    assert lines == ["set_false_path -to [get_ports SLEEP]"]
