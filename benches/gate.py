# ============================================================================
# gate.py   reference windows before a bench's figures
# ============================================================================
"""Print a bench's figures only when the references and the rail started.

A deck prints its operating readings as check_vrefn, check_vsgp (avdd - vrefp)
and check_vrail, and each figure as gate_NAME. When every reading lies in the
window of the process corner, the figures are printed again as NAME, which is
the only form that the specification rows read. A dead reference therefore
gives a row with no value, never a passing one.

A start-up bench names its settling figures and the reading each belongs to
(--settle settle_n_us=vrefn). A reading outside its window at the end of the
run has never settled, so its settling figure is printed as the run's length
(--run-us), which fails its row. The settling figure of a reading inside its
window is then printed as the deck measured it, and every other figure is
withheld.
"""

import argparse
import json
import math
import os
import re
import sys

from benches import eye, ringing
from gwalt import law as lawmodule

# Half widths of the windows (V) at a process corner, about the readings
# that the law was fitted on.
HALF_WIDTH = {"vrefn": 0.05, "vsgp": 0.06, "vrail": 0.08}

# A mismatch sample's references keep the corner windows (run signoff run,
# trim at tt, 30 samples: vrefn 0.864 to 0.889 V, avdd - vrefp 0.957 to
# 0.983 V). Its rail is held instead to the law on its own readings, within
# the trim range, because the regulator's and amplifiers' offsets move it
# from the fitted rail. A reference or rail at either supply lies 0.4 V or
# more outside.
MISMATCH_HALF_WIDTH = {"vrefn": HALF_WIDTH["vrefn"], "vsgp": HALF_WIDTH["vsgp"]}
MISMATCH_RAIL = 0.10
MISMATCH_SWITCH = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", re.I | re.M)
CHECKS = tuple(HALF_WIDTH)

LINE = re.compile(r"^\s*(check|gate)_(\w+)\s*=\s*(\S+)\s*$")


class GateError(ValueError):
    """The bench output cannot be gated."""


def parse(text):
    """Readings and gated figures from the deck's output."""
    checks, figures = {}, {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        kind, name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise GateError("%s_%s is not a number: %r" % (kind, name, raw))
        if not math.isfinite(value):
            raise GateError("%s_%s is not finite" % (kind, name))
        (checks if kind == "check" else figures)[name] = value
    return checks, figures


def centres(path=lawmodule.LAW_FILE):
    """Window centres per process: the fitted readings and the law's rail on them."""
    with open(path) as handle:
        readings = json.load(handle)["readings"]
    law = lawmodule.load(path)
    return {process: {"vrefn": value["vrefn"], "vsgp": value["vsgp"],
                      "vrail": law.rail(value["vrefn"], value["vsgp"])}
            for process, value in readings.items()}


def mismatch_run(deck_text):
    """True when the deck's header switches the kit's mismatch on."""
    values = set(MISMATCH_SWITCH.findall(deck_text))
    if not values:
        raise GateError("the deck sets no MC_MM_SWITCH, so its windows cannot be chosen")
    if len(values) > 1 or values - {"0", "1"}:
        raise GateError("the deck sets MC_MM_SWITCH to %s" % ", ".join(sorted(values)))
    return values == {"1"}


def windows_fail(checks, process, table=None, mismatch=False):
    """A list of the readings outside their windows; empty when all hold."""
    table = table or centres()
    if process not in table:
        raise GateError("no windows for process %r" % process)
    failures = []
    for name in CHECKS:
        if name not in checks:
            failures.append("%s was not printed" % name)
    if failures:
        return failures
    for name in CHECKS:
        centre, half = table[process][name], HALF_WIDTH[name]
        if mismatch and name == "vrail":
            centre = lawmodule.load().rail(checks["vrefn"], checks["vsgp"])
            half = MISMATCH_RAIL
        elif mismatch:
            half = MISMATCH_HALF_WIDTH[name]
        if abs(checks[name] - centre) > half:
            failures.append("%s = %.4f V outside %.3f +- %.3f V" % (name, checks[name], centre, half))
    return failures


def worst(figures, name):
    """figures with NAME set to the least of every NAME_<loop> figure."""
    prefix = name + "_"
    values = [value for key, value in figures.items() if key.startswith(prefix)]
    if not values:
        raise GateError("no %s_ figure was printed" % name)
    result = dict(figures)
    result[name] = min(values)
    return result


def never_settled(failures, settle, run_us):
    """The settling figures whose reading failed its window, each set to the run's length."""
    if run_us is None or not math.isfinite(run_us) or run_us <= 0:
        raise GateError("--settle needs the run's length in us (--run-us)")
    late = {}
    for name, reading in settle:
        if reading not in CHECKS:
            raise GateError("--settle %s=%s names no window reading" % (name, reading))
        if any(failure.startswith(reading + " ") for failure in failures):
            late[name] = run_us
    return late


def settle_pairs(texts):
    pairs = []
    for text in texts:
        name, _, reading = text.partition("=")
        if not name or not reading:
            raise GateError("--settle takes FIGURE=READING, not %r" % text)
        pairs.append((name, reading))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate a bench's figures on the reference windows")
    parser.add_argument("--log", default=None, help="deck output (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS"))
    parser.add_argument("--deck", default=None,
                        help="the deck that made the log (default: run.sp beside the log)")
    parser.add_argument("--eye", default=None, help="also measure the eye of this wrdata file")
    parser.add_argument("--ring", action="append", default=[], metavar="NAME=FILE",
                        help="measure the damping of the wrdata file FILE as NAME")
    parser.add_argument("--step", type=float, default=None, help="time of the step (s) for --ring")
    parser.add_argument("--threshold", type=float, default=None,
                        help="lobe threshold (V) for --ring")
    parser.add_argument("--settle", action="append", default=[], metavar="FIGURE=READING",
                        help="a settling figure (us) and the window reading it belongs to")
    parser.add_argument("--run-us", type=float, default=None,
                        help="the run's length (us), printed for a reading that never settled")
    parser.add_argument("--worst", action="append", default=[],
                        help="print NAME as the least of the NAME_<loop> figures")
    parser.add_argument("--gain-floor", type=float, default=None,
                        help="withhold pm_deg where loop_gain_db lies below this, in dB")
    args = parser.parse_args(argv)
    log = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(log) as handle:
            checks, figures = parse(handle.read())
        with open(args.deck or os.path.join(os.path.dirname(os.path.abspath(log)), "run.sp")) as handle:
            mismatch = mismatch_run(handle.read())
        failures = windows_fail(checks, args.process, mismatch=mismatch)
        settle = settle_pairs(args.settle)
        late = never_settled(failures, settle, args.run_us) if settle else {}
        for name, _ in settle:
            if name not in late and name not in figures:
                raise GateError("the deck printed no gate_%s" % name)
        if args.eye:
            path = args.eye if os.path.isabs(args.eye) else os.path.join(os.path.dirname(log), args.eye)
            times, values = eye.read_waveform(path)
            bits = eye.prbs.prbs7(eye.prbs.LENGTH * 2)
            value, delay = eye.opening(times, values, bits, 5e-9, eye.prbs.BIT_PERIOD,
                                       polarity=-1, first=eye.prbs.LENGTH)
            rise, fall, swing = eye.overshoot(times, values, bits, 5e-9, eye.prbs.BIT_PERIOD, delay,
                                              polarity=-1, first=eye.prbs.LENGTH)
            figures["eye_mv"] = value * 1e3
            figures["eye_delay_ps"] = delay * 1e12
            figures["swing_mv"] = swing * 1e3
            figures["overshoot_rise_pct"] = 100 * rise / swing
            figures["overshoot_fall_pct"] = 100 * fall / swing
        if args.ring:
            if args.step is None or args.threshold is None:
                raise GateError("--ring needs --step and --threshold")
            figures.update(ringing.measure(args.ring, os.path.dirname(os.path.abspath(log)),
                                           args.step, args.threshold))
        for name in args.worst:
            figures = worst(figures, name)
        if args.gain_floor is not None:
            if "loop_gain_db" not in figures:
                raise GateError("no loop_gain_db figure to hold against %.0f dB" % args.gain_floor)
            if figures["loop_gain_db"] < args.gain_floor:
                figures.pop("pm_deg", None)
                print("gate: loop gain %.1f dB below %.0f dB, phase margin withheld"
                      % (figures["loop_gain_db"], args.gain_floor))
    except (OSError, KeyError, ValueError, GateError, eye.EyeError, ringing.RingError) as error:
        print("gate: %s" % error, file=sys.stderr)
        return 1
    if not figures:
        print("gate: the deck printed no gate_ figure", file=sys.stderr)
        return 1
    if failures:
        for failure in failures:
            print("gate: window: %s" % failure)
        if not late:
            return 1
        # A reading that never settled fails its settling row by the run's
        # length; the figures of a reading inside its window still stand.
        for name, _ in settle:
            value = late.get(name, figures[name])
            print("gate: %s %s" % (name, "never settled, run's length" if name in late
                                   else "of a reading inside its window"))
            print("%s = %.6g" % (name, value))
        return 0
    for name, value in sorted(figures.items()):
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
