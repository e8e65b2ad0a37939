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
     - Not run yet: the crossing with ``small`` left open is on the pending
       list.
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
