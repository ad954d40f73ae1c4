# ============================================================================
# trim.py   production trim procedure
# ============================================================================
"""Trim code from the monitor readings of one part.

The law is evaluated on the measured references, the rail is read at the code
in force, and the code moves by the rounded difference in LSBs. AVDD is read
at the macro (MON_AVDD), not at the tester, because the pMOS reference is
referred to the macro's own supply.
"""

import argparse
import math
import sys

from gwalt import law as lawmodule

READINGS = ("mon_refn", "mon_refp", "mon_rail", "mon_avdd")

# reading windows about the typical values, wider than the process corners
REFN_WINDOW = 0.15
VSGP_WINDOW = 0.25
RAIL_WINDOW = (0.9, 1.8)
AVDD_WINDOW = (1.6, 2.0)


class TrimError(ValueError):
    """A reading or target that the procedure must refuse."""


def _reading(readings, name):
    if name not in readings or readings[name] is None:
        raise TrimError("missing reading %s" % name)
    try:
        value = float(readings[name])
    except (TypeError, ValueError):
        raise TrimError("reading %s is not a number: %r" % (name, readings[name]))
    if not math.isfinite(value):
        raise TrimError("reading %s is not finite" % name)
    return value


def target_error(readings, law):
    """Rail minus the law on the measured references, in volts."""
    refn = _reading(readings, "mon_refn")
    refp = _reading(readings, "mon_refp")
    rail = _reading(readings, "mon_rail")
    avdd = _reading(readings, "mon_avdd")
    vsgp = avdd - refp
    if not AVDD_WINDOW[0] <= avdd <= AVDD_WINDOW[1]:
        raise TrimError("MON_AVDD %.4f V outside %.2f to %.2f V" % (avdd, *AVDD_WINDOW))
    if abs(refn - law.vrefn_tt) > REFN_WINDOW:
        raise TrimError("MON_REFN %.4f V more than %.0f mV from %.4f V"
                        % (refn, REFN_WINDOW * 1e3, law.vrefn_tt))
    if abs(vsgp - law.vsgp_tt) > VSGP_WINDOW:
        raise TrimError("AVDD - MON_REFP %.4f V more than %.0f mV from %.4f V"
                        % (vsgp, VSGP_WINDOW * 1e3, law.vsgp_tt))
    if not RAIL_WINDOW[0] <= rail <= RAIL_WINDOW[1]:
        raise TrimError("MON_RAIL %.4f V outside %.2f to %.2f V" % (rail, *RAIL_WINDOW))
    return rail - law.rail(refn, vsgp)


def trim_code(readings, code, law=None):
    """Code that brings the rail onto the law, from readings taken at `code`."""
    law = law or lawmodule.load()
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= lawmodule.CODE_MAX:
        raise TrimError("code in force %r is not 0 to %d" % (code, lawmodule.CODE_MAX))
    steps = -target_error(readings, law) / law.lsb
    wanted = code + steps
    if not -0.5 <= wanted <= lawmodule.CODE_MAX + 0.5:
        raise TrimError("target code %.1f is outside 0 to %d" % (wanted, lawmodule.CODE_MAX))
    chosen = code + int(math.floor(steps + 0.5))
    return min(max(chosen, 0), lawmodule.CODE_MAX)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code from monitor readings")
    for name in READINGS:
        parser.add_argument("--" + name.replace("_", "-"), type=float, required=True)
    parser.add_argument("--code", type=int, required=True, help="code in force")
    args = parser.parse_args(argv)
    readings = {name: getattr(args, name) for name in READINGS}
    try:
        print(trim_code(readings, args.code))
    except TrimError as error:
        print("trim: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
