# ============================================================================
# test_eye.py   eye opening measurement
# ============================================================================
import math

import numpy
import pytest

from benches import eye, gate, prbs

PERIOD = prbs.BIT_PERIOD
START = 5e-9


def nrz(bits, high, low, edge=100e-12, points=40):
    """A waveform with linear edges, sampled `points` times a bit."""
    times = numpy.arange(0, START + (len(bits) + 2) * PERIOD, PERIOD / points)
    values = numpy.interp(times, *zip(*prbs.pwl_points(bits, high, low, START, PERIOD, edge)))
    return times, values


def test_known_opening():
    bits = prbs.prbs7(254)
    times, values = nrz(bits, 0.05, -0.05)
    value, _ = eye.opening(times, values, bits, START, PERIOD, polarity=1, first=127)
    assert value == pytest.approx(0.100, abs=1e-3)


def test_half_swing_halves_the_opening():
    bits = prbs.prbs7(254)
    times, values = nrz(bits, 0.025, -0.025)
    value, _ = eye.opening(times, values, bits, START, PERIOD, polarity=1, first=127)
    assert value == pytest.approx(0.050, abs=1e-3)


def test_wrong_sign_gives_a_closed_eye():
    bits = prbs.prbs7(254)
    times, values = nrz(bits, -0.05, 0.05)
    value, _ = eye.opening(times, values, bits, START, PERIOD, polarity=1, first=127)
    assert value < -0.09
    inverted, _ = eye.opening(times, values, bits, START, PERIOD, polarity=-1, first=127)
    assert inverted == pytest.approx(0.100, abs=1e-3)


def test_delayed_waveform_found_by_the_latency_search():
    bits = prbs.prbs7(254)
    times, values = nrz(bits, 0.05, -0.05)
    delayed = numpy.interp(times - 0.7 * PERIOD, times, values)
    value, delay = eye.opening(times, delayed, bits, START, PERIOD, polarity=1, first=127)
    assert value == pytest.approx(0.100, abs=2e-3)
    assert 0.7 * PERIOD < delay < 1.7 * PERIOD


def test_slow_edges_close_the_eye():
    bits = prbs.prbs7(254)
    times, values = nrz(bits, 0.05, -0.05, edge=2 * PERIOD)
    value, _ = eye.opening(times, values, bits, START, PERIOD, polarity=1, first=127)
    assert value < 0.06


@pytest.mark.parametrize("where", [140, 240])
def test_one_low_sample_sets_the_opening_wherever_it_lies(where):
    bits = prbs.prbs7(254)
    times, values = nrz(bits, 0.05, -0.05)
    ones = [index for index in range(where, 254) if bits[index]]
    middle = START + (ones[0] + 0.5) * PERIOD
    values = values - 0.02 * (numpy.abs(times - middle) < PERIOD / 2)
    value, _ = eye.opening(times, values, bits, START, PERIOD, polarity=1, first=127)
    assert value == pytest.approx(0.080, abs=1e-3)


def test_short_waveform_fails():
    bits = prbs.prbs7(254)
    times, values = nrz(bits[:200], 0.05, -0.05)
    with pytest.raises(eye.EyeError):
        eye.opening(times, values, bits, START, PERIOD, polarity=1, first=127)


def test_missing_file_fails(tmp_path):
    assert eye.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.1\n1e-9 nan\n")
    with pytest.raises(eye.EyeError):
        eye.read_waveform(str(path))
    path.write_text("0 0.1\n1e-9 x\n")
    with pytest.raises(eye.EyeError):
        eye.read_waveform(str(path))
    path.write_text("")
    with pytest.raises(eye.EyeError):
        eye.read_waveform(str(path))


def test_command_line_prints_the_figure(tmp_path, capsys):
    bits = prbs.prbs7(254)
    times, values = nrz(bits, -0.03, 0.03)
    path = tmp_path / "wave.txt"
    numpy.savetxt(path, numpy.column_stack([times, values]))
    assert eye.main([str(path), "--polarity", "-1"]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("eye_mv")][0]
    assert float(line.split("=")[1]) == pytest.approx(60.0, abs=1.0)


# ----------------------------------------------------------------------------
# Edge overshoot
# ----------------------------------------------------------------------------

def with_bumps(bits, high, low, rise, fall, extra=None):
    """NRZ with a bump of `rise` past each rising edge and of `fall` past each falling one.

    extra = (bit, volts) adds a further bump on the edge into that bit.
    """
    times, values = nrz(bits, high, low)
    values = values.copy()
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        up = (high if bits[index] else low) > (high if bits[index - 1] else low)
        size = rise if up else fall
        if extra and extra[0] == index:
            size += extra[1]
        peak = START + (index + 0.35) * PERIOD
        values += (1 if up else -1) * size * numpy.exp(-((times - peak) / (0.12 * PERIOD)) ** 2)
    return times, values


def measure(times, values, bits, polarity=1):
    _, delay = eye.opening(times, values, bits, START, PERIOD, polarity=polarity, first=127)
    rise, fall, swing = eye.overshoot(times, values, bits, START, PERIOD, delay,
                                      polarity=polarity, first=127)
    return 100 * rise / swing, 100 * fall / swing, swing


def test_known_overshoot_on_each_edge():
    bits = prbs.prbs7(254)
    times, values = with_bumps(bits, 0.05, -0.05, 0.010, 0.004)
    rise, fall, swing = measure(times, values, bits)
    assert swing == pytest.approx(0.100, abs=1e-3)
    assert rise == pytest.approx(10.0, abs=0.5)
    assert fall == pytest.approx(4.0, abs=0.5)


def test_swapped_bumps_swap_the_edges():
    bits = prbs.prbs7(254)
    times, values = with_bumps(bits, 0.05, -0.05, 0.004, 0.010)
    rise, fall, _ = measure(times, values, bits)
    assert rise == pytest.approx(4.0, abs=0.5)
    assert fall == pytest.approx(10.0, abs=0.5)


def test_clean_edges_have_no_overshoot():
    bits = prbs.prbs7(254)
    times, values = nrz(bits, 0.05, -0.05)
    rise, fall, _ = measure(times, values, bits)
    assert abs(rise) < 0.2 and abs(fall) < 0.2


def test_inverted_channel_rises_when_the_bit_ends():
    # A 1 drives the waveform down, as the photocurrent drives OUT - REF, so
    # the rising edge is the edge into a 0.
    bits = prbs.prbs7(254)
    times, values = with_bumps(bits, -0.03, 0.03, 0.006, 0.0015)
    rise, fall, swing = measure(times, values, bits, polarity=-1)
    assert swing == pytest.approx(0.060, abs=1e-3)
    assert rise == pytest.approx(10.0, abs=0.6)
    assert fall == pytest.approx(2.5, abs=0.6)


@pytest.mark.parametrize("where", [140, 240])
def test_the_worst_edge_sets_the_overshoot_wherever_it_lies(where):
    bits = prbs.prbs7(254)
    index = [k for k in range(where, 254) if bits[k] and not bits[k - 1]][0]
    times, values = with_bumps(bits, 0.05, -0.05, 0.005, 0.005, extra=(index, 0.015))
    rise, fall, _ = measure(times, values, bits)
    assert rise == pytest.approx(20.0, abs=0.5)
    assert fall == pytest.approx(5.0, abs=0.5)


def test_wrong_sign_waveform_fails_the_overshoot():
    bits = prbs.prbs7(254)
    times, values = with_bumps(bits, 0.05, -0.05, 0.01, 0.01)
    with pytest.raises(eye.EyeError):
        eye.overshoot(times, values, bits, START, PERIOD, 0.5 * PERIOD, polarity=-1, first=127)


def test_pattern_without_long_runs_fails_the_overshoot():
    bits = [index % 2 for index in range(254)]
    times, values = nrz(bits, 0.05, -0.05)
    with pytest.raises(eye.EyeError):
        eye.overshoot(times, values, bits, START, PERIOD, 0.5 * PERIOD, polarity=1, first=127)


def test_waveform_ending_before_the_edges_fails_the_overshoot():
    bits = prbs.prbs7(254)
    times, values = nrz(bits[:120], 0.05, -0.05)
    with pytest.raises(eye.EyeError):
        eye.overshoot(times, values, bits, START, PERIOD, 0.5 * PERIOD, polarity=1, first=127)


def test_gate_prints_the_overshoot_with_the_eye(tmp_path, capsys):
    centre = gate.centres()["tt"]
    (tmp_path / "run.log").write_text(
        "check_vrefn = %g\ncheck_vsgp = %g\ncheck_vrail = %g\ngate_eye_ran = 1\n"
        % (centre["vrefn"], centre["vsgp"], centre["vrail"]))
    (tmp_path / "run.sp").write_text("* deck\n.param MC_MM_SWITCH=0\n")
    bits = prbs.prbs7(254)
    times, values = with_bumps(bits, -0.05, 0.05, 0.012, 0.005)
    numpy.savetxt(tmp_path / "eye.txt", numpy.column_stack([times, values]))
    code = gate.main(["--log", str(tmp_path / "run.log"), "--process", "tt", "--eye", "eye.txt"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(printed["overshoot_rise_pct"]) == pytest.approx(12.0, abs=0.6)
    assert float(printed["overshoot_fall_pct"]) == pytest.approx(5.0, abs=0.6)
    assert float(printed["swing_mv"]) == pytest.approx(100.0, abs=1.0)
