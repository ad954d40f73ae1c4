# ============================================================================
# test_prbs.py   PRBS patterns and the channel deck's source
# ============================================================================
import os

import pytest

from benches import prbs
from gwalt import spice


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert max(len(run) for run in "".join(map(str, bits)).split("0")) == 7


def test_zero_seed_is_refused():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_prbs15_period_balance_and_runs():
    bits = prbs.prbs15(2 * prbs.LENGTH15)
    assert bits[:prbs.LENGTH15] == bits[prbs.LENGTH15:]
    # 32767 = 7 * 31 * 151, so no shorter period divides it
    for period in (7 * 31, 7 * 151, 31 * 151):
        assert bits[:period] != bits[period:2 * period]
    assert sum(bits[:prbs.LENGTH15]) == 16384
    # two periods, so that a run across the period boundary is whole
    text = "".join(map(str, bits))
    assert max(len(run) for run in text.split("0")) == 15
    assert max(len(run) for run in text.split("1")) == 14


def test_prbs15_seed_range_is_checked():
    with pytest.raises(ValueError):
        prbs.prbs15(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs15(10, seed=1 << 15)


def test_long_pattern_keeps_its_edge_times():
    card = prbs.pwl_card("iphoto", "supply", "anode", [(0.0, 0.0), (52.67123e-6, 100e-6)], digits=9)
    assert "52671.23n 100u" in card


def test_edges_are_100_ps_and_centred():
    points = prbs.pwl_points([0, 1, 1, 0], 100e-6, start=5e-9, period=1e-9)
    assert points[1] == pytest.approx((5.95e-9, 0.0))
    assert points[2] == pytest.approx((6.05e-9, 100e-6))


def test_channel_deck_holds_the_generated_source():
    with open(os.path.join(spice.ROOT, "benches", "channel.sp")) as handle:
        assert prbs.source_section() in handle.read()
