# ============================================================================
# test_prbs.py   PRBS7 pattern and the channel deck's source
# ============================================================================
import os

import pytest

from gwalt import prbs, spice


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert max(len(run) for run in "".join(map(str, bits)).split("0")) == 7


def test_zero_seed_is_refused():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_edges_are_100_ps_and_centred():
    points = prbs.pwl_points([0, 1, 1, 0], 100e-6, start=5e-9, period=1e-9)
    assert points[1] == pytest.approx((5.95e-9, 0.0))
    assert points[2] == pytest.approx((6.05e-9, 100e-6))


def test_channel_deck_holds_the_generated_source():
    with open(os.path.join(spice.ROOT, "benches", "channel.sp")) as handle:
        assert prbs.source_section() in handle.read()
