# ============================================================================
# test_ringing.py   damping measurement after a step
# ============================================================================
import math

import pytest

from benches import ringing
from benches.ringing import RingError, ring

STEP = 2e-6
FINAL = 0.9


def record(lobes, lobe_time=0.25e-6, points=20, settled=4e-6):
    """A reading that sits at FINAL, then steps through flat-topped lobes."""
    times, values = [], []
    dt = lobe_time / points
    time = 0.0
    while time < STEP:
        times.append(time)
        values.append(FINAL)
        time += dt
    for height in lobes:
        for index in range(points):
            shape = math.sin(math.pi * (index + 0.5) / points)
            times.append(time)
            values.append(FINAL + height * shape)
            time += dt
    end = time + settled
    while time < end:
        times.append(time)
        values.append(FINAL)
        time += dt
    return times, values


def test_known_lobes_give_peak_and_cycles():
    times, values = record([5e-3, -4e-3, 3e-3, -1.5e-3, 0.5e-3])
    result = ring(times, values, STEP, 2e-3)
    assert result["peak"] == pytest.approx(5e-3, rel=0.01)
    assert result["cycles"] == 1.5
    assert result["final"] == pytest.approx(FINAL)


def test_sign_of_the_first_lobe_does_not_matter():
    times, values = record([-5e-3, 4e-3, -3e-3, 1.5e-3])
    result = ring(times, values, STEP, 2e-3)
    assert result["peak"] == pytest.approx(5e-3, rel=0.01)
    assert result["cycles"] == 1.5


def test_threshold_halved_counts_more_lobes():
    times, values = record([5e-3, -4e-3, 3e-3, -1.5e-3, 0.5e-3])
    assert ring(times, values, STEP, 1e-3)["cycles"] == 2.0
    assert ring(times, values, STEP, 4.5e-3)["cycles"] == 0.5


def test_monotone_settling_is_half_a_cycle():
    times, values = record([6e-3])
    assert ring(times, values, STEP, 2e-3)["cycles"] == 0.5


def test_larger_lobe_later_in_either_order():
    for lobes in ([2.5e-3, -7e-3], [-7e-3, 2.5e-3]):
        times, values = record(lobes)
        assert ring(times, values, STEP, 2e-3)["peak"] == pytest.approx(7e-3, rel=0.01)


def test_damped_sine_counts_lobes_above_threshold():
    # 1 MHz, decaying by e every 1 us: lobe peaks near 5, 3.0, 1.8, 1.1 mV
    times = [index * 5e-9 for index in range(4000)]
    values = []
    for time in times:
        after = time - STEP
        values.append(FINAL + (5e-3 * math.exp(-after / 1e-6) * math.sin(2 * math.pi * 1e6 * after)
                               if after > 0 else 0.0))
    result = ring(times, values, STEP, 2e-3)
    assert result["cycles"] == 1.0
    assert 3.5e-3 < result["peak"] < 5e-3


@pytest.mark.parametrize("times, values", [
    ([], []),
    ([0.0, 1e-6], [0.9, 0.9]),
    ([0.0, 1e-6, 2e-6, 3e-6], [0.9, 0.9, 0.9]),
    ([0.0, 2e-6, 1e-6, 3e-6], [0.9, 0.9, 0.9, 0.9]),
    ([0.0, 1e-6, 2e-6, 3e-6], [0.9, float("nan"), 0.9, 0.9]),
])
def test_garbled_records_fail(times, values):
    with pytest.raises(RingError):
        ring(times, values, STEP, 2e-3)


def test_step_outside_the_record_fails():
    times, values = record([5e-3])
    with pytest.raises(RingError):
        ring(times, values, times[-1], 2e-3)
    with pytest.raises(RingError):
        ring(times, values, -1.0, 2e-3)


def test_threshold_must_be_positive():
    times, values = record([5e-3])
    with pytest.raises(RingError):
        ring(times, values, STEP, 0.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RingError):
        ringing.measure(["vrefn=absent.txt"], str(tmp_path), STEP, 2e-3)
    with pytest.raises(RingError):
        ringing.measure(["vrefn"], str(tmp_path), STEP, 2e-3)


def test_main_prints_figures_of_a_wrdata_file(tmp_path, capsys):
    times, values = record([5e-3, -4e-3, 3e-3])
    (tmp_path / "wave.txt").write_text("".join("%.9e %.9e\n" % pair for pair in zip(times, values)))
    assert ringing.main(["--step", str(STEP), "--threshold", "2e-3", "--folder", str(tmp_path),
                         "vrefn=wave.txt"]) == 0
    printed = capsys.readouterr().out
    assert "vrefn_ring_cycles = 1.5" in printed
    assert "vrefn_overshoot_mv = " in printed
    (tmp_path / "bad.txt").write_text("0 0.9\n1e-6 oops\n")
    assert ringing.main(["--step", str(STEP), "--threshold", "2e-3", "--folder", str(tmp_path),
                         "vrefn=bad.txt"]) == 1
