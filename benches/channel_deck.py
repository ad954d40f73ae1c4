# ============================================================================
# channel_deck.py   whole-channel decks for the command benches
# ============================================================================
"""Decks of the whole channel in its harness, for benches run from Python."""

import math
import os
import re

from gwalt import spice

HARNESS = "benches/gwalt_harness.spice"
PARENTS = (HARNESS, "circuits/gwalt_summer.spice")
TOP = "circuits/gwalt_top.spice"
LEAVES = ("gwalt_refn", "gwalt_refp", "gwalt_opamp", "gwalt_sumbias", "gwalt_sumnet",
          "gwalt_trimbuf", "gwalt_ldo", "gwalt_core")
# The drawn core's schematic needs the TIA beside it.
SCHEMATICS = {"gwalt_core": ("circuits/gwalt_core.spice", "circuits/gwalt_tia.spice")}
SUMMER_OUTPUT = "code4 code3 code2 code1 code0 vset mon_refn"
READINGS = (
    ("vrefn", "v(xh.xtop.vrefn)"),
    ("vsgp", "v(avdd) - v(xh.xtop.vrefp)"),
    ("vrail", "v(xh.xtop.vrail)"),
    ("vset", "v(xh.xtop.vset)"),
    ("avdd", "v(avdd)"),
    ("mon_refn", "v(mon_refn)"),
    ("mon_refp", "v(mon_refp)"),
    ("mon_rail", "v(mon_rail)"),
    ("mon_avdd", "v(mon_avdd)"),
)
FIGURE_NAMES = tuple(name for name, _ in READINGS)
REGISTER_OP = "benches/gwalt_ctrl_op.spice"
REGISTER_COSIM = "circuits/gwalt_ctrl.spice"
REGISTER_COMPILED = "build/rtl/gwalt_ctrl_cosim.vvp"


def bench_inputs():
    """Header text, netlist, run folder and process that signoff hands a command bench."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    return (header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
            os.environ.get("SIGNOFF_PROCESS", "tt"))


def held_top(vset):
    """gwalt_top with the summer's output cut and vset held through its own RC.

    This is the uncompensated reference case of the spread bench: the rail no
    longer follows the references, and the regulator sees the same source
    impedance as from the summer.
    """
    with open(os.path.join(spice.ROOT, TOP)) as handle:
        text = handle.read()
    if text.count(SUMMER_OUTPUT) != 1:
        raise spice.SpiceError("cannot find the summer's output in %s" % TOP)
    text = text.replace(SUMMER_OUTPUT, SUMMER_OUTPUT.replace(" vset ", " vset_free "))
    hold = ("vhold vset_hold avss %.6f\nrhold vset_hold vset 200k\nchold vset avss 8p\n"
            ".ends gwalt_top" % vset)
    if text.count(".ends gwalt_top") != 1:
        raise spice.SpiceError("cannot find the end of gwalt_top in %s" % TOP)
    return text.replace(".ends gwalt_top", hold)


def leaf_includes(netlist):
    """The netlist given to the bench, then the schematic of every leaf it lacks.

    A command bench is handed the netlist of its own cell only; the other
    leaves of the channel come from their schematics in circuits/. A leaf
    that the netlist defines, such as the extracted core, is never included
    again.
    """
    with open(netlist) as handle:
        defined = {name.lower() for name in
                   re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.I | re.M)}
    lines = [".include %s" % netlist]
    for cell in LEAVES:
        if cell not in defined:
            paths = SCHEMATICS.get(cell, ("circuits/%s.spice" % cell,))
            lines += [spice.include(path) for path in paths]
    return lines


def register_view(view):
    """The trim register's view: `op` for operating-point decks, `cosim` for a transient.

    The co-simulated view runs the RTL in Icarus through d_cosim, whose
    compiled simulation is found under the project's root.
    """
    if view == "op":
        return spice.include(REGISTER_OP)
    if view != "cosim":
        raise spice.SpiceError("no register view %r" % view)
    compiled = os.path.join(spice.ROOT, REGISTER_COMPILED)
    if not os.path.isfile(compiled):
        raise spice.SpiceError("%s is missing, run make rtl" % REGISTER_COMPILED)
    with open(os.path.join(spice.ROOT, REGISTER_COSIM)) as handle:
        text = handle.read()
    if text.count("$ROOT/" + REGISTER_COMPILED) != 1:
        raise spice.SpiceError("cannot find the compiled register in %s" % REGISTER_COSIM)
    return text.replace("$ROOT", spice.ROOT)


def deck(header, netlist, control, bits=(1, 0, 0, 0, 0), top_text=None, extra="",
         register="op", analysis="op", harness_params="", read_at=None, harness_text=None,
         nodeset=None):
    """A deck of the channel at the header's supply, models and conditions.

    `analysis` is the first analysis of the control block. A deck with the
    co-simulated register runs one analysis only, its transient, and reads
    the operating values at the time `read_at`. `harness_text` stands in for
    the harness file, for a bench that drives the tester's pins itself.
    `nodeset` is a file of .nodeset lines that an earlier run of the same
    sample wrote (see nodes_written), used instead of the references' own.
    """
    lines = ["GWALT channel run", header.rstrip()] + leaf_includes(netlist)
    for path in PARENTS:
        lines.append(harness_text if harness_text and path == HARNESS else spice.include(path))
    lines.append(top_text if top_text else spice.include(TOP))
    lines.append(register_view(register))
    lines.append(".include %s" % nodeset if nodeset else spice.include("benches/nodeset.inc"))
    lines += [
        "vsupply  supply  0 {vdd}",
        "vdsupply dsupply 0 {dvdd}",
        "iphoto   supply  anode dc 0 ac 1",
        "xh supply dsupply avdd anode out ref mon_refn mon_refp mon_rail mon_avdd gwalt_harness "
        + " ".join("bit%d=%d" % (4 - index, bit) for index, bit in enumerate(bits))
        + (" " + harness_params if harness_params else ""),
        extra,
        # KLU gives the default solver's results in three quarters of the
        # time. It breaks .noise, which no channel deck runs.
        ".option klu",
        ".control",
        "set num_threads=1",
        analysis,
    ]
    if read_at is None:
        lines.append(operating_readings())
    else:
        for name, expression in READINGS:
            lines.append("let wave_%s = %s" % (name, expression))
            lines.append("meas tran %s find wave_%s at=%g" % (name, name, read_at))
        for name, _ in READINGS:
            lines.append('echo "%s = $&%s"' % (name, name))
    lines += [control.rstrip(), ".endc", ".end", ""]
    return "\n".join(lines)


def operating_readings(prefix=""):
    """Control lines that print the readings of the last operating point, each name prefixed."""
    lines = ["let %s%s = %s" % (prefix, name, expression) for name, expression in READINGS]
    lines += ['echo "%s%s = $&%s%s"' % (prefix, name, prefix, name) for name, _ in READINGS]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Operating points handed on
# ----------------------------------------------------------------------------
# An operating point of the whole channel from the references' nodesets
# alone takes ngspice's gmin stepping, about 6 s, and every ac analysis
# computes its own again. A later run of the same sample and netlist that
# starts from every node of an earlier solution converges in about 1 s to
# the same point (design notes 1.42). `wrnodev` writes the solution as .ic
# lines; nodes_written turns them into .nodeset lines, which only start the
# search and hold nothing.

WRITE_NODES = "wrnodev %s"
IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.I)


def nodes_written(folder, written, nodeset):
    """The .nodeset file made from the `wrnodev` output `written` in `folder`."""
    source = os.path.join(folder, written)
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        raise spice.SpiceError("no node voltages were written: %s" % error)
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if not match:
            raise spice.SpiceError("%s: cannot read %r" % (source, line))
        try:
            value = float(match.group(2))
        except ValueError:
            raise spice.SpiceError("%s: %r is not a voltage" % (source, line))
        if not math.isfinite(value):
            raise spice.SpiceError("%s: %r is not finite" % (source, line))
        lines.append(".nodeset v(%s)=%.9g" % (match.group(1), value))
    if not lines:
        raise spice.SpiceError("%s holds no node voltage" % source)
    target = os.path.join(folder, nodeset)
    with open(target, "w") as handle:
        handle.write("* made by benches.channel_deck.nodes_written from %s\n" % written)
        handle.write("\n".join(lines) + "\n")
    return target


BANDWIDTH = """
ac dec 50 1meg 5g
let ztdb = db(v(out) - v(ref))
meas ac zmid find ztdb at=10meg
let target = zmid - 3
meas ac fbw when ztdb=$&target fall=last
let bw_mhz = fbw / 1e6
echo "zt_dbohm = $&zmid"
echo "bw_mhz = $&bw_mhz"
"""
