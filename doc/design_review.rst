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
       buffer: large mode at 13.6 uA, as with the pin driven low (design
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
       ladder current decays); four attempts recorded in the design notes
       failed, the eighth met the row at every corner (W4 below).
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
       fault swaps a Miller capacitor's plates in the buffer strip's script.
       In the slice, the decoder fault patches the decoder's schematic and
       ``layout/decoder.py`` alike, and the slice's layout fault lands a tap
       line on its neighbour's switch.
     - ``[[fault]]`` entries of ``signoff/nipslew.toml`` (caught by
       function_typical and model_param_change on the extracted netlist),
       ``signoff/layout.toml`` (caught by LVS) and
       ``signoff/decoder.toml`` (swapped_decoder_levels, caught by
       decoder_p_map on the extracted strip; tap_on_neighbour, caught by
       LVS).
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

Review of the second landing and of the slice plan
--------------------------------------------------

The rows named here for the slice are rows of ``signoff/slice.toml``, which
simulates the drawn buffer extracted and the slice's own blocks on their
schematics with estimated wire loads, at the five locked corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - W1
     - The boost remainder row had ``samples`` and no corners, so it ran at
       the typical corner alone, and at ff_hot its value of about 2e-5 uA
       was refused as a unit slip.
     - serious
     - The row lists the five locked corners and the bench lists
       ``boost_rest_ua`` in ``as_printed``. 300 values, largest 0.0088 uA
       (ff_cold, large mode).
     - ``signoff/boost.toml``, row ``boost_rest``; datasheet, rest current.
   * - W2
     - ``make setup`` installed into whatever python3 came first on PATH,
       which a distribution's python3 refuses.
     - serious
     - ``make setup`` makes a virtual environment in ``build/venv`` from the
       system's python3 (installing python3-venv where it is missing), and
       every target runs its Python.
     - ``make setup`` in a fresh clone with PATH cut to the system
       directories (design notes, set-up); ``.ci/run`` on a clean clone.
   * - W3
     - The drawn buffer is 255 um wide and cannot be placed at a channel
       pitch.
     - serious
     - The buffer redrawn as one strip, now 31.00 x 298.67 um (9,259 um2,
       85% over the 5,000 um2 target), and the slice drawn in 31 um column
       strips (design notes, column strips).
     - ``signoff/layout.toml`` (DRC, LVS and a row on the strip alone, and
       the layout fault ``swapped_miller_plates``); every row of
       ``signoff/nipslew.toml`` on the extracted strip;
       ``signoff/decoder.toml`` and ``signoff/slice_cells.toml`` for the
       slice's cells and the drawn slice; ``signoff/slice.toml`` on the
       extracted leaves.
   * - W4
     - The large-panel rise at ss_hot is read where the rising tail grazes
       the band; the partial rise from 2.0 V takes 4.41 us there.
     - serious
     - Repaired at its cause in the fourth new attempt (design notes, output
       tail after a rising edge, attempt 8): the pMOS driver, its sense
       finger and the class-AB replica at L = 0.8 um with 20 driver fingers,
       the n pair at 200 um2 a side, the bottom mirror at 3/8 um and a
       two-finger pMOS limiter, drawn alike. Extracted on the buffer strip
       with the copies of M1: settle_tail 0.049% at worst (ss_hot, large
       mode, small ladder), the partial rise from 2.0 V at ss_hot 1.31 us.
     - Project rows ``settle_tail``, ``settle_large_partial_rise`` and
       ``settle_large_rise`` on the extracted buffer; the slice's code-128
       lines in ``slice_settle``.
   * - W5
     - The model's boost threshold is fitted as zero at seven of ten corner
       and mode files.
     - minor
     - No threshold is fitted: the boost is the mirror node's, from tables
       of rd's own current, capacitance and copies and of the sense
       devices' pull against output current, read from the boost cell.
     - ``model_agreement`` (12.9% at tt), ``model_lines`` and
       ``model_param_change`` in ``signoff/nipslew.toml``.
   * - S1
     - With the column gate outside the loop, the ladder current across it
       puts 15 to 19 mV at the pin at ss_hot.
     - serious
     - Each buffer takes its feedback from the column it drives through a
       sense gate beside the column gate, and from its own output through
       a local feedback gate while hiz is high.
     - Rows ``slice_settle_large`` and ``slice_settle_small`` (pin settling
       in plain and share mode) and ``slice_loop`` (margin with the gate
       inside the loop, both ladders, both modes, and unloaded on the
       local gate), every corner.
   * - S2
     - A 0.6 us share window moved too little charge, and counting the
       buffers' rest charge made the small-mode target unreachable.
     - serious
     - Charge counted above the buffers' rest charge, windows of 1.0 us
       (large) and 0.25 us (small).
     - Rows ``slice_charge_large`` (72%) and ``slice_charge_small`` (55%)
       at tt.
   * - S3
     - End references of 1 kOhm put half an LSB on the end codes.
     - serious
     - The benches drive each reference through 0.25 Ohm, a twentieth of
       the 6 Ohm unit at its low corner (``benches/gamma_references.spice``).
     - Rows ``slice_dac_inl`` and ``slice_dac_pin`` at codes 0 and 255,
       every corner.
   * - S4
     - The tap budget left out the other channels on the same tap; with
       480 paths a mid-segment tap missed the line by 94 mV.
     - serious
     - The string's unit (6 Ohm) is chosen for 480 paths on one tap.
     - ``slice_crowd`` (479 further paths as a decoder copy at m = 479),
       rows ``slice_crowd_large`` and ``slice_crowd_small``, every corner.
   * - S5
     - The slice rows at five corners would push CI past 30 minutes, and a
       swapped pair of decoder levels showed only in the longest benches.
     - serious
     - ``slice_dac`` reads all taps in one operating point and the pin at
       the walking-one and walking-zero codes; the full code sweep and
       ``slice_function`` at every corner are the make target ``sweeps``.
     - The planted fault ``tests/faults/swapped_decoder_levels.patch``,
       caught by ``slice_dac_pin`` on the slice and, since the decoders
       were drawn, by ``decoder_p_map`` on the decoder strip alone; CI time
       in the design notes, which the extracted slice has pushed past 30
       minutes (open).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Mismatched boost copies into fa and fb moved the offset while the
       ladder's tail held B on; 17 of 300 large-panel samples missed 5.0 us.
     - serious
     - Copies of sixteen 4.5/2 um fingers each.
     - Rows ``settle_large_rise_samples`` and ``settle_large_fall_samples``.
   * - M2
     - With hiz high and no ladder, a 45 MHz peak crossed unity; 13 of 30
       samples at ss, 5.5 V, -30 C were unstable.
     - serious
     - 3 kOhm, 3 pF snubber on out.
     - Rows ``slice_loop`` and ``slice_loop_hiz_samples`` (``make crossings``).
   * - M3
     - A bare pin (no ladder, 1 pF) driven from 1 Ohm was unstable; a
       bare 10 or 100 pF still is in 40 of 44 cases.
     - serious
     - The M2 snubber; the datasheet's load range asks for a series
       resistance.
     - Rows ``phase_margin_no_ladder`` and ``phase_margin_bare_cap``
       (``make crossings``, the latter a recorded miss).
   * - M4
     - The model's falls after a line at the top settled 17.4% slower than
       the transistors' at tt.
     - serious
     - The boost as its mirror node, which keeps its state across lines.
     - Row ``model_lines`` (12.0% at tt).
