# ============================================================================
# test_trimstep.py   trim-step measurement and tester sequence
# ============================================================================
import math
import re

import pytest

from benches import trimstep
from gwalt import spice
from benches.trimstep import StepError, schedule, step_errors, harness_with_tester, worst_error

LSB = 0.006
RESET = 1.35


def on_line(codes, offset=0.0):
    return {code: RESET + (code - 16) * LSB + offset for code in codes}


def test_rails_on_the_line_miss_nothing():
    errors = step_errors(on_line((2, 6, 19, 23)), RESET, LSB)
    assert all(abs(error) < 1e-9 for error in errors.values())


def test_known_miss_in_lsb_with_its_sign():
    rails = on_line((2, 23))
    rails[23] += 0.003
    rails[2] -= 0.0012
    errors = step_errors(rails, RESET, LSB)
    assert errors[23] == pytest.approx(0.5)
    assert errors[2] == pytest.approx(-0.2)


def test_reversed_register_misses_by_six_codes():
    # 2, 6, 19 and 23 reversed are 8, 12, 25 and 29
    applied = {2: 8, 6: 12, 19: 25, 23: 29}
    rails = {code: RESET + (applied[code] - 16) * LSB for code in applied}
    code, error = worst_error(step_errors(rails, RESET, LSB))
    assert error == pytest.approx(6.0)


def test_a_doubled_lsb_is_seen():
    rails = {code: RESET + (code - 16) * 2 * LSB for code in (2, 23)}
    errors = step_errors(rails, RESET, LSB)
    assert errors[2] == pytest.approx(-14.0)
    assert errors[23] == pytest.approx(7.0)


def test_reset_rail_offset_counts_against_every_code():
    errors = step_errors(on_line((6, 19)), RESET - 0.0006, LSB)
    assert errors[6] == pytest.approx(0.1)
    assert errors[19] == pytest.approx(0.1)


@pytest.mark.parametrize("order", [(2, 6), (6, 2)])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    values = {2: 0.3, 6: -0.4}
    errors = {code: values[code] for code in order}
    assert worst_error(errors) == (6, -0.4)


@pytest.mark.parametrize("order", [(19, 23), (23, 19)])
def test_worst_positive_in_either_order(order):
    values = {19: 0.45, 23: 0.05}
    errors = {code: values[code] for code in order}
    assert worst_error(errors) == (19, 0.45)


@pytest.mark.parametrize("rails, reset, lsb", [
    ({}, RESET, LSB),
    ({2: float("nan")}, RESET, LSB),
    ({2: None}, RESET, LSB),
    ({2: "1.3"}, RESET, LSB),
    ({2: 1.266}, None, LSB),
    ({2: 1.266}, float("inf"), LSB),
    ({2: 1.266}, RESET, 0.0),
    ({2: 1.266}, RESET, -LSB),
    ({16: 1.35}, RESET, LSB),
])
def test_missing_or_garbled_readings_fail(rails, reset, lsb):
    with pytest.raises(StepError):
        step_errors(rails, reset, lsb)


def test_no_errors_fail_the_worst():
    with pytest.raises(StepError):
        worst_error({})


# ----------------------------------------------------------------------------
# Tester sequence
# ----------------------------------------------------------------------------

def test_codes_are_not_palindromes():
    for code in trimstep.CODES:
        pattern = format(code, "05b")
        assert pattern != pattern[::-1]


def test_each_code_arrives_before_its_edge_and_is_read_before_the_next():
    plan = schedule()
    for step, following in zip(plan, plan[1:] + [None]):
        assert step["arrive"] < step["edge"] < step["read"]
        if following:
            assert step["read"] < following["arrive"]
    assert plan[0]["arrive"] > trimstep.RELEASE > trimstep.RESET_READ


def level_at(points, time):
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def parsed(text, name):
    line = re.search(r"^%s\s+\S+\s+0\s+pwl\(([^)]*)\)" % name, text, re.M).group(1)
    numbers = [float(value) for value in line.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_harness_puts_each_code_on_trim_at_its_edge():
    plan = schedule()
    text = harness_with_tester(1.8, plan)
    bits = {bit: parsed(text, "vtrim%d" % bit) for bit in range(5)}
    for step in plan:
        code = sum(int(round(level_at(bits[bit], step["edge"]) / 1.8)) << bit for bit in range(5))
        assert code == step["code"]
    reset_code = sum(int(round(level_at(bits[bit], trimstep.RESET_READ) / 1.8)) << bit
                     for bit in range(5))
    assert reset_code == 16
    clock = parsed(text, "vclk")
    rising = [when for (when, value), (_, before) in zip(clock[1:], clock) if value > before]
    assert [pytest.approx(when - trimstep.EDGE) for when in rising] == [step["edge"] for step in plan]
    assert level_at(parsed(text, "vrst_n"), trimstep.RESET_READ) == 0
    assert level_at(parsed(text, "vtrim_load"), plan[0]["edge"]) == 1.8


def test_harness_without_its_tester_sources_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "gwalt_harness.spice").write_text("* no tester here\n")
    monkeypatch.setattr(spice, "ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        harness_with_tester(1.8, schedule())
