.. ===========================================================================
.. datasheet.rst   GWALT datasheet
.. ===========================================================================

=====================================================
GWALT process-compensated TIA for 622 Mb/s, SKY130
=====================================================

1 Description
=============

GWALT is the front end of a 622 Mb/s optical receiver: a shunt-feedback
inverter transimpedance amplifier with a dark replica, supplied from a
regulated rail that follows the die's thresholds. It is delivered as a hard
macro in SKY130 with a 5-bit production trim.

At a rail near 1.4 V the bandwidth of an inverter TIA follows VDD minus Vth,
so slow silicon closes the eye and fast silicon peaks. Two threshold
references read Vthn0 and Vthp0, the thresholds extrapolated to 0 K, which
follow process and not temperature. A summing amplifier turns them into a
rail target by the law

    vrail = V0 + Ntau (vrefn - vrefn_tt) + Ptau ((AVDD - vrefp) - vsgp_tt)

and a regulator makes the rail. The TIA's bandwidth then holds within a few
percent over the transistor process corners with typical resistors and
capacitors, where a fixed rail spreads it by half. The resistor and capacitor
corners are not compensated, and they move the bandwidth on their own
(section 4.1).

.. code-block:: text

    AVDD 1.7-1.9 V     VBG 1.20 V      TRIM[4:0], TRIM_LOAD, CLK, RST_N
                                                |
                                          gwalt_ctrl -> gwalt_trimbuf x5
                                                | code[4:0]
    +------------+ vrefn +--------------+ vset  +------------+ vrail +--------------+
    | gwalt_refn |------>| gwalt_summer |--RC-->| gwalt_ldo  |------>| gwalt_core   |
    +------------+       | buffers, sum |       | FC OTA,    |       |  TIA --------+--> OUT
    +------------+ vrefp | amplifier,   |       | pMOS pass  |       |  replica ----+--> REF
    | gwalt_refp |------>| ladder       |       +------------+       +--------------+
    +------------+       +--------------+                                ^ IN
        MON_REFN, MON_REFP, MON_RAIL, MON_AVDD through 50 kohm each

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Function
   * - gwalt_refn
     - Vthn0 reference: beta-multiplier cell with a linear-region MOS
       resistor, diode device, two subthreshold pairs and its own start-up
   * - gwalt_refp
     - Vthp0 reference, referred to AVDD
   * - gwalt_summer
     - buffers on vrefn, vrefp and VBG, two-stage Miller summing amplifier
       with res_high_po slopes, 32-tap ladder on buffered VBG, RC on vset
   * - gwalt_ldo
     - folded-cascode error amplifier, pfet_01v8 pass device, 20 pF decap
   * - gwalt_core
     - three-stage inverter TIA and its dark replica, drawn as one
       common-centroid core
   * - gwalt_ctrl
     - trim register, synthesisable SystemVerilog on sky130_fd_sc_hd

2 Pins
======

The macro has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - AVDD, AVSS
     - supply
     - analog supply, 1.7 to 1.9 V
   * - DVDD, DVSS
     - supply
     - supply of gwalt_ctrl and the trim buffers, 1.7 to 1.9 V
   * - VBG
     - input
     - 1.20 V from the receiver's bandgap, at most 1 uA drawn
   * - IN
     - input
     - photodiode anode (200 fF), through 50 ohm
   * - OUT, REF
     - output
     - TIA output and filtered replica, each loaded by the limiting
       amplifier's input
   * - TRIM[4:0]
     - input
     - trim code, 16 is the centre
   * - TRIM_LOAD, CLK, RST_N
     - input
     - register control, described in section 6
   * - MON_REFN, MON_REFP, MON_RAIL, MON_AVDD
     - output
     - readings for trim through 50 kohm each, loaded by up to 22 pF.
       MON_AVDD is tapped at gwalt_refp's supply, so it reads the macro's own
       AVDD

3 Operating conditions
======================

Every figure of this datasheet holds over the conditions below. The
characterisation corners combine them as listed in section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - AVDD, DVDD
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Photodiode capacitance at IN
     -
     - 200 fF
     -
   * - Load on each MON pin
     -
     -
     - 22 pF

4 Electrical characteristics
============================

Every figure below comes from one run, ``signoff run signoff/gwalt.toml``
(run folder build/signoff/gwalt), unless its line names another. The
whole-channel figures simulate all eight analog leaf cells (gwalt_core,
gwalt_refn, gwalt_refp, gwalt_ldo, gwalt_opamp, gwalt_sumnet, gwalt_trimbuf
and gwalt_sumbias) extracted from their layouts (capacitance only), and are
marked extracted. Figures marked schematic come from transistor schematics alone,
and figures marked model from model/gwalt_tia.va. The corners are tt
(1.8 V, 27 C), ss (1.7 V, 0 C, resistors and capacitors high), ff (1.9 V,
70 C, low), sf (1.7 V, 70 C) and fs (1.9 V, 0 C).

4.1 Signal path
---------------

The photodiode (200 fF) drives IN through 50 ohm, and OUT and REF are each
loaded by the limiting amplifier's input. The table gives the channel at each
corner at code 16.

.. list-table::
   :header-rows: 1
   :widths: 34 13 11 11 11 11 9

   * - Parameter (extracted)
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Midband Zt, OUT - REF (dBohm)
     - 58.5 to 61.5
     - 60.06
     - 60.98
     - 58.96
     - 60.23
     - 59.94
   * - -3 dB bandwidth (MHz)
     - at least 300
     - 415.0
     - 327.1
     - 512.9
     - 443.1
     - 393.0
   * - Peaking (dB)
     - at most 1
     - 0.25
     - 0.01
     - 0.72
     - 0.21
     - 0.40
   * - Eye opening, PRBS7 at 622.08 Mb/s, 0 to 100 uA, 100 ps edges (mV)
     - at least 60
     - 99.5
     - 104.5
     - 86.5
     - 101.8
     - 97.5
   * - Overshoot, on and off edge (%)
     -
     - 13.0, 5.9
     - 7.1, 2.5
     - 16.1, 11.1
     - 10.9, 7.0
     - 16.8, 5.4
   * - Input-referred noise to 500 MHz, from .noise (uA rms)
     - at most 0.5
     - 0.124
     - 0.103
     - 0.153
     - 0.130
     - 0.120

.. image:: img/zt_corners.png
   :alt: Zt against frequency at the five corners

.. image:: img/eye_tt.png
   :alt: eye of OUT - REF at tt, PRBS7 at 622.08 Mb/s

The four crossings of process against supply, temperature and passives give
the figures below (crossings bench, extracted).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Crossing
     - Zt (dBohm)
     - Bandwidth (MHz)
     - Peaking (dB)
   * - ss, 1.7 V, 0 C, passives low
     - 58.54
     - 455.0
     - 0.48
   * - ff, 1.7 V, 70 C, passives high
     - 61.39
     - 379.4
     - 0.06
   * - ss, 1.7 V, 70 C, passives high
     - 61.25
     - 379.4
     - 0.12
   * - ff, 1.9 V, 0 C, passives low
     - 58.73
     - 457.9
     - 0.36

4.2 Compensation
----------------

The spread bench runs the five transistor process corners at 27 C and 1.8 V
with typical resistors and capacitors, with the rail made by the compensation
and with vset held at its tt value, with every analog leaf cell extracted
(``signoff run signoff/gwalt.toml``, clean clone of commit 50ff9e0).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Process
     - Bandwidth (MHz)
     - Rail (V)
     - Rail minus the law (mV)
     - Bandwidth, vset held (MHz)
   * - tt
     - 415.0
     - 1.3495
     - -0.41
     - 415.0
   * - ss
     - 411.3
     - 1.4565
     - -1.01
     - 328.3
   * - ff
     - 411.5
     - 1.2403
     - +0.19
     - 482.4
   * - sf
     - 415.4
     - 1.4606
     - -1.44
     - 322.7
   * - fs
     - 415.8
     - 1.2460
     - +0.65
     - 481.2

The ratio of the largest to the smallest bandwidth is 1.011 with
compensation (limit 1.3, stretch 1.15) and 1.495 with vset held. The
resistors and capacitors by themselves move the bandwidth by more than that
limit, because the law follows only the thresholds: ss at 1.7 V and 0 C gives
327.1 MHz with them high and 455.0 MHz with them low (section 4.1). No run
here gives the ratio at 27 C and 1.8 V with them at their own corners.

.. image:: img/bw_spread.png
   :alt: bandwidth at the five transistor process corners with typical
         passives, compensated and held

4.3 Trim and mismatch
---------------------

The trim bench runs the tester's sequence on each of 30 fixed-seed mismatch
samples at tt, with gwalt_ctrl in co-simulation and AVDD fed through 2 ohm
shared with 10 mA of other receiver blocks, with every analog leaf cell
extracted (``signoff run signoff/gwalt.toml``, clean clone of commit
50ff9e0). The figures are the mean plus and minus 3 sigma, or the range
where stated. The trim-step row runs at every corner.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Limit
     - Value
   * - Rail error after trim, 3 sigma (mV)
     - within 12
     - -10.2 to +10.4
   * - Rail error before trim, 3 sigma (mV)
     - printed
     - -22.0 to +25.0
   * - Trim codes chosen (range)
     -
     - 13 to 18
   * - Codes to the nearer end of the range (least)
     - at least 1
     - 13
   * - Trimmed bandwidth, sigma/mean
     - at most 0.02
     - 0.0148 (6.14 MHz on 415.8 MHz)
   * - Bandwidth with vset held, sigma/mean
     -
     - 0.0133 (5.53 MHz on 416.3 MHz)
   * - vrefn, sigma (mV)
     -
     - 5.69
   * - AVDD - vrefp, sigma (mV)
     -
     - 5.40
   * - MON_REFN and MON_REFP against MON_AVDD (slopes)
     -
     - 0.032 to 0.034, 1.009 to 1.011
   * - OUT - REF offset, dark, before trim, 3 sigma (mV)
     - within 20
     - -16.6 to +16.5
   * - AVDD drop at the macro in the trim bench (mV)
     - at least 5
     - 26.9 (25.2 at fs)
   * - Rail step miss through the register, codes 2, 6, 19 and 23 (LSB)
     - at most 0.5
     - 0.030 (0.105 at sf)

.. image:: img/bw_mismatch.png
   :alt: trimmed and held bandwidth over the 30 mismatch samples

The rail and the bandwidth against the code, from the model fitted at tt
(``make model-code``, model), are shown below. The rail moves 5.95 mV and
the bandwidth about 4.7 MHz a code.

.. image:: img/rail_code.png
   :alt: rail and bandwidth against the trim code

4.4 Supply, stability and start-up
----------------------------------

The table gives the remaining rows at each corner, with every analog leaf
cell extracted (``signoff run signoff/gwalt.toml``, clean clone of commit
50ff9e0).

.. list-table::
   :header-rows: 1
   :widths: 34 13 11 11 11 11 9

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Regulator phase margin, TIA load (deg)
     - at least 50
     - 85.5
     - 86.1
     - 85.4
     - 88.0
     - 85.2
   * - Summing amplifier phase margin, least of four loops (deg)
     - at least 50
     - 79.9
     - 82.4
     - 77.4
     - 80.6
     - 79.1
   * - vrefn within 1% after a 10 us ramp (us)
     - at most 50
     - 17.0
     - 19.9
     - 16.1
     - 19.4
     - 15.1
   * - AVDD - vrefp within 1% after a 10 us ramp (us)
     - at most 50
     - 17.5
     - 20.6
     - 18.5
     - 21.3
     - 16.7
   * - Supply current, dark (mA)
     - at most 5.5
     - 3.45
     -
     -
     -
     -

Both references, alone with the stages that load them, settle within 1 mV
at most 24.2 us after a 10 us ramp over 30 mismatch samples at tt
(extracted, limit 50 us). After a 20 mV step on the supply with a 1 ns
edge, vrefn rings for at most one cycle beyond 2 mV and AVDD - vrefp for
1.5 cycles (one at fs), at every corner (``make refstep``) and in each of
the 30 samples, where AVDD - vrefp rings 1.5 cycles in all 30. No row
bounds the ringing. The table gives the peak excursion of each reading
after the step (``make refstep`` on commit 50ff9e0, every analog leaf cell
extracted).

.. list-table::
   :header-rows: 1
   :widths: 34 13 11 11 11 11 9

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - vrefn, peak after the step (mV)
     -
     - 5.30
     - 5.28
     - 5.31
     - 5.87
     - 4.65
   * - AVDD - vrefp, peak after the step (mV)
     -
     - 6.06
     - 6.17
     - 5.98
     - 6.03
     - 6.05

The supply bench drives the supply ahead of the 2 ohm with the channel dark
and refers each transfer to the macro's own AVDD (``make supply`` on
commit 50ff9e0, every analog leaf cell extracted). The regulator's loop crosses unity near 0.35 MHz, so the rail
follows AVDD in this band, and OUT - REF rejects it through the replica.

.. list-table::
   :header-rows: 1
   :widths: 34 13 11 11 11 11 9

   * - Transfer
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - AVDD to rail, 1 MHz (dB)
     -
     - -4.96
     - -4.50
     - -5.22
     - -3.85
     - -5.33
   * - AVDD to rail, 50 MHz (dB)
     -
     - -3.90
     - -4.04
     - -3.92
     - -3.65
     - -3.77
   * - AVDD to OUT - REF, 1 MHz (dB)
     -
     - -39.58
     - -36.81
     - -42.52
     - -37.65
     - -40.79
   * - AVDD to OUT - REF, 50 MHz (dB)
     -
     - -15.24
     - -14.84
     - -16.02
     - -14.51
     - -15.76

.. image:: img/startup_tt.png
   :alt: vrefn, AVDD - vrefp and the rail during the 10 us supply ramp at tt

4.5 Logic
---------

The table gives the figures of gwalt_ctrl.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Limit
     - Value
   * - Self-checking testbench failures (190 checks)
     - 0
     - 0
   * - Unknown output bits after reset in Icarus
     - 0
     - 0
   * - Routing, DRC and antenna violations of the ORFS flow
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5% derate (ns)
     - at least 0
     - 38.615
   * - Worst hold slack, slow and fast corners, 5% derate (ns)
     - at least 0
     - 0.244

The flow's ``make lvs`` fails as installed and is not run, so the register
has no LVS.


5 Compensation law
==================

The summing amplifier realises the law as Ntau vrefn + Ptau (AVDD - vrefp)
- K VBG, where K VBG = Ntau vrefn_tt + Ptau vsgp_tt - V0, because a sum of
the two references alone has no constant term. The constants are fitted by
``make fit`` from transistor sweeps of the extracted core with the references
at 27 C and 1.8 V (the constants in force were fitted on the schematic
references, and the drawn references keep the rail within 1.44 mV of the law
at every process corner, so they were not fitted again): at each of ss, ff, sf and fs the rail that
restores the tt bandwidth is found, and the slopes are the least-squares fit
of those rails against the reference shifts. They are stored in
gwalt/law.json, which the fit writes.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Constant
     - Value
     - Meaning
   * - V0
     - 1.35 V
     - rail at tt, code 16
   * - Ntau
     - 0.469
     - rail per volt of vrefn shift
   * - Ptau
     - 1.103
     - rail per volt of AVDD - vrefp shift
   * - K
     - 0.111
     - VBG term of the summing network
   * - vrefn_tt
     - 0.8775 V
     - vrefn at tt
   * - vsgp_tt
     - 0.9721 V
     - AVDD - vrefp at tt
   * - LSB
     - 6 mV
     - rail step per trim code

6 Trim
======

6.1 Register
------------

gwalt_ctrl holds the code. RST_N is asynchronous and active low, and it
returns the code to 16. The first rising edge of CLK after RST_N rises loads
TRIM[4:0], and every rising edge while TRIM_LOAD is high loads it again.
Otherwise the code holds. A reset therefore never leaves a trimmed part at
code 16 once a clock edge has passed. The register's outputs drive the
ladder's selector through five two-inverter buffers (gwalt_trimbuf).

The table below gives the tester's timing of the register's inputs, as
constrained in the flow (section 4.5).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Condition
   * - CLK period
     - 100 ns
     - as constrained
   * - TRIM, TRIM_LOAD, RST_N valid before and after the rising edge
     - 40 ns
     - changed on the falling edge

6.2 Procedure
-------------

The production tester powers the part, holds RST_N low so that the code in
force is 16, and reads MON_REFN, MON_REFP, MON_RAIL and MON_AVDD at two
supplies 100 mV apart within 1.7 to 1.9 V, the test supply first.
The procedure evaluates the law on the readings at the test supply, with
vsgp = MON_AVDD - MON_REFP, and returns

    code = 16 + round((law - MON_RAIL) / LSB), within 0 to 31

The tester then applies the code on TRIM, releases RST_N and gives one CLK
edge. The procedure is run as

    python3 -m gwalt.trim readings.csv

where readings.csv holds one row per supply with the columns mon_avdd,
mon_refn, mon_refp, mon_rail and code (tests/cases/trim_part.csv is an
example). It prints the code alone, or an error on stderr with nothing on
stdout, and refuses the part in these cases:

- a missing, non-numeric or non-finite reading, one row or more than two,
  or codes in force that differ between the rows,
- MON_AVDD outside 1.6 to 2.0 V, or MON_AVDD readings less than 50 mV apart,
- MON_REFP whose slope against MON_AVDD lies outside 0.8 to 1.2, or MON_REFN
  whose slope exceeds 0.2 in magnitude, which is how swapped MON_REFN and
  MON_REFP are told apart (vrefp is referred to AVDD and vrefn is not),
- MON_REFN more than 150 mV or AVDD - MON_REFP more than 250 mV from its tt
  value, or MON_RAIL outside 0.9 to 1.8 V,
- a target code outside 0 to 31.

MON_AVDD is read at the macro, so the drop in the bond wire and the supply
grid does not enter the law.

7 Model and views
=================

7.1 Verilog-A model
-------------------

model/gwalt_tia.va is a small-signal model of the TIA compiled by OpenVAF.
It holds the amplifier's open-loop gain A0, its dominant pole and two further
poles, Rf and the input capacitance Cin, with the loop closed around them,
and the rail as a function of the trim code (rail16 + (code - 16) LSB), with
gain and poles following the rail. The model bench (``model`` in
signoff/gwalt.toml) sweeps the amplifier inside the extracted core at each
corner, with its input driven through 1 uF so that the loop stays closed at
DC, fits A0 and the poles to A(f), takes Rf and Cin from the input
admittance, fits the rail at codes 8, 16 and 24, and simulates the model in
the channel's harness.

The table gives the fitted parameters and the model's bandwidth against the
transistors' at each corner (model, against the extracted channel of the
same run).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Parameter
     - tt
     - ss
     - ff
     - sf
     - fs
   * - A0 (V/V)
     - 40.6
     - 40.5
     - 36.2
     - 45.2
     - 34.0
   * - Dominant pole (MHz)
     - 6.32
     - 5.12
     - 8.66
     - 6.43
     - 6.62
   * - Further poles, both (GHz)
     - 3.26
     - 3.63
     - 3.00
     - 5.50
     - 1.99
   * - Rf (ohm)
     - 1033
     - 1149
     - 912
     - 1050
     - 1023
   * - Cin (fF)
     - 78.9
     - 75.9
     - 81.4
     - 79.6
     - 79.6
   * - Rail step per code (mV)
     - 5.95
     - 5.91
     - 5.94
     - 5.89
     - 5.96
   * - Bandwidth, model (MHz)
     - 413.1
     - 327.8
     - 508.4
     - 444.4
     - 381.9
   * - Bandwidth, transistors (MHz)
     - 415.6
     - 329.7
     - 512.2
     - 445.2
     - 390.5
   * - Error (%), limit 10
     - 0.60
     - 0.59
     - 0.73
     - 0.19
     - 2.20

The best real-pole fit puts the two further poles at one frequency at every
corner, where the amplifier has a complex pair. Gain and poles follow the
rail as exp(slope times the rail step), because a straight line through the
further poles at codes 8, 16 and 24 reaches zero inside the trim range at ss.
With one Miller MIM left out (fault miller_drop, in a copy of the project)
the fitted dominant pole moves from 6.33 to 12.34 MHz at tt and the peaking
rises to 2.66 to 5.11 dB over the corners.


7.2 Records made with the model
-------------------------------

Records too long for CI use the model, with parameters from the model
bench's sweep at tt. Their figures were made by the make targets named, on
the present design unless stated (model).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Record
     - Result
   * - Eye over PRBS15 (32767 bits) at 622.08 Mb/s, ``make model-eye``
     - 100.68 mV of a 100.79 mV swing, 9.6% overshoot. The model is
       linear, so nothing but the bandwidth limits the eye.
   * - Bandwidth against code, ``make model-code``
     - 343.5 MHz at code 0 to 489.9 MHz at code 31, 4.72 MHz a code
   * - Bandwidth over 200 mismatch samples at code 16, ``make model-spread``
     - 411.8 +- 9.11 MHz (2.21%) from the model against 414.8 +- 8.55 MHz
       (2.06%) from the transistors, worst sample error 1.29%


7.3 Views delivered
-------------------

The macro is delivered with the views below. GDS, waveforms and extracted
netlists are built from source and not committed.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - View
     - Source
   * - SPICE schematics
     - circuits/, one subcircuit per cell, gwalt_top at the top
   * - Layouts of the drawn cells
     - layout/CELL.tcl for gwalt_core, gwalt_refn, gwalt_ldo, gwalt_opamp,
       gwalt_trimbuf and gwalt_sumbias, drawn by Magic from the kit's device
       generators on layout/draw.tcl (``make layout``), DRC and LVS clean in
       ``signoff run signoff/gwalt_core.toml`` and ``signoff run
       signoff/gwalt_blocks.toml``
   * - Trim register RTL
     - rtl/gwalt_ctrl.sv, with its co-simulation view
       circuits/gwalt_ctrl.spice and its ORFS configuration in
       flow/gwalt_ctrl/
   * - Behavioural model
     - model/gwalt_tia.va
   * - Trim procedure
     - gwalt/trim.py and gwalt/law.json

The table gives the drawn cells, their areas and the row that each one holds
alone, from a short bench of the extracted cell (``signoff run
signoff/gwalt_core.toml`` and ``signoff run signoff/gwalt_blocks.toml``).

.. list-table::
   :header-rows: 1
   :widths: 16 12 42 14 16

   * - Cell
     - Area (um2)
     - Row on the cell alone
     - Limit
     - Figure
   * - gwalt_core
     - 7981
     - OUT - REF offset, mean +- 3 sigma of 30 samples (mV)
     - within 20
     - -11.6 to +13.6
   * - gwalt_refn
     - 19922
     - sigma of vrefn over 30 samples (mV)
     - at most 10
     - 5.80
   * - gwalt_ldo
     - 16318
     - loop phase margin with the core and the decap (deg)
     - at least 50
     - 84.8 (ff)
   * - gwalt_opamp
     - 1822
     - input offset, mean +- 3 sigma of 30 samples (mV)
     - within 6.4
     - -3.98 to +5.16
   * - gwalt_trimbuf
     - 46.4
     - output from its rail with the tap tree's gates (mV)
     - at most 50
     - 0.037 (ff)
   * - gwalt_sumbias
     - 360.4
     - each sink against its 1 uA (%)
     - at most 5
     - 2.08 (ff)
   * - gwalt_refp
     - 45788
     - sigma of avdd - vrefp over 30 samples (mV)
     - at most 10
     - 6.75
   * - gwalt_sumnet
     - 34101
     - Ntau, Ptau and K against gwalt/law.json, every corner (%)
     - within 0.5
     - +0.016, -0.245, +0.243
   * - gwalt_sumnet
     -
     - LSB against gwalt/law.json, every corner (%)
     - within 1
     - +0.477 (ff)

The buffers' 6.4 mV is their share of the 12 mV rail-error budget, after the
trim's quantisation (design notes, section 2.9).

The drawn core is shown below (7981 um2, ``make layout-png``).

.. image:: img/gwalt_core.png
   :alt: layout of gwalt_core

8 Limits not met
================

Every row of the specification is met. Every analog leaf cell is drawn, but
the macro is not assembled yet, so it has no GDS, LEF or LVS of its own. It
is listed in signoff/pending.

The 8 mV offset case of tests/test_sumnet.py is a listed miss. The network
solver keeps every slope inside gwalt_sumnet's rows, so it finds no counts
that aim the rail 8 mV under V0, and it aims 2.0 mV under V0 instead.

The dead-reference case of tests/test_dead_reference.py is a listed miss.
Its patched copy now converges to a started state of the patched reference
(vrefn 0.852 V, inside its window), so the offset bench does not withhold
its figure. A reference whose kick never fires is caught by startup_n.

gwalt_refp's output drifts 33.5 mV from 0 to 70 C at fs (16.6 mV at ff),
which no row covers and the trim, made at one temperature, does not remove
(``make ref-drift-extracted``, extracted, design notes, sections 1.27 and
2.2).
