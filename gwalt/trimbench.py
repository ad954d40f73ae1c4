# ============================================================================
# trimbench.py   production trim of one mismatch sample
# ============================================================================
"""Two runs of one part: read at code 16, trim, and read again at the new code.

The supply reaches the macro through 2 ohm shared with 10 mA of other
receiver blocks, so the macro's own AVDD sits below the tester's. The rail
error is the rail minus the law evaluated on the reference outputs, both
before and after trim. The trimmed run also measures the channel's
bandwidth, and a third run holds vset at the tt set point, so that the
TIA's and regulator's own spread can be told from the references'. Every
run must show the same reference voltages, which shows that they carry the
same mismatch draw.
"""

import os
import sys

from gwalt import channel_deck, gate, law as lawmodule, spice, trim

FIGURES = ("vrefn", "vsgp", "vrail", "avdd", "mon_refn", "mon_refp", "mon_rail", "mon_avdd")
OTHER_BLOCKS = "iothers avdd 0 10m"
SAME_DRAW = 0.2e-3
BANDWIDTH = ("zt_dbohm", "bw_mhz")

# four-unit divider with the error amplifier on its middle tap
RAIL_PER_VSET = 2.0


def bits(code):
    return tuple((code >> shift) & 1 for shift in (4, 3, 2, 1, 0))


def main():
    try:
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        process = os.environ.get("SIGNOFF_PROCESS", "tt")
        law = lawmodule.load()

        start = lawmodule.CODE_CENTRE
        before = spice.run(channel_deck.deck(header, netlist, "", bits(start), extra=OTHER_BLOCKS),
                           folder, "pretrim", FIGURES)
        failures = gate.windows_fail(before, process, mismatch=gate.mismatch_run(header))
        if failures:
            raise spice.SpiceError("; ".join(failures))
        code = trim.trim_code(before, start, law)
        after = spice.run(channel_deck.deck(header, netlist, channel_deck.BANDWIDTH, bits(code),
                                            extra=OTHER_BLOCKS),
                          folder, "posttrim", FIGURES + BANDWIDTH)
        held = spice.run(channel_deck.deck(header, netlist, channel_deck.BANDWIDTH, bits(code),
                                           top_text=channel_deck.held_top(law.v0 / RAIL_PER_VSET),
                                           extra=OTHER_BLOCKS),
                         folder, "held", FIGURES + BANDWIDTH)
        for run, figures in (("posttrim", after), ("held", held)):
            for name in ("vrefn", "vsgp"):
                if abs(figures[name] - before[name]) > SAME_DRAW:
                    raise spice.SpiceError("%s moved %.2f mV in the %s run, not the same draw"
                                           % (name, (figures[name] - before[name]) * 1e3, run))
    except (OSError, KeyError, ValueError, spice.SpiceError, gate.GateError) as error:
        print("trim: %s" % error, file=sys.stderr)
        return 1

    pretrim = before["vrail"] - law.rail(before["vrefn"], before["vsgp"])
    posttrim = after["vrail"] - law.rail(after["vrefn"], after["vsgp"])
    print("trim_code = %d" % code)
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print("avdd_drop_mv = %.2f" % ((supply - before["avdd"]) * 1e3))
    print("rail_error_pretrim_mv = %.3f" % (pretrim * 1e3))
    print("rail_error_mv = %.3f" % (posttrim * 1e3))
    print("trim_margin_codes = %d" % min(code, lawmodule.CODE_MAX - code))
    print("vrefn_mv = %.2f" % (before["vrefn"] * 1e3))
    print("vsgp_mv = %.2f" % (before["vsgp"] * 1e3))
    print("bw_mhz = %.2f" % after["bw_mhz"])
    print("bw_held_mhz = %.2f" % held["bw_mhz"])
    print("rail_held_v = %.4f" % held["vrail"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
