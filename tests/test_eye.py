# ============================================================================
# test_eye.py   eye opening measurement
# ============================================================================
import math

import numpy
import pytest

from gwalt import eye, prbs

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
