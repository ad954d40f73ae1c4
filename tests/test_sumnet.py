# ============================================================================
# test_sumnet.py   summing network counts
# ============================================================================
import pytest

from gwalt import law, sumnet

LAW = law.Law(v0=1.35, ntau=0.52, ptau=0.92, vrefn_tt=0.89, vsgp_tt=1.06, lsb=0.006)


def test_solved_counts_realise_the_law():
    counts = sumnet.solve(LAW, offset=0.0)
    got = sumnet.realised(counts)
    assert got["ntau"] == pytest.approx(LAW.ntau, rel=0.01)
    assert got["ptau"] == pytest.approx(LAW.ptau, rel=0.01)
    assert got["lsb"] == pytest.approx(LAW.lsb, rel=0.01)
    assert abs(got["avdd"]) < 0.01
    assert abs(sumnet.rail_error(counts, LAW)) < 0.5e-3
    assert all(value * 4 == int(value * 4) for value in counts.values())


def test_counts_aim_under_v0_by_the_offset():
    counts = sumnet.solve(LAW, offset=8e-3)
    assert sumnet.rail_error(counts, LAW) == pytest.approx(-8e-3, abs=1e-3)


def test_realised_matches_a_hand_case():
    counts = {"f": 4, "p": 8, "k": 27.75, "x": 39, "n": 4, "a": 4, "t": 25, "g": 3}
    got = sumnet.realised(counts)
    assert got["ptau"] == pytest.approx(1.0)
    assert got["ntau"] == pytest.approx(1.0, abs=0.01)
    assert got["lsb"] == pytest.approx(0.006, rel=0.02)


def test_branch_builds_the_fraction_from_pair_and_quad():
    lines = sumnet.branch("k", "vbg_buf", "sum_inn", 2.75)
    assert len(lines) == 2 + 2 + 4
    assert lines[0].split()[1] == "vbg_buf" and lines[-1].split()[2] == "sum_inn"


def test_committed_network_is_the_generated_one():
    with open(sumnet.NETLIST) as handle:
        text = handle.read()
    counts = sumnet.solve(law.load())
    assert sumnet.section(counts, law.load()) in text


def test_netlist_without_markers_is_refused():
    with pytest.raises(ValueError):
        sumnet.rewrite("* no markers\n", "x")
