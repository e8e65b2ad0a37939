Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases
was read against the plan and the specification later. Each finding that held
is listed with the test or run that covers it. Rows named here are rows of
``signoff/nipslew.toml`` or of the locked limits it includes, and run at every
locked corner unless stated.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A boosted n tail draws more than the fixed top sources give. Both
       summing branches cut off and the output runs away after a rising
       full-swing edge into the large ladder.
     - serious
     - The boost remainder B is copied into each top folding node (fa, fb).
       The copies carry a full B (case 1 below), not B/2.
     - Rows settle_large_rise, settle_small_rise, function_corners (all
       four mode and load combinations) and boost_release. The planted fault
       ``tests/faults/no_top_boost_copies.patch`` removes both copies and is
       caught by function_typical.
   * - R2
     - Large-panel settling is set by the ladder's slow mode after the pin
       arrives, not by the loop time constant.
     - serious
     - Settling is measured at the pin with the full five-section ladder,
       and the loop bench prints the least crossover of the three common
       modes.
     - Rows settle_large_rise and settle_large_fall at ss_hot and ss_cold;
       loop.ugf_hz recorded at every corner.
   * - R3
     - Large mode with the small ladder has too little driver
       transconductance at 4 uA for 45 degrees.
     - serious
     - Drivers run at about 10 uA in large mode, the Miller capacitors are
       about 1 pF each with a kit poly resistor in series. The driver current
       doubled when the drivers moved from L = 0.5 um to 1 um (design notes).
     - Row phase_margin at all four combinations, three common modes.
   * - R4
     - boost_release as first defined measured the ladder's decay rather than
       the boost.
     - serious
     - The settle bench starts and ends at vdd-0.2 V and leaves 6 us after the
       last line, so the ladder current has decayed.
     - Row boost_release at every combination.
   * - R5
     - Subtraction current too close to the sense rest current under
       mismatch.
     - minor
     - Subtraction is 1.7 times the sense rest current, with sense devices
       larger than the plan's, so the margin is still about two sigma of
       sense threshold mismatch (design notes). The ratio of 2.5 is not met,
       because it broke the small-panel rise at ss_cold.
     - The offset bench prints each sample's rest current (iq_ua); its spread
       waits for the datasheet.
   * - R6
     - An open mode pin leaves the mode inverter at mid-rail.
     - minor
     - A pull-down of about 50 nA, mirrored from iref, holds an open pin low.
     - The crossing ``tt_small_open`` of ``make crossings`` (settle, loop,
       powerup and quiescent with the pin on 1e15 Ohm), on the extracted
       buffer: large mode at 15.3 uA, as with the pin driven low (design
       notes, crossings).
   * - R7
     - A leftover phrase in the ladder sentence of the plan.
     - minor
     - Text only.
     - None needed.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - With B/2 copies, a fall from 4.3 V to 2.0 V in small mode leaves the
       output branch at 2 I_top - I_tail whatever B is, because both n inputs
       stay above the n pair's threshold.
     - A full B into each of fa and fb, with I_top (five units) above
       I_tail (four units).
     - Project rows settle_large_partial_fall, settle_large_partial_rise,
       settle_small_partial_fall and settle_small_partial_rise (steps between
       vdd-0.2 V and 2.0 V).
   * - 2
     - The quiescent bench averaged while the large ladder still fed current
       into the output.
     - The quiescent bench rests 16 us at vdd/2 after its excursion before it
       averages over the last microsecond.
     - Rows iq_large and iq_small.

Review of the first landing and of the layout and model plan
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 24 34

   * - ID
     - Failing case
     - Fix or state
     - Covered by
   * - V1
     - After a rising edge the output sits 2 to 3 mV above its input for
       about 5 us, close to the 0.1% band at ss_hot.
     - Cause found (gate charge of pu and of the bottom mirror while the
       ladder current decays); four attempts recorded in the design notes,
       none met the row at every corner. Pending with 0.100% extracted
       (ss_hot, large mode, large ladder).
     - Settle figure ``tail_pct``, project row ``settle_tail`` (every corner,
       four mode and load combinations), tests in ``tests/test_settle.py``.
   * - V2
     - The open-loop gain is a ratio of two small conductances whose sign
       can flip.
     - Second estimate at fixed common mode; it was negative at the ff
       corners. Device found: the body (impact-ionisation) current of the
       floating class-AB nMOS, at 3.6 V drain-source with its body at vss.
       Fixed by a p-well of its own at pd over a deep n-well, with its
       replica and the summing stage's floating source alike (design notes,
       sign and size of the open-loop gain).
     - Figures ``gain_ac_db``, ``gain_dc_db`` and ``negative_points`` of the
       loop bench, ``gain_db`` the lower estimate, project row
       ``dc_gain_sign`` on the extracted buffer.
   * - V3
     - Gain and margin were not read at 0.2 V and vdd-0.2 V.
     - The loop bench reads five common modes and keeps the worst.
     - Rows ``phase_margin`` and ``dc_gain``; P2 run in the design notes.
   * - V4
     - Rest current spreads by 10% over mismatch with nothing to show
       whether the boost is on.
     - Largest boost remainder at rest 0.073 uA at tt in the first run,
       0.0088 uA (ff_cold, large mode) after the well and bias changes;
       the spread follows the driver currents (design notes, rest current
       over mismatch).
     - ``signoff/boost.toml``, bench ``boost_rest``, row ``boost_rest``
       (30 samples, both modes, every corner, schematic).
   * - P1
     - After drawing, circuit faults and device probes stop reaching what is
       simulated.
     - ``ip/nipslew.spice`` includes its blocks and has no wire loads, and
       ``signoff/nipslew.toml`` simulates the drawn buffer, extracted with
       its capacitances, at every row. The boost fault patches both the
       SPICE and the layout script and rebuilds the GDS, so the slip reaches
       the extracted netlist (LVS of the patched copy passes); the layout
       fault swaps a Miller capacitor's plates in the script.
     - ``[[fault]]`` entries of ``signoff/nipslew.toml`` (caught by
       function_typical on the extracted netlist) and ``signoff/layout.toml``
       (caught by LVS).
   * - P2
     - The phase margin has no room for extraction.
     - With tripled wire loads the worst margin is 44.0 deg; the capacitor
       sizes that reach 50 deg break the small-panel fall, so nothing was
       changed before drawing. The drawn and extracted buffer gave
       50.5 deg at worst (ff_hot, large mode, small ladder); after the
       subtraction gates got their own diodes it fell to 43.1 deg, and
       24 x 24 um Miller capacitors bring it back to 50.5 deg.
     - Loop bench on a copy with tripled wire loads (design notes); row
       phase_margin on the extracted buffer.
   * - P3
     - A voltage-output model with a slew table at zero output current
       settles early.
     - The model's output is a current into the first ladder section, with
       the buffer and the ladder in one module; the slew table is measured
       with the output held and the folding nodes fb and fd held at rest, at
       rest and with either driver gate driven, so that output current flows
       and the boost acts.
     - Row ``model_agreement`` (11.6% at tt on the extracted buffer) from the
       command bench ``model``; its ``slew.csv`` and the datasheet's slew
       plot put the table beside the transistors.
   * - P4
     - Model parameters derived at tt alone go stale at the other corners.
     - The bench derives every parameter at the corner it runs at; the
       parameters of each locked corner are committed in
       ``model/params/``.
     - Rows ``model_large_rise``, ``model_large_fall``, ``model_small_rise``,
       ``model_small_fall``, ``model_param_change`` (each derived parameter
       within 1% of its committed file) and ``model_simulators`` (Verilator
       against Icarus within 1%), every corner.
   * - P minor
     - A real circuit slip moves the model and the transistors together, so
       error_pct need not see it.
     - The model's circuit fault is caught on a row of the model's own
       figures.
     - ``tests/faults/limiter_on_vbn.patch`` (limiter biased from vbn, in
       the SPICE and the layout script), caught by ``model_param_change``
       at every corner (35 to 62%).
   * - P5
     - A follower's closed-loop slope measures common-mode drift too.
     - DC gain from the transfer of a source between out and inn with inp
       held, proven on a deck of known gain.
     - ``tests/test_loop_deck.py`` on ``tests/cases/ngspice/known_gain.spice``
       (70.00 dB with a common-mode gain of 0.5).
