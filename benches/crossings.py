# ============================================================================
# crossings.py   channel ac response at crossed corners
# ============================================================================
"""Transimpedance, bandwidth and peaking at four crossed corners.

The five corners of the specification pair slow transistors with a low
supply, cold and high passives, and fast ones with the opposite. Each
crossing here turns some of supply, temperature and passives against its
process. The bench makes the crossing's header from the tt header that
signoff hands it, runs the whole channel's ac response in its harness, and
prints each crossing's figures with the worst of each over the four.
"""

import collections
import math
import os
import re
import sys

from benches import channel_deck, gate
from gwalt import corners, spice

Crossing = collections.namedtuple("Crossing", "name process vdd temp passives")

CROSSINGS = (
    Crossing("ss_1v7_0c_low",   "ss", 1.7, 0,  "low"),
    Crossing("ff_1v7_70c_high", "ff", 1.7, 70, "high"),
    Crossing("ss_1v7_70c_high", "ss", 1.7, 70, "high"),
    Crossing("ff_1v9_0c_low",   "ff", 1.9, 0,  "low"),
)

PASSIVES = ("low", "high")
FIGURES = ("vrefn", "vsgp", "vrail", "zt_dbohm", "bw_mhz", "peaking_db")
MEASURED = ("zt_dbohm", "bw_mhz", "peaking_db")

# worst figure: (source figure, pick)
WORST = {
    "zt_min_dbohm":    ("zt_dbohm",   min),
    "zt_max_dbohm":    ("zt_dbohm",   max),
    "bw_min_mhz":      ("bw_mhz",     min),
    "peaking_max_db":  ("peaking_db", max),
}

AC = channel_deck.BANDWIDTH + """
let peaking = vecmax(ztdb) - zmid
echo "peaking_db = $&peaking"
"""

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I | re.M)


class CrossingError(ValueError):
    """A header or a set of results that the bench cannot use."""


# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------

def passive_variant(header, passives):
    """The header with the kit's typical res and cap models swapped for one corner.

    The kit moves res and cap together, in the parameter files and in the
    discrete rescap models, as its ll and hh sections do.
    """
    if passives not in PASSIVES:
        raise CrossingError("unknown passive corner %r" % passives)
    swaps = (
        ("parameters_res_nom.spice", "parameters_res_%s.spice" % passives),
        ("parameters_cap_nom.spice", "parameters_cap_%s.spice" % passives),
        ("res_typical__cap_typical.spice", "res_%s__cap_%s.spice" % (passives, passives)),
        ("res_typical__cap_typical__lin.spice", "res_%s__cap_%s__lin.spice" % (passives, passives)),
    )
    text = header
    for old, new in swaps:
        count = len(re.findall(re.escape("/" + old) + r"\b", text))
        if count != 1:
            raise CrossingError("header holds %d copies of %s, expected one" % (count, old))
        text = text.replace("/" + old, "/" + new)
    return text


def check_paths(header):
    """Raise unless every file that the header includes exists."""
    paths = INCLUDE.findall(header)
    if not paths:
        raise CrossingError("header includes no model file")
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise CrossingError("header includes missing files: %s" % ", ".join(missing))


def header(base, crossing):
    """A full header for the crossing, from signoff's tt header."""
    try:
        text = corners.variant(corners.strip_conditions(base), crossing.process)
    except corners.HeaderError as error:
        raise CrossingError(str(error))
    text = passive_variant(text, crossing.passives)
    check_paths(text)
    return text + ".temp %g\n.param vdd=%g\n.param dvdd=%g\n" % (
        crossing.temp, crossing.vdd, crossing.vdd)


# ----------------------------------------------------------------------------
# Worst over the crossings
# ----------------------------------------------------------------------------

def worst(results):
    """The worst of each figure over the crossings, and the crossing that gave it."""
    if not results:
        raise CrossingError("no crossing gave results")
    for name, figures in results.items():
        for figure in MEASURED:
            if figure not in figures:
                raise CrossingError("%s printed no %s" % (name, figure))
            value = figures[figure]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CrossingError("%s gave %s = %r" % (name, figure, value))
    picked = {}
    for key, (figure, pick) in WORST.items():
        where = pick(results, key=lambda name: results[name][figure])
        picked[key] = (results[where][figure], where)
    return picked


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(base, netlist, folder):
    results = {}
    for crossing in CROSSINGS:
        figures = spice.run(channel_deck.deck(header(base, crossing), netlist, AC),
                            folder, crossing.name, FIGURES)
        failures = gate.windows_fail(figures, crossing.process)
        if failures:
            raise CrossingError("%s: %s" % (crossing.name, "; ".join(failures)))
        results[crossing.name] = figures
    return results


def main():
    try:
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            base = handle.read()
        results = run(base, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
        picked = worst(results)
    except KeyError as error:
        print("crossings: %s is not set" % error, file=sys.stderr)
        return 1
    except (OSError, ValueError, spice.SpiceError) as error:
        print("crossings: %s" % error, file=sys.stderr)
        return 1

    for crossing in CROSSINGS:
        figures = results[crossing.name]
        for figure in MEASURED:
            print("%s_%s = %.4f" % (figure, crossing.name, figures[figure]))
    for key, (value, where) in picked.items():
        print("%s = %.4f" % (key, value))
        print("crossings: %s from %s" % (key, where))
    return 0


if __name__ == "__main__":
    sys.exit(main())
