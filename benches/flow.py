# ============================================================================
# flow.py   gwalt_ctrl through the ORFS flow and timed at two corners
# ============================================================================
"""Run the stock ORFS flow on gwalt_ctrl and print its violations and slacks.

The flow's own timing loads both corners in one session, so the routed
database is timed again here, one corner to a session, with parasitics
extracted at that corner's RC.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "gwalt_ctrl")
CONFIG = os.path.join(DESIGN, "config.mk")
SDC = os.path.join(DESIGN, "constraint.sdc")
CORNER_STA = os.path.join(DESIGN, "corner_sta.tcl")

# corner name, ORFS Liberty variable, extraction rules
CORNERS = (("slow", "SLOW_LIB_FILES", "rules.openrcx.sky130A.max.calibre"),
           ("fast", "FAST_LIB_FILES", "rules.openrcx.sky130A.min.calibre"))

THREADS = 2
FLOW_TIMEOUT = 25 * 60
STA_TIMEOUT = 5 * 60

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$")
DRC_MARKER = re.compile(r"^\s*violation type:")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")
DRV_COUNTS = ("max slew violation count", "max fanout violation count",
              "max cap violation count")
CORNER_SLACK = re.compile(r"^corner_(setup|hold)_slack_ns (\S+)\s*$")
SETUP_FINDING = re.compile(r"^Warning: There (is|are) ")

# OpenSTA's slack with no timed path is 1e30, and any slack beyond this
# bound (ns) is taken for one.
UNTIMED = 1e6


class FlowError(RuntimeError):
    """A flow or timing run that failed, or a report that cannot be read."""


def whole_number(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError("unreadable %s %r" % (what, text))
    return int(text)


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

def route_violations(log, report):
    """Routing violations left by the last detailed routing run.

    `log` is the text of 5_2_route.log and `report` that of 5_route_drc.rpt,
    or None when the file is missing. The larger of the two counts is taken.
    """
    if report is None:
        raise FlowError("no DRC report of the router")
    lines = log.splitlines()
    finished = [index for index, line in enumerate(lines) if line.strip() == ROUTE_DONE]
    if not finished:
        raise FlowError("the route log has no completed detailed routing")
    counts = [ROUTE_COUNT.match(line) for line in lines[:finished[-1]]]
    counts = [match.group(1) for match in counts if match]
    if not counts:
        raise FlowError("the route log gives no violation count")
    markers = sum(1 for line in report.splitlines() if DRC_MARKER.match(line))
    return max(whole_number(counts[-1], "violation count"), markers)


def antenna_violations(log):
    """Nets that break the antenna rule in the check after detailed routing."""
    lines = log.splitlines()
    finished = [index for index, line in enumerate(lines) if line.strip() == ROUTE_DONE]
    if not finished:
        raise FlowError("the route log has no completed detailed routing")
    counts = [ANTENNA_NETS.match(line) for line in lines[finished[-1]:]]
    counts = [match.group(1) for match in counts if match]
    if not counts:
        raise FlowError("the route log has no antenna check after routing")
    return whole_number(counts[-1], "antenna count")


def electrical_violations(report):
    """Slew, fanout and capacitance violators in the final report."""
    total = 0
    for label in DRV_COUNTS:
        values = [line[len(label):].strip() for line in report.splitlines()
                  if line.startswith(label)]
        if not values:
            raise FlowError("the final report has no %r" % label)
        total += whole_number(values[-1], label)
    return total


def corner_slacks(output):
    """Setup and hold slack (ns) printed by one corner's timing session."""
    slacks = {}
    for line in output.splitlines():
        if line.startswith("corner_"):
            match = CORNER_SLACK.match(line)
            if not match:
                raise FlowError("unreadable line %r" % line)
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError("unreadable line %r" % line)
            if not abs(value) < UNTIMED:
                raise FlowError("no timed path behind %r" % line)
            slacks[match.group(1)] = value
    missing = [kind for kind in ("setup", "hold") if kind not in slacks]
    if missing:
        raise FlowError("no %s slack" % " or ".join(missing))
    return slacks["setup"], slacks["hold"]


def constraint_findings(report):
    """Refuse a timing report in which check_setup found unconstrained pins."""
    findings = [line.strip() for line in report.splitlines() if SETUP_FINDING.match(line)]
    if findings:
        raise FlowError("; ".join(findings))


def worst(slacks):
    """The least slack over the corners, and the corner that gives it."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return slacks[corner], corner


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise FlowError("%s is missing" % path)


def run(command, folder, log, timeout, env=None):
    with open(log, "w") as output:
        try:
            status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=env).returncode
        except FileNotFoundError:
            raise FlowError("%s is not installed" % command[0])
        except subprocess.TimeoutExpired:
            raise FlowError("%s ran past %d s, see %s" % (command[0], timeout, log))
    if status != 0:
        raise FlowError("%s exited %d, see %s" % (command[0], status, log))


def make_command(flow_home, work):
    return ["make", "-f", os.path.join(flow_home, "Makefile"), "DESIGN_CONFIG=" + CONFIG,
            "WORK_HOME=" + work, "NUM_CORES=%d" % THREADS]


def flow_variables(flow_home, work, names):
    """Values that the flow gives to its own variables, from make print-NAME."""
    command = make_command(flow_home, work) + ["--no-print-directory", "-s"]
    command += ["print-" + name for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError("make print-%s exited %d: %s"
                        % (names[0], result.returncode, result.stderr.strip()))
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow gives no %s" % ", ".join(missing))
    return values


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        flow_home = os.environ["FLOW_HOME"]
        rules = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "openlane")
    except KeyError as error:
        print("flow: %s is not set" % error, file=sys.stderr)
        return 1

    work = os.path.join(folder, "orfs")
    try:
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [corner[1] for corner in CORNERS]
        variables = flow_variables(flow_home, work, names)

        run(make_command(flow_home, work) + ["finish"], work,
            os.path.join(folder, "flow.log"), FLOW_TIMEOUT)

        route_log = read(os.path.join(variables["LOG_DIR"], "5_2_route.log"))
        drc_path = os.path.join(variables["REPORTS_DIR"], "5_route_drc.rpt")
        drc = route_violations(route_log, read(drc_path) if os.path.exists(drc_path) else None)
        antenna = antenna_violations(route_log)
        electrical = electrical_violations(
            read(os.path.join(variables["REPORTS_DIR"], "6_finish.rpt")))

        setup, hold = {}, {}
        for corner, liberty, extraction in CORNERS:
            environment = dict(os.environ,
                               STA_ODB=os.path.join(variables["RESULTS_DIR"], "6_final.odb"),
                               STA_LIBERTY=variables[liberty],
                               STA_RCX_RULES=os.path.join(rules, extraction),
                               STA_SDC=SDC,
                               STA_REPORT=os.path.join(folder, "sta_%s.rpt" % corner))
            log = os.path.join(folder, "sta_%s.log" % corner)
            run(["openroad", "-no_init", "-exit", "-threads", "1", CORNER_STA], folder, log,
                STA_TIMEOUT, env=environment)
            setup[corner], hold[corner] = corner_slacks(read(log))
            constraint_findings(read(environment["STA_REPORT"]))
        setup_worst, setup_corner = worst(setup)
        hold_worst, hold_corner = worst(hold)
    except (OSError, FlowError, subprocess.TimeoutExpired) as error:
        print("flow: %s" % error, file=sys.stderr)
        return 1

    print("note: make lvs is left out, because the flow's LVS step fails as installed")
    print("note: violations are %d routing, %d antenna and %d slew, fanout or capacitance"
          % (drc, antenna, electrical))
    print("note: worst setup slack at %s, worst hold slack at %s, %s"
          % (setup_corner, hold_corner,
             ", ".join("%s %.3f/%.3f ns" % (corner, setup[corner], hold[corner])
                       for corner, _, _ in CORNERS)))
    print("violations = %d" % (drc + antenna + electrical))
    print("setup_slack_ns = %.3f" % setup_worst)
    print("hold_slack_ns = %.3f" % hold_worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
