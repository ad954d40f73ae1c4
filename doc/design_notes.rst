.. ===========================================================================
.. design_notes.rst   GWALT design failures and recorded runs
.. ===========================================================================

===================
GWALT design notes
===================

1 Design failures
=================

Each failure met on the way is kept here with its cause and its fix. Figures
come from the schematic at tt, 27 C and 1.8 V unless a note says otherwise.

1.1 nMOS reference pairs lost their ratio to DIBL
-------------------------------------------------

The subthreshold pairs of gwalt_refn first used short devices, and drain
induced barrier lowering added a drain-voltage term to each pair's
gate-source difference, so vrefn followed AVDD. The wide device of each pair
(K3) was lengthened to 1.2 um.

1.2 The threshold moved with the sensing device's width
-------------------------------------------------------

The threshold of the kit's lvt devices depends on the drawn width through
the narrow-width effect and the model's width bins. A sensing device of
another size read a threshold that the TIA's devices do not have. The
sensing device of gwalt_refn is exactly 2/0.15, the size of the threshold
test, and that of gwalt_refp is 2/0.35, the pMOS length of the TIA.

1.3 A copy of the nMOS reference drifted 120 mV over temperature
----------------------------------------------------------------

The pMOS threshold falls faster with temperature than the nMOS one, so a
mirror image of gwalt_refn left avdd - vrefp with the wrong PTAT term.
gwalt_refp has its own diode current split and its own pair lengths (0.7 um,
set for the drift). Its drift over 0 to 70 C is now 8.6 mV at tt (section
2.2).

1.4 Command benches had only their own cell
-------------------------------------------

The spread and trim benches built their decks from the netlist that signoff
hands a command bench, which holds only the bench's own cell. ngspice stopped
at the first instance of another leaf (unknown subckt gwalt_refn). The deck
builder now includes the schematic of each leaf that the netlist lacks.

1.5 A regenerated summing network starved its amplifier
-------------------------------------------------------

After the law was fitted again (section 1.6) the generated network put the
summing amplifier's inputs at 0.19 V, below the range of its lvt nMOS pair.
The rail came out at 1.226 V at tt and 0.05 V at fs. The network solver now
keeps the input common mode at tt and code 16 between 0.70 and 1.1 V, and
the counts give 0.705 V.

1.6 The law moved with the pMOS reference
-----------------------------------------

The redesign of gwalt_refp for its drift changed its tt reading from 1.057 to
1.043 V and its tracking of Vthp0 at the corners. Ptau went from 0.920 to
1.010 and K from 0.070 to 0.145. The law was fitted again (``make fit``) and
the network regenerated (``python3 -m gwalt.sumnet``).

1.7 A redirect in the start-up bench gave a settling time of 4.5 us
-------------------------------------------------------------------

ngspice's control language reads ``>`` in a ``let`` line as an output
redirection, so the 1% band test wrote a file named ``0.01`` and the settling
time came from a wrong vector. The waveform showed vrefn settling near 13 us.
The band test uses ``gt``, and the figures at tt are now 13.0 us (vrefn) and
29.3 us (avdd - vrefp), run ``signoff run``.

1.8 The reference windows refused healthy mismatch samples
----------------------------------------------------------

Windows of 50, 60 and 80 mV about the fitted readings refused 16 of 30
mismatch samples at tt, whose avdd - vrefp spread with a sigma of 66 mV. The
corner windows stay at 50, 60 and 80 mV. A run whose deck switches the kit's
mismatch on gets reference windows of 0.12 and 0.30 V, which hold every
sample, and its rail must lie within 0.10 V of the law on its own readings.
A reference or rail at either supply lies outside both kinds of window.

1.9 A reference without its kick still started in the operating point
---------------------------------------------------------------------

To force the offset run into the zero state, the start-up kick was first
removed and the nodesets moved to zero current. The operating point still
found the started state. The test copy holds pg at AVDD instead, which the
windows refuse.

1.10 A regulator block bench printed a margin that no analysis made
-------------------------------------------------------------------

The first-cut loop bench of gwalt_ldo alone (benches/blocks/ldo_loop.sp)
stopped at two vector expressions and still printed 81 degrees from its
initial values. It was run by no make target and no row, and regloop
measures the same loop with the TIA load, so it was removed.

1.11 The noise bench indexed a scalar
-------------------------------------

A single-point ac analysis gives scalar vectors, and ``ztmid[0]`` stopped
ngspice. The midband transimpedance is kept in a variable instead.

1.12 Buffer offsets stayed in the rail after trim
-------------------------------------------------

With an 8/1 input pair and a 2/1 load in gwalt_opamp, the rail error after
trim was 21.6 mV at 3 sigma of 30 samples (run trim at tt), against 12 mV.
The MON pins read the buffered references, so the offsets of the vrefn and
vrefp buffers pass into the law's inputs without reaching the trim. The pair
is now 16/2 in four fingers and the load 1/4 in strong inversion, whose gm is
a quarter of the pair's, and the figure is 9.2 mV.

1.13 Monitor taps ahead of the buffers stalled the start-up
-----------------------------------------------------------

Moving the MON_REFN and MON_REFP taps to the reference outputs let the trim
see the buffer offsets, and the rail error after trim fell to 5.3 mV. The
references could only source about 80 nA into the 22 pF tester line, and
vrefn was still at 0.27 V after 80 us in the start-up bench. The taps went
back to the buffer outputs, and the buffers were enlarged instead
(section 1.12).

1.14 The network model left out the AVDD term
---------------------------------------------

The solver's rail at tt left out the residual AVDD gain of the counts, which
is 0.4% to 0.6%, or up to 10 mV at 1.8 V, so a regenerated network missed its
aim. The term is now in the model. The counts also aim 6.8 mV under V0 for
the systematic offset of the amplifiers, measured as the rail's difference
from the counts' own figure in two runs of spread at tt (7.03 and 6.63 mV).
Rail minus the law at code 16 is now -1.7 to +4.4 mV over the five process
corners (run spread).

1.15 Open: pMOS reference mismatch
----------------------------------

In the 30 mismatch samples at tt, avdd - vrefp has a sigma of 66 mV and
vrefn one of 22 mV (run offset). The trim removes the rail error against the
law on these readings, but the rail then follows a reading that is off by the
sensing chain's mismatch, which spreads the bandwidth from part to part. The
mismatch work will size the sensing chain of gwalt_refp for it.

2 Recorded runs
===============

The runs below are make targets outside CI. Each figure comes from the
schematic at 1.8 V with typical passives.

2.1 TIA over temperature
------------------------

``make tia-temp`` runs benches/blocks/tia_ac.sp, the TIA core with its
replica, the photodiode and the limiter loads, with the rail held at
V0 = 1.35 V. The rail does not follow the references here, so the table
shows the TIA's own drift. The table gives bandwidth and peaking at each
process corner.

======== ============== ============== ============== ====================
Process  0 C            27 C           70 C           Zt, 0 to 70 C
======== ============== ============== ============== ====================
tt       413 MHz, 0.18  423 MHz, 0.21  423 MHz, 0.22  60.01 to 60.21 dBohm
ss       301 MHz, 0.01  332 MHz, 0.07  361 MHz, 0.16  59.92 to 60.14 dBohm
ff       461 MHz, 0.14  453 MHz, 0.13  434 MHz, 0.10  60.03 to 60.21 dBohm
sf       331 MHz, 0.00  355 MHz, 0.03  374 MHz, 0.08  59.98 to 60.19 dBohm
fs       476 MHz, 0.42  471 MHz, 0.40  452 MHz, 0.32  60.02 to 60.20 dBohm
======== ============== ============== ============== ====================

Peaking is in dB. At a held rail the bandwidth moves by at most 60 MHz over
0 to 70 C at any process, against 139 MHz between ss and fs at 27 C. The law
carries process only, and the ac bench of the whole channel holds the
temperature corners (section 3).

2.2 Reference drift
-------------------

``make ref-drift`` runs benches/blocks/ref_drift.sp, both references loaded
by a follower gate, at 0, 27 and 70 C. The table gives the drift from 0 to
70 C and the spread over the three temperatures.

======== ======================= =========================
Process  vrefn drift (spread)    avdd - vrefp drift (spread)
======== ======================= =========================
tt       -0.44 mV (1.31 mV)      -6.57 mV (8.60 mV)
ss       +0.44 mV (1.36 mV)      -7.12 mV (8.63 mV)
ff       -0.59 mV (1.41 mV)      -3.40 mV (7.78 mV)
sf       +0.82 mV (1.63 mV)      -13.3 mV (13.3 mV)
fs       -1.30 mV (1.71 mV)      +2.71 mV (7.55 mV)
======== ======================= =========================

With Ptau near 1 the pMOS reference's worst spread (13.3 mV at sf) moves the
rail by about as much, well inside the trim step count but not removed by
the trim, which is made at one temperature.

3 Observations
==============

3.1 The pMOS buffer's loop closes partly through the supply
-----------------------------------------------------------

sumloop prints 31 to 34 dB of low-frequency loop gain for the vrefp buffer
against 50 to 58 dB for the other three (run ``signoff run``, every corner). The
amplifier alone has about 66 dB there. The injection moves the rail through
the summing amplifier and the regulator, the TIA's current follows the rail,
and the 2 ohm supply resistance turns that into 25 mV of AVDD for each volt
at the buffer's output. vrefp is referred to AVDD, so it moves with it, and
this second path caps the loop gain near 32 dB. The phase margin stays above
87 degrees.
