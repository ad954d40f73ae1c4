# ============================================================================
# test_channel_deck.py   operating points handed from one run to the next
# ============================================================================
import pytest

from benches import channel_deck
from gwalt import spice

WRITTEN = """* Intermediate Transient Solution
* Circuit: gwalt channel run
* Recorded at simulation time: 0
.ic v(supply) = 1.8
.ic v(xh.xtop.vrefn) = 0.877545
.ic v(xh.xtop.xsum.xnet.net_42_985_49_92) = -3.16352e-08
"""


def written(tmp_path, text):
    (tmp_path / "nodes.ic").write_text(text)
    return str(tmp_path)


def test_each_node_becomes_a_nodeset(tmp_path):
    path = channel_deck.nodes_written(written(tmp_path, WRITTEN), "nodes.ic", "nodeset.inc")
    lines = [line for line in open(path).read().splitlines() if not line.startswith("*")]
    assert lines == [".nodeset v(supply)=1.8",
                     ".nodeset v(xh.xtop.vrefn)=0.877545",
                     ".nodeset v(xh.xtop.xsum.xnet.net_42_985_49_92)=-3.16352e-08"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        channel_deck.nodes_written(str(tmp_path), "nodes.ic", "nodeset.inc")


@pytest.mark.parametrize("text", [
    "* only comments\n",
    WRITTEN + ".ic v(out) = 0.5V\n",
    WRITTEN + ".ic v(out) 0.5\n",
    WRITTEN + ".ic v(out) = nan\n",
    WRITTEN.replace(".ic v(supply)", ".ic i(supply)"),
])
def test_garbled_or_empty_file_fails(tmp_path, text):
    with pytest.raises(spice.SpiceError):
        channel_deck.nodes_written(written(tmp_path, text), "nodes.ic", "nodeset.inc")


def test_deck_takes_the_written_nodeset_in_place_of_the_references(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gwalt_core vrail avss in out ref\n.ends\n")
    text = channel_deck.deck("* header", str(netlist), "", nodeset="/run/nodeset.inc")
    assert ".include /run/nodeset.inc" in text.splitlines()
    assert "benches/nodeset.inc" not in text
    assert "benches/nodeset.inc" in channel_deck.deck("* header", str(netlist), "")
