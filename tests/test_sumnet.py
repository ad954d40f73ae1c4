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


# The solver now keeps every slope inside gwalt_sumnet's rows, so an 8 mV
# aim below V0 finds no counts. The case stays as a listed miss.
@pytest.mark.xfail(strict=True, raises=ValueError,
                   reason="an 8 mV aim under V0 is past gwalt_sumnet's K row, so no counts are found")
def test_counts_aim_under_v0_by_an_8_mv_offset():
    counts = sumnet.solve(LAW, offset=8e-3)
    assert sumnet.rail_error(counts, LAW) == pytest.approx(-8e-3, abs=1e-3)


def test_counts_aim_under_v0_by_the_offset():
    counts = sumnet.solve(LAW, offset=2e-3)
    assert sumnet.rail_error(counts, LAW) == pytest.approx(-2e-3, abs=1e-3)
    assert sumnet.within_rows(sumnet.realised(counts), LAW)


def test_an_offset_past_the_rows_finds_no_counts():
    with pytest.raises(ValueError):
        sumnet.solve(LAW, offset=8e-3)


def test_tap_source_lowers_the_lsb_and_raises_k():
    counts = {"f": 4, "p": 8, "k": 27.75, "x": 39, "n": 4, "a": 4, "t": 25, "g": 3}
    drawn = sumnet.realised(counts)
    longer = sumnet.realised(dict(counts, t=25 + sumnet.TAP_SOURCE))
    assert drawn["lsb"] < sumnet.realised(dict(counts, t=24))["lsb"]
    assert longer["lsb"] < drawn["lsb"] and longer["k"] > drawn["k"]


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


def test_table_gives_each_branch_its_pieces():
    counts = {"f": 2.75, "p": 5, "k": 28.75, "x": 22.25, "n": 13.5, "a": 5.75, "t": 39.5, "g": 3.5}
    rows = [line.split() for line in sumnet.table(counts).splitlines() if not line.startswith("#")]
    assert [row[0] for row in rows] == [letter for letter, *_ in sumnet.BRANCHES]
    assert rows[0] == ["f", "sum_out", "sum_inn", "2", "1", "1"]
    assert rows[1] == ["p", "refp_buf", "sum_inn", "5", "0", "0"]
    assert rows[3] == ["x", "sum_inn", "avss", "22", "0", "1"]
    assert rows[6] == ["t", "tap", "sum_inp", "39", "1", "0"]


def test_table_pieces_make_the_branch_lines():
    for count in (3, 3.25, 3.5, 3.75):
        whole, pair, quad = sumnet.parts(count)
        assert whole + pair / 2 + quad / 4 == count
        assert len(sumnet.branch("g", "sum_inp", "avss", count)) == whole + 2 * pair + 4 * quad


def test_committed_table_is_the_generated_one():
    with open(sumnet.TABLE) as handle:
        assert handle.read() == sumnet.table(sumnet.solve(law.load()))
