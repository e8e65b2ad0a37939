Design notes
============

Each failure met while the first cut was brought up at the typical corner is
kept here with its cause and fix. Figures come from ngspice runs of the
schematic with estimated wire loads, at tt unless a corner is named, either by
``signoff sim`` or by short operating-point and transient decks written for
the purpose and not kept.

Model bins
----------
Long bias devices were first drawn at L = 24 um. The kit's 5 V models stop at
L = 20 um and ngspice refused the devices. Every long device is now at most
20 um long.

Sense devices copied four to five times too much
------------------------------------------------
A single 2 um sense device against an 80 um driver carried 1.1 uA at a driver
current of 9.5 uA, not 1/40 of it, so the boost was on at rest. In weak
inversion a narrow 5 V device carries far more current per width than a wide
one. The drivers are now built of fingers exactly as wide as their sense
device (``nf=40``), and the class-AB replicas in the bias block use the same
finger. The same effect made the first bias mirrors (1 um units against 4.4 um
copies) deliver about 25% too little, so the tails, top sources and
subtraction devices are whole numbers of 1 um fingers.

Boost latch at low common mode
------------------------------
With an unlimited boost the operating point at 0.3 V input, and at vdd/2 in
small mode, had the output stuck at the low rail with several hundred
microamps of boost. The nMOS sense device, gated from a high pd, fed B into
the p tail; the p pair pushed it into the bottom mirror, which could not sink
it at 0.3 V of drain, so the bottom cascodes cut off and pd stayed high. Each
sense device now has a series limiter of about 8 uA, set from the fixed
reference so that it does not grow in small mode, the bottom mirror is shorter
(4/12) and the bottom cascodes are wider (8/1). An operating-point run at tt
afterwards found no latched state at 0.3 V, vdd/2 and 4.7 V in either mode.

Oscillation at the low rail
---------------------------
In large mode with the small ladder the output held a 20 mV, 3 MHz
oscillation at 0.2 V and the falling edge never settled. With L = 0.5 um the
nMOS sense device, at about 4 V of drain, carried 5.6 times the current of a
driver finger at 0.2 V of drain (drain-induced barrier lowering), so the boost
was on at rest near the rail. Drivers, sense devices and replicas moved to
L = 1 um, where the same comparison gives 1.4 times, and the oscillation is
gone.

Phase margin
------------
With 0.35 pF Miller capacitors the margin at 0.3 V common mode was near zero
and 33 degrees at vdd/2 with the small ladder. Each capacitor is now about
1 pF with 21.7 kOhm of kit poly resistor in series, and the drivers run at
about 10 uA in large mode. The series resistor bought about 1.5 degrees going
from 15 to 21.7 kOhm.

Slow rising edge in small mode
------------------------------
Small-mode rising settling was 2.02 us against the 2.0 us limit. The pMOS
limiter, an L = 1 um device biased from an L = 20 um diode, passed only about
3 uA, so the rising edge got little boost. It was widened to 3 um, and the
small-panel rise is now 1.15 us at tt.

Offset at 0.3 V common mode
---------------------------
The first steering pair (5/5, in weak inversion) split the unused n tail
between the two top folding nodes with a mismatch that referred to the input
through the p pair alone, and the 0.3 V offset sigma was 3.04 mV in large
mode. The steering devices are now 1/20, in strong inversion, with their gates
at vabn, and the sigma is 2.3 mV at tt (2.39 mV at ss_hot). The stretch offset rows (1.5 mV) are still
missed at 0.3 V and vdd-0.3 V.

Sign of the open-loop gain at low frequency
-------------------------------------------
With the loop broken at inn, the loop gain at 1 Hz has a phase near -180
degrees at some common modes and near 0 at others. The sign changed from point
to point over 12 common-mode and mode points, with and without the boost, and
with either finger count on the drivers. It returned to normal when either
cascode source (fb or fd) was held by an ideal source in a test copy, which
points to a conductance near zero, of either sign, at the pu and pd nodes. The
closed loop is stable in every transient run (small steps at vdd/2 ring and
settle), and the phase in the integrator band is near -90 degrees wherever it
was read. The loop measurement therefore reads the phase from the band where
|L| falls through 100 and unwraps from there, and the open-loop gain row uses
the magnitude at 1 Hz. The cause was not found; it stays open. During the
search the class-AB pMOS and its replica were moved into wells at their own
sources. That restored the sign at vdd/2 in one case but not in general; it
stays because it takes the body effect out of the class-AB loop.

Subtraction current
-------------------
The plan asks for a subtraction current of at least 2.5 times the sense rest
current, which for its 0.63/1 um sense device (15 mV threshold sigma) keeps
the boost off at rest to about two sigma. Three runs were made:

1. Two bias units (0.43 uA of capacity against 0.25 uA of sense rest current
   at tt, 1.7 times): every locked row met at every corner, and the project's partial
   steps (2.0 V to vdd-0.2 V) settle within 3.3 us at the worst corner.
2. Three bias units (0.65 uA, 2.55 times): the small-panel full rise grew to
   2.71 us at ss_cold against the 2.0 us limit, and the large-panel partial
   rise to 6.06 us at ss_hot against 5.0 us. The boost turned on only at a
   higher output current and missed most of the ladder's slow tail.
3. Sense devices of two fingers (1/20) with six units of subtraction: the
   small-panel rise at tt grew to 3.39 us.

The design keeps two units. The sense devices here are larger than the plan's
(2/1 um pMOS, 1/1 um nMOS, about 8.5 and 8.2 mV of threshold sigma), so a
ratio of 1.7 (about 18 mV in weak inversion) is about two sigma, which is
what the plan meant to buy. The ratio of 2.5 itself is not met. The offset bench prints each sample's rest current, which shows
any boost left on at rest as a spread of static current.

Budgets at the typical corner
-----------------------------
From ``signoff run signoff/nipslew.toml`` on the schematic at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Schematic at tt
   * - large-panel settling, rise and fall
     - 3.5 us
     - 1.33 and 1.27 us
   * - small-panel settling, rise and fall
     - 1.4 us
     - 1.15 and 1.02 us
   * - quiescent current, large panel
     - 13.2 uA
     - 14.5 uA
   * - quiescent current, small panel
     - 28 uA
     - 35.1 uA
   * - phase margin, worst combination
     - 55 deg
     - 55.5 deg (large mode, small ladder)

Two figures miss their budget, though not the specification's limits. The
large-panel drivers run at about 10 uA rather than 8 uA, since a driver
replica of one or two whole fingers sets about 10 or 5 uA, and 10 uA gives
the margin that the small ladder needs. Small mode scales every bias current by
2.5 from one switched finger in the master branch, so its drivers run at
about 24 uA instead of 16 uA; a separate switch for the class-AB loops would
bring it near the budget. The phase margin with the small ladder in large
mode falls to 49.4 degrees at ff_hot.

Offset operating points
-----------------------
At ss_cold some mismatch samples of the offset bench reach their operating
point only through ngspice's transient fallback, after gmin and source
stepping fail. The offset measurement now refuses a sample whose offset still
moves by more than 0.1 mV between its last two half-microsecond windows. In
the last full run the largest such move was 0.02 mV.
