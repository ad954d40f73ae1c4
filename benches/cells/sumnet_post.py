#!/usr/bin/env python3
# ============================================================================
# sumnet_post.py   law realised by the drawn network, against law.json
# ============================================================================
"""Ntau, Ptau, K and the LSB of gwalt_sumnet from the points of sumnet.sp.

The inputs' difference sum_inp - sum_inn is linear in the five pins, and the
amplifier holds it at zero, so the rail (twice sum_out) moves by
-2 g_pin / g_out with each pin. The LSB is the mean step from code 0 to
code 31, scaled to VBG = 1.20 V because the ladder divides the vbg_buf pin.
"""

import argparse
import json
import math
import os
import sys

PINS = ("refn_buf", "refp_buf", "vbg_buf", "sum_out", "avdd")
STEPPED = ("refn", "refp", "vbg", "out", "supply")
POINTS = ("base",) + STEPPED + ("code0", "code31")
COLUMNS = len(PINS) + 2
VBG = 1.20
LAW_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "gwalt", "law.json")
DESIGN_KEYS = ("ntau", "ptau", "k", "lsb")


class PostError(ValueError):
    """The bench's points or the design values cannot be used."""


def read_points(text):
    """Pins and inputs of each point, by name, from wrdata's rows."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != len(POINTS):
        raise PostError("expected %d points, found %d" % (len(POINTS), len(rows)))
    points = {}
    for name, row in zip(POINTS, rows):
        try:
            values = [float(field) for field in row[-COLUMNS:]]
        except ValueError:
            raise PostError("point %s is not numeric: %r" % (name, " ".join(row)))
        if len(row) < COLUMNS or not all(math.isfinite(value) for value in values):
            raise PostError("point %s is short or not finite: %r" % (name, " ".join(row)))
        points[name] = values
    return points


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise PostError("the stepped points do not separate the pins")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(size):
            if index != column:
                factor = rows[index][column] / rows[column][column]
                rows[index] = [a - factor * b for a, b in zip(rows[index], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def difference(point):
    return point[len(PINS)] - point[len(PINS) + 1]


def realised(points):
    """Ntau, Ptau, K and LSB (V) of the network, rail = 2 sum_out."""
    base = points["base"]
    matrix = [[points[name][pin] - base[pin] for pin in range(len(PINS))] for name in STEPPED]
    vector = [difference(points[name]) - difference(base) for name in STEPPED]
    gain = dict(zip(PINS, solve(matrix, vector)))
    out = PINS.index("sum_out")

    # sum_out that nulls the inputs with the other pins held at the base point
    def null(point):
        shift = sum(gain[pin] * (base[index] - point[index])
                    for index, pin in enumerate(PINS) if index != out)
        return point[out] - (difference(point) + shift) / gain["sum_out"]

    vbg = base[PINS.index("vbg_buf")]
    return {
        "ntau": -2 * gain["refn_buf"] / gain["sum_out"],
        "ptau": 2 * gain["refp_buf"] / gain["sum_out"],
        "k": 2 * gain["vbg_buf"] / gain["sum_out"],
        "lsb": 2 * (null(points["code31"]) - null(points["code0"])) / 31 * VBG / vbg,
    }


def load_design(path=LAW_FILE):
    with open(path) as handle:
        data = json.load(handle)
    design = {}
    for key in DESIGN_KEYS:
        if key not in data:
            raise PostError("%s has no %s" % (path, key))
        value = float(data[key])
        if not math.isfinite(value) or value <= 0:
            raise PostError("%s gives %s = %r" % (path, key, data[key]))
        design[key] = value
    return design


def errors(got, design):
    return {key: 100.0 * (got[key] / design[key] - 1) for key in DESIGN_KEYS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the network's law against gwalt/law.json")
    parser.add_argument("--points", default=None, help="default: $SIGNOFF_DIR/sumnet_points.txt")
    parser.add_argument("--law", default=LAW_FILE)
    args = parser.parse_args(argv)
    path = args.points or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sumnet_points.txt")
    try:
        with open(path) as handle:
            got = realised(read_points(handle.read()))
        design = load_design(args.law)
    except (OSError, PostError) as error:
        print("sumnet_post: %s" % error, file=sys.stderr)
        return 1
    print("ntau = %.5f" % got["ntau"])
    print("ptau = %.5f" % got["ptau"])
    print("k = %.5f" % got["k"])
    print("lsb_mv = %.4f" % (got["lsb"] * 1e3))
    for key, value in errors(got, design).items():
        print("%s_error_pct = %.4f" % (key, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
