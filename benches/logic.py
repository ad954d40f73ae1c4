# ============================================================================
# logic.py   gwalt_ctrl testbench and reset test in Icarus
# ============================================================================
"""Run both Icarus testbenches of gwalt_ctrl and print their counts.

Each testbench prints one line per failed check or unknown bit, and a final
RESULT line. A count is taken only from a run that compiled, finished and
printed exactly one well-formed RESULT line agreeing with its own reports.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "gwalt_ctrl.sv"
TIMEOUT = 120

RESULT = re.compile(r"^RESULT (\w+) (\d+) (\w+) (\d+)$")


class LogicError(RuntimeError):
    """A testbench that did not run, or printed no usable count."""


# ----------------------------------------------------------------------------
# Count lines
# ----------------------------------------------------------------------------

def count(text, total, counted, report):
    """The `counted` figure of the RESULT line, checked against its reports.

    `total` names the number of checks or samples, which must be positive,
    and `report` is the prefix of each line that the count adds up.
    """
    lines = [line.strip() for line in text.splitlines() if line.startswith("RESULT")]
    if not lines:
        raise LogicError("no RESULT line")
    if len(lines) > 1:
        raise LogicError("%d RESULT lines" % len(lines))
    match = RESULT.match(lines[0])
    if not match or match.group(1) != total or match.group(3) != counted:
        raise LogicError("unreadable line %r" % lines[0])
    runs, value = int(match.group(2)), int(match.group(4))
    if runs == 0:
        raise LogicError("%s is 0" % total)
    reports = sum(1 for line in text.splitlines() if line.startswith(report + " "))
    if reports != value:
        raise LogicError("%s %d against %d %s lines" % (counted, value, reports, report))
    return value


def failures(text):
    return count(text, "checks", "failures", "FAIL")


def unknowns(text):
    return count(text, "samples", "unknown_bits", "UNKNOWN")


BENCHES = (("gwalt_ctrl_tb", "failures", failures),
           ("gwalt_ctrl_reset_tb", "unknowns", unknowns))


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def simulate(name, rtl, folder):
    """Compile and run tb/NAME.sv against gwalt_ctrl.sv in `rtl`, and return its output."""
    image = os.path.join(folder, name + ".vvp")
    log = os.path.join(folder, name + ".log")
    steps = (["iverilog", "-g2012", "-s", name, "-o", image, os.path.join(rtl, RTL),
              os.path.join(ROOT, "tb", name + ".sv")],
             ["vvp", "-n", image])
    output = []
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                    timeout=TIMEOUT)
        except FileNotFoundError:
            raise LogicError("%s is not installed" % command[0])
        except subprocess.TimeoutExpired:
            raise LogicError("%s ran past %d s" % (command[0], TIMEOUT))
        output.append(result.stdout + result.stderr)
        with open(log, "w") as handle:
            handle.write("".join(output))
        if result.returncode != 0:
            raise LogicError("%s exited %d, see %s" % (command[0], result.returncode, log))
    return output[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", default=os.environ.get("GWALT_RTL", os.path.join(ROOT, "rtl")),
                        help="folder of the RTL under test")
    args = parser.parse_args(argv)

    figures = []
    try:
        folder = os.environ["SIGNOFF_DIR"]
        os.makedirs(folder, exist_ok=True)
        for name, figure, reader in BENCHES:
            try:
                figures.append((figure, reader(simulate(name, os.path.abspath(args.rtl), folder))))
            except LogicError as error:
                raise LogicError("%s: %s" % (name, error))
    except KeyError as error:
        print("logic: %s is not set" % error, file=sys.stderr)
        return 1
    except (OSError, LogicError) as error:
        print("logic: %s" % error, file=sys.stderr)
        return 1

    for figure, value in figures:
        print("%s = %d" % (figure, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
