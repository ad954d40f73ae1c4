# ============================================================================
# model.py   Verilog-A TIA model, fitted and held to the transistors
# ============================================================================
"""Fit model/gwalt_tia.va to the drawn core and compare its bandwidth.

The open-loop gain A(f) = v(out)/v(in) of the signal TIA is swept inside
the whole channel, with the input driven through 1 uF. The capacitor is
open for the operating point, so the loop stays closed at DC, and holds the
input at every ac frequency. The input current of the same sweep gives the
admittance Y = s Cin + (1 - A) / Rf, and so Rf and Cin.
"""

import json
import math
import os
import re
import subprocess
import sys

import numpy

from benches import channel_deck, gate
from gwalt import law as lawmodule, spice

MODEL_SOURCE = "model/gwalt_tia.va"
MODULE = "gwalt_tia"
CODE_CENTRE = lawmodule.CODE_CENTRE
CODE_MAX = lawmodule.CODE_MAX
RAIL_CODES = (8, 24)

# harness of the model deck
PHOTODIODE = 200e-15
SERIES = 50.0

# sweep of the amplifier
SWEEP = "ac dec 20 1meg 10g"
DRIVE = "vdrive drive 0 dc 0 ac 1\ncdrive drive xh.in 1u"
COLUMNS = ("frequency", "gain_re", "gain_im", "admittance_re", "admittance_im")
SWEEP_FILE = "sweep_code%d.txt"
NODES_WRITTEN = "nodes_code16.ic"
NODESET = "nodeset_code16.inc"
MIN_POINTS = 20

# fit bands, as multiples of the unity-gain frequency of A
FIT_SPAN = 4.0
RF_SPAN = 0.1
CIN_BAND = (0.25, 4.0)

# the BANDWIDTH block's own grid, so that both read the same interpolation
CLOSED_LOOP_GRID = (1e6, 5e9, 50)
MIDBAND = 10e6

# physical range of a fitted figure
LIMITS = {
    "a0":   (3.0, 1000.0),
    "fp1":  (1e5, 1e9),
    "fp2":  (1e7, 1e12),
    "fp3":  (1e7, 1e12),
    "rf":   (300.0, 3000.0),
    "cin":  (5e-15, 1e-12),
    "lsb":  (2e-3, 12e-3),
}
FIT_RMS_MAX = 0.1
ITERATIONS = 500
AGREEMENT = 0.01
SAME_DRAW = 0.2e-3
STEP_PER_CODE = (3e-3, 9e-3)
READINGS = ("vrefn", "vsgp", "vrail")
SLOPED = ("a0", "fp1", "fp2", "fp3")


class ModelError(ValueError):
    """A sweep that cannot be read or a fit that failed or left its range."""


# ----------------------------------------------------------------------------
# Sweep data
# ----------------------------------------------------------------------------

def read_sweep(path):
    """Frequency, complex A and complex input admittance from a wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError("cannot read sweep %s: %s" % (path, error.strerror))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise ModelError("%s does not start with the columns %s" % (path, " ".join(COLUMNS)))
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise ModelError("%s:%d: expected %d columns" % (path, number, len(COLUMNS)))
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError("%s:%d: not a number in %s" % (path, number, " ".join(fields)))
        rows.append(row)
    data = numpy.array(rows).reshape(-1, len(COLUMNS))
    freq, gain, admittance = data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]
    check_sweep(freq, gain, admittance)
    return freq, gain, admittance


def check_sweep(freq, *columns):
    if len(freq) < MIN_POINTS:
        raise ModelError("the sweep holds %d points, at least %d are needed"
                         % (len(freq), MIN_POINTS))
    for column in columns:
        if len(column) != len(freq):
            raise ModelError("the sweep's columns differ in length")
        if not numpy.all(numpy.isfinite(column)):
            raise ModelError("the sweep holds a non-finite value")
    if not numpy.all(numpy.isfinite(freq)) or freq[0] <= 0 or numpy.any(numpy.diff(freq) <= 0):
        raise ModelError("the sweep's frequencies are not positive and rising")


def unity_frequency(freq, gain):
    """First frequency where |A| falls through 1, interpolated in log-log."""
    magnitude = numpy.log(numpy.abs(gain))
    crossing = numpy.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(crossing) == 0:
        raise ModelError("|A| never falls through 1 in the sweep")
    index = crossing[0]
    lower, upper = numpy.log(freq[index]), numpy.log(freq[index + 1])
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    return float(numpy.exp(lower + share * (upper - lower)))


# ----------------------------------------------------------------------------
# Amplifier fit
# ----------------------------------------------------------------------------

def log_response(x, freq):
    """ln of a0 / ((1 + jf/f1)(1 + jf/f2)(1 + jf/f3)) for x = ln of (a0, f1, f2, f3)."""
    result = numpy.full(len(freq), x[0], dtype=complex)
    for pole in numpy.exp(x[1:]):
        result -= numpy.log(1 + 1j * freq / pole)
    return result


def least_squares(freq, target, start):
    """Levenberg-Marquardt on the stacked real and imaginary residuals.

    Returns the solution, its rms residual and whether it converged within
    the iteration count.
    """
    x = numpy.array(start, dtype=float)

    def residual(point):
        error = log_response(point, freq) - target
        return numpy.concatenate([error.real, error.imag])

    def jacobian(point):
        columns = [numpy.ones(len(freq), dtype=complex)]
        for pole in numpy.exp(point[1:]):
            ratio = 1j * freq / pole
            columns.append(ratio / (1 + ratio))
        matrix = numpy.array(columns).T
        return numpy.vstack([matrix.real, matrix.imag])

    error = residual(x)
    cost = error @ error
    damping = 1e-3
    for _ in range(ITERATIONS):
        matrix = jacobian(x)
        normal = matrix.T @ matrix
        gradient = matrix.T @ error
        try:
            step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -gradient)
        except numpy.linalg.LinAlgError:
            damping *= 10
            continue
        trial = x + step
        if numpy.any(numpy.abs(trial[1:]) > 60):
            damping *= 10
            continue
        trial_error = residual(trial)
        trial_cost = trial_error @ trial_error
        if trial_cost < cost:
            settled = cost - trial_cost <= 1e-12 * cost or numpy.max(numpy.abs(step)) < 1e-10
            x, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 3, 1e-12)
            if settled:
                return x, math.sqrt(cost / len(error)), True
        else:
            damping *= 4
            # the minimum is reached when no step lowers the cost
            if damping > 1e12:
                return x, math.sqrt(cost / len(error)), True
    return x, math.sqrt(cost / len(error)), False


def fit_amplifier(freq, gain, span=FIT_SPAN):
    """A0 and three poles (Hz, rising) of an inverting A(f), with the rms residual."""
    freq = numpy.asarray(freq, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    check_sweep(freq, gain)
    if gain[0].real >= 0 or abs(gain[0].imag) > 0.5 * abs(gain[0].real):
        raise ModelError("A at %.3g Hz is %.3g%+.3gj, not an inverting gain"
                         % (freq[0], gain[0].real, gain[0].imag))
    unity = unity_frequency(freq, gain)
    inside = freq <= span * unity
    if numpy.count_nonzero(inside) < MIN_POINTS // 2:
        raise ModelError("only %d points below %.3g Hz to fit"
                         % (numpy.count_nonzero(inside), span * unity))
    band, response = freq[inside], -gain[inside]
    target = numpy.log(numpy.abs(response)) + 1j * numpy.unwrap(numpy.angle(response))

    a0 = abs(response[0])
    below = numpy.nonzero(numpy.abs(response) < a0 / math.sqrt(2))[0]
    dominant = band[below[0]] if len(below) else unity / a0
    best = None
    for second, third in ((2, 6), (1, 3), (4, 16), (0.5, 8)):
        start = numpy.log([a0, dominant, second * unity, third * unity])
        x, rms, converged = least_squares(band, target, start)
        if converged and (best is None or rms < best[1]):
            best = (x, rms)
    if best is None:
        raise ModelError("the fit of A(f) did not converge in %d iterations" % ITERATIONS)
    x, rms = best
    poles = sorted(float(pole) for pole in numpy.exp(x[1:]))
    result = {"a0": float(numpy.exp(x[0])), "fp1": poles[0], "fp2": poles[1], "fp3": poles[2],
              "fit_rms": rms, "unity_hz": unity}
    if rms > FIT_RMS_MAX:
        raise ModelError("the fit of A(f) leaves an rms residual of %.3f, more than %.2f"
                         % (rms, FIT_RMS_MAX))
    check_range(result, ("a0", "fp1", "fp2", "fp3"))
    return result


def fit_input(freq, gain, admittance, unity):
    """Rf and Cin from the input admittance Y = s Cin + (1 - A) / Rf.

    The real part of Y gives Rf below a tenth of the unity-gain frequency.
    Cin is fitted to what remains of the imaginary part around that
    frequency, where the loop's share no longer swamps it.
    """
    freq = numpy.asarray(freq, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    admittance = numpy.asarray(admittance, dtype=complex)
    check_sweep(freq, gain, admittance)
    loop = 1 - gain
    low = freq <= RF_SPAN * unity
    if numpy.count_nonzero(low) < 3:
        raise ModelError("fewer than 3 points below %.3g Hz for Rf" % (RF_SPAN * unity))
    conductance = (numpy.sum(admittance[low].real * loop[low].real)
                   / numpy.sum(loop[low].real ** 2))
    if not conductance > 0:
        raise ModelError("the input admittance gives a feedback conductance of %.3g S"
                         % conductance)
    band = (freq >= CIN_BAND[0] * unity) & (freq <= CIN_BAND[1] * unity)
    if numpy.count_nonzero(band) < 3:
        raise ModelError("fewer than 3 points in the Cin band")
    omega = 2 * math.pi * freq[band]
    rest = (admittance[band] - loop[band] * conductance).imag
    result = {"rf": float(1 / conductance),
              "cin": float(numpy.sum(omega * rest) / numpy.sum(omega ** 2))}
    check_range(result, ("rf", "cin"))
    return result


def check_range(figures, names):
    for name in names:
        low, high = LIMITS[name]
        value = figures[name]
        if not (math.isfinite(value) and low <= value <= high):
            raise ModelError("fitted %s = %.4g lies outside %.3g to %.3g"
                             % (name, value, low, high))


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def closed_loop(freq, a0, poles, rf, cin, photodiode=PHOTODIODE, series=SERIES):
    """Transimpedance v(out)/i(photo) of the model in the harness, complex."""
    s = 2j * math.pi * numpy.asarray(freq, dtype=float)
    gain = numpy.full(len(s), a0, dtype=complex)
    for pole in poles:
        gain /= 1 + s / (2 * math.pi * pole)
    tia = 1 / (s * cin + (1 + gain) / rf)
    if photodiode:
        diode = 1 / (s * photodiode)
        current = diode / (diode + series + tia)
    else:
        current = 1.0
    return -gain * current * tia


def closed_loop_measured(freq, gain, admittance, photodiode=PHOTODIODE, series=SERIES):
    """Transimpedance from the swept A and Y themselves, with no fit between."""
    s = 2j * math.pi * freq
    tia = 1 / admittance
    diode = 1 / (s * photodiode)
    return gain * diode / (diode + series + tia) * tia


def bandwidth(freq, transimpedance, midband=MIDBAND):
    """-3 dB frequency below the midband value and the midband in dBohm.

    As the channel's ac bench reads it: the last fall through the target,
    interpolated linearly in frequency.
    """
    freq = numpy.asarray(freq, dtype=float)
    level = 20 * numpy.log10(numpy.abs(numpy.asarray(transimpedance)))
    if not (freq[0] <= midband <= freq[-1]):
        raise ModelError("the response does not reach down to %.3g Hz" % midband)
    middle = float(numpy.interp(midband, freq, level))
    target = middle - 3
    falls = numpy.nonzero((level[:-1] >= target) & (level[1:] < target))[0]
    if len(falls) == 0:
        raise ModelError("the response never falls 3 dB below its midband")
    index = falls[-1]
    share = (level[index] - target) / (level[index] - level[index + 1])
    return float(freq[index] + share * (freq[index + 1] - freq[index])), middle


def grid(start, stop, per_decade):
    count = int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (numpy.arange(count) / per_decade)


# ----------------------------------------------------------------------------
# Rail against the trim code
# ----------------------------------------------------------------------------

def rail_slopes(points):
    """The LSB, and the slope of each figure's logarithm against the rail.

    points holds (code, rail, figures) for two or more codes.
    """
    if len(points) < 2 or len({code for code, _, _ in points}) != len(points):
        raise ModelError("the rail needs two or more distinct codes")
    codes = numpy.array([code for code, _, _ in points], dtype=float)
    rails = numpy.array([rail for _, rail, _ in points])
    result = {"lsb": float(numpy.polyfit(codes, rails, 1)[0])}
    check_range(result, ("lsb",))
    for name in SLOPED:
        values = numpy.log([figures[name] for _, _, figures in points])
        result[name + "_slope"] = float(numpy.polyfit(rails, values, 1)[0])
    return result


def at_code(model, code):
    """The model's rail, gain and poles at a code, as the Verilog-A computes them."""
    shift = (code - CODE_CENTRE) * model["lsb"]
    figures = {"rail": model["rail16"] + shift}
    for name in SLOPED:
        figures[name] = model[name] * math.exp(model.get(name + "_slope", 0.0) * shift)
    return figures


def check_codes(model):
    for code in range(CODE_MAX + 1):
        figures = at_code(model, code)
        try:
            check_range(figures, SLOPED)
        except ModelError as error:
            raise ModelError("at code %d, %s" % (code, error))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_bits(code):
    return tuple((code >> shift) & 1 for shift in (4, 3, 2, 1, 0))


def sweep_control(code):
    return "\n".join([
        "alter iphoto acmag = 0",
        SWEEP,
        "let vin = v(xh.in)",
        "let gain = v(out) / vin",
        "let admittance = (-i(vdrive) + (v(anode) - vin) / %g) / vin" % SERIES,
        "let gain_re = real(gain)",
        "let gain_im = imag(gain)",
        "let admittance_re = real(admittance)",
        "let admittance_im = imag(admittance)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        "wrdata %s gain_re gain_im admittance_re admittance_im" % (SWEEP_FILE % code),
    ])


def quiescent_control():
    return 'let vq = v(xh.in)\necho "vq = $&vq"\n'


def model_card(model, code=CODE_CENTRE, name="tia_fit"):
    keys = ("a0", "fp1", "fp2", "fp3", "rf", "cin", "vq", "rail16", "lsb",
            "a0_slope", "fp1_slope", "fp2_slope", "fp3_slope")
    values = " ".join("%s=%.9g" % (key, model.get(key, 0.0)) for key in keys)
    return ".model %s %s %s code=%d" % (name, MODULE, values, code)


def model_deck(header, osdi, model, control, code=CODE_CENTRE, source=None):
    """The model in the channel's harness: photodiode through 50 ohm, REF held at rest."""
    lines = ["GWALT TIA model in the channel harness", header.rstrip(),
             model_card(model, code),
             "vsupply supply 0 {vdd}" if header else "vsupply supply 0 1.8",
             source or "iphoto supply anode dc 0 ac 1",
             "cphoto supply anode %g" % PHOTODIODE,
             "rphoto anode in %g" % SERIES,
             "ntia in out rail 0 tia_fit",
             "vref ref 0 %.9g" % model["vq"],
             ".control",
             "pre_osdi %s" % osdi,
             "set num_threads=1",
             control.rstrip(),
             ".endc", ".end", ""]
    return "\n".join(lines)


def compile_model(folder):
    """Compile the Verilog-A into folder, and return the OSDI file."""
    source = os.path.join(spice.ROOT, MODEL_SOURCE)
    target = os.path.join(folder, MODULE + ".osdi")
    os.makedirs(folder, exist_ok=True)
    try:
        result = subprocess.run(["openvaf", source, "-o", target], capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        raise ModelError("openvaf is not installed")
    except subprocess.TimeoutExpired:
        raise ModelError("openvaf ran past 300 s")
    if result.returncode != 0 or not os.path.isfile(target):
        raise ModelError("openvaf failed on %s: %s" % (MODEL_SOURCE, result.stderr.strip()))
    return target


def run_clean(deck, folder, name, wanted):
    """spice.run, refusing any ngspice error, since a control block goes on after one."""
    values = spice.run(deck, folder, name, wanted)
    with open(os.path.join(folder, name + ".log")) as handle:
        errors = [line.strip() for line in handle if re.search(r"\berror\b", line, re.I)]
    if errors:
        raise spice.SpiceError("%s: %s" % (name, errors[0]))
    return values


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def sweep(header, netlist, folder, code, nodeset=None):
    control = quiescent_control() + sweep_control(code)
    readings = run_clean(channel_deck.deck(header, netlist, control, code_bits(code), extra=DRIVE,
                                           nodeset=nodeset),
                         folder, "sweep_code%d" % code, READINGS + ("vq",))
    freq, gain, admittance = read_sweep(os.path.join(folder, SWEEP_FILE % code))
    return readings, freq, gain, admittance


def same_draw(reference, readings, name):
    for key in ("vrefn", "vsgp"):
        if abs(readings[key] - reference[key]) > SAME_DRAW:
            raise spice.SpiceError("%s moved %.2f mV in %s, not the same draw"
                                   % (key, (readings[key] - reference[key]) * 1e3, name))


def build_model(header, netlist, folder, process, mismatch, transistor, nodeset=None):
    """Sweep the amplifier at code 16 (and the rail codes) and fit the model.

    `nodeset` holds every node of the transistor run's operating point, from
    which each sweep's operating point starts.
    """
    readings, freq, gain, admittance = sweep(header, netlist, folder, CODE_CENTRE, nodeset)
    same_draw(transistor, readings, "the code-16 sweep")
    failures = gate.windows_fail(readings, process, mismatch=mismatch)
    if failures:
        raise spice.SpiceError("; ".join(failures))
    model = fit_amplifier(freq, gain)
    model.update(fit_input(freq, gain, admittance, model["unity_hz"]))
    model["vq"] = readings["vq"]
    model["rail16"] = readings["vrail"]
    model["bw_sweep_hz"] = bandwidth(freq, closed_loop_measured(freq, gain, admittance))[0]
    model["bw_sweep_codes"] = {str(CODE_CENTRE): model["bw_sweep_hz"]}

    if mismatch:
        model["lsb"] = lawmodule.load().lsb
        return model
    points = [(CODE_CENTRE, readings["vrail"], model)]
    for code in RAIL_CODES:
        other, freq, gain, admittance = sweep(header, netlist, folder, code, nodeset)
        same_draw(transistor, other, "the code-%d sweep" % code)
        step = (other["vrail"] - readings["vrail"]) / (code - CODE_CENTRE)
        if not STEP_PER_CODE[0] <= step <= STEP_PER_CODE[1]:
            raise spice.SpiceError("the rail moves %.2f mV a code between codes 16 and %d"
                                   % (step * 1e3, code))
        points.append((code, other["vrail"], fit_amplifier(freq, gain)))
        model["bw_sweep_codes"][str(code)] = bandwidth(
            freq, closed_loop_measured(freq, gain, admittance))[0]
    model.update(rail_slopes(points))
    model["rail_codes"] = {str(code): rail for code, rail, _ in points}
    check_codes(model)
    return model


def model_bandwidth(header, folder, model, osdi, code=CODE_CENTRE, name="model"):
    """The model's closed loop in ngspice, checked against its own equations."""
    result = run_clean(model_deck(header, osdi, model, channel_deck.BANDWIDTH, code), folder,
                       name, ("zt_dbohm", "bw_mhz"))
    figures = at_code(model, code)
    freq = grid(*CLOSED_LOOP_GRID)
    expected, _ = bandwidth(freq, closed_loop(freq, figures["a0"], (figures["fp1"],
                                                                    figures["fp2"],
                                                                    figures["fp3"]),
                                              model["rf"], model["cin"]))
    if abs(result["bw_mhz"] * 1e6 / expected - 1) > AGREEMENT:
        raise ModelError("at code %d the compiled model gives %.1f MHz where its equations "
                         "give %.1f MHz" % (code, result["bw_mhz"], expected / 1e6))
    return result


def main():
    try:
        header, netlist, folder, process = channel_deck.bench_inputs()
        mismatch = gate.mismatch_run(header)

        transistor = run_clean(channel_deck.deck(header, netlist, channel_deck.BANDWIDTH,
                                                 code_bits(CODE_CENTRE),
                                                 analysis="op\n" + channel_deck.WRITE_NODES
                                                 % NODES_WRITTEN),
                               folder, "transistor", READINGS + ("zt_dbohm", "bw_mhz"))
        failures = gate.windows_fail(transistor, process, mismatch=mismatch)
        if failures:
            raise spice.SpiceError("; ".join(failures))
        nodeset = channel_deck.nodes_written(folder, NODES_WRITTEN, NODESET)
        model = build_model(header, netlist, folder, process, mismatch, transistor, nodeset)
        result = model_bandwidth(header, folder, model, compile_model(folder))
    except (OSError, KeyError, ValueError, spice.SpiceError, gate.GateError) as error:
        print("model: %s" % error, file=sys.stderr)
        return 1

    model["corner"] = os.environ.get("SIGNOFF_CORNER", process)
    model["bw_model_hz"] = result["bw_mhz"] * 1e6
    model["bw_transistor_hz"] = transistor["bw_mhz"] * 1e6
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(model, handle, indent=2, sort_keys=True)

    error = 100 * abs(result["bw_mhz"] - transistor["bw_mhz"]) / transistor["bw_mhz"]
    print("note: bw_model_mhz is the ac of %s compiled by OpenVAF, closed in ngspice "
          "in the harness (200 fF photodiode through 50 ohm, REF held at rest, "
          "limiter load inside the swept A)" % MODEL_SOURCE)
    print("bw_error_pct = %.3f" % error)
    print("bw_model_mhz = %.2f" % result["bw_mhz"])
    print("bw_transistor_mhz = %.2f" % transistor["bw_mhz"])
    print("bw_sweep_mhz = %.2f" % (model["bw_sweep_hz"] / 1e6))
    print("zt_model_dbohm = %.3f" % result["zt_dbohm"])
    print("zt_transistor_dbohm = %.3f" % transistor["zt_dbohm"])
    print("a0 = %.3f" % model["a0"])
    print("fp1_mhz = %.4f" % (model["fp1"] / 1e6))
    print("fp2_mhz = %.1f" % (model["fp2"] / 1e6))
    print("fp3_mhz = %.1f" % (model["fp3"] / 1e6))
    print("fit_rms = %.4f" % model["fit_rms"])
    print("rf_ohm = %.2f" % model["rf"])
    print("cin_ff = %.2f" % (model["cin"] * 1e15))
    print("rail_v = %.4f" % model["rail16"])
    if not mismatch:
        print("rail_lsb_mv = %.3f" % (model["lsb"] * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
