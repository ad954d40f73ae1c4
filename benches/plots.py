# ============================================================================
# plots.py   datasheet curves from a sign-off run
# ============================================================================
"""Datasheet curves from the run folders that `signoff run` leaves.

    python3 -m benches.plots --run build/signoff/gwalt --code-record build/model/bw_code.txt --out doc/img

Every curve is read from a bench's own output, and a missing or unreadable
file stops the script with nothing written for that curve.
"""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

from benches import eye, prbs  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SIZE = (5.0, 3.2)
DPI = 100
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(RuntimeError):
    """A run output that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def columns(path, count):
    """The first `count` numeric columns of a wrdata file."""
    if not os.path.isfile(path):
        raise PlotError("%s is missing" % path)
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError("%s: %s" % (path, error))
    if table.shape[0] < 2 or table.shape[1] < count:
        raise PlotError("%s holds %d columns of %d rows, not %d columns"
                        % (path, table.shape[1], table.shape[0], count))
    if not numpy.all(numpy.isfinite(table[:, :count])):
        raise PlotError("%s holds non-finite values" % path)
    return [table[:, index] for index in range(count)]


def figures(path):
    """The `name = value` lines of a command bench's log."""
    if not os.path.isfile(path):
        raise PlotError("%s is missing" % path)
    values = {}
    with open(path) as handle:
        for line in handle:
            match = VALUE.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise PlotError("%s: %r is not a number" % (path, line.strip()))
    return values


def needed(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError("%s prints no %s" % (where, ", ".join(missing)))
    return [values[name] for name in names]


def record(path, names):
    """Columns of a model record, a table under one header line, by name."""
    if not os.path.isfile(path):
        raise PlotError("%s is missing" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle
                 if line.strip() and not line.startswith("#") and "=" not in line]
    if len(lines) < 3:
        raise PlotError("%s holds no table" % path)
    header, rows = lines[0], lines[1:]
    result = []
    for name in names:
        if name not in header:
            raise PlotError("%s has no column %s" % (path, name))
        index = header.index(name)
        try:
            result.append(numpy.array([float(row[index]) for row in rows]))
        except (IndexError, ValueError):
            raise PlotError("%s: column %s is not numeric" % (path, name))
    return result


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def transimpedance(run):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for process in PROCESSES:
        frequency, zt = columns(os.path.join(run, "spec", "ac", process, "zt.txt"), 2)
        axes.semilogx(frequency, zt, label=process)
    axes.set_xlim(1e6, 5e9)
    axes.set_ylim(40, 64)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Zt (dBohm)")
    axes.legend(ncol=5, fontsize=8, loc="lower left")
    axes.grid(True, which="both", linewidth=0.3)
    return figure


def eye_diagram(run):
    times, values = eye.read_waveform(os.path.join(run, "spec", "channel", "tt", "eye.txt"))
    bits = prbs.prbs7(prbs.LENGTH * 2)
    _, delay = eye.opening(times, values, bits, 5e-9, prbs.BIT_PERIOD, polarity=-1,
                           first=prbs.LENGTH)
    figure, axes = pyplot.subplots(figsize=SIZE)
    period = prbs.BIT_PERIOD
    for index in range(prbs.LENGTH, 2 * prbs.LENGTH - 2):
        start = 5e-9 + index * period + delay - period
        mask = (times >= start) & (times <= start + 2 * period)
        axes.plot((times[mask] - start) * 1e12, values[mask] * 1e3, color="tab:blue",
                  linewidth=0.4, alpha=0.5)
    axes.set_xlim(0, 2 * period * 1e12)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("OUT - REF (mV)")
    return figure


def spread(run):
    values = figures(os.path.join(run, "spec", "spread", "tt", "command.log"))
    compensated = needed(values, ["bw_mhz_" + process for process in PROCESSES], "spread")
    held = needed(values, ["bw_uncomp_mhz_" + process for process in PROCESSES], "spread")
    figure, axes = pyplot.subplots(figsize=SIZE)
    place = numpy.arange(len(PROCESSES))
    axes.bar(place - 0.2, compensated, 0.4, label="compensated")
    axes.bar(place + 0.2, held, 0.4, label="vset held at tt")
    axes.set_xticks(place)
    axes.set_xticklabels(PROCESSES)
    axes.set_ylabel("bandwidth (MHz)")
    axes.axhline(300, color="black", linewidth=0.6, linestyle="--")
    axes.legend(fontsize=8, loc="lower right")
    return figure


def mismatch(run):
    paths = sorted(glob.glob(os.path.join(run, "spec", "trim", "tt_sample_*", "command.log")))
    if not paths:
        raise PlotError("no trim samples under %s" % run)
    trimmed, held = [], []
    for path in paths:
        values = figures(path)
        bandwidth, held_bandwidth = needed(values, ["bw_mhz", "bw_held_mhz"], path)
        trimmed.append(bandwidth)
        held.append(held_bandwidth)
    figure, axes = pyplot.subplots(figsize=SIZE)
    edges = numpy.linspace(min(trimmed + held) - 5, max(trimmed + held) + 5, 16)
    axes.hist(trimmed, edges, alpha=0.6, label="after trim")
    axes.hist(held, edges, alpha=0.6, label="vset held")
    axes.set_xlabel("bandwidth (MHz), %d samples at tt" % len(paths))
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    return figure


def startup(run):
    time, vrefn, _, vsgp, _, vrail = columns(
        os.path.join(run, "spec", "startup", "tt", "startup.txt"), 6)
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(time * 1e6, vrefn, label="vrefn")
    axes.plot(time * 1e6, vsgp, label="AVDD - vrefp")
    axes.plot(time * 1e6, vrail, label="vrail")
    axes.set_xlabel("time from the start of the AVDD ramp (us)")
    axes.set_ylabel("V")
    axes.legend(fontsize=8, loc="lower right")
    return figure


def code_sweep(path):
    code, rail, bandwidth = record(path, ("code", "rail_v", "bw_mhz"))
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(code, rail, marker=".", color="tab:blue")
    axes.set_xlabel("trim code")
    axes.set_ylabel("rail (V)", color="tab:blue")
    other = axes.twinx()
    other.plot(code, bandwidth, marker=".", color="tab:red")
    other.set_ylabel("bandwidth (MHz)", color="tab:red")
    return figure


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("--run", default="build/signoff/gwalt", help="signoff run folder")
    parser.add_argument("--code-record", default="build/model/bw_code.txt",
                        help="rail and bandwidth against code, from make model-code")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    curves = (
        ("zt_corners.png", lambda: transimpedance(args.run)),
        ("eye_tt.png", lambda: eye_diagram(args.run)),
        ("bw_spread.png", lambda: spread(args.run)),
        ("bw_mismatch.png", lambda: mismatch(args.run)),
        ("startup_tt.png", lambda: startup(args.run)),
        ("rail_code.png", lambda: code_sweep(args.code_record)),
    )
    status = 0
    os.makedirs(args.out, exist_ok=True)
    for name, draw in curves:
        try:
            figure = draw()
        except (PlotError, eye.EyeError) as error:
            print("plots: %s: %s" % (name, error), file=sys.stderr)
            status = 1
            continue
        figure.tight_layout()
        figure.savefig(os.path.join(args.out, name), dpi=DPI,
                       metadata={"Software": "python3 -m benches.plots (make plots)"})
        pyplot.close(figure)
        print("wrote %s" % os.path.join(args.out, name))
    return status


if __name__ == "__main__":
    sys.exit(main())
