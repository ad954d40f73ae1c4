# ============================================================================
# trim.py   production trim procedure
# ============================================================================
"""Trim code from the monitor readings of one part at two supplies.

The law is evaluated on the measured references, the rail is read at the code
in force, and the code moves by the rounded difference in LSBs. AVDD is read
at the macro (MON_AVDD), not at the tester, because the pMOS reference is
referred to the macro's own supply.

The code comes from the readings at the first supply, the test supply. The
second supply only tells the references apart: vrefp follows AVDD and vrefn
does not, while at some corners their values lie within tens of millivolts of
each other, so a swap of MON_REFN and MON_REFP cannot be seen in one set.

    python3 -m gwalt.trim readings.csv
"""

import argparse
import csv
import math
import re
import sys
from collections.abc import Mapping

from gwalt import law as lawmodule

READINGS = ("mon_refn", "mon_refp", "mon_rail", "mon_avdd")
COLUMNS = READINGS + ("code",)
SUPPLIES = ("test supply", "second supply")

# reading windows about the typical values, wider than the process corners
REFN_WINDOW = 0.15
VSGP_WINDOW = 0.25
RAIL_WINDOW = (0.9, 1.8)

# The MON_AVDD window is wider than the 1.7 to 1.9 V supply range because the
# macro's AVDD sits tens of millivolts below the tester's.
AVDD_WINDOW = (1.6, 2.0)

# Slopes against MON_AVDD. A swap gives slopes of 1 and 0, and a 1 mV reading
# error moves a slope by at most 0.04 over the smallest supply step.
SUPPLY_STEP = 0.050
REFP_SLOPE  = (0.8, 1.2)
REFN_SLOPE  = 0.2


class TrimError(ValueError):
    """A reading or target that the procedure must refuse."""


# ============================================================================
# Readings
# ============================================================================

def _reading(readings, name, where):
    label = name.upper()
    if name not in readings or readings[name] is None or readings[name] == "":
        raise TrimError("%s: missing reading %s" % (where, label))
    try:
        value = float(readings[name])
    except (TypeError, ValueError):
        raise TrimError("%s: reading %s is not a number: %r" % (where, label, readings[name]))
    if not math.isfinite(value):
        raise TrimError("%s: reading %s is not finite" % (where, label))
    return value


def _values(readings, where):
    if not isinstance(readings, Mapping):
        raise TrimError("%s: no set of readings, got %r" % (where, readings))
    return {name: _reading(readings, name, where) for name in READINGS}


def _check_avdd(values, where):
    avdd = values["mon_avdd"]
    if not AVDD_WINDOW[0] <= avdd <= AVDD_WINDOW[1]:
        raise TrimError("%s: MON_AVDD %.4f V outside %.2f to %.2f V" % (where, avdd, *AVDD_WINDOW))


def _check_windows(values, law, where):
    refn = values["mon_refn"]
    rail = values["mon_rail"]
    vsgp = values["mon_avdd"] - values["mon_refp"]
    if abs(refn - law.vrefn_tt) > REFN_WINDOW:
        raise TrimError("%s: MON_REFN %.4f V more than %.0f mV from %.4f V"
                        % (where, refn, REFN_WINDOW * 1e3, law.vrefn_tt))
    if abs(vsgp - law.vsgp_tt) > VSGP_WINDOW:
        raise TrimError("%s: MON_AVDD - MON_REFP %.4f V more than %.0f mV from %.4f V"
                        % (where, vsgp, VSGP_WINDOW * 1e3, law.vsgp_tt))
    if not RAIL_WINDOW[0] <= rail <= RAIL_WINDOW[1]:
        raise TrimError("%s: MON_RAIL %.4f V outside %.2f to %.2f V" % (where, rail, *RAIL_WINDOW))


def _check_slopes(test, second):
    step = second["mon_avdd"] - test["mon_avdd"]
    if abs(step) < SUPPLY_STEP:
        raise TrimError("MON_AVDD %.4f and %.4f V are less than %.0f mV apart, too close to "
                        "tell MON_REFN from MON_REFP"
                        % (test["mon_avdd"], second["mon_avdd"], SUPPLY_STEP * 1e3))

    refn_slope = (second["mon_refn"] - test["mon_refn"]) / step
    if abs(refn_slope) >= REFN_SLOPE:
        raise TrimError("MON_REFN follows MON_AVDD (slope %.2f, limit %.1f in magnitude) although "
                        "vrefn is referred to AVSS, so MON_REFN and MON_REFP may be swapped"
                        % (refn_slope, REFN_SLOPE))

    refp_slope = (second["mon_refp"] - test["mon_refp"]) / step
    if not REFP_SLOPE[0] <= refp_slope <= REFP_SLOPE[1]:
        raise TrimError("MON_REFP does not follow MON_AVDD (slope %.2f, window %.1f to %.1f) "
                        "although vrefp is referred to AVDD, so MON_REFN and MON_REFP may be "
                        "swapped" % (refp_slope, *REFP_SLOPE))


# ============================================================================
# Procedure
# ============================================================================

def target_error(readings, law, where="readings"):
    """Rail minus the law on one set of measured references, in volts."""
    values = _values(readings, where)
    _check_avdd(values, where)
    _check_windows(values, law, where)
    vsgp = values["mon_avdd"] - values["mon_refp"]
    return values["mon_rail"] - law.rail(values["mon_refn"], vsgp)


def trim_code(test, second, code, law=None):
    """Code that brings the rail onto the law, from readings at two supplies taken at `code`."""
    law = law or lawmodule.load()
    sets = [_values(readings, where) for readings, where in zip((test, second), SUPPLIES)]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= lawmodule.CODE_MAX:
        raise TrimError("code in force %r is not 0 to %d" % (code, lawmodule.CODE_MAX))

    for values, where in zip(sets, SUPPLIES):
        _check_avdd(values, where)
    _check_slopes(*sets)
    for values, where in zip(sets, SUPPLIES):
        _check_windows(values, law, where)

    steps = -target_error(sets[0], law, SUPPLIES[0]) / law.lsb
    wanted = code + steps
    if not -0.5 <= wanted <= lawmodule.CODE_MAX + 0.5:
        raise TrimError("target code %.1f is outside 0 to %d" % (wanted, lawmodule.CODE_MAX))
    chosen = code + int(math.floor(steps + 0.5))
    return min(max(chosen, 0), lawmodule.CODE_MAX)


# ============================================================================
# Readings file
# ============================================================================

def read_part(path):
    """Readings at the test and the second supply, and the code in force, from a CSV file."""
    with open(path, newline="", encoding="utf-8-sig") as handle:
        rows = [row for row in csv.reader(handle) if any(cell.strip() for cell in row)]
    if not rows:
        raise TrimError("%s is empty" % path)

    header = [name.strip().lower() for name in rows[0]]
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise TrimError("%s repeats column %s" % (path, ", ".join(repeated)))
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TrimError("%s has no column %s" % (path, ", ".join(missing)))

    # one row a supply, the test supply first
    body = rows[1:]
    if len(body) != len(SUPPLIES):
        raise TrimError("%s needs one row of readings at each of %d supplies, found %d"
                        % (path, len(SUPPLIES), len(body)))
    sets = []
    for number, row in enumerate(body, start=1):
        if len(row) != len(header):
            raise TrimError("%s: row %d has %d cells against %d columns"
                            % (path, number, len(row), len(header)))
        sets.append(dict(zip(header, (cell.strip() for cell in row))))

    codes = [cells["code"] for cells in sets]
    for number, code in enumerate(codes, start=1):
        if not re.fullmatch(r"[0-9]+", code):
            raise TrimError("%s: row %d has code %r, not a whole number" % (path, number, code))
    if int(codes[0]) != int(codes[1]):
        raise TrimError("%s: code in force differs between the rows (%s and %s)"
                        % (path, codes[0], codes[1]))

    readings = [{name: cells[name] for name in READINGS} for cells in sets]
    return readings[0], readings[1], int(codes[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code from the monitor readings of one part")
    parser.add_argument("readings", help="CSV file, one row a supply with the test supply first, "
                                         "columns %s" % ", ".join(COLUMNS))
    args = parser.parse_args(argv)
    try:
        test, second, code = read_part(args.readings)
        chosen = trim_code(test, second, code)
    except (OSError, csv.Error, KeyError, ValueError) as error:
        print("trim: %s" % error, file=sys.stderr)
        return 1
    print(chosen)
    return 0


if __name__ == "__main__":
    sys.exit(main())
