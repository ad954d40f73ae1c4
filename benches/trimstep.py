# ============================================================================
# trimstep.py   rail steps of codes loaded through the register
# ============================================================================
"""Codes loaded through gwalt_ctrl, held until the rail settles.

The part is held in reset (code 16) from the operating point, which the
co-simulated register leaves at code 0, until the rail has settled. At ss the
rail comes within 0.1 mV of its final value 12 to 14.6 us after each step of
this sequence (design notes 1.42), so each code is held for 15 us and the
settling check below refuses a reading that is still moving. Then
reset is released with TRIM_LOAD high, and each code of CODES is put on TRIM
and loaded by one clock edge. The rail is read just before the next code
arrives. Each step is held to the trim procedure's own model of the
actuator, rail(code) = rail(16) + (code - 16) LSB with the design LSB, and
trim_step_error_lsb is the worst miss in LSB.
"""

import math
import os
import re
import sys

from benches import channel_deck, gate
from gwalt import law as lawmodule, spice

# Five-bit patterns that differ from their own reversal, each reaching a
# different bit of the ladder.
CODES = (2, 6, 19, 23)

# tester sequence (s)
RESET_READ = 15e-6
RELEASE = 15.2e-6
FIRST_EDGE = 16e-6
HOLD = 15e-6
LEAD = 0.5e-6
READ_AHEAD = 0.1e-6
CLOCK_HIGH = 0.5e-6
EDGE = 2e-9
STEP = "20n"
# ngspice caps its time step at STEP unless told otherwise. The rail settles
# with a time constant near 1.8 us, and steps of at most 250 ns give the
# same readings to 2 uV in a third of the time (design notes 1.42).
MAX_STEP = "250n"

# A rail still moving by more than this over the last SETTLE_WINDOW before a
# reading has not settled (fraction of an LSB).
SETTLE_WINDOW = 2e-6
SETTLE_LSB = 0.05

HARNESS = channel_deck.HARNESS
TESTER = {
    "trim": re.compile(r"^vtrim([0-4])\s+drive\1\s+0\s+.*$", re.M),
    "rst_n": re.compile(r"^vrst_n\s+drive_rst_n\s+0\s+.*$", re.M),
    "clk": re.compile(r"^vclk\s+drive_clk\s+0\s+.*$", re.M),
    "trim_load": re.compile(r"^vtrim_load\s+drive_trim_load\s+0\s+.*$", re.M),
}
SOURCE_COUNT = {"trim": 5, "rst_n": 1, "clk": 1, "trim_load": 1}


class StepError(ValueError):
    """Rail readings that cannot give a step error."""


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def step_errors(rails, reset_rail, lsb, reset_code=lawmodule.CODE_CENTRE):
    """Each code's miss from rail(16) + (code - 16) LSB, in LSB.

    `rails` maps code to the settled rail (V), `reset_rail` is the rail at
    the reset code and `lsb` the design LSB at the rail (V).
    """
    if not rails:
        raise StepError("no loaded code was read")
    if not (isinstance(lsb, (int, float)) and math.isfinite(lsb) and lsb > 0):
        raise StepError("the LSB must be a positive number, not %r" % (lsb,))
    if not (isinstance(reset_rail, (int, float)) and math.isfinite(reset_rail)):
        raise StepError("the rail at the reset code is not a number: %r" % (reset_rail,))
    errors = {}
    for code, rail in rails.items():
        if not (isinstance(rail, (int, float)) and math.isfinite(rail)):
            raise StepError("the rail at code %s is not a number: %r" % (code, rail))
        if code == reset_code:
            raise StepError("code %d is the reset code and shows no step" % code)
        expected = reset_rail + (code - reset_code) * lsb
        errors[code] = (rail - expected) / lsb
    return errors


def worst_error(errors):
    """The code with the largest miss, and that miss in LSB with its sign."""
    if not errors:
        raise StepError("no step error to judge")
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, errors[code]


# ----------------------------------------------------------------------------
# Tester sequence
# ----------------------------------------------------------------------------

def schedule(codes=CODES):
    """Times (s) at which each code arrives on TRIM, is clocked and is read."""
    plan = []
    for index, code in enumerate(codes):
        edge = FIRST_EDGE + index * HOLD
        plan.append({"code": code, "arrive": edge - LEAD, "edge": edge,
                     "read": edge + HOLD - LEAD - READ_AHEAD})
    return plan


def pwl(points):
    return "pwl(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def level_steps(levels, start_level):
    """PWL points of a level that changes at the given times with real edges."""
    points = [(0.0, start_level)]
    for time, level in levels:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def harness_with_tester(dvdd, plan, reset_code=lawmodule.CODE_CENTRE):
    """The harness text with TRIM, RST_N, CLK and TRIM_LOAD driven by the sequence."""
    with open(os.path.join(spice.ROOT, HARNESS)) as handle:
        text = handle.read()
    for name, pattern in TESTER.items():
        found = len(pattern.findall(text))
        if found != SOURCE_COUNT[name]:
            raise spice.SpiceError("%s holds %d %s sources, expected %d"
                                   % (HARNESS, found, name, SOURCE_COUNT[name]))

    def trim_line(match):
        bit = int(match.group(1))
        start = dvdd * ((reset_code >> bit) & 1)
        levels = [(step["arrive"], dvdd * ((step["code"] >> bit) & 1)) for step in plan]
        return "vtrim%d drive%d 0 %s" % (bit, bit, pwl(level_steps(levels, start)))

    clock = []
    for step in plan:
        clock += [(step["edge"], dvdd), (step["edge"] + CLOCK_HIGH, 0.0)]
    text = TESTER["trim"].sub(trim_line, text)
    text = TESTER["rst_n"].sub("vrst_n drive_rst_n 0 %s"
                               % pwl(level_steps([(RELEASE, dvdd)], 0.0)), text)
    text = TESTER["clk"].sub("vclk drive_clk 0 %s" % pwl(level_steps(clock, 0.0)), text)
    text = TESTER["trim_load"].sub("vtrim_load drive_trim_load 0 %s"
                                   % pwl(level_steps([(RELEASE, dvdd)], 0.0)), text)
    return text


def rail_readout(plan):
    lines = ["meas tran rail_reset find v(xh.xtop.vrail) at=%g" % RESET_READ,
             "meas tran rail_reset_early find v(xh.xtop.vrail) at=%g" % (RESET_READ - SETTLE_WINDOW)]
    for step in plan:
        code = step["code"]
        lines.append("meas tran rail_%d find v(xh.xtop.vrail) at=%g" % (code, step["read"]))
        lines.append("meas tran rail_%d_early find v(xh.xtop.vrail) at=%g"
                     % (code, step["read"] - SETTLE_WINDOW))
    names = ["rail_reset", "rail_reset_early"]
    for step in plan:
        names += ["rail_%d" % step["code"], "rail_%d_early" % step["code"]]
    lines += ['echo "%s = $&%s"' % (name, name) for name in names]
    return "\n".join(lines), names


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder, process = channel_deck.bench_inputs()
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        law = lawmodule.load()
        plan = schedule()
        control, names = rail_readout(plan)
        end = plan[-1]["read"] + READ_AHEAD
        deck = channel_deck.deck(header, netlist, control, register="cosim",
                                 analysis="tran %s %g 0 %s" % (STEP, end, MAX_STEP),
                                 harness_text=harness_with_tester(dvdd, plan),
                                 read_at=RESET_READ)
        figures = spice.run(deck, folder, "trimstep", channel_deck.FIGURE_NAMES + tuple(names))
        failures = gate.windows_fail(figures, process)
        if failures:
            raise spice.SpiceError("in reset: %s" % "; ".join(failures))
        for key in ["reset"] + [str(step["code"]) for step in plan]:
            drift = abs(figures["rail_%s" % key] - figures["rail_%s_early" % key])
            if drift > SETTLE_LSB * law.lsb:
                raise spice.SpiceError("the rail at %s still moved %.3f mV in the last %g us"
                                       % (key, drift * 1e3, SETTLE_WINDOW * 1e6))
        rails = {step["code"]: figures["rail_%d" % step["code"]] for step in plan}
        errors = step_errors(rails, figures["rail_reset"], law.lsb)
        code, error = worst_error(errors)
    except (OSError, KeyError, ValueError, spice.SpiceError, gate.GateError) as error:
        print("trimstep: %s" % error, file=sys.stderr)
        return 1

    print("lsb_design_mv = %.3f" % (law.lsb * 1e3))
    print("rail_reset_v = %.5f" % figures["rail_reset"])
    for step in plan:
        print("step_error_lsb_code%d = %.4f" % (step["code"], errors[step["code"]]))
    print("worst_code = %d" % code)
    print("trim_step_error_lsb = %.4f" % abs(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
