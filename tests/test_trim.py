# ============================================================================
# test_trim.py   trim procedure
# ============================================================================
import math

import pytest

from gwalt.law import Law
from gwalt.trim import TrimError, target_error, trim_code

LAW = Law(v0=1.35, ntau=1.0, ptau=0.9, vrefn_tt=0.80, vsgp_tt=0.60, lsb=0.006)
AVDD = 1.8


def readings(rail_offset, refn=0.80, vsgp=0.60, avdd=AVDD):
    return {"mon_refn": refn, "mon_refp": avdd - vsgp, "mon_avdd": avdd,
            "mon_rail": LAW.rail(refn, vsgp) + rail_offset}


def test_rail_18_mv_high_at_16_gives_13():
    assert trim_code(readings(0.018), 16, LAW) == 13


def test_rail_7_mv_low_at_16_gives_17():
    assert trim_code(readings(-0.007), 16, LAW) == 17


def test_code_in_force_is_the_starting_point():
    assert trim_code(readings(0.018), 21, LAW) == 18
    assert trim_code(readings(-0.007), 21, LAW) == 22


def test_law_follows_the_references():
    shifted = readings(0.0, refn=0.86, vsgp=0.50)
    assert target_error(shifted, LAW) == pytest.approx(0.0, abs=1e-12)
    assert LAW.rail(0.86, 0.50) == pytest.approx(1.35 + 0.06 - 0.09)
    assert trim_code(shifted, 16, LAW) == 16


def test_supply_drop_is_read_at_the_macro():
    part = readings(0.0, avdd=1.793)
    assert trim_code(part, 16, LAW) == 16
    part["mon_avdd"] = 1.800
    assert trim_code(part, 16, LAW) == 17


def test_swapped_references_are_refused():
    part = readings(0.0, refn=0.80, vsgp=0.60)
    part["mon_refn"], part["mon_refp"] = part["mon_refp"], part["mon_refn"]
    with pytest.raises(TrimError):
        trim_code(part, 16, LAW)


@pytest.mark.parametrize("name", ["mon_refn", "mon_refp", "mon_rail", "mon_avdd"])
def test_missing_reading_is_refused(name):
    part = readings(0.0)
    del part[name]
    with pytest.raises(TrimError):
        trim_code(part, 16, LAW)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.8 V", None])
def test_bad_reading_is_refused(value):
    part = readings(0.0)
    part["mon_refn"] = value
    with pytest.raises(TrimError):
        trim_code(part, 16, LAW)


def test_target_outside_the_range_is_refused():
    with pytest.raises(TrimError):
        trim_code(readings(0.110), 16, LAW)
    with pytest.raises(TrimError):
        trim_code(readings(-0.100), 16, LAW)


@pytest.mark.parametrize("code", [-1, 32, 16.0, True])
def test_bad_code_in_force_is_refused(code):
    with pytest.raises(TrimError):
        trim_code(readings(0.0), code, LAW)
