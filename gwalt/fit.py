# ============================================================================
# fit.py   compensation law fitted from transistor sweeps
# ============================================================================
"""Ntau and Ptau of the law, fitted on the transistors at 27 C and 1.8 V.

At each process corner the extracted TIA core is swept over its rail, and the rail
that gives the tt bandwidth at V0 is found by interpolation. The extracted
references are read at the same corners, and the slopes are the least-squares fit of
the restoring rails against the reference shifts. The result is written to
gwalt/law.json.
"""

import argparse
import json
import os
import sys

import numpy

from gwalt import corners, law as lawmodule, spice

V0 = 1.35
LSB = 0.006
VBG = 1.20
K_FLOOR = 0.0
RAILS = tuple(round(1.05 + 0.025 * step, 3) for step in range(23))
CONDITIONS = ".temp 27\n.param vdd=1.8\n.param dvdd=1.8\n"


class FitError(ValueError):
    """Sweeps that cannot give a law."""


def crossing(rails, bandwidths, target):
    """Rail at which the bandwidth first reaches target, by linear interpolation."""
    rails = numpy.asarray(rails, dtype=float)
    bandwidths = numpy.asarray(bandwidths, dtype=float)
    if len(rails) != len(bandwidths) or len(rails) < 2:
        raise FitError("a sweep needs two or more matching points")
    if not numpy.all(numpy.isfinite(bandwidths)):
        raise FitError("a sweep holds a non-finite bandwidth")
    order = numpy.argsort(rails)
    rails, bandwidths = rails[order], bandwidths[order]
    for index in range(len(rails) - 1):
        low, high = bandwidths[index], bandwidths[index + 1]
        if (low - target) * (high - target) <= 0 and low != high:
            return rails[index] + (target - low) * (rails[index + 1] - rails[index]) / (high - low)
    raise FitError("the sweep %.3f to %.3f V never reaches %.1f MHz" % (rails[0], rails[-1], target))


def slopes(shifts_n, shifts_p, rail_shifts):
    """Least-squares Ntau and Ptau of rail_shift = Ntau shift_n + Ptau shift_p."""
    matrix = numpy.column_stack([shifts_n, shifts_p]).astype(float)
    rhs = numpy.asarray(rail_shifts, dtype=float)
    if matrix.shape[0] != rhs.shape[0] or matrix.shape[0] < 2:
        raise FitError("the fit needs two or more corners with both shifts and a rail")
    if not numpy.all(numpy.isfinite(matrix)) or not numpy.all(numpy.isfinite(rhs)):
        raise FitError("a shift or rail is not finite")
    if numpy.linalg.matrix_rank(matrix) < 2:
        raise FitError("the reference shifts cannot separate Ntau from Ptau")
    solution, residual, _, _ = numpy.linalg.lstsq(matrix, rhs, rcond=None)
    return float(solution[0]), float(solution[1])


def slopes_through(shifts_n, shifts_p, rail_shifts, vrefn_tt, vsgp_tt, total):
    """Least-squares slopes held to Ntau vrefn_tt + Ptau vsgp_tt = total."""
    shifts_n = numpy.asarray(shifts_n, dtype=float)
    shifts_p = numpy.asarray(shifts_p, dtype=float)
    rhs = numpy.asarray(rail_shifts, dtype=float)
    if not (len(shifts_n) == len(shifts_p) == len(rhs)) or len(rhs) < 1:
        raise FitError("the fit needs one or more corners with both shifts and a rail")
    if vsgp_tt <= 0 or not numpy.all(numpy.isfinite(numpy.concatenate([shifts_n, shifts_p, rhs]))):
        raise FitError("a shift, rail or reading is not usable")
    direction = shifts_n - vrefn_tt / vsgp_tt * shifts_p
    offset = total / vsgp_tt * shifts_p
    if not numpy.any(direction):
        raise FitError("the reference shifts cannot set Ntau on the constraint")
    ntau = float(numpy.dot(direction, rhs - offset) / numpy.dot(direction, direction))
    return ntau, float((total - ntau * vrefn_tt) / vsgp_tt)


def core_deck(header, core):
    lines = ["GWALT core rail sweep", header.rstrip(), CONDITIONS.rstrip()]
    lines.append(".include %s" % core)
    lines += [
        ".param rail=%.3f" % V0,
        "vrail vrail 0 {rail}",
        "iphoto vrail anode dc 0 ac 1",
        "cphoto vrail anode 200f",
        "rphoto anode in 50",
        "xcore vrail 0 in out ref gwalt_core",
        "xlaout out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
        "xlaref ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
        ".control",
        "set num_threads=1",
        "foreach rail %s" % " ".join("%.3f" % rail for rail in RAILS),
        "  alterparam rail = $rail",
        "  reset",
        "  ac dec 40 1meg 5g",
        "  let ztdb = db(v(out) - v(ref))",
        "  meas ac zmid find ztdb at=10meg",
        "  let target = zmid - 3",
        "  meas ac fbw when ztdb=$&target fall=last",
        "  let bw = fbw / 1e6",
        '  echo "sweep $rail $&bw"',
        "  destroy all",
        "end",
        ".endc", ".end", ""]
    return "\n".join(lines)


def reference_deck(header, references):
    lines = ["GWALT reference readings", header.rstrip(), CONDITIONS.rstrip()]
    lines += [".include %s" % path for path in references]
    lines += [
        "vavdd avdd 0 {vdd}",
        "vsink sinks 0 1.0",
        "xrefn avdd 0 vrefn sinks sinks gwalt_refn",
        "xrefp avdd 0 vrefp gwalt_refp",
        ".control", "set num_threads=1", "op",
        "let vrefn = v(vrefn)", "let vsgp = v(avdd) - v(vrefp)",
        'echo "vrefn = $&vrefn"', 'echo "vsgp = $&vsgp"',
        ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    rails, bandwidths = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and fields[0] == "sweep":
                rails.append(float(fields[1]))
                bandwidths.append(float(fields[2]))
    if len(rails) != len(RAILS):
        raise FitError("%s holds %d of %d sweep points" % (path, len(rails), len(RAILS)))
    return rails, bandwidths


def measure(folder, core, references):
    for netlist in (core,) + tuple(references):
        if not os.path.isfile(netlist):
            raise FitError("no netlist at %s, run make layout and signoff extract" % netlist)
    data = {}
    for process in corners.PROCESSES:
        header = corners.kit_header(process)
        spice.run(core_deck(header, core), folder, "sweep_" + process, ())
        rails, bandwidths = read_sweep(os.path.join(folder, "sweep_%s.log" % process))
        readings = spice.run(reference_deck(header, references), folder, "refs_" + process, ("vrefn", "vsgp"))
        data[process] = {"rails": rails, "bw_mhz": bandwidths, **readings}
    return data


def fit(data):
    """The law from the measured sweeps and readings."""
    tt = data["tt"]
    target = float(numpy.interp(V0, tt["rails"], tt["bw_mhz"]))
    others = [process for process in corners.PROCESSES if process != "tt"]
    restoring = {process: crossing(data[process]["rails"], data[process]["bw_mhz"], target)
                 for process in others}
    shifts_n = [data[process]["vrefn"] - tt["vrefn"] for process in others]
    shifts_p = [data[process]["vsgp"] - tt["vsgp"] for process in others]
    rail_shifts = [restoring[process] - V0 for process in others]
    ntau, ptau = slopes(shifts_n, shifts_p, rail_shifts)
    constant = ntau * tt["vrefn"] + ptau * tt["vsgp"] - V0

    # The network can only subtract VBG, so a law that would add it is
    # fitted again on the line where the VBG term is zero.
    if constant < K_FLOOR * VBG:
        ntau, ptau = slopes_through(shifts_n, shifts_p, rail_shifts, tt["vrefn"], tt["vsgp"],
                                    V0 + K_FLOOR * VBG)
        constant = ntau * tt["vrefn"] + ptau * tt["vsgp"] - V0
    return {
        "generated_by": "python3 -m gwalt.fit (extracted core and references, "
                        "27 C, 1.8 V, typical passives)",
        "v0": V0, "ntau": ntau, "ptau": ptau, "vrefn_tt": tt["vrefn"], "vsgp_tt": tt["vsgp"],
        "lsb": LSB, "k": constant / VBG, "bw_target_mhz": target,
        "restoring_rail": restoring,
        "readings": {process: {"vrefn": data[process]["vrefn"], "vsgp": data[process]["vsgp"]}
                     for process in corners.PROCESSES},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit Ntau and Ptau from transistor sweeps")
    parser.add_argument("--folder", default="build/fit")
    parser.add_argument("--out", default=lawmodule.LAW_FILE)
    parser.add_argument("--core", default="build/extracted/gwalt_core.spice")
    parser.add_argument("--references", nargs=2, metavar=("REFN", "REFP"),
                        default=["build/extracted/gwalt_refn.spice", "build/extracted/gwalt_refp.spice"])
    args = parser.parse_args(argv)
    try:
        references = tuple(os.path.abspath(path) for path in args.references)
        result = fit(measure(os.path.abspath(args.folder), os.path.abspath(args.core), references))
    except (OSError, FitError, spice.SpiceError, corners.HeaderError) as error:
        print("fit: %s" % error, file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        json.dump(result, handle, indent=2, sort_keys=True)
        handle.write("\n")
    for key in ("v0", "ntau", "ptau", "k", "bw_target_mhz"):
        print("%s = %.4f" % (key, result[key]))
    for process, rail in sorted(result["restoring_rail"].items()):
        print("restoring_rail_%s = %.4f" % (process, rail))
    return 0


if __name__ == "__main__":
    sys.exit(main())
