# ============================================================================
# eye.py   eye opening and edge overshoot of the channel output
# ============================================================================
"""Vertical eye opening of a two-level waveform against its known bit pattern.

The waveform is sampled once a bit at every phase and every latency in the
search window, each sample is classed by the bit that was sent, and the
opening at that phase is the inner distance between the two classes. The
eye opening is the best opening over phase and latency. The overshoot of
each edge direction is read at the same phase, as percent of the swing
between the settled levels.
"""

import argparse
import math
import sys

import numpy

from benches import prbs


class EyeError(ValueError):
    """The waveform cannot be measured."""


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file (time, value pairs)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise EyeError("cannot read waveform %s: %s" % (path, error.strerror))
    times, values = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise EyeError("%s:%d: expected time and value, got %r" % (path, number, line))
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise EyeError("%s:%d: not a number in %r" % (path, number, line))
        if not (math.isfinite(time) and math.isfinite(value)):
            raise EyeError("%s:%d: non-finite sample" % (path, number))
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise EyeError("%s holds no waveform" % path)
    times = numpy.array(times)
    if numpy.any(numpy.diff(times) <= 0):
        raise EyeError("%s: time does not increase" % path)
    return times, numpy.array(values)


def opening(times, values, bits, start, period, polarity=1, first=16, latency_bits=2, phases=64):
    """Best vertical opening in volts, and the delay from bit start that gives it.

    bits[k] was sent in [start + k*period, start + (k+1)*period). polarity is +1
    when a 1 drives the waveform up and -1 when it drives it down; a waveform
    of the wrong sign gives a negative opening. Bits before `first` are left
    out so that the channel has settled.
    """
    if polarity not in (1, -1):
        raise EyeError("polarity must be +1 or -1")
    bits = numpy.asarray(bits, dtype=int)
    needed = start + len(bits) * period
    if times[0] > start + first * period or times[-1] < needed:
        raise EyeError("the waveform spans %.4g to %.4g s, short of the bits from %.4g to %.4g s"
                       % (times[0], times[-1], start + first * period, needed))
    best = (-math.inf, 0.0)
    for step in range(latency_bits * phases):
        delay = (step + 0.5) * period / phases
        indices = numpy.arange(first, len(bits))
        when = start + indices * period + delay
        inside = when <= times[-1]
        indices, when = indices[inside], when[inside]
        sent = bits[indices]
        if sent.min(initial=1) == 1 or sent.max(initial=0) == 0:
            continue
        sample = polarity * numpy.interp(when, times, values)
        inner = sample[sent == 1].min() - sample[sent == 0].max()
        if inner > best[0]:
            best = (inner, delay)
    if best[0] == -math.inf:
        raise EyeError("the waveform covers no sample of both levels after bit %d" % first)
    return best


def runs(bits):
    """(first bit, length, value) of every run of equal bits."""
    found = []
    index = 0
    while index < len(bits):
        end = index
        while end < len(bits) and bits[end] == bits[index]:
            end += 1
        found.append((index, end - index, int(bits[index])))
        index = end
    return found


def overshoot(times, values, bits, start, period, delay, polarity=1, first=16, settled=4):
    """Worst overshoot of the rising and of the falling edges, and the swing, in volts.

    The settled levels are the mean samples, at `delay` into the bit, of the
    last bit of every run of at least `settled` equal bits. Each edge is
    looked at from the sample of the bit before it to the sample of the
    first bit of the next run, and its overshoot is how far the waveform
    passes the level it moves to. The rising edge is the one that moves the
    waveform up. With the channel bench's polarity of -1 the rising edge of
    OUT - REF is the photocurrent turning off, and the falling edge the
    photocurrent turning on.
    """
    if polarity not in (1, -1):
        raise EyeError("polarity must be +1 or -1")
    bits = numpy.asarray(bits, dtype=int)
    high_bit = 1 if polarity == 1 else 0
    samples = {0: [], 1: []}
    for index, length, bit in runs(bits):
        when = start + (index + length - 1) * period + delay
        if index >= first and length >= settled and times[0] <= when <= times[-1]:
            samples[bit].append(numpy.interp(when, times, values))
    if not samples[0] or not samples[1]:
        raise EyeError("no run of %d equal bits of each level after bit %d" % (settled, first))
    high = numpy.mean(samples[high_bit])
    low = numpy.mean(samples[1 - high_bit])
    swing = high - low
    if swing <= 0:
        raise EyeError("the settled levels (%.4g and %.4g V) are of the wrong sign" % (high, low))
    rise, fall = [], []
    for index, length, bit in runs(bits):
        begin = start + (index - 1) * period + delay
        end = start + (index + length) * period + delay
        if index <= first or end > times[-1]:
            continue
        inside = (times >= begin) & (times <= end)
        if bit == high_bit:
            rise.append(values[inside].max() - high)
        else:
            fall.append(low - values[inside].min())
    if not rise or not fall:
        raise EyeError("the waveform holds no edge of each direction after bit %d" % first)
    return max(rise), max(fall), swing


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye opening of a wrdata waveform")
    parser.add_argument("waveform")
    parser.add_argument("--patterns", type=int, default=2, help="PRBS7 patterns sent")
    parser.add_argument("--start-ns", type=float, default=5.0, help="start of the first bit")
    parser.add_argument("--first", type=int, default=prbs.LENGTH, help="bits left out at the start")
    parser.add_argument("--polarity", type=int, default=-1)
    parser.add_argument("--name", default="eye_mv")
    args = parser.parse_args(argv)
    try:
        times, values = read_waveform(args.waveform)
        bits = prbs.prbs7(prbs.LENGTH * args.patterns)
        value, delay = opening(times, values, bits, args.start_ns * 1e-9, prbs.BIT_PERIOD,
                               polarity=args.polarity, first=args.first)
        rise, fall, swing = overshoot(times, values, bits, args.start_ns * 1e-9, prbs.BIT_PERIOD,
                                      delay, polarity=args.polarity, first=args.first)
    except EyeError as error:
        print("eye: %s" % error, file=sys.stderr)
        return 1
    print("eye_delay_ps = %.1f" % (delay * 1e12))
    print("%s = %.2f" % (args.name, value * 1e3))
    print("swing_mv = %.2f" % (swing * 1e3))
    print("overshoot_rise_pct = %.2f" % (100 * rise / swing))
    print("overshoot_fall_pct = %.2f" % (100 * fall / swing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
