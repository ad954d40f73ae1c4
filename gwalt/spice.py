# ============================================================================
# spice.py   ngspice runs for the command benches
# ============================================================================
"""Run one ngspice deck in a folder and read back its `name = value` lines."""

import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    """A simulation that failed or printed no usable figure."""


def include(path):
    """An .include line for a project file, by absolute path."""
    return ".include %s" % os.path.join(ROOT, path)


def run(deck, folder, name, wanted, timeout=900):
    """Run `deck` as folder/name.sp and return the wanted values as floats."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(log, "w") as output:
        try:
            status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise SpiceError("%s ran past %d s" % (path, timeout))
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise SpiceError("%s exited %d, see %s" % (path, status, log))
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [key for key in wanted if key not in values]
    if missing:
        raise SpiceError("%s printed no %s, see %s" % (path, ", ".join(missing), log))
    bad = [key for key in wanted if not math.isfinite(values[key])]
    if bad:
        raise SpiceError("%s printed non-finite %s" % (path, ", ".join(bad)))
    return {key: values[key] for key in wanted}
