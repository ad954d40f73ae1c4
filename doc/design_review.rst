.. ===========================================================================
.. design_review.rst   GWALT design review and its coverage
.. ===========================================================================

=========================
GWALT design review table
=========================

1 Findings
==========

The table below holds every finding of the three reviews of the plan and of
the landed design, each with the case that fails, its severity, the fix in
the design and the test or run that covers it. Status is one of covered (the
covering test or run exists and is run in CI), partly covered and open. Open
items are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 30 22 9

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The law's constant has no source, so the rail cannot reach V0 with
       slopes near one.
     - blocking
     - VBG enters the summing amplifier through the K branch, and the trim
       ladder hangs on buffered VBG.
     - spread bench, rail minus the law at each corner (-1.7 to +4.4 mV at
       code 16, schematic, run ``signoff run``)
     - covered
   * - 2
     - The TIA loop has no dominant pole and rings.
     - blocking
     - Miller capacitor with zero resistor in the second stage.
     - ``ac.peaking_db`` at every corner, output ripple of the startup bench
     - covered
   * - 3
     - The TIA has no overdrive at 1.40 V and drifts over temperature.
     - serious
     - lvt devices in the TIA and in gwalt_refn, V0 = 1.35 V.
     - ac bench at every corner, ``make tia-temp`` (section 2)
     - covered
   * - 4
     - A trim term inside the law leaves the pre-trim error after trim.
     - serious
     - The trim is the actuator, rail(code) = rail(16) + (code - 16) LSB.
     - ``tests/test_trim.py`` (+18 mV at code 16 gives 13, -7 mV gives 17),
       ``trim.rail_error_mv`` against ``trim.rail_error_pretrim_mv``
     - covered
   * - 5
     - Zt has no margin where res low meets 0 C or res high meets 70 C.
     - serious
     - Zt centred at 60.08 dBohm, Rf in segments 1 um wide.
     - crossings bench, rows ``crossings_zt_min`` and ``crossings_zt_max``
       (58.5 to 61.5 dBohm at four crossings)
     - covered
   * - 6
     - A dead reference passes the offset, start-up and current rows.
     - serious
     - Nodesets on the reference nodes, windows on vrefn, avdd - vrefp and
       vrail before any figure, settling from t = 0 to the last exit from
       the 1% band. A reference outside its window at the end of the
       startup bench's 80 us has its settling figure printed as 80 us.
     - ``tests/test_dead_reference.py`` (offset run forced into the zero
       state), ``tests/test_gate.py`` (settling cases included), startup
       and refstart benches, the planted fault refn_no_kick (startup_n)
     - covered
   * - 7
     - gwalt_refp copied from gwalt_refn drifts with the pMOS slope.
     - serious
     - gwalt_refp has its own pairs and drain-current split for the pMOS
       slope.
     - ``make ref-drift`` (section 2)
     - covered
   * - 8
     - No loop can be broken from a deck.
     - serious
     - vfb is a port of gwalt_ldo, and the summer's amplifiers are
       gwalt_opamp instances that sumloop wires itself.
     - regloop and sumloop at every corner, withheld below 30 dB of loop
       gain
     - covered, the planted compensation fault is listed
   * - 9
     - The monitor pins are the summed nodes and oscillate on a tester line.
     - serious
     - 50 kohm of res_high_po between each node and its MON pin.
     - regloop and sumloop with 22 pF on each MON pin
     - covered
   * - 10
     - AVDD cancels from vset at DC only.
     - serious
     - RC low-pass on vset (200 kohm, 8 pF).
     - supply bench at every corner, AVDD to rail and to OUT - REF at 1, 5
       and 50 MHz (design notes, section 2)
     - run, the rail follows AVDD within 5 dB above the regulator's
       0.35 MHz crossover
   * - 11
     - A reset puts the trim back to code 16.
     - serious
     - gwalt_ctrl loads TRIM after reset, the procedure takes the code in
       force.
     - logic bench (a part trimmed to 21 reads 21 one edge after its
       reset), ``tests/test_trim.py`` retest at code 21
     - covered
   * - 12
     - gwalt_refp's mismatch is a gain of its current split. Each wide
       device ran on the difference of its tail and its sink, so mirror
       errors reached vsgp multiplied by 4 to 5 (sigma 66 mV).
     - blocking
     - Each wide device is fed from its own mirror leg, then both references
       are sized for mismatch and the law is fitted again.
     - row ``bw_mismatch`` on the trim bench, 30 samples at tt, with the
       sigma of each reading printed beside it (``trim.vrefn_mv``,
       ``trim.vsgp_mv``)
     - covered, sigmas of 6.3 and 5.8 mV over the 30 trim samples after
       the second resize of gwalt_refp, ``bw_mismatch`` 0.0140
   * - 13
     - The TIA's own mismatch, mostly stage 2, nearly fills the trimmed
       bandwidth budget.
     - serious
     - Stage 2 at 5.4, 23 and 3 um2 with a larger Miller pair, and the
       regulator's pair, fold sinks and mirror four to eight times larger.
     - ``trim.bw_held_mhz`` over the same 30 samples, 1.39% of the mean on
       the extracted core (design notes, section 1.22)
     - covered
   * - 14
     - The trim procedure accepts swapped MON_REFN and MON_REFP at real
       corners.
     - serious
     - Readings at two supplies, MON_REFP must follow AVDD one to one.
     - ``tests/test_trim.py``, swapped readings built from the fitted
       readings at the five corners and 1.7, 1.8 and 1.9 V, and the trim
       bench's two supplies (slopes 0.031 and 1.010 at tt)
     - covered
   * - 15
     - gwalt_ctrl cannot act in operating-point benches.
     - serious
     - The trim bench becomes a transient with gwalt_ctrl in d_cosim.
     - trim rows with the register in d_cosim, faults
       ctrl_bit_reverse_logic (fails logic_bench) and ctrl_bit_reverse_trim
       (fails trim_step, row 22)
     - covered
   * - 16
     - The planned faults do not test what the plan claimed.
     - serious
     - The layout fault splits Rf into two series halves, one circuit fault
       drops gwalt_refn's start-up kick and one drops a Miller MIM.
     - ``[[fault]]`` entries rf_split (fails zt on the extracted channel),
       refn_no_kick (fails startup_n, row 20) and miller_drop (fails
       tia_peaking, the model bench's dominant pole moves from 6.33 to
       12.34 MHz at tt)
     - covered
   * - 17
     - The procedure reads AVDD outside the chip, so supply drop becomes
       rail error (7 mV from the macro's own current through 2 ohm).
     - serious
     - MON_AVDD pin tapped at gwalt_refp's supply through 50 kohm, read by
       the procedure.
     - trim bench with 2 ohm and 10 mA of other blocks, row
       ``trim_supply_drop``, ``tests/test_trim.py``
     - covered

   * - 18
     - The summer's loop probes sat on each amplifier's feedback wire. The
       vrefp buffer's output also returns to its input through the network,
       vset, the rail, the TIA's current and the 2 ohm supply, so its loop
       gain read about 30 dB whatever the amplifier's gain, and the margin
       at sf was withheld (29.8 dB against the 30 dB floor).
     - serious
     - Each probe sits at the amplifier's output pin, ahead of every path
       that leaves it.
     - sumloop at every corner with its 30 dB floor, row ``sum_pm``
       (design notes, section 3.1)
     - covered
   * - 19
     - AVSS and DVSS meet in the substrate once the digital island is drawn
       beside the analog cells, so the macro's extraction shorts the two
       ports and writes no netlist.
     - blocking
     - gwalt_ctrl and the trim buffers in a deep n-well with an n-well ring
       on DVDD; the register's LVS view written from the flow with its
       supplies.
     - gwalt_top's LVS, once the macro is assembled
     - open, listed in ``signoff/pending`` under gwalt_top
   * - 20
     - A circuit fault in a drawn cell patched only the netlist, while
       every bench simulates the extraction of the clean layout.
     - blocking
     - tests/cases/refn_no_kick.patch removes the kick from the netlist and
       from layout/gwalt_refn.tcl, and its entry redraws only gwalt_refn.
     - fault refn_no_kick, row ``startup_n`` on the extracted cell
     - covered
   * - 21
     - Drawing the trim ladder from the network's 0.35/100 units drops the
       ladder current from 12.5 to 0.38 uA and bends the rail by -7.0 mV
       at code 26 and +5.7 mV at code 7.
     - blocking
     - gwalt_sumnet is drawn as two arrays, the network's units and the
       ladder's 1/8 segments in their own row.
     - rows ``sumnet_ntau``, ``sumnet_ptau``, ``sumnet_k`` and ``sumnet_lsb``
       on the extracted cell at every corner, and ``rail_error``
     - covered
   * - 22
     - An INL about a line through the loaded codes cannot see a reversed
       register, whose codes all land six codes high.
     - serious
     - The trim-step figure is the worst miss from rail(16) +
       (code - 16) LSB with the design LSB, on codes 2, 6, 19 and 23.
     - trimstep bench, row ``trim_step`` at every corner, fault
       ctrl_bit_reverse_trim (misses by 5.8 to 6.1 LSB at tt),
       ``tests/test_trimstep.py``
     - covered
   * - 23
     - The register's fault reran the 30-sample rail_error row in series
       on one core and set most of CI's time.
     - serious
     - The fault fails the five-run trim-step row, the drawn leaves share
       one configuration, and each fault redraws only its own cell.
     - CI's elapsed time, printed at the end of ``.ci/run``
     - covered
   * - 24
     - Documents claimed compensation over passive corners too, and a 50 mV
       tester step, which MON_AVDD can undershoot, refusing good parts.
     - serious
     - Transistor corners with typical passives named; supplies 100 mV
       apart.
     - spread, crossings and trim benches
     - covered

2 Recorded runs
===============

The runs below are make targets outside CI. Their figures are listed in
``doc/design_notes.rst``, section 2.
