# ============================================================================
# test_model.py   TIA model fit, closed loop and compiled model
# ============================================================================
import json
import math
import re
import shutil
import subprocess

import numpy
import pytest

from benches import channel_deck, model as modelbench, modelrecord
from benches.model import ModelError

FREQ = modelbench.grid(1e6, 10e9, 20)
KNOWN = {"a0": 40.0, "fp1": 6e6, "fp2": 1.2e9, "fp3": 4e9}
RF = 1030.0
CIN = 80e-15


def response(freq, a0, poles):
    gain = numpy.full(len(freq), -a0, dtype=complex)
    for pole in poles:
        gain /= 1 + 1j * freq / pole
    return gain


def known_gain(freq=FREQ):
    return response(freq, KNOWN["a0"], (KNOWN["fp1"], KNOWN["fp2"], KNOWN["fp3"]))


def write_sweep(path, freq, gain, admittance, header=" ".join(modelbench.COLUMNS)):
    lines = [header]
    for row in zip(freq, gain.real, gain.imag, admittance.real, admittance.imag):
        lines.append(" ".join("%.15e" % value for value in row))
    path.write_text("\n".join(lines) + "\n")


def known_admittance(freq=FREQ, gain=None):
    gain = known_gain(freq) if gain is None else gain
    return 2j * math.pi * freq * CIN + (1 - gain) / RF


# ----------------------------------------------------------------------------
# Amplifier fit
# ----------------------------------------------------------------------------

def test_fit_returns_known_gain_and_poles():
    result = modelbench.fit_amplifier(FREQ, known_gain())
    for name, value in KNOWN.items():
        assert result[name] == pytest.approx(value, rel=0.01), name
    assert result["fit_rms"] < 1e-3


def test_fit_returns_close_further_poles_in_order():
    result = modelbench.fit_amplifier(FREQ, response(FREQ, 25.0, (10e6, 0.8e9, 1.6e9)))
    assert result["a0"] == pytest.approx(25.0, rel=0.01)
    assert result["fp1"] == pytest.approx(10e6, rel=0.01)
    assert result["fp2"] == pytest.approx(0.8e9, rel=0.01)
    assert result["fp3"] == pytest.approx(1.6e9, rel=0.01)


def test_fit_follows_a_doubled_dominant_pole():
    doubled = response(FREQ, 40.0, (12e6, 1.2e9, 4e9))
    assert modelbench.fit_amplifier(FREQ, doubled)["fp1"] == pytest.approx(12e6, rel=0.01)


def test_fit_refuses_a_gain_that_does_not_invert():
    with pytest.raises(ModelError, match="inverting"):
        modelbench.fit_amplifier(FREQ, -known_gain())


def test_fit_refuses_a_non_finite_point():
    gain = known_gain()
    gain[10] = complex(math.nan, 0)
    with pytest.raises(ModelError, match="non-finite"):
        modelbench.fit_amplifier(FREQ, gain)


def test_fit_refuses_a_gain_that_never_reaches_unity():
    with pytest.raises(ModelError, match="never falls"):
        modelbench.fit_amplifier(FREQ, response(FREQ, 40.0, (6e12, 7e12, 8e12)))


def test_fit_refuses_a_gain_out_of_range():
    with pytest.raises(ModelError, match="outside"):
        modelbench.fit_amplifier(FREQ, response(FREQ, 2.5, (100e6, 1.2e9, 4e9)))


def test_fit_refuses_a_response_no_three_poles_can_follow():
    # a right half-plane zero turns the phase the wrong way
    gain = known_gain() * (1 - 1j * FREQ / 50e6)
    with pytest.raises(ModelError):
        modelbench.fit_amplifier(FREQ, gain)


# ----------------------------------------------------------------------------
# Feedback resistor and input capacitance
# ----------------------------------------------------------------------------

def test_input_fit_returns_rf_and_cin():
    gain = known_gain()
    unity = modelbench.unity_frequency(FREQ, gain)
    result = modelbench.fit_input(FREQ, gain, known_admittance(gain=gain), unity)
    assert result["rf"] == pytest.approx(RF, rel=1e-4)
    assert result["cin"] == pytest.approx(CIN, rel=0.01)


def test_input_fit_refuses_a_negative_conductance():
    gain = known_gain()
    unity = modelbench.unity_frequency(FREQ, gain)
    with pytest.raises(ModelError):
        modelbench.fit_input(FREQ, gain, -known_admittance(gain=gain), unity)


# ----------------------------------------------------------------------------
# Sweep file
# ----------------------------------------------------------------------------

def test_sweep_file_reads_back(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, FREQ, known_gain(), known_admittance())
    freq, gain, admittance = modelbench.read_sweep(str(path))
    assert freq == pytest.approx(FREQ)
    assert gain == pytest.approx(known_gain())
    assert admittance == pytest.approx(known_admittance())


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        modelbench.read_sweep(str(tmp_path / "absent.txt"))


def test_sweep_with_other_columns_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, FREQ, known_gain(), known_admittance(), header="frequency a b c d")
    with pytest.raises(ModelError, match="columns"):
        modelbench.read_sweep(str(path))


def test_garbled_sweep_line_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, FREQ, known_gain(), known_admittance())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        modelbench.read_sweep(str(path))


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, FREQ[:5], known_gain()[:5], known_admittance()[:5])
    with pytest.raises(ModelError, match="points"):
        modelbench.read_sweep(str(path))


def test_sweep_with_falling_frequency_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, FREQ[::-1], known_gain(), known_admittance())
    with pytest.raises(ModelError, match="rising"):
        modelbench.read_sweep(str(path))


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

DENSE = modelbench.grid(1e6, 5e9, 400)


def test_single_pole_loop_bandwidth_is_gain_bandwidth_over_the_loop():
    # A0 / (1 + s/w1) around Rf alone: the bandwidth is f1 (1 + A0) = 250 MHz
    loop = modelbench.closed_loop(DENSE, 24.0, (10e6,), 1000.0, 0.0, photodiode=0)
    bandwidth, middle = modelbench.bandwidth(DENSE, loop)
    assert bandwidth == pytest.approx(250e6, rel=2e-3)
    assert middle == pytest.approx(20 * math.log10(1000 * 24 / 25), abs=0.01)


def test_butterworth_loop_bandwidth_is_its_natural_frequency():
    # s^2 Rf Cin / w1 + s (1/w1 + Rf Cin) + 1 + A0 with Q = 1/sqrt(2)
    a0, rf, cin = 24.0, 1000.0, 100e-15
    time = rf * cin
    w1 = ((2 * (1 + a0) / time - 2 / time)
          - math.sqrt((2 * (1 + a0) / time - 2 / time) ** 2 - 4 / time ** 2)) / 2
    natural = math.sqrt((1 + a0) * w1 / time)
    loop = modelbench.closed_loop(DENSE, a0, (w1 / (2 * math.pi),), rf, cin, photodiode=0)
    bandwidth, _ = modelbench.bandwidth(DENSE, loop)
    assert bandwidth == pytest.approx(natural / (2 * math.pi), rel=3e-3)


def test_photodiode_without_series_resistor_adds_to_cin():
    poles = (6e6, 3e9, 3e9)
    joined = modelbench.closed_loop(DENSE, 40.0, poles, 1030.0, 80e-15, series=0.0)
    summed = modelbench.closed_loop(DENSE, 40.0, poles, 1030.0, 280e-15, photodiode=0)
    assert numpy.abs(joined / summed - 1).max() < 1e-9


def test_bandwidth_refuses_a_flat_response():
    with pytest.raises(ModelError, match="never falls"):
        modelbench.bandwidth(DENSE, numpy.full(len(DENSE), 1000.0))


def test_measured_loop_matches_the_fitted_one():
    gain = known_gain()
    measured = modelbench.closed_loop_measured(FREQ, gain, known_admittance(gain=gain))
    fitted = modelbench.closed_loop(FREQ, 40.0, (6e6, 1.2e9, 4e9), RF, CIN)
    assert numpy.abs(measured / fitted - 1).max() < 1e-9


# ----------------------------------------------------------------------------
# Rail against the code
# ----------------------------------------------------------------------------

def rail_points(lsb=0.006):
    points = []
    for code in (16, 8, 24):
        shift = (code - 16) * lsb
        figures = {"a0": 40.0 * math.exp(2.0 * shift), "fp1": 6e6 * math.exp(1.0 * shift),
                   "fp2": 3e9 * math.exp(10.0 * shift), "fp3": 4e9 * math.exp(8.0 * shift)}
        points.append((code, 1.35 + shift, figures))
    return points


def test_rail_slopes_return_the_lsb_and_slopes():
    slopes = modelbench.rail_slopes(rail_points())
    assert slopes["lsb"] == pytest.approx(0.006, rel=1e-6)
    assert slopes["a0_slope"] == pytest.approx(2.0, rel=1e-6)
    assert slopes["fp1_slope"] == pytest.approx(1.0, rel=1e-6)
    assert slopes["fp2_slope"] == pytest.approx(10.0, rel=1e-6)
    assert slopes["fp3_slope"] == pytest.approx(8.0, rel=1e-6)


def test_model_at_code_follows_the_rail():
    model = dict(rail_points()[0][2], rail16=1.35)
    model.update(modelbench.rail_slopes(rail_points()))
    figures = modelbench.at_code(model, 24)
    assert figures["rail"] == pytest.approx(1.398)
    assert figures["a0"] == pytest.approx(40.0 * math.exp(2.0 * 0.048))
    modelbench.check_codes(model)


def test_rail_needs_two_distinct_codes():
    point = rail_points()[0]
    with pytest.raises(ModelError, match="two or more"):
        modelbench.rail_slopes([point, point])


def test_rail_step_out_of_range_fails():
    with pytest.raises(ModelError, match="lsb"):
        modelbench.rail_slopes(rail_points(lsb=0.02))


def test_slopes_that_leave_the_range_inside_the_trim_fail():
    model = {"a0": 40.0, "fp1": 6e6, "fp2": 3e9, "fp3": 4e9, "rail16": 1.35, "lsb": 0.006,
             "fp1_slope": -80.0}
    with pytest.raises(ModelError, match="at code 0"):
        modelbench.check_codes(model)


# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------

needs_openvaf = pytest.mark.skipif(shutil.which("openvaf") is None,
                                   reason="openvaf is not installed, so the model bench fails too")


def run_ngspice(folder, deck):
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"\berror\b", result.stdout, re.I), result.stdout
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def single_pole_deck(osdi, code, control):
    model = {"a0": 24.0, "fp1": 10e6, "fp2": 1e14, "fp3": 1e14, "rf": 1000.0, "cin": 0.0,
             "vq": 0.7, "rail16": 1.35, "lsb": 0.006, "a0_slope": 3.0}
    return "\n".join([
        "single-pole model around Rf",
        modelbench.model_card(model, code=code),
        "iin 0 in dc 0 ac 1",
        "ntia in out rail 0 tia_fit",
        "vref ref 0 0.7",
        ".control",
        "pre_osdi %s" % osdi,
        "set num_threads=1",
        control,
        ".endc",
        ".end", ""])


@needs_openvaf
def test_compiled_single_pole_model_gives_the_hand_bandwidth(tmp_path):
    osdi = modelbench.compile_model(str(tmp_path))

    # f1 (1 + A0) = 10 MHz * 25
    values = run_ngspice(tmp_path, single_pole_deck(osdi, 16, channel_deck.BANDWIDTH))
    assert values["bw_mhz"] == pytest.approx(250.0, rel=3e-3)
    assert values["zt_dbohm"] == pytest.approx(20 * math.log10(1000 * 24 / 25), abs=0.02)

    # four codes up, the rail is 24 mV higher and A0 is 24 exp(3 * 0.024)
    control = 'op\nlet rail = v(rail)\necho "rail_v = $&rail"\n' + channel_deck.BANDWIDTH
    values = run_ngspice(tmp_path, single_pole_deck(osdi, 20, control))
    assert values["rail_v"] == pytest.approx(1.374, abs=1e-6)
    gain = 24 * math.exp(3 * 0.024)
    assert values["bw_mhz"] == pytest.approx(10 * (1 + gain), rel=3e-3)


@needs_openvaf
def test_compiled_model_in_the_harness_matches_its_equations(tmp_path):
    osdi = modelbench.compile_model(str(tmp_path))
    model = {"a0": 40.0, "fp1": 6e6, "fp2": 1.2e9, "fp3": 4e9, "rf": RF, "cin": CIN,
             "vq": 0.75, "rail16": 1.35, "lsb": 0.006}
    values = run_ngspice(tmp_path, modelbench.model_deck("", osdi, model, channel_deck.BANDWIDTH))
    freq = modelbench.grid(*modelbench.CLOSED_LOOP_GRID)
    expected, middle = modelbench.bandwidth(freq, modelbench.closed_loop(
        freq, 40.0, (6e6, 1.2e9, 4e9), RF, CIN))
    assert values["bw_mhz"] * 1e6 == pytest.approx(expected, rel=2e-3)
    assert values["zt_dbohm"] == pytest.approx(middle, abs=0.01)


# ----------------------------------------------------------------------------
# Mismatch spread record
# ----------------------------------------------------------------------------

def sample_folders(tmp_path, bandwidths, transistor_bandwidths):
    folder = tmp_path / "model"
    for index, (model_bw, transistor_bw) in enumerate(zip(bandwidths, transistor_bandwidths), 1):
        sample = folder / ("tt_sample_%d" % index)
        sample.mkdir(parents=True)
        figures = {"a0": 40.0, "fp1": 6e6, "fp2": 3e9, "fp3": 3e9, "rf": 1030.0, "cin": 80e-15,
                   "vq": 0.75, "rail16": 1.35, "lsb": 0.006, "bw_model_hz": model_bw,
                   "bw_transistor_hz": transistor_bw}
        (sample / "model.json").write_text(json.dumps(figures))
    return folder


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_spread_record_gives_mean_sigma_and_worst_error(tmp_path, order):
    # errors of +2.381, -2.439 and 0 %, so the worst is the one below
    models = [(420e6, 410e6), (400e6, 410e6), (410e6, 410e6)]
    picked = [models[index] for index in order]
    folder = sample_folders(tmp_path, [pair[0] for pair in picked], [pair[1] for pair in picked])
    out = tmp_path / "spread.txt"
    modelrecord.spread_record(str(folder), 3, str(out))
    rows = {line.split()[0]: line.split() for line in out.read_text().splitlines()
            if not line.startswith("#")}
    mean, sigma, ratio, least, most = (float(value) for value in rows["bw_model_mhz"][1:])
    assert (mean, sigma, least, most) == pytest.approx((410.0, 10.0, 400.0, 420.0))
    assert ratio == pytest.approx(10.0 / 410.0, abs=1e-4)
    assert rows["bw_error_pct_max"][-1] == "2.439"


def test_spread_record_refuses_a_sample_without_its_model(tmp_path):
    folder = sample_folders(tmp_path, (420e6, 400e6), (420e6, 410e6))
    (folder / "tt_sample_2" / "model.json").unlink()
    with pytest.raises(modelrecord.RecordError, match="cannot read"):
        modelrecord.spread_record(str(folder), 2, str(tmp_path / "spread.txt"))


def test_spread_record_refuses_a_short_run(tmp_path):
    folder = sample_folders(tmp_path, (420e6, 400e6), (420e6, 410e6))
    with pytest.raises(modelrecord.RecordError, match="expected 3"):
        modelrecord.spread_record(str(folder), 3, str(tmp_path / "spread.txt"))


def test_garbled_model_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"a0": 40.0, "fp1": ')
    with pytest.raises(modelrecord.RecordError, match="not JSON"):
        modelrecord.load_model(str(path))
    path.write_text('{"a0": "forty"}')
    with pytest.raises(modelrecord.RecordError, match="a0"):
        modelrecord.load_model(str(path))
