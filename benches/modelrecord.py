# ============================================================================
# modelrecord.py   long records of the fitted TIA model
# ============================================================================
"""Eye, bandwidth against the trim code, and mismatch spread of the TIA model.

The eye and code records read the model.json that the model bench leaves in
its run folder. The spread record reads the model.json of every mismatch
sample of one `signoff sim --samples` run. Each writes its table to a file
and prints it.
"""

import argparse
import glob
import json
import math
import os
import sys

import numpy

from benches import eye, model as modelbench, prbs
from gwalt import spice

OUTPUT = "build/model"
NEEDED = ("a0", "fp1", "fp2", "fp3", "rf", "cin", "vq", "rail16", "lsb")

# eye of PRBS15, 0 to 100 uA with 100 ps edges
EYE_START = 5e-9
EYE_EDGE = 100e-12
EYE_HIGH = 100e-6
EYE_STEP = 20e-12
# The loop settles within a few ns, so 100 bits are ample for the first level.
EYE_SKIP = 100


class RecordError(ValueError):
    """A record whose input is missing or unusable."""


def load_model(path):
    try:
        with open(path) as handle:
            model = json.load(handle)
    except OSError as error:
        raise RecordError("cannot read %s: %s" % (path, error.strerror))
    except json.JSONDecodeError as error:
        raise RecordError("%s is not JSON: %s" % (path, error))
    for key in NEEDED:
        value = model.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError("%s holds no finite %s" % (path, key))
    return model


def publish(lines, path):
    text = "\n".join(lines) + "\n"
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    print("written to %s" % path)


def work_folder(path):
    folder = os.path.join(os.path.dirname(os.path.abspath(path)), "work")
    os.makedirs(folder, exist_ok=True)
    return folder


def source_line(model):
    return "model %s" % model.get("corner", "of unknown corner")


# ----------------------------------------------------------------------------
# Eye over PRBS15
# ----------------------------------------------------------------------------

def eye_record(model, out):
    folder = work_folder(out)
    osdi = modelbench.compile_model(folder)
    bits = prbs.prbs15()
    points = prbs.pwl_points(bits, EYE_HIGH, start=EYE_START, edge=EYE_EDGE)
    card = prbs.pwl_card("iphoto", "supply", "anode", points, digits=9)
    stop = EYE_START + (len(bits) + 1) * prbs.BIT_PERIOD
    control = "\n".join([
        "tran %g %g 0 %g" % (EYE_STEP, stop, EYE_STEP),
        "let difference = v(out) - v(ref)",
        "wrdata eye_prbs15.txt difference",
    ])
    deck = modelbench.model_deck("", osdi, model, control, source=card)
    modelbench.run_clean(deck, folder, "eye_prbs15", ())
    times, values = eye.read_waveform(os.path.join(folder, "eye_prbs15.txt"))
    opening, delay = eye.opening(times, values, bits, EYE_START, prbs.BIT_PERIOD,
                                 polarity=-1, first=EYE_SKIP)
    rise, fall, swing = eye.overshoot(times, values, bits, EYE_START, prbs.BIT_PERIOD, delay,
                                      polarity=-1, first=EYE_SKIP)
    publish(["# eye of OUT - REF, PRBS15 (%d bits) at %.2f Mb/s, 0 to %.0f uA, %s"
             % (len(bits), 1e-6 / prbs.BIT_PERIOD, EYE_HIGH * 1e6, source_line(model)),
             "eye_mv = %.2f" % (opening * 1e3),
             "eye_delay_ps = %.1f" % (delay * 1e12),
             "swing_mv = %.2f" % (swing * 1e3),
             "overshoot_rise_pct = %.2f" % (100 * rise / swing),
             "overshoot_fall_pct = %.2f" % (100 * fall / swing)], out)


# ----------------------------------------------------------------------------
# Bandwidth against the trim code
# ----------------------------------------------------------------------------

def code_record(model, out):
    folder = work_folder(out)
    osdi = modelbench.compile_model(folder)
    # The swept column is the loop closed on the transistors' own A and Y at
    # the codes that the bench swept.
    swept = model.get("bw_sweep_codes", {})
    lines = ["# bandwidth of the model against the trim code, %s" % source_line(model),
             "%4s  %7s  %7s  %8s  %8s  %8s  %9s  %9s" % ("code", "rail_v", "a0", "fp1_mhz",
                                                        "fp2_mhz", "bw_mhz", "zt_dbohm",
                                                        "swept_mhz")]
    bandwidths = []
    for code in range(modelbench.CODE_MAX + 1):
        figures = modelbench.at_code(model, code)
        result = modelbench.model_bandwidth("", folder, model, osdi, code, "code%d" % code)
        bandwidths.append(result["bw_mhz"])
        reference = swept.get(str(code))
        lines.append("%4d  %7.4f  %7.3f  %8.3f  %8.1f  %8.2f  %9.3f  %9s"
                     % (code, figures["rail"], figures["a0"], figures["fp1"] / 1e6,
                        figures["fp2"] / 1e6, result["bw_mhz"], result["zt_dbohm"],
                        "%.2f" % (reference / 1e6) if reference else "-"))
    slope = (bandwidths[-1] - bandwidths[0]) / modelbench.CODE_MAX
    lines.append("bw_per_code_mhz = %.3f" % slope)
    publish(lines, out)


# ----------------------------------------------------------------------------
# Spread over mismatch samples
# ----------------------------------------------------------------------------

SPREAD = (("bw_model_mhz", "bw_model_hz", 1e-6), ("bw_transistor_mhz", "bw_transistor_hz", 1e-6),
          ("a0", "a0", 1.0), ("fp1_mhz", "fp1", 1e-6), ("rf_ohm", "rf", 1.0),
          ("cin_ff", "cin", 1e15))


def spread_record(folder, samples, out):
    found = sorted(glob.glob(os.path.join(folder, "*_sample_*")))
    if len(found) != samples:
        raise RecordError("%s holds %d sample folders, expected %d" % (folder, len(found), samples))
    models = []
    for sample in found:
        model = load_model(os.path.join(sample, "model.json"))
        for _, key, _ in SPREAD:
            if not math.isfinite(model.get(key, math.nan)):
                raise RecordError("%s holds no finite %s" % (sample, key))
        models.append(model)
    lines = ["# spread over %d mismatch samples of the model bench, %s" % (samples, folder),
             "%-18s  %10s  %10s  %10s  %10s  %10s" % ("figure", "mean", "sigma", "sigma/mean",
                                                     "least", "most")]
    for name, key, scale in SPREAD:
        values = numpy.array([model[key] * scale for model in models])
        sigma = float(numpy.std(values, ddof=1)) if len(values) > 1 else 0.0
        mean = float(numpy.mean(values))
        lines.append("%-18s  %10.4g  %10.4g  %10.4f  %10.4g  %10.4g"
                     % (name, mean, sigma, sigma / mean, values.min(), values.max()))
    errors = [100 * abs(model["bw_model_hz"] / model["bw_transistor_hz"] - 1) for model in models]
    lines.append("bw_error_pct_max = %.3f" % max(errors))
    publish(lines, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the fitted TIA model")
    commands = parser.add_subparsers(dest="record", required=True)
    for name, default in (("eye", "eye_prbs15.txt"), ("code", "bw_code.txt")):
        command = commands.add_parser(name)
        command.add_argument("model", help="model.json of a model bench run")
        command.add_argument("--out", default=os.path.join(OUTPUT, default))
    command = commands.add_parser("spread")
    command.add_argument("folder", help="the model bench's folder of a --samples run")
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--out", default=os.path.join(OUTPUT, "bw_spread.txt"))
    args = parser.parse_args(argv)
    try:
        if args.record == "spread":
            spread_record(args.folder, args.samples, args.out)
        elif args.record == "eye":
            eye_record(load_model(args.model), args.out)
        else:
            code_record(load_model(args.model), args.out)
    except (OSError, RecordError, modelbench.ModelError, spice.SpiceError, eye.EyeError) as error:
        print("modelrecord: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
