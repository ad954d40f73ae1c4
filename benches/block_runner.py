# ============================================================================
# block_runner.py   block benches at chosen process corners
# ============================================================================
"""Run a block bench of benches/blocks at process corners or at the crossings.

A block bench includes ../../build/header/tt.spice; each run replaces that
line with the header of its corner (made by `make headers`), runs ngspice in
build/blocks/BENCH_PROCESS and prints the lines that the bench echoed.

At a crossing of benches.crossings the header also carries the crossing's
passives, and the bench's own .temp and supply parameter lines take the
crossing's values. A bench that sweeps temperature itself keeps its sweep,
which holds the crossing's temperature, and a bench with no supply
parameter keeps its own supply. Both are said in the output.
"""

import argparse
import os
import re
import subprocess
import sys

from benches import crossings
from gwalt import corners, spice

HEADER_LINE = ".include ../../build/header/tt.spice"
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.I | re.M)
TEMP_SWEEP = re.compile(r"^\s*option\s+temp\s*=", re.I | re.M)
SUPPLY_LINE = re.compile(r"^\.param\s+supply\s*=\s*\S+\s*$", re.I | re.M)
FIGURE_LINES = ("T ", "vrefn", "avdd-vrefp", "RESULT")


def corner_deck(text, process):
    """The bench's text with the header of process in place of tt's."""
    if text.count(HEADER_LINE) != 1:
        raise ValueError("the bench has no single line %r" % HEADER_LINE)
    header = os.path.join(spice.ROOT, "build", "header", "%s.spice" % process)
    if not os.path.exists(header):
        raise ValueError("%s is missing; run make headers" % header)
    return text.replace(HEADER_LINE, ".include %s" % header)


def crossing_deck(text, crossing):
    """The bench's text at a crossing, and notes on the conditions that it keeps."""
    if text.count(HEADER_LINE) != 1:
        raise ValueError("the bench has no single line %r" % HEADER_LINE)
    header = os.path.join(spice.ROOT, "build", "header",
                          "%s_res%s.spice" % (crossing.process, crossing.passives))
    if not os.path.exists(header):
        raise ValueError("%s is missing; run make headers" % header)
    text = text.replace(HEADER_LINE, ".include %s" % header)
    notes = []
    temps = len(TEMP_LINE.findall(text))
    if temps == 1:
        text = TEMP_LINE.sub(".temp %g" % crossing.temp, text)
    elif temps == 0 and TEMP_SWEEP.search(text):
        notes.append("the bench sweeps temperature itself")
    else:
        raise ValueError("the bench has %d .temp lines and no sweep" % temps)
    supplies = len(SUPPLY_LINE.findall(text))
    if supplies == 1:
        text = SUPPLY_LINE.sub(".param supply=%g" % crossing.vdd, text)
    elif supplies == 0:
        notes.append("the bench holds its own supply")
    else:
        raise ValueError("the bench has %d supply parameter lines" % supplies)
    return text, notes


def run(bench, process, crossing=None):
    """Echoed lines of one run; raises on a failed simulation."""
    with open(bench) as handle:
        text = handle.read()
    name = os.path.splitext(os.path.basename(bench))[0]
    where = crossing.name if crossing else process
    folder = os.path.join(spice.ROOT, "build", "blocks", "%s_%s" % (name, where))
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    notes = []
    if crossing:
        text, notes = crossing_deck(text, crossing)
    else:
        text = corner_deck(text, process)
    with open(deck, "w") as handle:
        handle.write(text.replace("../../", spice.ROOT + "/"))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise spice.SpiceError("%s at %s failed, see %s" % (name, where, folder))
    keep = [line for line in result.stdout.splitlines() if line.startswith(FIGURE_LINES)]
    if not keep:
        raise spice.SpiceError("%s at %s printed no figures" % (name, where))
    return ["note: %s" % note for note in notes] + keep


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a block bench at process corners")
    parser.add_argument("bench")
    parser.add_argument("--process", nargs="+", default=["tt"], choices=corners.PROCESSES)
    parser.add_argument("--crossings", action="store_true",
                        help="run at the four crossings of benches.crossings instead")
    args = parser.parse_args(argv)
    runs = ([(crossing.process, crossing) for crossing in crossings.CROSSINGS] if args.crossings
            else [(process, None) for process in args.process])
    status = 0
    for process, crossing in runs:
        where = crossing.name if crossing else process
        try:
            lines = run(args.bench, process, crossing)
        except (OSError, ValueError, spice.SpiceError) as error:
            print("%s: %s" % (where, error), file=sys.stderr)
            status = 1
            continue
        for line in lines:
            print("%s  %s" % (where, line))
    return status


if __name__ == "__main__":
    sys.exit(main())
