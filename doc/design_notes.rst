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
mismatch on got reference windows of 0.12 and 0.30 V, which held every
sample, and its rail must lie within 0.10 V of the law on its own readings.
A reference or rail at either supply lies outside both kinds of window.
Since the references were sized for mismatch (section 1.15) a mismatch run
keeps the corner windows for its references, and only its rail is held to
its own law.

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

1.15 Pair currents set by a difference spread both references
--------------------------------------------------------------

In 30 mismatch samples at tt, avdd - vrefp had a sigma of 66 mV and vrefn
one of 22 mV (run offset). In each of the four pairs of gwalt_refp the wide
device carried the tail's 2.5 Ip less the diode side's 2 Ip, so it ran at
0.5 Ip, and an error of the tail or the sink reached its step multiplied by
5 or 4. All tails hung on pg and all sinks on ng, so the errors of the
devices that set those two nodes added in phase over the four pairs. The
DC sensitivity of avdd - vrefp to the K1 feed xmn1 was 16.8 mV for each mV
of its threshold. gwalt_refn had the same fault with a factor of 3 (tail
1.5 Ip less the diode side's Ip), and a single sensing device of 9.96 mV
sigma.

In both references every side of a pair now has its own mirror leg, and a
shunt at the pair's common source passes the rest (a flipped voltage
follower), so no pair current is a difference. The two legs of a pair come
from the same mirror node, so an error of that node cancels in their ratio.
The references were then sized on the per-device shares of table 2.3. The
sensing devices keep the TIA's W and L and are repeated (4 in gwalt_refn, 24
in gwalt_refp). The pMOS mirror of gwalt_refn is 1/12 in strong inversion,
which makes its legs count little. In gwalt_refp the current cell's nMOS
mirror is two arrays of 6 by 6 unit devices, K1 and K2 are doubled, and each
diode side is 8 copies at 2 Ip on its own 16-unit sink. Each wide side's
0.5 Ip leg had to be a series string of units, because a narrower or longer
nMOS did not hold the ratio over temperature (a 2/12 device gave 0.78 to
0.70 of a 1/3 unit's current from 0 to 70 C, where 0.5 was wanted).

In 30 samples at tt, sigma(vrefn) is now 5.62 mV and sigma(avdd - vrefp)
7.64 mV (run ``signoff sim signoff/gwalt.toml refstart --corner tt``). The
same bench on the former references gave 15.8 mV and 82.0 mV.

1.16 A low cascode bias held gwalt_refp at a false state
--------------------------------------------------------

The start-up waveform at tt showed avdd - vrefp resting near 0.81 V from 10
to 14 us, then settling by 29 us. During the rest the kick was on (nx near
0.87 V), ng sat at 0.395 V and pg at 1.66 V, and nc was 0.22 V. The cascode
bias nc is made from a copy of the cell's own current (xmbt from pg), and the
cascode xmn1c of the K1 feed needs nc to conduct. With nc low the K1 branch
stayed off, pg stayed near avdd, and xmbt gave nc almost nothing. The kick
only moved current from pg into ng, which the diode xmn2 took, so the state
held until the detector output ny fell and the kick grew. This is a second,
slowly leaking state and not a slow node. A second kick device (xmkc) now
lifts nc from avdd while nx is high, and is off (gate near 10 mV) once the
cell runs. The rest is gone, and avdd - vrefp settles within 1% in 19.8 us at
tt (run ``signoff sim signoff/gwalt.toml startup``, schematic).

1.17 A long regular-Vt diode has no valid model at ss
-----------------------------------------------------

An nfet_01v8 of 0.42/20 for the nc bias stopped the ss run of ``make fit``
with "Pclm is not positive" in its model bin. It is 0.42/15, a size the kit
simulates at all five corners.

1.18 A larger K2 slowed the pMOS reference at ss
------------------------------------------------

With K1 and K2 at six and 48 units, the cell's current crept for 40 us after
the ramp at ss, 1.7 V and 0 C, and startup_p came out at 50.0 us. Four and 32
units settle within 1% in 31.0 us there (run startup at ss). K1 stays the
largest share after the sensing devices and xmn2 (table 2.3).

1.19 The block runner read an echo as an error
----------------------------------------------

benches/blocks/ref_op.sp echoed "error at 60 us", and benches.block_runner fails a run
whose output holds the word error. The line now reads "deviation at 60 us".

1.20 Rz could not be drawn at 0.3 um
------------------------------------

The zero resistor of the Miller loop was 8/0.3 in the schematic. Its body
is under the kit's 0.35 um minimum for the high-resistance poly (P+ poly.1a),
and Magic's generator leaves a sliver of resistor poly past the head that
fails the same rule for every length under 0.51 um. Rz became 9.1/0.52,
which gives the 64.6 ohm of the first size at tt because the heads dominate
(it is now 6/0.52, section 1.23).

1.21 Generated pieces overlapped as cells
-----------------------------------------

The pieces of each row share their guard rings, and Magic refused the
partial overlap of the rings between subcells (66 errors). The core is drawn
in a draft cell and flattened into gwalt_core before the GDS is written, so
the shared rings merge.

1.22 The TIA's stage 2 and the regulator spread the bandwidth
-------------------------------------------------------------

With vset held at half of V0, 30 mismatch samples at tt gave a bandwidth
sigma of 11.5 MHz on 440 MHz (2.6%) and a rail sigma of 12.3 mV (run trim,
schematic). The loop's gain-bandwidth follows the current of stage 2, and the
2.2/0.15 and 4/0.15 nMOS of that stage had threshold sigmas near 10 and 7 mV.
In the regulator the fold sinks reach the rail with a gain of 5, so their
0.85 mV counted as much as the input pair's 3.5 mV.

The shares were found by sensitivity. A source in series with each gate was
stepped by +-5 mV in one run at tt, and the change of bandwidth (or of the
rail) was multiplied by the device's threshold sigma from the kit's
coefficient over the square root of its area. Only vth0 mismatch is counted
this way, so the sums read 20 to 25% under the 30-sample figures for the TIA
and agree within 0.3 mV for the regulator.

The table gives each device's share of the bandwidth sigma, in percent of the
bandwidth, before and after the change.

======== ================= ================= ==============
Device   Before            After             Size after
======== ================= ================= ==============
xp2      0.97              0.66              46/0.5, nf=8
xn2      0.90              0.41              12/0.45, nf=2
xnl2     0.72              0.18              6.6/0.45, nf=2
xp1      0.35              0.23              unchanged
xpl1     0.30              0.26              unchanged
xn1      0.16              0.11              unchanged
xp3      0.13              0.11              unchanged
xn3      0.05              0.00              unchanged
Sum      1.59              0.88
======== ================= ================= ==============

The stage-2 nMOS grew nine times in area at the same W/L, and xp2 2.8 times
at a longer L, which keeps its current within 12%. The larger gates raised
the loop's gain-bandwidth, so each Miller MIM first grew from 25 x 23.5 to
25 x 27 um, which brought the schematic's peaking back to 0.29 dB at tt
(section 1.23 gives the final values). The rail sensitivity of the bandwidth
rose from 0.61 to 0.72 MHz per mV.

In gwalt_ldo the input pair went from 10/1 to 40/2, the fold sinks from 8/2
to 16/4 and the mirror from 8/1 to 32/4, each at its old W/L. The summed
rail sigma fell from 13.0 to 5.2 mV. The loop's phase margin is 85.9
degrees at tt (run regloop).

Over 30 samples at tt with vset held, the bandwidth sigma is now 5.78 MHz on
416.9 MHz (1.39%) and the rail's 3.8 to 5.2 mV, on the extracted core (run
``signoff run``, trim bench, ``trim.bw_held_mhz``).

1.23 The extracted core peaked at 0.6 dB
----------------------------------------

The first drawn core gave 0.59 dB of peaking at tt against 0.23 dB on the
schematic, and 1.04 to 1.11 dB at ff with the resized stage 2. The Miller
MIMs lie on met3 over the rows, and their bottom plates carried out. Over
the metal2 tracks of n1 that made 10.8 fF from out to n1, which is a path
around two inverting stages and so adds in phase. The plates were swapped
(bottom plate at nz, top plate at out), which leaves 8.9 fF from n1 to nz, a
Miller path around stage 2 that damps. Rz went from 64.6 to about 97 ohm
(6/0.52), which sets the zero against the output pole that the wiring
lowers, and each Miller MIM became 25 x 24 um (2.4 pF in all). The extracted
channel then gives 416 MHz and 0.25 dB at tt, 512 MHz and 0.71 dB at ff, and
331 MHz at ss (run ``signoff run``).

1.24 The refitted law asked the network to add VBG
--------------------------------------------------

The first refit after the new references swept the schematic core with the
resized stage 2 and gave Ntau 0.203, Ptau 0.980 and a VBG term of -0.18, which
the network cannot make because its VBG branch only subtracts
(``python3 -m gwalt.sumnet`` found no counts). The fit now sweeps the
extracted core (``make fit`` draws and extracts it first), and a law whose
VBG term would fall below zero is fitted again on the line where that term
is zero. On the extracted core the free fit holds: Ntau 0.471, Ptau 1.103,
K 0.114, and the regenerated network realises Ntau 0.471, Ptau 1.103 and
K 0.115. Compensated bandwidth over process is 410 to 419 MHz, a ratio of
1.022, against 1.495 with vset held (run ``signoff run``, spread).

1.25 Buffer offsets brought the rail error to its limit
-------------------------------------------------------

With the new law the rail error after trim reached -12.72 mV at 3 sigma of
30 samples. The trim brings the rail onto the law of the MON readings within
1.8 mV (sigma), but MON_REFN and MON_REFP read the buffered references,
whose systematic offsets moved vrefn by +2.4 mV and avdd - vrefp by
-2.4 mV at tt. gwalt_opamp's load ran at 2 uA a square against 0.25 uA a square in its output device, so the
first stage settled off the mirror voltage. The load is now 8/4 in two
fingers, at the output device's density, and the systematic offset is
0.2 mV. The rail error after trim is -8.8 to +7.7 mV at 3 sigma (run
``signoff run``). The network's aim under V0 for the amplifiers' offset fell
from 6.8 to 1.3 mV.

1.26 The trimmed bandwidth spread missed its row
------------------------------------------------

The trimmed bandwidth of the 30 trim samples had a sigma/mean of 0.0206
against 0.02 (run ``signoff run``, extracted core), and 0.0204 once the trim
register ran in the loop (run ``signoff sim signoff/gwalt.toml trim``). The
rail error of the references, 0.471 times the 6.3 mV of vrefn and 1.103 times
the 7.9 mV of avdd - vrefp, was 9.1 mV, or 6.6 MHz at 0.72 MHz per mV, and
the TIA and regulator added 5.8 MHz with vset held. The pMOS reading's term
was the larger.

gwalt_refp's nMOS mirror (xmn1, xmn2) went from 6 strings of 6 units to 9
strings of 9, and each pair's diode side from 8 to 16 copies with its sinks
from 16 to 32 units, at the same current density, so the PTAT steps stay
where they were. Each pair now has two shunts, because one shunt at twice the
current dropped the wide side's drain, and DIBL raised each step by about
5 mV (vsgp +19 mV). The reference draws 26.7 uA against 22.9 uA. Larger
sensing devices were not used, because 48 copies brought the reference's
settling to 1 mV near 50 us at tt. vsgp_tt moved by -1.1 mV and the corner
shifts by less than 0.13 mV, and the law was fitted again (``make fit``) and
the network regenerated (``python3 -m gwalt.sumnet``).

The sigma of avdd - vrefp fell from 7.85 to 5.83 mV on the trim bench, and
bw_mismatch from 0.0204 to 0.0140, with the trimmed sigma at 5.81 MHz and the
held one at 5.76 MHz (run ``signoff sim signoff/gwalt.toml trim``). The
network's new counts and the added devices give every later device a new
mismatch draw, so part of the change is a new draw. Taking the former held
spread and the former regression of bandwidth on the readings (0.77 MHz per
mV of avdd - vrefp, 0.31 MHz per mV of vrefn) gives about 0.016. The latest
of the 30 reference start-ups rose from 38.7 to 43.8 us (row ref_startup,
limit 50 us).

1.27 Open: pMOS reference drift at fs
-------------------------------------

The former pairs' wide-side current, a difference of a pMOS and an nMOS
mirror, fell with temperature relative to Ip, and the pair lengths had been
set with that term in. Without it each step is nUT ln(ratio) alone. The
wide side's leg was raised from 0.5 to about 0.78 Ip, which brings the drift
at tt from +13.9 to +7.4 mV, but at fs avdd - vrefp still rises 33.9 mV from
0 to 70 C against 2.7 mV before (table 2.2). With Ptau near 1 the rail
follows it. The trim is made at one temperature and does not remove it.

1.28 The co-simulated register ran one analysis only
----------------------------------------------------

gwalt_ctrl runs as its RTL in Icarus through ngspice's d_cosim. A first deck
took an operating point and then a transient, and the transient stopped with
"This VVP simulation has already run and can not be reused". The bridges also
sit at 0 V in any operating point, because the RTL has not run yet, so an op
followed by an ac run saw code 0 and a rail 96 mV low. gwalt_ctrl therefore
has two views. circuits/gwalt_ctrl.spice holds the RTL in d_cosim behind
input and output bridges, with 2 kohm for the register's output stage, and
only the trim bench's transients use it. benches/gwalt_ctrl_op.spice holds
the state that one clock edge leaves (code follows TRIM), and every
operating-point deck includes it. The trim bench reads the register's outputs
at the end of its trimmed transient and runs its ac at that code, and it
refuses a sample whose ac rail lies more than 1 mV from the transient's.

1.29 Register events collapsed to time zero
-------------------------------------------

Without a timescale Icarus runs in seconds, and d_cosim rounded every event
of a microsecond transient to time 0, so the register's outputs stayed at 0.
The wrapper rtl/gwalt_ctrl_cosim.sv carries 1 ns / 1 ps, and the Makefile
compiles it ahead of the register so that the unit reaches both.

1.30 The dead-reference case started
------------------------------------

tests/test_dead_reference.py patches gwalt_refn's kick into an always-on pMOS
and moves the nodesets to the zero state, and the offset bench must then
withhold its figure. With the register's view in gwalt_top the operating
point of the patched copy converges to a started state of the patched
reference (vrefn 0.852 V against 0.877 V, inside its window), so the offset
is printed. The case stays in as a listed miss (xfail). A kick that never
fires is caught in CI by startup_n (fault refn_no_kick, section 1.42).

1.31 Two generated devices shared one cell
------------------------------------------

The first drawing of gwalt_ldo had 768 DRC errors. Magic names a generated
cell by a short hash of its parameters, and pfet_01v8 8/0.5 and 4/0.5, both
of one finger, hashed alike, so the second device was drawn into the first
one's cell. layout/gwalt_ldo.tcl gives every generated device a parameter
``tag`` of its own, which changes no geometry.

1.32 gwalt_opamp's Miller MIM is wider than the generator allows
----------------------------------------------------------------

The kit's generator refuses a MIM side over 30 um, and the schematic's Cc is
32 x 32 um. The script raises the generator's wmax and lmax to 32 um. The
plate passes both DRC decks, so the size was kept.

1.33 Every unit of gwalt_refn's nMOS array was a diode
------------------------------------------------------

The first row builder of gwalt_refn tied each 1/3 unit's gate to its own
drain, so every tail, sink and K2 unit was drawn diode-connected. LVS
refused it. Every unit of that array now takes ng as its gate.

1.34 Folded resistors extract short
-----------------------------------

gwalt_ldo's two 190 kohm cascode-bias resistors are drawn as two-finger
snakes, because a straight 190 um body does not fit the cell. Magic
extracts such a snake 3.77 um shorter than its two fingers, which is past
LVS's 1%. Each finger is drawn longer by half of that, and the resistor
extracts at 189.9 um.

1.35 The trim buffer's level read as a figure without its prefix
----------------------------------------------------------------

A static buffer sits within microvolts of its rail, and signoff read 0.037
mV as a figure missing its unit's prefix, so the row trimbuf_level was not
measured. The bench lists the figure in ``as_printed``.

1.36 The summer's loop break left a second loop closed
------------------------------------------------------

sumloop put each probe on the wire from an amplifier's output to its
inverting input. The vrefp buffer's output also reaches its non-inverting
input through the network, vset, the rail, the TIA's current and the 2 ohm
supply, so that path stayed closed and the measured loop gain was capped
near 30 dB (section 3.1). Each probe now sits at the amplifier's output pin,
ahead of every path that leaves it.

1.37 The drawn cells slowed every bench
---------------------------------------

With the five leaf cells extracted, the specification's benches took 1297 s
on 8 cores against 654 s before, and one sample of refstart took 45 s
against 16 s. The extraction gives one device per finger and keeps the
shorted dummies (gwalt_refn 217 devices against 90 in its schematic,
gwalt_ldo 142 against 40, each gwalt_opamp 42 against 12), and the cost of
a transient grows with the devices at every time point. The kick's
planted fault runs the 30 samples of refstart in series on one core, which
came to about 24 minutes. Two changes bring it back. The transient decks use
the KLU solver, which gave the same waveforms to 1 nV and the same settling
times in four fifths of the time (it breaks .noise, so the noise and ac
decks keep the default solver). refstart keeps only the stages that load a
reference node (the summer's bias mirror, the four amplifiers it biases and
gwalt_ldo's bias gates) and leaves out the summing network and the
regulator's loop, which load neither reference. A sample now takes 20 s.
The channel bench's largest time step went from 10 to 20 ps, which moved
OUT - REF by at most 0.06 mV on a 120 mV swing over the first 100 ns at tt
and took a third off its run. On a clean clone, ``bash .ci/run`` now takes
1262 s on 8 cores, of which the specification's benches take 732 s and the
planted faults 460 s.

1.38 The drawn pMOS reference missed its 1 mV start-up
------------------------------------------------------

With gwalt_refp drawn and simulated extracted, ref_startup gave 53.8 to
57.7 us over 30 samples against 50 us. The last millivolt was set by ng,
which carries the gates of every matched sink (about 6 pF with the extracted
wiring) and was charged only by the 71 nA of its diode, so a 3 us time
constant became a 10 us tail once the beta-multiplier loop stretched it. The
schematic had the same tail, but the drawn cell's start-up left a larger
error in that mode: the kick held until about 9.5 us, Ip overshot 2.4 times
and vrefp sat near ground for about 3 us while the pair shunts ran short of
current. A 300 fF load moved the tail 4.9% on ng and under 3% on pr, cp, nc,
pc or da1, and a longer kick (L of 4 or 8 um) still gave 54.0 and 52.2 us.
ng is now driven by an nMOS follower (xmf) from the diode node nd, xmn2c
returns the diode strings to ng's potential, and four MOS capacitors keep
nd's pole dominant in that local loop. A first version that moved the kick
onto nd left the cell near zero current until 35 us at ss, because nd sits
one Vgs higher, so the kick still pulls into ng. avdd - vrefp moves by less
than 0.1 mV at every process corner, the cell draws 2.5 uA more, and
ref_startup is 22.6 to 24.2 us (run ``signoff run signoff/gwalt.toml``,
extracted).

After a 20 mV step on the supply with a 1 ns edge, AVDD - vrefp now rings
for 1.5 cycles beyond 2 mV at tt, ss, ff and sf and one at fs (``make
refstep`` on commit 50ff9e0), and for 1.5 cycles in each of the 30 refstart
samples, with a peak of 6.0 to 6.2 mV. Before gwalt_refp was drawn and
given the follower, the datasheet recorded at most one cycle for both
references; the two changes were not run apart, so which of them added
the half cycle is not known. No row bounds the ringing, and the start-up
rows hold.

1.39 The tap's source resistance raised K on the drawn network
--------------------------------------------------------------

The network solver counted the trim tap as an ideal source, but the tap
reaches its branch through the ladder's Thevenin resistance (eight segments
at code 16, about 24 kohm) and five transmission gates, 0.28 of a network
unit in all. On the drawn cell that raised K by 0.6%, past the 0.5% of the
row sumnet_k. The solver now adds 0.28 unit to the tap branch, keeps each
realised slope within 80% of its row's limit, and aims the rail 2.0 mV
under V0 for the amplifiers' offset (1.3 mV before, which held the tap's
0.7 mV without saying so). The network was regenerated by ``python3 -m
gwalt.sumnet``.

1.40 The wire-load estimates were far below the drawn cells
-----------------------------------------------------------

gwalt_refp's schematic carried 5 to 20 fF a node, and its extraction gives
879 fF on ng, about 200 fF on each pair node and 210 fF on pr, of which about
100 fF is K2's own n-well. The estimates were therefore 10 to 100 times low
on the reference's slow nodes, which is how section 1.38 was missed on the
schematic. Both cells lost their wire loads when drawn. The extracted
netlists also hold more devices (gwalt_refp 685 MOS against 539), and each
mismatch sample is drawn device by device, so the 30 samples of the offset,
trim and refstart benches drew new values. The offset went from -12.5 to
+13.2 mV to -16.6 to +16.5 mV at 3 sigma, and the rail error after trim from
-6.9 to +9.7 mV to -10.2 to +10.4 mV, both inside their limits.

1.41 Two more extracted cells doubled the benches' time
-------------------------------------------------------

With gwalt_refp (685 MOS and 1011 capacitors) and gwalt_sumnet
extracted, the specification's benches of ``signoff run
signoff/gwalt.toml`` took 2244 s on 8 cores against 876 s, and a refstart
sample takes about 40 s against 20 s. On a clean clone of commit 16468e6 with an empty HOME, ``bash .ci/run``
passed in 4634 s on 8 cores, of which the specification's benches took
2504 s and the planted faults 1828 s, against 1460 s in all before. That is
past the 30 minutes that CI aims at. A second clean clone, of commit
a9dea1b, passed in 3647 s (benches 2095 s, faults 1312 s). The planted faults that rerun refstart
(30 samples) and trimstep (five transients) in series on one core set the
faults' time. Section 1.42 shortens both.

1.42 Shorter runs for CI
------------------------

With signoff's start-up file (``set ngbehavior=hsa``) ngspice reads the
extracted channel in about 3 s. A deck run by hand without that file takes
25 s to read it, and the reading time grows with the square of the kit
devices (700 nfet_01v8_lvt instances 8 s, 1400 instances 28 s), so decks run by
hand are given ``SPICE_USERINIT_DIR`` pointing at a run's ``spice/``
folder. The time of a run is then its analyses: an operating point of the
whole channel takes about 7 s (ngspice falls back to dynamic gmin
stepping), and every ac analysis computes its own operating point again
before its sweep, so a deck of op and ac pays for two. The transients take
the rest. Six benches were shortened; every figure below is from the
extracted cells.

- Operating points handed on: a run that starts from every node of an
  earlier operating point of the same sample and netlist (ngspice's
  ``wrnodev``, read back as .nodeset lines by
  ``benches.channel_deck.nodes_written``) converges without gmin stepping
  in about 1 s. Nodesets of only the top-level nodes, or of the references,
  the regulator and core, or the summer alone, still took gmin stepping and
  were no faster. The trim bench's ac runs start from the readings run's
  first operating point, the spread bench's held runs from the compensated
  run at the same process, and the model bench's three sweeps from its
  transistor run. The trimmed bandwidth of sample 1 moved from 417.45 to
  417.44 MHz, and the model's figures at tt by at most 1e-4 of their
  values (bw_model 412.494 to 412.491 MHz). The co-simulated transient
  starts from code 0, and was slower from the code-16 nodes (28.6 s
  against 24.2 s), so it keeps the references' nodesets.

- channel: the largest time step went from 20 to 50 ps, two steps on each
  100 ps edge. At tt the eye is 99.511 mV against 99.515 mV, the overshoots
  12.86% and 5.98% against 12.97% and 5.94%, and the run took 161 s
  against 322 s. With 100 ps the eye read 99.493 mV and the rising
  overshoot 12.11%, so 50 ps stays.
- trim: the two readings at the reset code, at the test supply and 100 mV
  away, are now two operating points of one run, with the register's
  operating-point view holding code 16. The co-simulated register's own
  reset code is read in the trimmed transient, 0.9 us after its start, and
  a trimmed rail that still moves by more than 0.3 mV in the last 2 us is
  refused. A sample is four runs instead of five, with one 14 us transient
  instead of two. Over the 30 samples at tt (``signoff sim
  signoff/gwalt.toml trim --corner tt``, eight at a time) the CPU time fell
  from 57.3 to 44.3 minutes, to 29.7 minutes with the handed-on operating
  points, and to 27.0 minutes with the largest step below. The error after trim is unchanged at -10.21
  to +10.38 mV (3 sigma). The error before trim moved by +0.12 mV, to
  -21.97 to +24.98 mV, because the former transient read it 12 us after
  the register's reset, about 0.1 mV short of settled.
- trimstep: each code is held 15 us instead of 20 us, and the transient
  is 75.5 us instead of 100.5 us. At ss the rail comes within 0.1 mV of
  its final value 14.6, 14.3, 12.1, 14.3 and 12.2 us after the reset code
  and the four loads, so the reading 14.4 us after each edge lies within
  about 0.1 mV (0.02 LSB), and the settling check (0.05 LSB over the last
  2 us) is unchanged. The worst step miss is 0.070 LSB at ss (0.078
  before) and 0.105 LSB at sf (0.108 before). The sf run took 77 s.
  ngspice caps its time step at the print step unless a largest step is
  given, so ``tran 20n`` had held every step to 20 ns (4165 points at tt).
  With steps of at most 250 ns the run has 736 points and takes 22.8 s
  against 79.6 s, and every rail reading agrees to 2 uV (500 ns was slower,
  27.8 s). The trim bench's trimmed transient takes the same largest step:
  190 points against 816 and 18.1 s against 25.6 s for sample 1, with the
  same readings, and the error after trim over the 30 samples moved from
  -10.214 to -10.212 mV at its lower end.
- refstart: the largest time step went from 50 to 100 ns. At tt without
  mismatch the later reference settles at 23.74, 23.23 and 23.77 us with
  steps of at most 25, 50 and 100 ns (25.93 us with 200 ns), so the
  figure's own numerical spread is about 0.5 us at any of the three. The
  run took 11.1 s against 23.7 s.
- refn_no_kick now fails startup_n, on the startup bench's five corners,
  instead of ref_startup on 30 samples in series. The gate prints the
  settling figure of a reference outside its window at the end of the
  80 us run as 80 us (``--settle``, tests/test_gate.py). On the patched copy at
  tt, vrefn ends at 0.350 V, settle_n_us reads 80 us and startup_p is
  still met at 16.8 us (``signoff sim signoff/gwalt.toml startup --corner
  tt`` in the copy).

On a clean clone of commit 50ff9e0 beside ../shared, with an empty HOME,
``bash .ci/run`` passed in 1026 s on 8 cores (3647 s before). The
specification's benches of gwalt.toml took 725 s, in which the runs' own
times add up to 5319 s (trim's 35 runs 1836 s, the channel's five 1029 s,
refstart's 30 436 s), and its planted faults
169 s: refn_no_kick 167 s, rf_split 158 s, ctrl_bit_reverse_trim 155 s and
miller_drop 109 s, side by side. pytest took 43 s and gwalt_blocks.toml
about 90 s. Every row's figure is the one recorded before these changes, or
is given above where it moved.

2 Recorded runs
===============

The runs below are make targets outside CI, except where a section names a
``signoff run``. Each figure comes from the schematic at 1.8 V with typical
passives unless its section says otherwise.

2.1 TIA over temperature
------------------------

``make tia-temp`` runs benches/blocks/tia_ac.sp, the TIA core with its
replica, the photodiode and the limiter loads, with the rail held at
V0 = 1.35 V. The core is the schematic without wire loads. The rail does not
follow the references here, so the table shows the TIA's own drift. The
table gives bandwidth and peaking at each process corner.

======== ============== ============== ============== ====================
Process  0 C            27 C           70 C           Zt, 0 to 70 C
======== ============== ============== ============== ====================
tt       395 MHz, 0.00  421 MHz, 0.04  440 MHz, 0.09  59.99 to 60.23 dBohm
ss       291 MHz, 0.00  336 MHz, 0.01  381 MHz, 0.10  59.79 to 60.11 dBohm
ff       461 MHz, 0.01  466 MHz, 0.01  460 MHz, 0.02  60.09 to 60.30 dBohm
sf       275 MHz, 0.00  322 MHz, 0.00  369 MHz, 0.00  59.94 to 60.21 dBohm
fs       488 MHz, 0.16  493 MHz, 0.19  486 MHz, 0.20  60.00 to 60.22 dBohm
======== ============== ============== ============== ====================

Peaking is in dB. At a held rail the bandwidth moves by up to 94 MHz over
0 to 70 C (sf), against 171 MHz between sf and fs at 27 C. The law carries
process only, and the ac bench of the whole channel holds the temperature
corners.

2.2 Reference drift
-------------------

``make ref-drift`` runs benches/blocks/ref_drift.sp, both references loaded
by a follower gate, at 0, 27 and 70 C (schematic, on the present
gwalt_refp). The table gives the drift from 0 to 70 C and the spread over the
three temperatures.

======== ======================= =========================
Process  vrefn drift (spread)    avdd - vrefp drift (spread)
======== ======================= =========================
tt       +5.14 mV (5.14 mV)      +7.10 mV (9.54 mV)
ss       +6.05 mV (6.05 mV)      +5.76 mV (8.00 mV)
ff       +4.95 mV (4.95 mV)      +16.84 mV (17.51 mV)
sf       +6.65 mV (6.65 mV)      +4.97 mV (7.33 mV)
fs       +3.87 mV (3.87 mV)      +33.94 mV (33.94 mV)
======== ======================= =========================

``make ref-drift-extracted`` runs the same deck on both references as drawn,
through their extracted netlists, with gwalt_refp's ng follower of section
1.38 in place. The table gives the drift from 0 to 70 C and the spread
(extracted).

======== ======================= =========================
Process  vrefn drift (spread)    avdd - vrefp drift (spread)
======== ======================= =========================
tt       +5.15 mV (5.15 mV)      +7.18 mV (9.58 mV)
ss       +6.07 mV (6.07 mV)      +6.09 mV (8.17 mV)
ff       +4.95 mV (4.95 mV)      +16.58 mV (17.37 mV)
sf       +6.65 mV (6.65 mV)      +5.48 mV (7.60 mV)
fs       +3.89 mV (3.89 mV)      +33.46 mV (33.46 mV)
======== ======================= =========================

The drawn gwalt_refp moves the drift at fs by -0.48 mV, so the open drift of
section 1.27 is the circuit's and not the layout's. At 27 C the extracted
avdd - vrefp reads within 3.5 mV of the schematic at every process corner.

2.3 Reference mismatch by device
--------------------------------

Each device's share comes from the DC sensitivity of the reading to a shift
of its threshold (delvto of 2 mV, both signs, all devices of a group
together, the group's sensitivity shared equally among its devices) times
the kit's sigma for that device, 5.5, 10.9, 3.4 and 5.9 mV um over sqrt(W L)
for nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8 and pfet_01v8. The sum is checked
against 30 samples of run refstart. The table gives the groups above 1 mV, at
tt.

======================= ============== ============== ======================
Reference and group     Before         After          Role
======================= ============== ============== ======================
vrefn, xmn4             9.70 mV        4.97 mV        sensing devices
vrefn, xmp1             8.57 mV        0.09 mV        K1 feed
vrefn, xmn1             8.31 mV        0.31 mV        K1
vrefn, xmp6, xmp7       5.47, 5.29     0.42, 0.42     diode-side legs
vrefn, xmp2             4.24 mV        0.99 mV        pMOS mirror diode
vrefn, xmt1, xmt2       4.06, 3.87     0.24, 0.25     tails
vrefn, xmn6, xmn7       1.95, 2.03     1.39, 1.43     diode sides
vrefn, total            18.8 mV        5.57 mV        30 samples: 15.8, 5.62
vsgp, xmn1              52.8 mV        1.05 mV        K1 feed
vsgp, xmp1              27.3 mV        2.47 mV        K1
vsgp, xmn2              15.2 mV        3.08 mV        nMOS mirror diode
vsgp, xmi1 to xmi4      10.4 to 11.9   1.19 to 1.28   diode-side sinks
vsgp, xmp4              10.7 mV        2.82 mV        sensing devices
vsgp, xmt1 to xmt4      4.5 to 5.2     (removed)      tails
vsgp, xmb1 to xmb4      2.7 to 3.4     1.17 to 1.32   diode sides
vsgp, total             67.1 mV        6.84 mV        30 samples: 82.0, 7.64
======================= ============== ============== ======================

The second resize of gwalt_refp (section 1.26) enlarged xmn1, xmn2, the
diode sides and their sinks, and brought the 30-sample sigma of avdd - vrefp
on the refstart bench to 5.29 mV (run ``signoff sim signoff/gwalt.toml
refstart``). The per-device shares were not computed again.

2.4 Crossed corners
-------------------

The crossings bench runs the ac response of the whole channel, with the
extracted core, at four corners that move supply, temperature or passives
against the process of the slow and fast corners. Its rows hold each
figure within the limits of zt, bw and tia_peaking at every crossing. The
table gives the figures of run ``signoff run``.

==================== ============ ========= =========
Crossing             Zt (dBohm)   BW (MHz)  Peak (dB)
==================== ============ ========= =========
ss 1.7 V 0 C low     58.54        459.1     0.48
ff 1.7 V 70 C high   61.39        379.1     0.06
ss 1.7 V 70 C high   61.25        381.6     0.12
ff 1.9 V 0 C low     58.73        455.5     0.35
==================== ============ ========= =========

Every row holds. Zt follows Rf, a res_high_po resistor, so it falls with
res low and with cold. ss at 0 C with res low gives 58.54 dBohm, 0.04 dB
above the bound. Zt is centred on 60.08 dBohm at tt and cannot move either
way without losing one of the two res corners, which are 2.86 dB apart.

2.5 Block benches at the crossings
----------------------------------

``make crossings-blocks`` runs the shortest bench of each block once at each
crossing: ref_drift, summer_op and tia_ac (schematic). ref_drift and tia_ac
sweep 0, 27 and 70 C themselves, and the table takes their line at the
crossing's temperature. summer_op holds AVDD at 1.8 V and feeds the summer
fixed readings, and tia_ac holds the rail at V0 = 1.35 V, so neither follows
the crossing's supply.

==================== ======== ========== ========= ==============================
Crossing             vrefn    avdd-vrefp LSB (mV)  TIA, rail at V0
                     (V)      (V)
==================== ======== ========== ========= ==============================
ss 1.7 V 0 C low     0.9168   1.0575     2.98      58.44 dBohm, 362 MHz, 0.04 dB
ff 1.7 V 70 C high   0.8243   0.9134     2.99      61.40 dBohm, 391 MHz, 0.00 dB
ss 1.7 V 70 C high   0.9228   1.0636     2.99      61.22 dBohm, 318 MHz, 0.00 dB
ff 1.9 V 0 C low     0.8254   0.8944     2.98      58.76 dBohm, 550 MHz, 0.14 dB
==================== ======== ========== ========= ==============================

The references carry no poly resistor, so the two ss crossings read alike
at the same temperature. The summer's steps stay between 2.93 and 3.02 mV
of vset, 6 mV of rail. With the rail held at V0 the TIA reaches 318 MHz at
ss, 70 C and res high, against 382 MHz in the channel, whose rail rises.

2.6 Supply transfer
-------------------

benches/supply.sp drives the supply ahead of the 2 ohm bond wire and grid
with the channel dark, and refers each transfer to the macro's own AVDD.
``make supply`` runs it at the five corners. The table gives the transfers
in dB (run ``make supply`` on the present design, every drawn cell
extracted, gwalt_refp and gwalt_sumnet as schematics).

======== ======== ======== ======== =========== =========== ===========
Corner   Rail     Rail     Rail     OUT - REF   OUT - REF   OUT - REF
         1 MHz    5 MHz    50 MHz   1 MHz       5 MHz       50 MHz
======== ======== ======== ======== =========== =========== ===========
tt       -4.79    -3.43    -3.90    -39.40      -24.45      -15.24
ss       -4.47    -3.59    -4.03    -36.76      -22.57      -14.83
ff       -5.04    -3.46    -3.92    -42.31      -26.93      -16.02
sf       -3.73    -3.36    -3.62    -37.51      -23.63      -14.48
fs       -5.14    -3.22    -3.77    -40.59      -25.03      -15.77
======== ======== ======== ======== =========== =========== ===========

The regulator's loop crosses unity near 0.35 MHz (run regloop), so it gives
no rejection in the band of the table. There the rail follows AVDD through
the pass device, whose gate follows AVDD only in part, into the TIA load and
the 20 pF of decoupling. OUT and the replica's output follow the rail alike.
REF passes it below the 16 MHz corner of the replica filter, so OUT - REF
rejects the rail by 35 dB at 1 MHz and by only 11 to 12 dB at 50 MHz.

2.7 Drawn core
--------------

``make layout`` draws gwalt_core with Magic's device generators from
layout/gwalt_core.tcl, and ``signoff run signoff/gwalt_core.toml`` checks it
alone. The first, second and third stages lie in six rows, nMOS and pMOS,
each set ABBA with the replica and closed by a dummy at both ends. The four
Miller capacitors lie on met3 over the rows, those of the TIA on the left,
with their bottom plates at nz. The core is 7981 um2, and DRC (KLayout and
Magic) and LVS are clean. The dark OUT-REF offset of the extracted core,
fed from a 2 ohm regulator model, is -11.6 to +13.6 mV as mean minus and
plus 3 sigma of 30 samples at tt (run ``signoff sim
signoff/gwalt_core.toml coreoffset``), and -10.0 to +10.5 mV in the whole
channel (run ``signoff run``, offset).

The planted fault tests/cases/rf_split.patch draws the TIA's Rf in two
series halves with their own heads. LVS still matches, and the extracted
channel gives 62.80 dBohm at tt on the first drawn core, so zt fails. The
fault is caught on the present core (run ``signoff run --only faults``).

2.8 Drawn leaf cells
--------------------

``make layout`` draws every cell from its own script in layout/, each on the
procedures of layout/draw.tcl, and ``signoff run signoff/gwalt_blocks.toml``
checks the seven leaf cells below alone, each with DRC (KLayout and Magic),
LVS and one row from a short bench of the extracted cell. The table gives
each cell's area, its arrangement and its row (run ``signoff run
signoff/gwalt_blocks.toml``, extracted).

============== ========= ======================================= ===================================
Cell           Area      Arrangement                             Row on the cell alone
                (um2)
============== ========= ======================================= ===================================
gwalt_refn     19922     sensing devices in one row with end     sigma of vrefn over 30 samples at
                         dummies; the wide sides in halves and   tt, 5.80 mV (limit 10)
                         the diode copies ABBA; the 1/3 units
                         in one 3 x 16 array; the pMOS 1/12
                         units in a 3 x 9 array about xmp2;
                         start-up apart
gwalt_ldo      16318     input pair, fold sinks and cascode      loop phase margin with the core and
                         mirror ABBA with dummies; pass device   the decap, 84.8 (ff) to 86.7 deg
                         as one 40-finger block at the rail's    (sf), limit 50
                         edge; decap MIMs over the amplifier
gwalt_opamp    1822      input pair and mirror ABBA with         input offset as a follower, -3.98
                         dummies, the MIM over the rows          to +5.16 mV at 3 sigma over 30
                                                                 samples at tt (limit +-6.4)
gwalt_trimbuf  46.4      one row, nMOS in a tap ring on dvss,    worst level from its rail with the
                         pMOS in an n-well on dvdd               tap tree's gates, 0.037 mV (ff),
                                                                 limit 50
gwalt_sumbias  360.4     sinks common-centroid about their       worst sink against its 1 uA, 2.08%
                         diode, dummies at both ends             (ff), limit 5
gwalt_refp     45788     pairs mirrored about the row's centre   sigma of avdd - vrefp over 30
                         (1 2 3 4 4 3 2 1), each wide half       samples at tt, 6.75 mV (limit 10)
                         beside its own diode copies, end
                         dummies; every 1/3 string in one
                         7-row array, each group centred;
                         24 sensing units in one row with end
                         dummies; start-up apart
gwalt_sumnet   34101     the network's 0.35/100 units in one     Ntau, Ptau, K and LSB against
                         row, each branch's whole units, pair    gwalt/law.json at every corner:
                         and quad centred, dummies at both       +0.011 to +0.016%, -0.245%,
                         ends and the middle; the 32 ladder      +0.190 to +0.243%, +0.181 to
                         segments of 1/8 in their own row        +0.477% (limits 0.5, 0.5, 0.5
                         with end dummies under the tap tree;    and 1%)
                         the filter MIM in four plates over
                         the network
============== ========= ======================================= ===================================

gwalt_sumnet draws its network from circuits/gwalt_sumnet.branches, the table
that ``python3 -m gwalt.sumnet`` writes beside the netlist, so a refit of the
law redraws the cell. Its bench reads the summing amplifier's inputs as the
network presents them, with no amplifier, and solves them for the law. The
ladder draws 12.5 uA through the 1.3 kohm of poly ahead of vbg_buf, so the
pin sits at 1.183 V and the raw LSB read 1.4% low. The LSB is ratiometric to
vbg_buf, so the post script scales it to VBG = 1.20 V. The sigma of
gwalt_refp went from 5.76 to 6.75 mV with its ng follower. The added devices
redraw every sample, and a second seed gave 5.23 mV before and 6.92 mV after,
while a 20 mV shift of either new device's gate moves avdd - vrefp by under
0.2 mV.

Two arrangements could not hold an exact centroid. In gwalt_refn, xmp1 and
xmp2 are single units, so xmp1 sits beside xmp2 with a dummy at its mirror
position, and the tails xmt1 and xmt2 have seven units each, whose odd units
share the middle of the array, 0.95 um off centre. gwalt_opamp's 45 kohm Rz
is drawn as five series segments of 26 um under the rows. LVS merges them,
but each segment brings its own heads, so it extracts at 44.1 kohm against
42.6 kohm for one body of 130 um (+3.6%), which moves the amplifier's zero
by as much.

2.9 Buffer offset budget
------------------------

The trim brings the rail onto the law evaluated on MON_REFN and MON_REFP,
which read the buffered references, so the offsets of the vrefn and vrefp
buffers pass into the rail after trim, while the summing amplifier's, the
VBG buffer's and the regulator's are trimmed out. The rail error after trim
is held to 12 mV at 3 sigma. The trim's quantisation is uniform over one
LSB of 6 mV, a sigma of 1.73 mV and 5.2 mV at 3 sigma, which leaves
(12^2 - 5.2^2)^0.5 = 10.8 mV. The buffers are given half of that variance,
7.65 mV at 3 sigma of rail, and the readout and settling of the procedure
the other half. A buffer's offset reaches the rail times Ntau (vrefn buffer,
0.469) or Ptau (vrefp buffer, 1.103), so two buffers with the same spread
give (0.469^2 + 1.103^2)^0.5 = 1.199 times one buffer's offset. Each
gwalt_opamp's input offset is therefore held to 7.65 / 1.199 = 6.4 mV at 3
sigma, the limit of the row opamp_offset.

2.10 Reference damping
----------------------

The start-up waveform at tt shows vrefn ringing for about three cycles near
1 MHz after its kick, a large-signal event. benches/refstep.sp shows each
reference's own loop in small signal: after the started operating point, a
20 mV step with a 1 ns edge on the supply ahead of the 2 ohm. The ringing
measurement (benches/ringing.py) cuts each reading's deviation from its
settled value into lobes at its crossings of that value and counts the
lobes beyond 2 mV, 10% of the step, two to a cycle. The table gives the peak
excursion and the cycles (run ``make refstep``, every drawn cell
extracted).

======== ============================ ============================
Corner   vrefn                        avdd - vrefp
======== ============================ ============================
tt       5.31 mV, 0.5 cycle           4.40 mV, 1 cycle
ss       5.29 mV, 0.5 cycle           4.56 mV, 0.5 cycle
ff       5.31 mV, 0.5 cycle           4.27 mV, 1 cycle
sf       5.87 mV, 1 cycle             4.33 mV, 1 cycle
fs       4.65 mV, 0.5 cycle           4.41 mV, 1 cycle
======== ============================ ============================

refstart gives the same step at 100 us to each of its 30 mismatch samples
at tt, and prints the same figures: 4.78 to 6.08 mV and at most one cycle
for vrefn, 4.46 to 4.50 mV and at most one cycle for avdd - vrefp (run
``signoff run``). No corner and no sample rings for more than two cycles,
so neither reference's loop was changed.

2.11 Trim step through the register
-----------------------------------

The trimstep bench runs gwalt_ctrl in co-simulation on the whole channel at
each corner, holds it in reset (code 16) for 20 us, then loads codes 2, 6,
19 and 23 through TRIM_LOAD, one clock edge each, and holds each for 20 us.
The bench refuses a reading whose rail still moved by more than 0.05 LSB in
its last 2 us. The table gives the rail at the reset code and each code's
miss from rail(16) + (code - 16) LSB, with the design LSB of 6 mV (run
``signoff run``, every drawn cell extracted).

======== ============ ========= ========= ========= =========
Corner   rail(16)     code 2    code 6    code 19   code 23
======== ============ ========= ========= ========= =========
tt       1.3503 V     +0.057    +0.065    -0.030    -0.073
ss       1.4611 V     +0.067    +0.073    -0.038    -0.123
ff       1.2615 V     +0.075    +0.077    -0.033    -0.077
sf       1.4745 V     +0.125    +0.120    -0.057    -0.153
fs       1.2405 V     +0.033    +0.048    -0.027    -0.062
======== ============ ========= ========= ========= =========

The misses are in LSB. They follow the ladder's own step, which is slightly
under 6 mV at the rail (5.89 to 5.96 mV, model bench), so the codes far from
16 miss most. With the register's bit order reversed, codes 2, 6, 19 and 23
land on 8, 12, 25 and 29, and the bench reads misses of 5.8 to 6.1 LSB at tt
(fault ctrl_bit_reverse_trim).

3 Observations
==============

3.1 The pMOS buffer's loop closes partly through the supply
-----------------------------------------------------------

The vrefp buffer's output reaches its own inverting input directly and its
non-inverting input through the network, vset, the rail, the TIA's current
and the 2 ohm supply, which turns a volt at the buffer's output into about
30 mV of AVDD that vrefp follows. While sumloop broke the loop on the
feedback wire alone, that second path stayed closed, and with A times 0.03
well above one the return ratio tended to 1/0.03 whatever the buffer's gain.
The bench read 29.8 to 32.5 dB there, under its 30 dB floor at sf, and the
margin was withheld (section 1.36).

Each probe now sits at the amplifier's output pin, ahead of the feedback and
the network alike, so the whole loop is broken. The table gives the loop
gain at 1 kHz and the phase margin of each loop (run ``signoff run``, every
drawn cell extracted). Loops 1 to 3 are the buffers on vrefn, vrefp and VBG,
and loop 4 is the summing amplifier.

======== ==================== ==================== ==================== ====================
Corner   Loop 1               Loop 2 (vrefp)       Loop 3               Loop 4
======== ==================== ==================== ==================== ====================
tt       58.2 dB, 92.3 deg    57.4 dB, 97.4 deg    56.5 dB, 107.4 deg   52.7 dB, 87.9 deg
ss       56.8 dB, 94.9 deg    55.7 dB, 98.6 deg    55.4 dB, 110.6 deg   51.3 dB, 89.8 deg
ff       58.8 dB, 87.8 deg    57.9 dB, 93.2 deg    56.6 dB, 101.7 deg   53.1 dB, 85.3 deg
sf       56.4 dB, 87.6 deg    55.3 dB, 92.6 deg    54.7 dB, 103.7 deg   51.0 dB, 87.5 deg
fs       59.8 dB, 97.1 deg    59.1 dB, 102.0 deg   57.7 dB, 111.0 deg   54.2 dB, 88.3 deg
======== ==================== ==================== ==================== ====================

The vrefp buffer's loop gain is now within 1.1 dB of the vrefn buffer's, and
sum_pm is met at every corner, least 85.3 deg at ff (summing amplifier).

3.2 The off edge overshoots further than the on edge
----------------------------------------------------

The channel bench prints the worst overshoot of each edge of OUT - REF as
percent of the swing between the settled levels. The rising edge is the
photocurrent turning off. The table gives the figures at the five corners
(run ``signoff run``, every drawn cell extracted).

======== ========== ============ ============= ========
Corner   Swing (mV) Rising (%)   Falling (%)   Eye (mV)
======== ========== ============ ============= ========
tt       100.5      13.1         6.0           99.5
ss       112.2      7.2          2.7           105.1
ff       89.5       16.1         11.0          86.5
sf       102.5      10.9         7.0           101.9
fs       98.5       17.9         6.0           97.0
======== ========== ============ ============= ========

Single pulses of photocurrent with 100 ps edges show that the asymmetry is
the TIA's own large-signal response. The table gives those runs, made at tt
on the schematic before the stage-2 resize of section 1.22.

================================== ================ =================
Run                                On edge (%)      Off edge (%)
================================== ================ =================
channel, 10 uA                     8.1              8.8
channel, 100 uA                    5.2              12.4
TIA core, rail held, 10 uA         7.4              8.0
TIA core, rail held, 50 uA         6.1              9.4
TIA core, rail held, 100 uA        4.8              11.8
TIA core, rail held, 200 uA        3.2              23.7
TIA core, 100 uA, 1 ns edges       4.2              8.4
================================== ================ =================

At 10 uA both edges give the 8% that the 0.27 dB of small-signal peaking
of that design predicts. With the rail held by a source, the core alone keeps the
asymmetry, so the regulator, the references and REF are not its cause.
In the channel the rail dips 9.5 mV on the on edge and rises 4.6 mV on
the off edge, REF moves by less than 0.4 mV, and together they add 0.4
to 0.6 mV to each edge.

The loop cannot follow a 100 ps edge, so the input node takes the
photocurrent on its 205 fF first and moves by 74 mV (on) and 73 mV (off)
within 0.55 ns. That drives the first two stages far past their small-
signal range. n1 falls 147 mV on the on edge and rises 180 mV on the off
edge. On the off edge the first stage's diode load xpl1 drops from 304 to
56 uA, and the stage's incremental gain rises from 2.2 to 3.5 (forced-input
sweep of gwalt_tia), while xn2 carries up to 374 uA against 110 uA at rest.
The loop's gain-bandwidth rises for the length of the kick, which takes
phase margin away, and the response rings. On the on
edge xn2 falls to 10 uA and the first stage's gain to 1.8, so the loop
slows and is better damped than in small signal. No stage leaves
saturation (the least margin is 0.10 V, on xp1 at the off edge). The
inverter stages have no tail current to slew against, and their currents
follow the kick by the square law. Slower edges shrink the kick only a
little (60 mV at 1 ns), because the input's excursion is set by the
loop's own response time against the input capacitance.
