# ============================================================================
# ringing.py   damping of a reading after a supply step
# ============================================================================
"""Peak excursion and ringing of a reading after a step at a known time.

The settled value is the mean over the last SETTLED of the record. The
deviation from it after the step is cut into lobes at each crossing of zero,
and a lobe counts when its peak exceeds the threshold. Two lobes make one
cycle, so a reading that moves once and settles without crossing its final
value rings for half a cycle.
"""

import argparse
import math
import os
import sys

SETTLED = 2e-6


class RingError(ValueError):
    """A record that cannot be judged."""


def check_record(times, values):
    if len(times) != len(values) or len(times) < 3:
        raise RingError("a record needs matching times and values, at least three")
    for index, (time, value) in enumerate(zip(times, values)):
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RingError("point %d is not finite" % index)
        if index and time <= times[index - 1]:
            raise RingError("time does not rise at point %d" % index)


def settled_value(times, values, window=SETTLED):
    start = times[-1] - window
    tail = [value for time, value in zip(times, values) if time >= start]
    if len(tail) < 2:
        raise RingError("fewer than two points in the last %g s" % window)
    return sum(tail) / len(tail)


def lobes(times, values, step, final):
    """Peak deviation of each lobe after `step`, with its sign."""
    peaks = []
    for time, value in zip(times, values):
        if time < step:
            continue
        deviation = value - final
        if peaks and deviation * peaks[-1] > 0:
            if abs(deviation) > abs(peaks[-1]):
                peaks[-1] = deviation
        elif deviation != 0:
            peaks.append(deviation)
    return peaks


def ring(times, values, step, threshold, window=SETTLED):
    """Settled value, peak excursion and cycles beyond `threshold` after `step`."""
    check_record(times, values)
    if not (math.isfinite(threshold) and threshold > 0):
        raise RingError("the threshold must be a positive number")
    if not times[0] < step < times[-1] - window:
        raise RingError("the step at %g s is not inside the record before its settled part" % step)
    final = settled_value(times, values, window)
    peaks = lobes(times, values, step, final)
    if not peaks:
        raise RingError("no point after the step")
    counted = sum(1 for peak in peaks if abs(peak) > threshold)
    return {"final": final, "peak": max(abs(peak) for peak in peaks), "cycles": counted / 2.0}


def measure(items, folder, step, threshold):
    """Figures NAME_overshoot_mv and NAME_ring_cycles for each NAME=FILE item."""
    from benches import eye

    figures = {}
    for item in items:
        name, _, path = item.partition("=")
        if not name or not path:
            raise RingError("expected NAME=FILE, got %r" % item)
        path = path if os.path.isabs(path) else os.path.join(folder, path)
        try:
            times, values = eye.read_waveform(path)
        except eye.EyeError as error:
            raise RingError(str(error))
        result = ring(list(times), list(values), step, threshold)
        figures[name + "_overshoot_mv"] = result["peak"] * 1e3
        figures[name + "_ring_cycles"] = result["cycles"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="damping of readings after a step")
    parser.add_argument("records", nargs="+", metavar="NAME=FILE", help="wrdata files to judge")
    parser.add_argument("--step", type=float, required=True, help="time of the step (s)")
    parser.add_argument("--threshold", type=float, required=True, help="lobe threshold (V)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = measure(args.records, args.folder, args.step, args.threshold)
    except RingError as error:
        print("ringing: %s" % error, file=sys.stderr)
        return 1
    for name, value in sorted(figures.items()):
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
