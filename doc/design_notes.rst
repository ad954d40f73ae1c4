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
The band test uses ``gt``, and the figures are now 12.9 us (vrefn) and
18.7 us (avdd - vrefp).

1.8 The reference windows refused healthy mismatch samples
----------------------------------------------------------

Windows of 50, 60 and 80 mV about the fitted readings refused 16 of 30
mismatch samples at tt, whose avdd - vrefp spread with a sigma of 66 mV. The
windows are now 0.12, 0.30 and 0.30 V, which hold every sample and still
refuse a reference or rail that sits at either supply. The windows of two
process corners now overlap, and the test that an ss reading fails the ff
window stays in as a listed miss.

1.9 A reference without its kick still started in the operating point
---------------------------------------------------------------------

To force the offset run into the zero state, the start-up kick was first
removed and the nodesets moved to zero current. The operating point still
found the started state. The test copy holds pg at AVDD instead, which the
windows refuse.

1.10 The noise bench indexed a scalar
-------------------------------------

A single-point ac analysis gives scalar vectors, and ``ztmid[0]`` stopped
ngspice. The midband transimpedance is kept in a variable instead.

1.11 Open: pMOS reference mismatch
----------------------------------

In the 30 mismatch samples at tt, avdd - vrefp has a sigma of 66 mV and
vrefn one of 22 mV (run offset). The trim removes the rail error against the
law on these readings, but the rail then follows a reading that is off by the
sensing chain's mismatch, which spreads the bandwidth from part to part. The
mismatch work will size the sensing chain of gwalt_refp for it.

2 Recorded runs
===============
