# ============================================================================
# test_trim.py   trim procedure
# ============================================================================
import json
import math
import os
import subprocess
import sys

import pytest

from gwalt import law as lawmodule
from gwalt.law import Law
from gwalt.trim import TrimError, main, target_error, trim_code

LAW = Law(v0=1.35, ntau=1.0, ptau=0.9, vrefn_tt=0.80, vsgp_tt=0.60, lsb=0.006)
AVDD = 1.8
SECOND = 1.9

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PART = os.path.join(ROOT, "tests", "cases", "trim_part.csv")
PART_CODE = 14

with open(lawmodule.LAW_FILE) as handle:
    FITTED = json.load(handle)["readings"]


def reading_set(rail_offset, refn, vsgp, avdd, law):
    return {"mon_refn": refn, "mon_refp": avdd - vsgp, "mon_avdd": avdd,
            "mon_rail": law.rail(refn, vsgp) + rail_offset}


def readings(rail_offset, refn=0.80, vsgp=0.60, avdd=AVDD, second=SECOND, law=LAW):
    """A part at two supplies, vrefn and vsgp unmoved by the supply."""
    return (reading_set(rail_offset, refn, vsgp, avdd, law),
            reading_set(rail_offset, refn, vsgp, second, law))


def swapped(part):
    return [dict(values, mon_refn=values["mon_refp"], mon_refp=values["mon_refn"])
            for values in part]


# ============================================================================
# Known answers
# ============================================================================

def test_rail_18_mv_high_at_16_gives_13():
    assert trim_code(*readings(0.018), 16, LAW) == 13


def test_rail_7_mv_low_at_16_gives_17():
    assert trim_code(*readings(-0.007), 16, LAW) == 17


def test_code_in_force_is_the_starting_point():
    assert trim_code(*readings(0.018), 21, LAW) == 18
    assert trim_code(*readings(-0.007), 21, LAW) == 22


def test_retest_at_21_on_the_law_gives_21():
    assert trim_code(*readings(0.0), 21, LAW) == 21
    fitted = FITTED["fs"]
    part = readings(0.0, fitted["vrefn"], fitted["vsgp"], law=lawmodule.load())
    assert trim_code(*part, 21) == 21


def test_law_follows_the_references():
    shifted = readings(0.0, refn=0.86, vsgp=0.50)
    assert target_error(shifted[0], LAW) == pytest.approx(0.0, abs=1e-12)
    assert LAW.rail(0.86, 0.50) == pytest.approx(1.35 + 0.06 - 0.09)
    assert trim_code(*shifted, 16, LAW) == 16


def test_supply_drop_is_read_at_the_macro():
    test, second = readings(0.0, avdd=1.793)
    assert trim_code(test, second, 16, LAW) == 16
    test["mon_avdd"] = 1.800
    assert trim_code(test, second, 16, LAW) == 17


# ============================================================================
# Two supplies
# ============================================================================

def test_code_comes_from_the_test_supply():
    low, _ = readings(0.018, avdd=1.8)
    _, high = readings(-0.007, second=1.9)
    assert trim_code(low, high, 16, LAW) == 13
    assert trim_code(high, low, 16, LAW) == 17


def test_supply_order_does_not_change_the_answer():
    low, high = readings(0.018, avdd=1.75, second=1.85)
    assert trim_code(low, high, 16, LAW) == 13
    assert trim_code(high, low, 16, LAW) == 13
    with pytest.raises(TrimError, match="MON_REFN"):
        trim_code(*swapped([low, high]), 16, LAW)
    with pytest.raises(TrimError, match="MON_REFN"):
        trim_code(*swapped([high, low]), 16, LAW)


@pytest.mark.parametrize("step", [0.040, -0.040])
def test_supplies_too_close_are_refused(step):
    with pytest.raises(TrimError, match="apart"):
        trim_code(*readings(0.0, avdd=1.8, second=1.8 + step), 16, LAW)


@pytest.mark.parametrize("step", [0.060, -0.060])
def test_supplies_far_enough_apart_are_accepted(step):
    assert trim_code(*readings(0.0, avdd=1.8, second=1.8 + step), 16, LAW) == 16


def with_slope(name, slope, order):
    """A part on the law at both supplies whose reading `name` moves with AVDD by `slope`."""
    test, second = readings(0.0)
    second[name] = test[name] + slope * (SECOND - AVDD)
    second["mon_rail"] = LAW.rail(second["mon_refn"], second["mon_avdd"] - second["mon_refp"])
    return (test, second) if order == "low first" else (second, test)


@pytest.mark.parametrize("order", ["low first", "high first"])
@pytest.mark.parametrize("slope", [0.0, 0.7, 1.3])
def test_refp_that_does_not_follow_avdd_is_refused(slope, order):
    with pytest.raises(TrimError, match="MON_REFP does not follow"):
        assert trim_code(*with_slope("mon_refp", slope, order), 16, LAW) == 16


@pytest.mark.parametrize("order", ["low first", "high first"])
@pytest.mark.parametrize("slope", [0.9, 1.1])
def test_refp_that_follows_avdd_is_accepted(slope, order):
    assert trim_code(*with_slope("mon_refp", slope, order), 16, LAW) == 16


@pytest.mark.parametrize("order", ["low first", "high first"])
@pytest.mark.parametrize("slope", [1.0, 0.3, -0.3])
def test_refn_that_follows_avdd_is_refused(slope, order):
    with pytest.raises(TrimError, match="MON_REFN follows"):
        trim_code(*with_slope("mon_refn", slope, order), 16, LAW)


@pytest.mark.parametrize("order", ["low first", "high first"])
@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_refn_that_holds_still_is_accepted(slope, order):
    assert trim_code(*with_slope("mon_refn", slope, order), 16, LAW) == 16


def corner_part(process, supply):
    second = supply + 0.1 if supply < 1.85 else supply - 0.1
    fitted = FITTED[process]
    return readings(0.0, fitted["vrefn"], fitted["vsgp"], avdd=supply, second=second,
                    law=lawmodule.load())


@pytest.mark.parametrize("supply", [1.7, 1.8, 1.9])
@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_fitted_readings_give_16(process, supply):
    assert trim_code(*corner_part(process, supply), 16) == 16


@pytest.mark.parametrize("supply", [1.7, 1.8, 1.9])
@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_swapped_fitted_readings_are_refused(process, supply):
    with pytest.raises(TrimError, match="swapped"):
        trim_code(*swapped(corner_part(process, supply)), 16)


# ============================================================================
# Refused readings and codes
# ============================================================================

@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("name", ["mon_refn", "mon_refp", "mon_rail", "mon_avdd"])
def test_missing_reading_is_refused(name, index):
    part = readings(0.0)
    del part[index][name]
    with pytest.raises(TrimError, match=name.upper()):
        trim_code(*part, 16, LAW)


@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("value", [math.nan, math.inf, "0.8 V", "", None])
def test_bad_reading_is_refused(value, index):
    part = readings(0.0)
    part[index]["mon_refn"] = value
    with pytest.raises(TrimError, match="MON_REFN"):
        trim_code(*part, 16, LAW)


def test_single_set_of_readings_is_refused():
    test, _ = readings(0.0)
    with pytest.raises(TrimError, match="second supply"):
        trim_code(test, 16, LAW)


@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("name, value", [("mon_refn", 0.60), ("mon_rail", 1.90),
                                         ("mon_avdd", 1.55)])
def test_reading_outside_its_window_is_refused(name, value, index):
    part = readings(0.0)
    part[index][name] = value
    with pytest.raises(TrimError, match=name.upper()):
        trim_code(*part, 16, LAW)


def test_target_outside_the_range_is_refused():
    with pytest.raises(TrimError, match="target"):
        trim_code(*readings(0.110), 16, LAW)
    with pytest.raises(TrimError, match="target"):
        trim_code(*readings(-0.100), 16, LAW)


@pytest.mark.parametrize("code", [-1, 32, 16.0, True])
def test_bad_code_in_force_is_refused(code):
    with pytest.raises(TrimError):
        trim_code(*readings(0.0), code, LAW)


# ============================================================================
# Readings file
# ============================================================================

def test_example_part_gives_its_code(capsys):
    assert main([PART]) == 0
    captured = capsys.readouterr()
    assert captured.out == "%d\n" % PART_CODE
    assert captured.err == ""


def test_example_part_from_the_command_line():
    result = subprocess.run([sys.executable, "-m", "gwalt.trim", PART], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(PART_CODE)


def test_supplies_in_either_order_give_the_same_code(tmp_path, capsys):
    header, low, high = open(PART).read().splitlines()
    path = tmp_path / "part.csv"
    path.write_text("\n".join([header, high, low]) + "\n")
    assert main([str(path)]) == 0
    assert capsys.readouterr().out == "%d\n" % PART_CODE


def garble(lines, how):
    header, low, high = [line.split(",") for line in lines]
    column = {name: place for place, name in enumerate(header)}
    if how == "missing column":
        for row in (header, low, high):
            del row[column["mon_rail"]]
    elif how == "empty cell":
        high[column["mon_refp"]] = ""
    elif how == "text":
        low[column["mon_refn"]] = "0.8775 V"
    elif how == "nan":
        low[column["mon_rail"]] = "nan"
    elif how == "one row":
        return [header, low]
    elif how == "three rows":
        return [header, low, high, high]
    elif how == "supplies too close":
        high[column["mon_avdd"]] = "1.8031"
        high[column["mon_refp"]] = "0.8298"
    elif how == "codes differ":
        high[column["code"]] = "17"
    elif how == "code not whole":
        low[column["code"]] = high[column["code"]] = "16.0"
    elif how == "swap":
        header[column["mon_refn"]], header[column["mon_refp"]] = "mon_refp", "mon_refn"
    elif how == "repeated column":
        header[column["mon_rail"]] = "mon_refn"
    elif how == "extra cell":
        low.append("1.3622")
    elif how == "refn out of window":
        low[column["mon_refn"]] = "0.6000"
        high[column["mon_refn"]] = "0.6002"
    elif how == "header only":
        return [header]
    return [header, low, high]


GARBLED = [("missing column", "no column mon_rail"),
           ("empty cell", "missing reading MON_REFP"),
           ("text", "MON_REFN is not a number"),
           ("nan", "MON_RAIL is not finite"),
           ("one row", "found 1"),
           ("three rows", "found 3"),
           ("supplies too close", "apart"),
           ("codes differ", "code in force differs"),
           ("code not whole", "not a whole number"),
           ("swap", "swapped"),
           ("repeated column", "repeats column mon_refn"),
           ("extra cell", "6 cells against 5 columns"),
           ("refn out of window", "MON_REFN 0.6000 V"),
           ("header only", "found 0")]


@pytest.mark.parametrize("how, reason", GARBLED)
def test_garbled_file_is_refused(how, reason, tmp_path, capsys):
    lines = open(PART).read().splitlines()
    path = tmp_path / "part.csv"
    path.write_text("\n".join(",".join(row) for row in garble(lines, how)) + "\n")
    assert main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("trim: ")
    assert reason in captured.err


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_empty_file_is_refused(text, tmp_path, capsys):
    path = tmp_path / "part.csv"
    path.write_text(text)
    assert main([str(path)]) != 0
    assert capsys.readouterr().out == ""


def test_missing_file_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gwalt.trim", str(tmp_path / "none.csv")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "none.csv" in result.stderr
