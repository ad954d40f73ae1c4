# ============================================================================
# trim.py   production trim of one mismatch sample
# ============================================================================
"""The tester's sequence on one part, with gwalt_ctrl in co-simulation.

The supply reaches the macro through 2 ohm shared with 10 mA of other
receiver blocks, so the macro's own AVDD sits below the tester's. The part is
read at the reset code 16, at the test supply and 100 mV away, in one run of
two operating points, and the procedure returns the code. A transient then
starts the co-simulated register in reset, reads its outputs there, releases
the reset with that code on TRIM and gives one clock edge, so the register
itself sets the ladder. The rail error is the rail minus the law evaluated on
the reference outputs, before and after trim.

The bandwidth is an ac run at the code that the register applied, read back
from its outputs, because a d_cosim instance runs one analysis only. A last
run holds vset at the tt set point, so that the TIA's and regulator's own
spread can be told from the references'. Every run at the test supply must
show the same reference voltages, which shows that they carry the same
mismatch draw.

The two readings at the reset code share one run, and the ac runs start
from every node of its first operating point (design notes 1.42).
"""

import os
import sys

from benches import channel_deck, gate
from gwalt import law as lawmodule, spice, trim

FIGURES = ("vrefn", "vsgp", "vrail", "avdd", "mon_refn", "mon_refp", "mon_rail", "mon_avdd")
REGISTER = tuple("q%d" % bit for bit in (4, 3, 2, 1, 0))
OTHER_BLOCKS = "iothers avdd 0 10m"
SAME_DRAW = 0.2e-3
SAME_RAIL = 1e-3
BANDWIDTH = ("zt_dbohm", "bw_mhz")

# four-unit divider with the error amplifier on its middle tap
RAIL_PER_VSET = 2.0

# second supply of the swap check, towards the middle of 1.7 to 1.9 V
SUPPLY_STEP = 0.1
SUPPLY_MIDDLE = 1.8

# tester sequence (s): the register's outputs are read in reset just before
# the release, and every figure 12 us after the clock edge that loads the code
READ_IN_RESET = 0.9e-6
RELEASE = 1e-6
EDGE = 2e-6
READ_TRIMMED = 14e-6
STEP = "20n"
# steps of at most 250 ns, as in benches/trimstep.py
MAX_STEP = "250n"

# The solution at the reset code and the test supply starts the ac runs'
# operating points; the co-simulated transient starts from code 0 and is
# slower from it.
NODES_WRITTEN = "nodes_code16.ic"
NODESET = "nodeset_code16.inc"

# a rail still moving by more than this over the last 2 us before the
# trimmed reading has not settled (V)
SETTLE_WINDOW = 2e-6
SETTLE_RAIL = 0.3e-3


def bits(code):
    return tuple((code >> shift) & 1 for shift in (4, 3, 2, 1, 0))


def applied_code(levels, supply):
    """The code on the register's outputs, each bit within 10% of a rail."""
    code = 0
    for name in REGISTER:
        level = levels[name] / supply
        if level > 0.9:
            bit = 1
        elif level < 0.1:
            bit = 0
        else:
            raise spice.SpiceError("register output %s at %.3f V is not a logic level"
                                   % (name, levels[name]))
        code = 2 * code + bit
    return code


def register_readout(read_at):
    lines = ["meas tran %s find v(xh.xtop.%s) at=%g" % (name, name, read_at) for name in REGISTER]
    lines += ['echo "%s = $&%s"' % (name, name) for name in REGISTER]
    return "\n".join(lines)


def trimmed_readout():
    """The register in reset before the release, and the rail's drift before the reading."""
    lines = ["meas tran reset_%s find v(xh.xtop.%s) at=%g" % (name, name, READ_IN_RESET)
             for name in REGISTER]
    lines += ['echo "reset_%s = $&reset_%s"' % (name, name) for name in REGISTER]
    lines += ["meas tran rail_early find wave_vrail at=%g" % (READ_TRIMMED - SETTLE_WINDOW),
              'echo "rail_early = $&rail_early"']
    return "\n".join([register_readout(READ_TRIMMED)] + lines)


def second_supply(supply):
    return supply - SUPPLY_STEP if supply > SUPPLY_MIDDLE - 1e-6 else supply + SUPPLY_STEP


def main():
    try:
        header, netlist, folder, process = channel_deck.bench_inputs()
        supply = float(os.environ["SIGNOFF_VDD"])
        law = lawmodule.load()
        mismatch = gate.mismatch_run(header)
        start = lawmodule.CODE_CENTRE

        # readings at the reset code at the test supply, then at the second
        both = spice.run(channel_deck.deck(header, netlist, "", bits(start),
                                           extra=OTHER_BLOCKS,
                                           analysis="op\n%s\n%s\nalter vsupply dc=%g\nop"
                                           % (channel_deck.WRITE_NODES % NODES_WRITTEN,
                                              channel_deck.operating_readings("test_"),
                                              second_supply(supply))),
                         folder, "readings", tuple("test_" + name for name in FIGURES) + FIGURES)
        nodeset = channel_deck.nodes_written(folder, NODES_WRITTEN, NODESET)
        before = {name: both["test_" + name] for name in FIGURES}
        other = {name: both[name] for name in FIGURES}
        for run, figures in (("second supply", other), ("test supply", before)):
            failures = gate.windows_fail(figures, process, mismatch=mismatch)
            if failures:
                raise spice.SpiceError("%s: %s" % (run, "; ".join(failures)))
        code = trim.trim_code(before, other, start, law)

        # trimmed by the register, which is read in reset first
        in_reset = tuple("reset_" + name for name in REGISTER)
        after = spice.run(channel_deck.deck(header, netlist, trimmed_readout(),
                                            bits(code), extra=OTHER_BLOCKS, register="cosim",
                                            analysis="tran %s %g 0 %s"
                                            % (STEP, READ_TRIMMED, MAX_STEP),
                                            harness_params="release=%g edge=%g" % (RELEASE, EDGE),
                                            read_at=READ_TRIMMED),
                          folder, "posttrim", FIGURES + REGISTER + in_reset + ("rail_early",))
        in_force = applied_code({name: after["reset_" + name] for name in REGISTER}, supply)
        if in_force != start:
            raise spice.SpiceError("the register holds code %d in reset, not %d"
                                   % (in_force, start))
        drift = abs(after["vrail"] - after["rail_early"])
        if drift > SETTLE_RAIL:
            raise spice.SpiceError("the trimmed rail still moved %.3f mV in the last %g us"
                                   % (drift * 1e3, SETTLE_WINDOW * 1e6))
        applied = applied_code(after, supply)
        response = spice.run(channel_deck.deck(header, netlist, channel_deck.BANDWIDTH,
                                               bits(applied), extra=OTHER_BLOCKS, nodeset=nodeset),
                             folder, "bandwidth", FIGURES + BANDWIDTH)
        held = spice.run(channel_deck.deck(header, netlist, channel_deck.BANDWIDTH, bits(applied),
                                           top_text=channel_deck.held_top(law.v0 / RAIL_PER_VSET),
                                           extra=OTHER_BLOCKS, nodeset=nodeset),
                         folder, "held", FIGURES + BANDWIDTH)
        for run, figures in (("posttrim", after), ("bandwidth", response), ("held", held)):
            for name in ("vrefn", "vsgp"):
                if abs(figures[name] - before[name]) > SAME_DRAW:
                    raise spice.SpiceError("%s moved %.2f mV in the %s run, not the same draw"
                                           % (name, (figures[name] - before[name]) * 1e3, run))
        if abs(response["vrail"] - after["vrail"]) > SAME_RAIL:
            raise spice.SpiceError("the ac run's rail is %.2f mV from the trimmed transient's"
                                   % ((response["vrail"] - after["vrail"]) * 1e3))
    except (OSError, KeyError, ValueError, spice.SpiceError, gate.GateError) as error:
        print("trim: %s" % error, file=sys.stderr)
        return 1

    pretrim = before["vrail"] - law.rail(before["vrefn"], before["vsgp"])
    posttrim = after["vrail"] - law.rail(after["vrefn"], after["vsgp"])
    step = other["mon_avdd"] - before["mon_avdd"]
    print("refn_supply_slope = %.4f" % ((other["mon_refn"] - before["mon_refn"]) / step))
    print("refp_supply_slope = %.4f" % ((other["mon_refp"] - before["mon_refp"]) / step))
    print("code_in_reset = %d" % in_force)
    print("trim_code = %d" % code)
    print("code_applied = %d" % applied)
    print("avdd_drop_mv = %.2f" % ((supply - before["avdd"]) * 1e3))
    print("rail_error_pretrim_mv = %.3f" % (pretrim * 1e3))
    print("rail_error_mv = %.3f" % (posttrim * 1e3))
    print("trim_margin_codes = %d" % min(code, lawmodule.CODE_MAX - code))
    print("vrefn_mv = %.2f" % (before["vrefn"] * 1e3))
    print("vsgp_mv = %.2f" % (before["vsgp"] * 1e3))
    print("bw_mhz = %.2f" % response["bw_mhz"])
    print("bw_held_mhz = %.2f" % held["bw_mhz"])
    print("rail_held_v = %.4f" % held["vrail"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
