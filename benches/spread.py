# ============================================================================
# spread.py   bandwidth over transistor process, compensated and held
# ============================================================================
"""Bandwidth of the channel at tt, ss, ff, sf and fs, at 27 C and 1.8 V.

Only the transistor process moves: each header is the tt header with its
transistor corner replaced, so resistors and capacitors stay typical.

Each corner runs twice: with the rail that the compensation makes, and with
vset held at its tt value. The ratio of the largest to the smallest
bandwidth is printed for both, with the rail minus the law at each corner.
The held run starts from every node of the compensated run's operating point.
"""

import os
import sys

from benches import channel_deck, gate
from gwalt import corners, law as lawmodule, spice

CONDITIONS = ".temp 27\n.param vdd=1.8\n.param dvdd=1.8\n"
FIGURES = ("vrefn", "vsgp", "vrail", "vset", "zt_dbohm", "bw_mhz")


def main():
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        with open(header_path) as handle:
            base = corners.strip_conditions(handle.read())
        law = lawmodule.load()
        results = {}
        for process in corners.PROCESSES:
            header = corners.variant(base, process) + CONDITIONS
            results[process] = spice.run(
                channel_deck.deck(header, netlist, channel_deck.BANDWIDTH,
                                  analysis="op\n" + channel_deck.WRITE_NODES
                                  % ("nodes_%s.ic" % process)),
                folder, "comp_" + process, FIGURES)
            failures = gate.windows_fail(results[process], process)
            if failures:
                raise spice.SpiceError("%s: %s" % (process, "; ".join(failures)))
        held = results["tt"]["vset"]
        for process in corners.PROCESSES:
            header = corners.variant(base, process) + CONDITIONS
            nodeset = channel_deck.nodes_written(folder, "nodes_%s.ic" % process,
                                                 "nodeset_%s.inc" % process)
            results[process]["held"] = spice.run(
                channel_deck.deck(header, netlist, channel_deck.BANDWIDTH,
                                  top_text=channel_deck.held_top(held), nodeset=nodeset),
                folder, "held_" + process, FIGURES)["bw_mhz"]
    except (OSError, KeyError, ValueError, spice.SpiceError) as error:
        print("spread: %s" % error, file=sys.stderr)
        return 1

    for process in corners.PROCESSES:
        figures = results[process]
        error = figures["vrail"] - law.rail(figures["vrefn"], figures["vsgp"])
        print("bw_mhz_%s = %.1f" % (process, figures["bw_mhz"]))
        print("bw_uncomp_mhz_%s = %.1f" % (process, figures["held"]))
        print("rail_%s = %.4f" % (process, figures["vrail"]))
        print("rail_minus_law_mv_%s = %.2f" % (process, error * 1e3))
    compensated = [results[process]["bw_mhz"] for process in corners.PROCESSES]
    held = [results[process]["held"] for process in corners.PROCESSES]
    print("bw_ratio = %.4f" % (max(compensated) / min(compensated)))
    print("bw_ratio_uncomp = %.4f" % (max(held) / min(held)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
