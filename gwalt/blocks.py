# ============================================================================
# blocks.py   block benches at chosen process corners
# ============================================================================
"""Run a block bench of benches/blocks at one or more process corners.

A block bench includes ../../build/header/tt.spice; each run replaces that
line with the header of its corner (made by `make headers`), runs ngspice in
build/blocks/BENCH_PROCESS and prints the lines that the bench echoed.
"""

import argparse
import os
import subprocess
import sys

from gwalt import corners, spice

HEADER_LINE = ".include ../../build/header/tt.spice"


def corner_deck(text, process):
    """The bench's text with the header of process in place of tt's."""
    if text.count(HEADER_LINE) != 1:
        raise ValueError("the bench has no single line %r" % HEADER_LINE)
    header = os.path.join(spice.ROOT, "build", "header", "%s.spice" % process)
    if not os.path.exists(header):
        raise ValueError("%s is missing; run make headers" % header)
    return text.replace(HEADER_LINE, ".include %s" % header)


def run(bench, process):
    """Echoed lines of one run; raises on a failed simulation."""
    with open(bench) as handle:
        text = handle.read()
    name = os.path.splitext(os.path.basename(bench))[0]
    folder = os.path.join(spice.ROOT, "build", "blocks", "%s_%s" % (name, process))
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(corner_deck(text, process).replace("../../", spice.ROOT + "/"))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise spice.SpiceError("%s at %s failed, see %s" % (name, process, folder))
    keep = [line for line in result.stdout.splitlines()
            if line.startswith(("T ", "vrefn", "avdd-vrefp"))]
    if not keep:
        raise spice.SpiceError("%s at %s printed no figures" % (name, process))
    return keep


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a block bench at process corners")
    parser.add_argument("bench")
    parser.add_argument("--process", nargs="+", default=["tt"], choices=corners.PROCESSES)
    args = parser.parse_args(argv)
    status = 0
    for process in args.process:
        try:
            lines = run(args.bench, process)
        except (OSError, ValueError, spice.SpiceError) as error:
            print("%s: %s" % (process, error), file=sys.stderr)
            status = 1
            continue
        for line in lines:
            print("%s  %s" % (process, line))
    return status


if __name__ == "__main__":
    sys.exit(main())
