# ============================================================================
# test_flowbench.py   flow report readers and the worst corner
# ============================================================================
import os

import pytest

from benches import flow

CASES = os.path.join(flow.ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


ROUTE_LOG = case("flow_route.log")
DRC_REPORT = case("flow_route_drc.rpt")
FINISH_REPORT = case("flow_finish.rpt")
FINAL_COUNT = "[INFO DRT-0199]   Number of violations = 0."
UNTIMED = "1000000043329398871556523614962693701632.0000"
FINAL_ANTENNA = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\nDesign"


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def test_routed_log_known_answer():
    assert flow.route_violations(ROUTE_LOG, "") == 0


def test_last_iteration_counts_not_the_first():
    log = ROUTE_LOG.replace(FINAL_COUNT, "[INFO DRT-0199]   Number of violations = 3.")
    assert flow.route_violations(log, "") == 3


def test_report_markers_count_when_the_log_reads_zero():
    assert flow.route_violations(ROUTE_LOG, DRC_REPORT) == 2


def test_larger_count_wins_in_both_orders():
    log = ROUTE_LOG.replace(FINAL_COUNT, "[INFO DRT-0199]   Number of violations = 5.")
    assert flow.route_violations(log, DRC_REPORT) == 5
    log = ROUTE_LOG.replace(FINAL_COUNT, "[INFO DRT-0199]   Number of violations = 1.")
    assert flow.route_violations(log, DRC_REPORT) == 2


def test_missing_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG, None)


def test_unfinished_routing_fails():
    log = ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, "")


def test_garbled_violation_count_fails():
    log = ROUTE_LOG.replace(FINAL_COUNT, "[INFO DRT-0199]   Number of violations = many.")
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, "")


def test_log_without_counts_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, "")


# ----------------------------------------------------------------------------
# Antenna violations
# ----------------------------------------------------------------------------

def test_antenna_known_answer():
    assert flow.antenna_violations(ROUTE_LOG) == 0


def test_antenna_reads_the_last_check():
    log = ROUTE_LOG.replace(FINAL_ANTENNA, FINAL_ANTENNA.replace("Found 0 net", "Found 4 net"))
    assert flow.antenna_violations(log) == 4


def test_antenna_check_before_routing_only_fails():
    head, tail = ROUTE_LOG.split("[INFO DRT-0198] Complete detail routing.\n")
    tail = "\n".join(line for line in tail.splitlines() if "ANT-" not in line)
    log = "[INFO ANT-0002] Found 0 net violations.\n" + head + \
        "[INFO DRT-0198] Complete detail routing.\n" + tail
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


def test_garbled_antenna_count_fails():
    log = ROUTE_LOG.replace(FINAL_ANTENNA, FINAL_ANTENNA.replace("Found 0 net", "Found -1 net"))
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


# ----------------------------------------------------------------------------
# Slew, fanout and capacitance
# ----------------------------------------------------------------------------

def test_electrical_known_answer():
    assert flow.electrical_violations(FINISH_REPORT) == 0
    report = (FINISH_REPORT.replace("max slew violation count 0", "max slew violation count 2")
              .replace("max cap violation count 0", "max cap violation count 1"))
    assert flow.electrical_violations(report) == 3


def test_timing_counts_are_not_electrical():
    report = FINISH_REPORT.replace("hold violation count 0", "hold violation count 7")
    assert flow.electrical_violations(report) == 0


@pytest.mark.parametrize("label", flow.DRV_COUNTS)
def test_missing_electrical_section_fails(label):
    report = "\n".join(line for line in FINISH_REPORT.splitlines() if not line.startswith(label))
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(report)


def test_garbled_electrical_count_fails():
    report = FINISH_REPORT.replace("max fanout violation count 0", "max fanout violation count ?")
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(report)


# ----------------------------------------------------------------------------
# Corner slacks
# ----------------------------------------------------------------------------

def test_corner_slacks_known_answer():
    assert flow.corner_slacks(case("flow_sta_slow.log")) == (38.615, 0.9056)
    assert flow.corner_slacks(case("flow_sta_fast.log")) == (39.4244, 0.244)


def test_worst_slack_in_both_orders():
    assert flow.worst({"slow": 38.615, "fast": 39.4244}) == (38.615, "slow")
    assert flow.worst({"fast": 39.4244, "slow": 38.615}) == (38.615, "slow")
    assert flow.worst({"slow": 0.9056, "fast": -0.02}) == (-0.02, "fast")
    assert flow.worst({"fast": -0.02, "slow": 0.9056}) == (-0.02, "fast")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_missing_hold_slack_fails():
    output = case("flow_sta_fast.log").replace("corner_hold_slack_ns 0.2440", "")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(output)


@pytest.mark.parametrize("value", ["INF", "nan", "0.2440ns", "", UNTIMED])
def test_garbled_slack_fails(value):
    output = case("flow_sta_fast.log").replace("corner_hold_slack_ns 0.2440",
                                                "corner_hold_slack_ns " + value)
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(output)


def test_clean_constraints_pass():
    flow.constraint_findings("No paths found.\n")


@pytest.mark.parametrize("finding", ["Warning: There are 10 unconstrained endpoints.",
                                     "Warning: There is 1 output port missing set_output_delay."])
def test_constraint_findings_fail(finding):
    with pytest.raises(flow.FlowError):
        flow.constraint_findings("slack (MET)\n%s\n  code[0]\n" % finding)


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1
    assert capsys.readouterr().out == ""
