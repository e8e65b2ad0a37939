Design notes
============

Each failure met while the buffer was brought up and drawn is kept here with
its cause and fix. Up to the section on extraction, figures come from ngspice
runs of the schematic with estimated wire loads, at tt unless a corner is
named, either by ``signoff sim`` or by short operating-point and transient
decks written for the purpose and not kept. From the section on extraction
on, each figure says whether it comes from the schematic or from the
extracted buffer.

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
``|L|`` falls through 100 and unwraps from there, and the open-loop gain row uses
the magnitude at 1 Hz. The cause was not found then; the section on the
sign and size of the open-loop gain below gives it and its fix. During the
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

Output tail after a rising edge
-------------------------------
After a full-swing rising edge into the large ladder the output stays 1.5
to 3 mV above its input for about 5 us, while the ladder's slow mode still
draws tens of microamps from the pMOS driver and the nMOS driver sits near
0.8 uA. The settle bench now prints ``tail_pct``, the largest error from
2.5 us after each edge to the end of its line in percent of the step, and
the project row ``settle_tail`` holds it to 0.05.

The cause was found in a transient at tt (large mode, large ladder) with
every branch current saved. At 17 us the n pair was 45 nA out of balance.
About 29 nA of it charged pu and pd, which must rise by 0.4 V while the
driver current decays, and about 20 nA came from the gate of the bottom
mirror (nm), which falls as the boosted branch current dies away. The
two Miller capacitors carried equal and opposite common-mode currents
(28 and 30 nA) and cancel. A DC run with 0 to 400 uA drawn from the output
at 4.8 V gave an offset of -0.2 mV throughout, so the tail is dynamic:
0.3 pF added on pu raised it from 1.8 to 3.2 mV, and doubling the n tail
lowered it by only a quarter.

Attempts, each from ``signoff sim`` of the settle bench on the schematic:

1. Boost copies into tp, tn, fa and fb at twice B: tt rise tail 0.046 to
   0.038%, but the fall tail grew from 0.018 to 0.046%. Dropped.
2. pMOS driver at 20 fingers with its replica current and subtraction
   doubled: ss_hot worst 0.060% (from 0.070%), and the quiescent current in
   large mode rose to 18.6 uA against the 16 uA limit. Dropped.
3. As 2 with the bottom mirror at 8/6 (same area, less gate swing): ss_hot
   0.046 and 0.059%; not run at every corner.
4. pMOS driver at 20 fingers alone, with the mirror at 8/6: quiescent
   current 12.4 uA, partial rise at ss_hot 1.12 us (from 3.24 us), but the
   offset sigma at 0.3 V rose to 3.63 mV at ss_cold (limit 3.0) and the tail
   reached 0.079% at ff_hot. With the 4/12 mirror kept, the whole
   configuration missed only the tail (0.054% at ff_hot, 1 of 20 points),
   but its sense device, now one finger in 20, doubled the boost's loop gain
   and the extracted buffer latched with the boost on at 4.8 V. Dropped.

Up to here the circuit stayed as it landed, and the row was pending with
0.070% at ss_hot in large mode with the large ladder (schematic). Once the
static error at the rails was removed (section on the static error at the
low rail), which had been of the opposite sign to the rising tail and had
hidden part of it, the row read 0.082% on the schematic and 0.100%
extracted, both at ss_hot in large mode with the large ladder, and the
large-panel partial rise from 2.0 V took 4.41 us there (extracted).

The next attempts were made against the extracted tail, since a slice line
in share mode and every gray line start from a partial step. Unless stated,
figures come from ``signoff sim signoff/nipslew.toml settle --corner X``,
on the schematic without wire loads (``--schematic``) or extracted.

5. Bottom mirror smaller, everything else as landed (schematic, and the
   offset bench at tt for the offset). The mirror's gate (nm) follows the
   boosted branch current: at ss_hot it fell from 1.99 to 1.30 V in 1.5 us
   after a falling edge, and from 1.22 to 0.95 V after a rising one, and
   the pairs supply that charge. Against 0.077% rising and 0.058% falling
   at ss_hot (large mode, large ladder): 2/6 um in one finger gave 0.056
   and 0.051% and a partial rise of 1.89 us, but an offset sigma at 0.3 V
   of 3.23 mV at tt against 3.0 mV; 1/1.5 um, to find the floor without the
   mirror's charge, gave 0.049% rising; 2/8 um in 1 um fingers gave 0.059
   and 0.026%, a partial rise of 2.17 us and 2.45 mV of offset (2.09 mV at
   2/10 and 1.91 mV at 2/12: the mirror's share of the offset goes with L
   and hardly with W). The mirror alone cannot bring the rising tail under
   0.05% once extraction adds its share.
6. pMOS driver at 20 fingers, still one finger to its sense device (1/20),
   with the 2/8 mirror of attempt 5. Schematic: 0.044% at worst (ss_hot,
   small mode, large ladder), partial rise 0.98 us. Extracted, with DRC and
   LVS passing: 0.065% at ss_hot (small mode, large ladder), 0.056% at
   ss_hot (large mode, large ladder), 0.038% at tt, 0.039% at ff_hot,
   0.032% at ss_cold, 0.022% at ff_cold, partial rise at ss_hot 2.71 us,
   quiescent current 13.4 and 32.9 uA at tt, phase margin 54.1 deg and DC
   gain 76.9 dB at ff_hot, no latch. A schematic copy with each net's
   extracted capacitance to ground (not kept) read 0.062%, and 0.046% with
   only the pu and pd loads (56 and 59 fF) left out, so the step from
   schematic to extracted is the wiring on pu and pd. Not enough on its own.
7. More boost, or more static tail, on top of attempt 6 (schematic, the
   last two with the extracted capacitances as plain loads). A pMOS limiter
   of 5 fingers gave 0.042% at ss_hot but 0.079% at ff_hot in small mode
   with the large ladder (8 fingers: 0.132%); a pMOS driver of 16 fingers
   (1/16) gave 0.038% and 0.091% (12 fingers: 0.210%). At ff_hot B is about
   18 uA while fa and fb sit 0.5 V under vdd, so the boost's copies into
   them are in triode: with fb 40 mV under fa the copy into fb gave 17.6 uA
   against 16.9 uA, and with pd at 0.53 V the right bottom cascode is in
   triode too, so the mirror gave 7.5 uA for 8.1 uA in. Both push pu up
   while the driver must hold its current, and the output stays 11 to 13 mV
   low from 1.0 to 1.8 us after the edge. Boost mirror devices of two 4 um
   fingers, or bottom cascodes twice as wide, left this as it was. Tails
   and top sources two units larger (6 and 7) gave 0.046 and 0.049% at
   ss_hot, but the drivers' rest current fell and the phase margin and DC
   gain at ff_hot fell to 39.0 deg and 69.3 dB. A lower bottom cascode gate
   left the falling edge unsettled at ss_hot and ff_hot (200 mV off at the
   end of the line). None was kept.
8. The pMOS driver, its sense finger and the class-AB replica at
   L = 0.8 um (20 fingers of 2 um), and the n pair at 200 um2 a side (10 um
   fingers, within the drawn width of the p pair). In strong inversion the
   driver's gate charge goes as L to the power 1.5, and the wider pair keeps
   more transconductance at the boosted tail currents. With the extracted
   capacitances as loads on the schematic, L = 0.6 gave 0.031% at ss_hot
   but a DC gain of 64.8 dB at ff_hot, L = 0.7 gave 71.4 dB and L = 0.8
   74.6 dB. Extracted with the 2/8 mirror every tail was at most 0.044% and
   the partial rise at ss_hot 1.00 us, but ``model_agreement`` read 19.1%
   at tt: the transistors' large-panel rise reached the band at 0.76 us,
   overshot by 15 mV and took 1.04 us, against 0.84 us for the model. Near
   vdd-0.2 V the driver carries 1 mA in triode, the loop pulls pu from 2.6
   to 0.75 V within 0.15 us, and pu needs 0.2 us to come back; the model has
   no such swing. A longer lead resistor lowered the overshoot, but the
   model sped up with it (18 to 19%), and 100 um of resistor took the phase
   margin at ss_cold to 45.0 deg. A pMOS limiter of two fingers instead of
   three gives a slower boosted edge that the model follows (12.1% at tt,
   tail 0.046%). With the 2/8 mirror the planted fault ``limiter_on_vbn``
   latched the buffer at the low rail at ff_cold in the model's loop deck
   (the fault's nMOS limiter grows 2.5 times in small mode, more boost than
   the mirror could sink), so the bench stopped with an error and the fault
   found no failing row; with the mirror at 3/8 um in 1.5 um fingers the
   faulted buffer runs and the fault is caught.

Attempt 8 is the circuit now: pMOS driver, sense finger and class-AB
replica at L = 0.8 um with 20 driver fingers (a pMOS sense ratio of 1/20),
the n pair at 200 um2 a side, the bottom mirror at 3/8 um in 1.5 um fingers
and a pMOS limiter of two fingers, in the schematic and in
``layout/nipslew.py`` alike (DRC and LVS pass, the cell keeps its size).
The model's committed parameters were regenerated by
``model/update_params.sh``. ``signoff run signoff/nipslew.toml`` on the
extracted buffer then ended SIGNOFF PASS (28 of 28 rows, both faults
caught), with ``settle_tail`` at 0.0472% at worst (ss_hot, small mode,
large ladder; tt 0.0277, ss_cold 0.0288, ff_cold 0.0157, ff_hot 0.0310)
and the partial rise from 2.0 V at ss_hot at 1.15 us. The margin to the
0.05% row is thin. On the schematic without wire loads the worst tail is
0.033%.

Sign and size of the open-loop gain
-----------------------------------
The loop bench reads five common modes (0.2 V, 0.3 V, vdd/2, vdd-0.3 V and
vdd-0.2 V) and gives the DC gain two ways: the loop gain at 1 Hz, and the
transfer T from a DC source between out and inn to out with inp held, so
that A = T / (1 - T) at a fixed common mode. ``gain_db`` is the lower of
the two at each point. The second method reads 70.00 dB on a deck of known
gain with a common-mode gain of 0.5 (``tests/cases/ngspice/known_gain.spice``,
run by ``tests/test_loop_deck.py``). A stepped DC sweep was tried first and
dropped: at 0.3 V in small mode at ss_cold, and once at tt, ngspice returned
sweep points with inn volts away from out, which no closed loop allows.

On the schematic both estimates agree within 0.2 dB at tt. The second one
was negative at every common mode at ff_cold and ff_hot and positive at tt,
ss_cold and ss_hot, on the schematic and on the extracted buffer. The row
``dc_gain_sign`` counts such points. The closed loop stayed stable in every
transient, as a negative A of large magnitude puts a slow right-half-plane
pole under the dominant one.

Cause. Operating points of the schematic at ff_cold with the output 1 mV
apart (short decks with an ammeter in series with each terminal of the
devices on pu and pd, not kept) gave every device's share of the current
balance of the pu-pd pair of nodes, which the floating class-AB source
joins. No device had a negative output conductance. The imbalance of the
two top cascodes, +1.03e-13 A for +1 mV at the output, was taken up by the
body current of the floating nMOS (xnab): it has 3.6 V from drain to source,
its body sat at vss, and its impact-ionisation current (2.09 nA at that
point) grows as pd falls, so that it leaves the pair of nodes as a negative
conductance. These did not change the sign: ideal top sources, the boost's
top copies removed, the sense gates grounded, the steering pair removed, an
ideal floating source, other widths of the class-AB control, and the
floating pMOS's well held at a fixed voltage. Sizes tried first, each with
the body still at vss: xnab and its replica at w = 4, L = 2 (ff_cold
-2.2e5 at vdd/2, still negative), and at w = 6, L = 3 (negative at ff and
then at tt too).

Fix. The floating nMOS now sits in its own p-well at pd, over a deep
n-well whose n-well ring is the floating pMOS's well at pu, so its body
current flows from pu to pd inside the pair and no longer leaves it. Its
replica in the bias block (xnabctl) sits in a p-well of its own at its
source in the same way, as the class-AB loop needs: with the replica's body
left at vss the rest current rose to 116 uA at tt. The summing stage's
floating source, which copies the class-AB pair in the left branch, was
given the same wells (its pMOS in a well at pm, its nMOS in a p-well at nm);
the section on the static error at the low rail gives what that did. On the
schematic the series-source gain at ff_cold is then 95.6 to 119 dB over the
five common modes and four combinations (``signoff sim`` of the loop bench),
and on the extracted buffer at ff_cold 95.2 dB at worst; no point is
negative at any corner (figures of the main run in the README).
``dc_gain_sign`` stays as a row that guards the fix.

Rest current over mismatch
--------------------------
``signoff/boost.toml`` runs the ``boost_rest`` bench on the schematic, 30
mismatch samples in each mode at every corner, and reads the boost's summed
remainder through the diode at rd at five input levels. It is a
configuration of its own because it probes devices by name, which
extraction renumbers, and it has no estimated wire loads, which do not
change a DC rest current. In ``signoff sim signoff/boost.toml boost_rest
--corner tt`` the largest remainder was 0.073 uA (0.2 V input, large mode,
one of 30 samples; 0.063 uA at 0.3 V, under 0.001 uA from vdd/2 up) against
the 0.5 uA row, and under 0.001 uA in small mode. The same large-mode
samples gave a rest current of 12.0 to 17.7 uA (sigma 1.40 uA) and driver
currents of 7.6 to 12.9 uA (sigma 1.29 uA), so the spread of rest current
is the spread of the driver current that the class-AB loops set (replica
against driver), not a boost left on: a remainder of 0.073 uA adds at most
about 0.3 uA through its four copies. In small mode the rest current
spread over 29.9 to 41.2 uA (sigma 2.81 uA) with driver sigma 2.62 uA.

After the well and bias changes of the later sections, ``signoff run
signoff/boost.toml`` read a largest remainder of 1.2e-8 uA (tt, large
mode). That run had the typical corner alone: a row with ``samples`` runs
only at the typical corner unless it lists its corners, and its report
counted 60 values. The row now lists the five locked corners, and the bench
names ``boost_rest_ua`` in ``as_printed``, because at ff_hot the remainder
falls to about 2e-5 uA, which the sign-off command otherwise refuses as a
likely unit slip. ``signoff run signoff/boost.toml`` then counts 300 values
(30 samples, two modes, five corners) with a largest remainder of
0.0088 uA (ff_cold, large mode, sample 25); the largest at the other
corners is 2.1e-5 uA (ff_hot), 4.5e-7 uA (ss_hot), 1.2e-8 uA (tt) and
8.2e-13 uA (ss_cold). Which of the changes removed the 0.073 uA was not
traced.

Miller capacitors with tripled wire loads
-----------------------------------------
With every estimated wire load tripled (a copy of ``ip/wire_loads.spice``,
loop bench at each corner) the worst phase margin fell to 44.0 deg at ff_hot,
large mode, small ladder (tt 49.5, ss_cold 59.8, ss_hot 50.6, ff_cold
49.2). At ff_hot: 25 x 25 um capacitors gave 47.8 deg, a 60 um lead resistor
45.2 deg, both together 49.3 deg, and 27 x 27 um capacitors 50.3 deg, but
the last pushed the small-panel fall to 1.99 us at ss_hot against 2.0 us
and the tail with the small ladder to 0.19%. Nothing was changed then; the
capacitors grew to 24 x 24 um later (section on the subtraction devices).

Layout
------
``layout/nipslew.py`` draws the buffer flat in one cell, 252 x 129 um
(32,580 um2) in this first form, and writes ``build/gds/nipslew.gds``. The lower row holds the
input stage, the tail boost and the output stage, the upper row the bias
and the summing stage, and every block brings its ports as met2 pins to the
routing channel between the rows, where each net has one met3 track; the
upper row reaches its tracks in met4. Both input pairs are ABBA arrays with
shorted end dummies, the top sources are interleaved in two rows, the bottom
mirror is ABBA, and each sense device is the next finger position beside
its driver at the same L. ``signoff run signoff/layout.toml`` passes Magic
and KLayout DRC and netgen LVS (68 devices, 7 ports). Many devices are drawn
as more, narrower fingers than the schematic writes (the input pairs as
5 and 10 um fingers, the cascodes as 2 um fingers, the reference diode as
four 1 um fingers); LVS merges parallel fingers and compares total widths,
so it does not see this. The extracted netlist carries the drawn fingers,
and the boost mirror's fingers were the cause of the latch described next.

For the fix of the gain's sign the script draws three isolated p-wells:
deep n-well 1.83 um beyond the device and its p-tap, under an n-well ring
0.4 um outside and 1.03 um inside its edge (the kit's rules in Magic's
deck). Each ring overlaps the well of the matching floating pMOS, which
gives it its net and its taps (pu for the class-AB pair, pabrep for the
control replicas, pm for the summing stage's floating source), and every
other n-well stays 4.5 um away. The summing stage's floating source is
drawn in its own region after the output stage, since the deep n-well and
its spacing did not fit in the summing stage's rows; pm and nm reach it
through the channel. The cell grew to 255 x 137 um (34,942 um2), with the
Miller capacitors at 24 x 24 um and the two new bias diodes.

Extraction
----------
The first extracted buffer latched: from an operating point at tt, with
the input at vdd/2 in large mode, it drew 295 uA with both drivers at
286 uA and the boost at its limit, and 150 uA at vdd-0.2 V; ff_cold and
ff_hot latched in both modes (short transient decks on the netlist of
``signoff extract``). The extracted netlist equals the schematic device for
device once parallel fingers are merged, but many devices were drawn with
narrower fingers than the schematic gives them. A copy of the schematic
with the drawn fingers (``nf``) reproduced the latch; giving it the drawn
fingers one group at a time found one group that brings the latch in on
its own: the boost's pMOS mirror (xprest, xptp, xpfa, xpfb, xpnx), drawn
as two 2 um fingers each against one 4 um finger in the schematic.

Cause: the kit's 5 V pMOS model bin for fingers 1 to 3 um wide and 2 to
4 um long, which holds 2 um fingers at L = 2 um. At
1.4 V of gate drive it carries 5.1 times as much current at 4.5 V of drain
as at 1 V; a 4 um finger carries 1.10 times as much. A sweep of both
kinds over fingers of 0.42 to 20 um and L of 0.5 to 20 um found no other
bin above 1.5 times except at L = 0.5 um (up to 2.7 times, pMOS at 4 um);
the nMOS stays under 1.45 times everywhere. In the latch xpnx, whose drain
sits near 1.4 V, gave the n tail 16.1 uA while xpfa and xpfb, whose drains
sit 0.6 V below the supply, gave the top nodes 7.4 uA each. The n pair then
took more than the top nodes received, both summing branches starved, pu
fell and pd rose, both drivers turned on, and the sense devices held the
boost on.

Fix: the layout draws each of the five mirror devices as one 4 um finger
at L = 2 um, as the schematic has them. The copy of the schematic with
every other device at its drawn fingers then found no latch at any locked
corner in either mode (transients from vdd/2 to vdd-0.2 V, 0.2 V and back),
and neither did the new extracted netlist. No pMOS of the circuit now
sits in that bin, drawn or in the schematic (read from the sizes of every
device in both). The main configuration
simulates the extracted buffer at every row since then; its figures are in
the README.

Figures of that extracted buffer (``signoff run signoff/nipslew.toml``,
before the well and bias changes of the later sections; the current figures
are in the README): every locked row is met at every corner. The phase margin is 50.5 deg at
worst (ff_hot, large mode, small ladder), the DC gain 74.4 dB (ff_hot),
the large-panel rise 1.52 us (ss_hot) and fall 1.63 us (ff_hot), the
quiescent current 15.1 and 37.5 uA at tt, and the offset sigma 1.81 mV at
0.3 V (ff_hot). ``settle_tail`` is worse than on the schematic, 0.108% at
ff_hot in small mode with the large ladder (7 of 20 corner and combination
values over 0.05%), and ``dc_gain_sign`` still counts negative points at
both ff corners (all five common modes at ff_cold). The partial rise from
2.0 V with the large ladder takes 3.74 us at ss_hot (schematic 3.24 us),
in the tail that the design note on the output tail describes.

Fingers in the schematic
------------------------
After the latch, the schematic was given the drawn fingers of every device
(``nf``: the input pairs, cascodes, bottom mirror, floating source, the
reference diode, the class-AB control, the limiters and the boost's nMOS
mirrors), so that it simulates the devices that are drawn. A short script
that reads the schematic and the netlist of ``signoff extract`` (not kept)
found every device's finger width equal in both. The reference diode, drawn
as four 1 um fingers like each of its 1 um copies, gives about 10% more
current per unit than the single 4 um finger the schematic had, so the
schematic's currents rose by that much; the extracted buffer always had
them.

Crossings
---------
The figures of this section up to the last table come from the two-row
layout; the last table is the buffer strip's.

``make crossings`` runs ``crossings/crossings.toml`` on the extracted buffer:
ss devices with low resistors and capacitors at -30 and 85 C
(``ss_rclow_*``), ff with high ones (``ff_rchigh_*``), ff at 85 C and 4.5 V,
iref at 0.9 and 1.1 uA at tt and at the matching slow and fast corners, and
``small`` left open (1e15 Ohm on the pin). Each case runs settle (all four
combinations), loop and powerup.

The first run, on the GDS with the boost mirror at 4 um fingers and before
the well and bias changes, ended SIGNOFF FAIL with three rows missed: the
small-panel fall at ff, 85 C and 4.5 V never entered its 4.1 mV band (the
output rested 4.68 mV below its input at 0.2 V, the static error of the
section below), ``settle_tail`` up to 0.127%, and ``iq_large`` at 16.5 uA
with iref at 1.1 uA.

The run on the GDS with isolated floating nMOS, subtraction gates on
their own diodes and 24 x 24 um Miller capacitors, before the tail repair,
also ended SIGNOFF FAIL, with two rows missed. Worst figure of each case (settling in us, line-end error
and start-up error (pwr up) in mV, tail in %, margin in deg, gain in dB,
rest current in uA):

==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====
case                large  large  small  small  line  tail   PM    gain  pwr   iq
                    rise   fall   rise   fall   end                      up
==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====
tt                  1.48   1.42   1.11   1.03   0.43  0.064  56.8  90.8  0.03  15.3
ss_rclow_cold       1.24   1.23   1.05   0.98   0.32  0.047  51.5  96.4  0.02
ss_rclow_hot        2.74   1.31   1.14   1.17   0.51  0.101  48.3  83.1  0.06
ff_rchigh_cold      1.39   1.46   1.55   1.18   0.31  0.034  65.9  95.2  0.02
ff_rchigh_hot       1.67   1.61   1.48   1.20   0.58  0.080  62.9  78.6  0.09
ff_hot_4v5          1.41   1.28   1.18   1.18   0.64  0.099  48.9  79.2  0.09
tt_iref_low         1.55   1.51   1.21   1.13   0.54  0.063  55.6  91.7  0.03  13.8
tt_iref_high        1.42   1.35   1.03   0.95   0.34  0.064  57.9  89.9  0.03  16.8
ss_hot_iref_low     1.87   1.63   1.74   1.24   0.74  0.099  59.8  85.1  0.05
ff_cold_iref_high   1.15   1.15   0.95   0.75   0.27  0.035  55.2  94.6  0.02
tt_small_open       1.48   1.42                 0.43  0.064  56.8  95.2  0.03  15.3
==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====

With the pin open the buffer runs in large mode at 15.3 uA, as with the pin
driven low, and the small-panel rows do not apply. No gain point is negative
in any case. The misses:

- ``settle_tail`` up to 0.101% (ss devices with low resistors and
  capacitors at 85 C), as at the locked corners.
- ``iq_large`` 16.8 uA with iref at 1.1 uA: the rest current follows iref
  (13.8, 15.3 and 16.8 uA at 0.9, 1.0 and 1.1 uA); the 16 uA limit holds
  for the 1.0 uA the specification names. Not a fault.

The small-panel fall at ff, 85 C and 4.5 V now settles in 1.18 us.

After the tail repair (attempt 8 of the output tail) ``make crossings``
ends SIGNOFF PASS on the extracted buffer, every row met in every case
(``signoff run crossings/crossings.toml``, 105 s on 4 cores):

==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====
case                large  large  small  small  line  tail   PM    gain  pwr   iq
                    rise   fall   rise   fall   end                      up
==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====
tt                  1.20   1.51   1.03   1.02   0.41  0.028  59.9  89.0  0.04  13.6
ss_rclow_cold       1.01   1.29   0.89   1.04   0.37  0.022  54.6  94.9  0.02
ss_rclow_hot        1.20   1.46   0.98   1.21   0.63  0.046  50.9  81.9  0.09
ff_rchigh_cold      1.03   1.49   0.93   1.21   0.27  0.015  69.4  92.4  0.03
ff_rchigh_hot       1.36   1.73   1.22   1.18   0.65  0.035  65.8  76.7  0.13
ff_hot_4v5          1.12   1.41   1.00   1.22   0.74  0.043  51.7  77.5  0.14
tt_iref_low         1.27   1.60   1.10   1.12   0.40  0.028  58.7  89.8  0.04  12.3
tt_iref_high        1.14   1.43   0.97   0.94   0.42  0.028  60.9  88.2  0.05  14.9
ss_hot_iref_low     1.43   1.77   1.22   1.24   0.53  0.047  62.6  84.0  0.08
ff_cold_iref_high   0.95   1.20   0.84   0.99   0.29  0.015  58.5  91.8  0.03
tt_small_open       1.20   1.51                 0.41  0.028  59.9  92.6  0.03  13.6
==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====

The rest current now stays under 16 uA with iref at 1.1 uA (14.9 uA), and
the tail under 0.05% in every case (0.047% at ss with iref at 0.9 uA, the
least margin).

An earlier run on the schematic with estimated wire loads, with the loop
bench's old stepped DC sweep, met every settling row everywhere (large
rise 1.66 us at ss_hot with iref at 0.9 uA).

On the buffer strip ``make crossings`` ends SIGNOFF FAIL with one row
missed (``signoff run crossings/crossings.toml``, 44 s with the strip
already extracted): ``settle_tail`` reads 0.058% against 0.05% at ss,
85 C with iref at 0.9 uA, in large mode with the small ladder, the case
that had the least margin on the two-row layout (0.047%). Every other row
is met in every case; the rest current is 12.3, 13.6 and 14.9 uA at 0.9,
1.0 and 1.1 uA of iref at tt, as before.

==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====
case                large  large  small  small  line  tail   PM    gain  pwr   iq
                    rise   fall   rise   fall   end                      up
==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====
tt                  1.22   1.42   1.03   0.96   0.51  0.026  67.8  89.0  0.04  13.6
ss_rclow_cold       1.03   1.30   0.90   1.00   0.39  0.020  62.7  94.9  0.02
ss_rclow_hot        1.21   1.33   0.97   1.20   0.69  0.043  59.3  81.9  0.09
ff_rchigh_cold      1.06   1.55   0.92   1.11   0.42  0.015  77.4  92.4  0.03
ff_rchigh_hot       1.38   1.60   1.23   1.10   0.64  0.046  72.9  76.7  0.13
ff_hot_4v5          1.14   1.23   1.00   1.21   0.77  0.039  59.6  77.5  0.14
tt_iref_low         1.29   1.53   1.10   1.05   0.57  0.027  66.8  89.8  0.04  12.3
tt_iref_high        1.16   1.34   0.97   1.03   0.47  0.026  68.8  88.2  0.05  14.9
ss_hot_iref_low     1.46   1.71   1.20   1.16   0.67  0.058  69.3  84.0  0.08
ff_cold_iref_high   0.97   1.20   0.83   0.97   0.35  0.014  67.3  91.8  0.03
tt_small_open       1.22   1.42                 0.51  0.026  67.8  92.6  0.03  13.6
==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====

The tail at a reference current 10% low lies outside the locked corners
and stays a recorded failure; at the locked corners the tail read 0.045%
at worst (ss_hot, small mode, large ladder) until the copies of the section
on settling over mismatch.

Static error at the low rail
----------------------------
The follower's output sits below its input by a systematic offset: at ff,
85 C, 4.5 V in small mode 4.9 mV at 0.2 V, where only the p pair works, and
2.0 mV at vdd/2, where both do. A fixed error current in the summing stage,
divided by the input transconductance, gives that shape. Giving the
schematic its drawn fingers one group at a time (operating points at that
corner) showed that the cascodes' and the reference diode's fingers raised
it from the 1.9 mV of the undivided schematic. The cause is the top
cascodes' output conductance at L = 1 um: the left cascode's drain sits at
pm, the right one's at pu, some hundred millivolts apart, and the two
currents differ by that voltage times the output conductance.

Attempts (schematic operating points at ff, 85 C, 4.5 V, small mode, 0.2 V,
and the extracted loop bench at ff_hot):

1. Cascodes at L = 2 um as two 4 um fingers (w = 8): the error fell to
   2.6 mV, but the rest current at tt rose to 16.0 uA (16 uA limit),
   because the two branches now carry equal currents into the class-AB
   pair. With the n class-AB control widened to 3 um to bring it back to
   14.3 uA, the phase margin at ff_hot fell to 43.5 deg (limit 45).
2. Cascodes at L = 2 um as four 4 um fingers (w = 16), control as before:
   error 3.1 mV, rest current 15.4 uA at tt, phase margin at ff_hot
   45.5 deg (from 50.5 deg). The Miller capacitors hang on the cascode
   sources, and the longer cascode's gate capacitance lowers the pole
   there.

Both were dropped; the cascodes stay at L = 1 um.

3. The floating source of the left branch (between pm and nm) now has the
   wells of the class-AB pair that it copies: its pMOS in a well at pm
   (it was at vdd, while the class-AB pMOS sits in a well at pu) and its
   nMOS in a p-well at nm over a deep n-well (it was at vss, where the
   class-AB nMOS had sat too until the fix of the gain's sign). With
   mismatched bodies the two floating sources need different voltages for
   the same current, pm stood away from pu, and the top cascodes turned
   that into the error. Once the class-AB nMOS moved into its own p-well,
   the mismatch grew and the small-panel fall at ff_hot never settled
   (7.4 us, line-end error 5.7 mV, schematic). With both pairs alike the
   line-end error at ff_hot is 1.07 mV on the schematic (4.65 mV before)
   and 1.27 mV extracted (4.23 mV before), and the small-panel fall at
   ff_hot takes 0.99 us (schematic).

Attempt 3 fixed the error at its cause; the cascodes stay at L = 1 um.

Subtraction devices kicking the bias lines
------------------------------------------
With the static error gone, the first main run of the extracted buffer
missed the project row on the large-panel partial rise at ss_hot (6.35 us
against 5.0 us; it had been 3.74 us), and the large-panel rise took 2.83 us
there. The error after the rising edge (schematic with wire loads, ss_hot,
a short deck with the bias lines and boost nodes saved, not kept) fell
to 0.79 mV 5 us after the edge and then rose again to 2.24 mV a microsecond
later. At that moment the sense current fell below the subtraction current,
ru fell from 0.69 to 0.2 V and the subtraction nMOS left saturation; its
gate is vbn, which dipped by 11 mV and took the n tail current with it.
Half a microsecond earlier the boost had turned off, rd had jumped to
4.38 V, and the subtraction pMOS had kicked vbp by 7 mV the same way. The
earlier static error, 1 to 2 mV of the opposite sign at the top, had hidden
the bump.

With the subtraction gates held by ideal sources the bump was gone, and
with every bias line held by ideal sources the rest of the tail stayed as
it was, so the tail itself does not come from the bias lines. Fix: each
subtraction gate has a diode of its own in the bias block, one unit each
(``vsubn`` and ``vsubp``), so that the kick stays on a node that biases
nothing else. The partial rise at ss_hot came back to 3.45 us on the
schematic. The rest current rose by the two units, to 15.3 uA at tt in
large mode and 38.1 uA in small mode (schematic).

The next main run found the phase margin at ff_hot, vdd/2, large mode and
small ladder at 43.1 deg on the extracted buffer (limit 45), where both
pairs work and the crossover is highest (1.23 MHz). On the schematic with
wire loads (``signoff sim`` of the loop bench at ff_hot) the margin there
was 48.5 deg with both subtraction gates on vbn and vbp, 49.3 deg with only
the pMOS one on its own diode, 47.7 deg with only the nMOS one, and
46.8 deg with both; MOS capacitors of 125 and 250 fF on the new gate nodes
changed nothing. The triode subtraction nMOS at rest had carried the sense
signal at ru into vbn, a path that lowered the crossover; the same path
made the bump. The Miller capacitors went from 22 x 22 to 24 x 24 um:
schematic margin at ff_hot 53.9 deg (23 x 23: 50.4 deg, 25 x 25: 57.5 deg
but a small-panel rise of 1.90 us at ss_hot), small-panel rise at ss_hot
1.44 us, partial rise 3.56 us; extracted margin at ff_hot 50.5 deg
(``signoff sim`` of the loop bench).

Deck parameters
---------------
``iref_ua`` and ``mode_open`` are deck parameters for the crossings. An
``.if`` block around the mode source made ngspice lose the kit's resistor
and capacitor parameters (``Undefined parameter [rrdl]``), so an open pin is
a 1e15 Ohm resistor to the mode source instead.

Real-number model
-----------------
``model/nipslew.sv`` holds the buffer and its ladder in one module and
drives a current into the first section. The command bench ``model``
derives its parameters at each corner from decks in ``model/decks`` on the
extracted buffer (``model/README.md`` lists them), runs it in Verilator and
Icarus, and runs the transistors' settle deck in large mode with the large
ladder. Failures met on the way, from ``signoff sim`` runs of the bench at
tt on the extracted buffer:

- A slew table taken with only the output held gave about half the slew
  current: with the Miller capacitors at rest the p pair's current has
  nowhere to go at DC. With the folding nodes fb and fd held at rest as
  well, the table predicts the transistors' slew rate within 1%. Holding
  them adds a small current at zero input difference (up to about 1.5 uA
  with a driver gate moved by 0.5 V), which the bench subtracts.
- A fixed second pole made the model ring. A loop run with a DC load current
  gave 94 deg of margin at 900 uA, so the second pole follows the drivers'
  transconductance.
- The tails of 1.5 to 3 mV after each edge needed the drivers' gate charge
  against output current (the sink side measures as a negative capacitance)
  and the charge of the tail node that follows the output. With both,
  ``error_pct`` is 11.6% at tt against the 15% limit.
- Mismatch runs parse slowly with many buffer instances, so the offset sigma
  comes from eight samples, each a separate operating point of about 3 s.

At the other corners the large-panel error is 13 to 49% (ss_hot, where the
transistors' rising tail sits at the edge of the band and leaves it 1.4 us
after the model's). The model's own settling meets the specification's
limits at every corner (rows ``model_*``, figures in the README).
Verilator and Icarus print the same figures at every corner. The planted
fault ``tests/faults/limiter_on_vbn.patch`` moves the derived parameters by
35 to 62% and is caught by ``model_param_change``
(``signoff run signoff/nipslew.toml --only faults``).

Set-up with the distribution's python3
--------------------------------------
``make setup`` used to run ``pip install`` with whatever python3 came
first on PATH. On a machine whose only python3 is the distribution's, pip
stops with externally-managed-environment, and both commands of the README
failed before any simulation. ``make setup`` now makes a virtual
environment in ``build/venv`` from the system's python3, installing
Debian's python3-venv where ``ensurepip`` is missing, and puts it first on
PATH for every target, so that the post scripts of the sign-off runs,
which call ``python3``, find numpy there. In a fresh clone with PATH cut to
``/usr/local/bin:/usr/bin:/bin`` and an empty HOME, ``make setup`` built
the environment from /usr/bin/python3 (3.13) and installed numpy,
matplotlib, pytest and klayout into it.

Two-column slice
----------------
The slice's figures come from ``signoff sim`` and ``signoff run`` of
``signoff/slice.toml``, in which the drawn buffer is extracted with its
capacitances and the slice's own blocks (gamma strings, decoders, polarity
switch) are schematics with estimated wire loads, unless a figure says
otherwise, up to the section on column strips; from there on every block
of the slice is drawn and its figures are extracted.

Decoder supply lost in ngspice
------------------------------
In the first slice_crowd runs at ss_hot the tap needed 0.86 us (large
mode) and 0.88 us (small mode) to come within 0.1 LSB, and a slow tail of
about 0.5 LSB at 0.3 us was common to all 256 taps. The decoders' gate
lines sat at 4.04 V instead of 4.5 V, and their supply delivered no
current. ngspice replaces a node of a subcircuit instance from the 100th
node on by the value of a parameter of the same name. The decoders take
their supply as node 266, and every deck defines ``.param vdd``, so both
decoders ran from a node held only by leakage, and the off pMOS switches
near code 255 leaked into the taps. Inside ``nipslew_pair`` the supply is
now named ``vdd_rail``, and slice_crowd feeds its 479-path copy from a node
of its own. The tap then settled in 0.28 us. No node past the 99th of an
instance may share its name with a parameter; every slice figure from
before the fix was discarded.

Resistor-string DAC
-------------------
The gamma string's unit is a 6 Ohm poly resistor (res_generic_po, 16 by
2 um, 2.1% mismatch a unit), chosen for settling with every path of a
960-column chip on one tap. A mid-segment tap is 8 units (48 Ohm), and 480
paths of 18 kOhm and 0.7 pF give (480 R_tap + R_path) C_path of about
32 ns at ss_hot. The string draws about 1.4 mA a polarity at 5.0 V, once a
chip. The benches drive the references through 0.25 Ohm, a twentieth of
the unit at the low corner (5.3 Ohm). With an 8 Ohm unit the tap settled
in 0.285 us at ss_hot against the 0.3 us small-mode budget; the 6 Ohm unit
brings it to 0.224 us at the cost of a third more string current.

The buffer's input capacitance was measured on the extracted buffer as a
follower on the ladder (AC, tt, ss_hot and ff_hot, both modes): 0.12 pF
below 100 kHz, where the loop bootstraps the input pairs, and 0.37 to
0.41 pF above 2 MHz. slice_crowd loads its 479 further paths with 479
times 0.41 pF.

The decoder switches are pMOS 8/0.5 um and nMOS 4/0.5 um. At code 0 and
ss_hot a path is 18 kOhm (pMOS) and 10 kOhm (nMOS), and its time constant
with the buffer's input is 9.4 ns and 4.6 ns (7.4 and 3.0 ns at ss_cold)
against the 40 ns budget, read from the 63% point of a step at the pin of
a short deck. At ss_cold the gate drive at code 0 is 0.8 V (pMOS) and
1.0 V (nMOS) above the body-raised threshold. Wider switches do not help
the tap, because the tree capacitance grows as the path resistance falls.
The bit inverters are halved level by level from 8/20 um (pMOS tree) and
4/10 um (nMOS tree) at level 0, whose gate line has edges of 5 ns or less
at ss_cold.

A copy of decoder_p with the level-3 and level-4 drivers fed from each
other's bit gave pin_err_lsb = 7.99 LSB in slice_dac at tt (code 8
selects tap 16), with INL and DNL unchanged; the planted fault
``tests/faults/swapped_decoder_levels.patch`` makes the same slip.

Buffer input at the end of the slew
-----------------------------------
slice_crowd judges the buffer input (vinp) and misses 0.1 LSB: it needs
0.90, 1.07 and 0.82 us in large mode and 0.56, 0.70 and 0.52 us in small
mode at tt, ss_hot and ff_hot, although the tap has settled by 0.16 to
0.22 us (``crowd_tap_us``). When the buffer ends its slew, its input pairs
rebalance and draw 0.5 to 0.7 uA from the input for about 150 ns; a
follower driven by an ideal source showed 0.45 uA at the end of a
large-ladder slew at tt. Through the 18 kOhm path this is a dip of 1.1 to
1.7 LSB, 0.35 to 0.45 us after the code change in small mode and 0.66 to
0.8 us in large mode. The same dip follows every large code change of a
single path; the other 479 paths only add the tap's part.

Attempts, each from ``signoff sim`` of slice_crowd:

1. String unit of 8 Ohm: tap 0.285 us at ss_hot, buffer input 0.71 us
   (small mode).
2. String unit of 6 Ohm: tap 0.224 us, buffer input 0.70 us at ss_hot
   (small mode) and 1.07 us (large mode).
3. Decoder switches wider and narrower than 8 um: the tap's time constant
   is flat near 8 um, and holding the dip under 0.1 LSB would need a path
   of about 1 kOhm, switches of about 130 um, whose tree capacitance on
   480 paths breaks the tap budget.

Both crowd rows stay pending with their figures. The repair belongs to the
buffer's input stage (less input current as the pairs rebalance), not to
the string or the tree.

The figures above are from the buffer before its tail repair. With the
n pair at 200 um2 a side the buffer's input capacitance above 2 MHz is
0.49 to 0.58 pF (0.19 pF below 100 kHz; the same AC deck at tt, ss_hot
and ff_hot, both modes), and slice_crowd loads its 479 paths with 479
times 0.58 pF. ``signoff run signoff/slice.toml`` then reads 0.80 to
1.16 us in large mode (missed at ss_cold and ss_hot) and 0.53 to 0.69 us
in small mode (missed everywhere), worst at ss_cold.

Polarity switch
---------------
The column gates are transmission gates led by the device that conducts
over their path's range: the positive path's gates are pMOS 80 um with
nMOS 20 um (122 Ohm at worst, ss_hot), the negative path's the mirror
(103 Ohm). Each buffer takes its feedback from the column it drives
through a 4 um sense gate, so the column gate sits inside the loop. With
hiz high each buffer follows itself through its local feedback gate.

The gate drivers arbitrate three requests (straight, crossed and share).
A five-input NAND starts a group only when neither of the other two is
requested or reported on. In the first cut the arbiter read the sense
gates' own driver as the off report. Its 2.5 V threshold is crossed while
the sense pMOS still conducts, so the next group started 0.2 to 0.5 ns
after the last gate had opened (a short deck of the switch alone with pin
sources, tt, not kept). The off report now passes through two further
stages with long channels, and the dead time is 2.4 to 2.6 ns at tt,
ss_cold and ff_hot, with no overlap of the share gate and any column or
sense gate under any pin order tried (share before hiz, share while hiz is
low, hiz falling while share is high, pol together with hiz). At no instant
was neither feedback gate of a buffer fully on.

Slice loop bench
----------------
Altering hiz between cases once gave a false operating point: at ff_cold,
starting from the previous case's solution, gmin stepping reported
convergence with 0.22 V at inn and 5.5 V at the switch's feedback net,
across the inductor that shorts them at DC, and the loop gain at 1 Hz read
-135 dB. Each case now resets the circuit so that its operating point
starts afresh, and the measurement refuses a loop gain below 60 dB at the
lowest frequency.

A separate analysis for each buffer took about 10 CPU minutes a run,
because every analysis solves the slice's operating point again. Both
loops now take their test signals in one AC analysis. The off gates couple
them far below the loop, and the driving-state margins agree with
separate analyses to 0.001 deg (74.601 and 56.992 deg at tt). Code 255 was
dropped, since it had the largest margins (78.4 and 69.8 deg against 74.6
and 57.0 at tt). The loop is broken in a copy of the slice top with each
buffer's inn on a port (``benches/nipslew_pair_open.spice``), typed out by
the same script as the top so that the two cannot drift apart.

Share timing
------------
With share asserted 40 ns after hiz and released 20 ns before it, the
share gate was on for about 0.19 us of the 0.25 us small-mode window. The
ladders then moved about 90% of the ideal share charge, and the charge
ratio was 56.96% against the 55% row (slice_charge, tt, small mode). Share
now rises together with hiz, because the drivers hold the share gate until
the column gates are open (about 6 ns after hiz), and it has fallen by the
time hiz falls. The remaining distance from the ladder arithmetic's 52% is
the buffers' own extra charge of about 0.048 nC a line, 10% of the
plain-mode charge.

Operating points of the slice
-----------------------------
Every operating point of the whole slice fails ngspice's direct solve and
its gmin stepping, and is found by source stepping. With ngspice's default
solver an operating point took about 18 s at tt. KLU and the true gmin
stepping straight away (``options = "klu gminsteps=5"`` in the
configuration's ``[spice]``) brought the three operating points of a
slice_deviation sample to about 20 s with the parsing. slice_dac first
stepped through its 18 codes as a DC sweep of an index source, so that
each code would start from the one before; every point still fell back to
gmin and source stepping, and a run took 507 to 711 s (``signoff run
signoff/slice.toml``, 8 runs at once). It now sets the code sources with
``alter`` before each operating point and appends each row to its data
file: 100 s a run at tt (``signoff sim``), with the string's INL and DNL
within 0.001 LSB of the sweep's. A few operating points (one slice_dac code at ss_cold, 21 of 150
slice_deviation samples) converge only through ngspice's transient
fallback, which the sign-off report notes; their figures lie within the
spread of the others.

Pin deviation at the low rail
-----------------------------
With the tail repair of the buffer (attempt 8 of the output tail) the
sigma of the negative path's pin error at code 255 (0.2 V) rose from
1.66 to 3.05 mV at ff_hot, against 3.0 mV (``signoff run
signoff/slice.toml``, 30 samples; 2.84 to 3.05 mV over the corners), and
at code 128 to 2.84 mV at ss_cold. Near the low rail only the p pair
works, so the bottom mirror's mismatch refers to the input through the p
pair alone, and the repair shrank the mirror from 4/12 to 3/8 um. The
buffer's own offset row at 0.3 V reads 2.48 mV there.

Attempt 1: the mirror at 3/10 um (drawn alike, ``signoff sim
signoff/nipslew.toml settle --corner ss_hot``, extracted) brought
``settle_tail`` back to 0.0511% (small mode, large ladder) against 0.05%.
Dropped; the row is pending with 3.05 mV. The mirror's L sets both the
offset near the rails and the gate charge that the pairs must move after
an edge, so the next step is a mirror whose gate swing does not follow the
boosted branch current.

Model test bound
----------------
After the tail repair ``tests/test_model.py`` failed: its check that every
figure of the model's testbench lies between zero and one line period
(7.4) was also applied to the slew rates, in V/us, and the model's rising
slew at tt now reads 7.50 V/us. The settling times keep the 7.4 us bound;
the slew rates are held below the full step over the input's 100 ns edge
(46 V/us).

Slice runs outside CI
---------------------
``make sweeps`` runs ``sweeps/slice_sweeps.toml``: every code of both paths
at the pins (512 operating points a corner, in eight runs of 32 codes and
the code before them, with pol low so that the positive path drives col_a
and the negative path col_b) and slice_function (twelve lines of random
codes in share mode, large panel) at every locked corner, with the buffer
extracted and the slice's own blocks on their schematics.
The figures below come from that form. Since the blocks were drawn,
``sweeps/slice_sweeps.toml`` simulates the slice from its extracted leaves
as ``signoff/slice.toml`` does; it has not been run in that form yet.

The first run (``signoff run sweeps/slice_sweeps.toml -j 4``, 1,945 s)
ended SIGNOFF ERROR: the eight runs of the last block stopped at code 254.
The deck's loop ran while the code stayed at most the last code, and the
last code, 255 from a ``.csparam``, arrived as 254.99999999999997. The loop
now ends half a code past it, and the last block was run again at the five
corners (``signoff sim sweeps/slice_sweeps.toml slice_every_code --at
block=7``). With the other seven blocks of the first run:

- pin minus its ideal level, every code: at most 0.040 LSB on the positive
  path (ff_hot, codes 31 to 63) and 0.048 LSB on the negative path (ff_hot,
  codes 223 to 255), against the 0.25 LSB of the walked-code row;
- step between adjacent codes at the pin, less one LSB: at most
  0.0012 LSB on either path (ff_cold);
- slice_function line-end error: 0.084 LSB at tt, 0.088 at ss_cold, 0.124
  at ss_hot, 0.080 at ff_cold and 0.113 at ff_hot, against 0.5 LSB, worst on
  col_b.

CI time
-------
``.ci/run`` on a clean clone with an empty HOME, eight cores, took 23 min
10 s with the set-up, the virtual environment and the GDS: pytest 81 s
(352 passed), ``signoff run`` of ``signoff/boost.toml`` 46 s,
``signoff/layout.toml`` 10 s, ``signoff/nipslew.toml`` 405 s (SIGNOFF PASS)
and ``signoff/slice.toml`` 834 s (SIGNOFF OPEN, with the three slice rows of
``signoff/pending`` missed). In the slice's run the 150 slice_deviation
samples take the largest share of the CPU time, about 20 s each.

A second clean-clone run after the measurement code's line reader and
logic decoder were shared took 27 min 58 s: pytest 90 s, boost 50 s,
layout 12 s, nipslew 443 s and slice 1,067 s, the same verdicts and the same
pending rows. The two runs differ only in how busy the machine was; the
slice's share of the 30 minutes is its tightest point.

Column strips
-------------
A source driver places its columns side by side at the channel pitch, so
each block of a column is drawn as one strip 31 um wide. Each drawn cell has
its own klayout.db script under ``layout/``, which writes
``build/gds/CELL.gds``: ``nipslew.py`` (the buffer), ``decoder.py`` (both
decoder trees, one loop over the tree), ``gamma_string.py``,
``polarity_switch.py`` and ``nipslew_pair.py``, which reads the others'
GDS and places them. ``kit.py`` holds the kit's layer numbers and the
device primitives that every script uses. Cell sizes as the strips were
first drawn, read from the GDS that ``make gds`` wrote (the buffer strip and
the slice grew later, section on settling over mismatch):

======================  =========  ===========  =========
cell                    width um   height um    area um2
======================  =========  ===========  =========
nipslew                 31.00      209.31       6,489
decoder_p, decoder_n    31.00      825.875      25,602
gamma_string            40.38      784.40       31,674
polarity_switch         62.00      68.95        4,275
nipslew_pair            160.76     1140.13      183,288
======================  =========  ===========  =========

The polarity switch is two strips, one half a column. Each string is drawn
once a polarity, as a chip would have it, and sits outside the two column
strips; in a chip's array the strings stand at the ends of the array and
their tap lines cross every strip.

Buffer strip
------------
The buffer was redrawn as one strip, 31.00 x 209.31 um (6,489 um2, 30%
over the 5,000 um2 target; the two-row layout was 255 x 137 um, 34,942 um2).
The blocks are stacked from the supply rails at the bottom: the drivers with
their sense fingers, the bottom mirror in two rows in common centroid with
the boost's nMOS limiter and sense finger, the floating class-AB pair and
the summing stage's floating source in their isolated p-wells, the
cascodes, the upper vdd well (cascodes, boost mirror, limiter, mode switch,
subtraction, top sources, tails, bias pMOS), the bias nMOS and replicas,
and the input pairs under the Miller capacitors at the top. Each net has
one vertical met3 trunk at a fixed x (met1 risers under the capacitors),
and each block hooks its strips to the trunks with met2 straps. The 47 long
fingers no longer fit across the strip, so they are turned
on their side in four bands, each on a tap floor with taps at both ends.
Both input pairs are two-row common-centroid quads, four 10 um fingers a
row with the gates inn, inn, inp, inp over inp, inp, inn, inn, since a row
of their twenty fingers no longer fits the width; the shorted end dummies
of the old ABBA rows were dropped. The Miller capacitors (24 x 24 um)
sit over the input pairs in met4/MIM, their top-plate landings level with a
drain strap of their pair.

Checks of the strip
-------------------
The first strip failed Magic DRC on the latch-up rules LU.2 and LU.3
(diffusion of the long turned fingers too far from a tap: each band now
has taps at both ends), met1.1, met4.5b (the resistor lead too near the
capacitors' wide top plates: it now keeps 0.4 um clear) and via.2 (via1 on
narrow straps: the long side of each overlap now takes the wider
enclosure). netgen LVS then found pd and fc joined at a strap crossing, and
the two were separated. ``signoff run signoff/layout.toml`` passes with the
strip (Magic and KLayout DRC, LVS, capacitance extraction and the
small-panel rise), and the layout fault
``tests/faults/swapped_miller_plates.patch`` was redone for the strip: it
draws the upper Miller capacitor with its plates swapped in the script,
so that the lead resistor lands on the top plate and fb on the bottom
plate, and LVS fails.

Extraction of the strip
-----------------------
The sum of the wiring capacitance that Magic extracts on the buffer's nets
fell from 2,395 fF on the two-row layout to 1,420 fF on the strip
(``signoff run signoff/layout.toml``). The largest shares, each counted on
both of a coupling's nets: vdd 366 fF, the p tail tp 144 fF, vbp 122 fF,
fb 119 fF and fd 115 fF (the Miller capacitors' plate nets), the lead
resistors' ends 110 fF each and inn 97 fF.

Model agreement on the strip
----------------------------
``model_agreement`` (model against transistors on large-panel settling, at
most 15%, tt) read 11.9% on the two-row layout and was missed on the strip.

Attempt 1: the first strip, 20.5%, with the model slower than the
transistors on the fall.

Attempt 2: the met3 trunks in the order now in ``layout/nipslew.py``:
17.9% (``signoff sim signoff/nipslew.toml model --corner tt``), the model's
fall 1.68 us against 1.42 us on the transistors. The static slew table of
the model agrees with the transistors' within about 2% over the whole
input range, so the difference lay in the boost during the edge.

Attempt 3 (met): the model fitted the boost against the output current only
up to 1 mA, but a full-swing edge into the large ladder draws up to
vdd over one section's 1.7 kOhm, about 3 mA, and the transistors' boost
keeps rising to 11.4 uA at 2.4 mA while the fit's limit was 8.5 uA. The fit
now runs up to 3 mA (``BOOST_RANGE`` in ``model/bench.py``), its threshold
is searched on a 1.5 uA grid from zero to 0.3 mA (review finding W5), and
the limit's knee on a 10 uA grid: with the range tripled and the knee's
grid left at 120 points (75 uA), ``tests/test_model.py`` failed to recover
its known clamp within 2%. The sinking limit rose to about 10.7 uA and the
error fell to 14.7% at tt (``model/update_params.sh``: model 1.63 us fall
and 1.06 us rise, transistors 1.42 and 1.22 us), met with little margin.
The threshold still fits as zero in 18 of the 20 fits of the ten corner
and mode files: the transistors' boost is concave in the output current,
and least squares with one clamp prefers no threshold; the slice model
takes this up (``signoff/pending``). At the other corners, which the row
does not judge, the error is 23 to 27%.

Decoder strips
--------------
``layout/decoder.py`` draws decoder_p and decoder_n, each 31.000 x
825.875 um (25,602 um2), in one loop over the tree. The 256 tap lines of a
polarity cross the strip on met3 at a pitch of 3 um, the positive ones
0.75 um and the negative ones 2.25 um above the base of each tap row,
so that both polarities' lines cross every strip and the strips abut. One
slot of two tap rows holds the level-0 switches of both rows, one level-1
switch and one switch of a level above; the bit drivers sit at the top of
the strip, with d0 to d7 on met1 at its top edge and the output on met2 at
its bottom edge. The schematic follows the drawing: the pMOS switch is two
4 um fingers with the source outside (``nf=2``), which fits one switch into
a pair of tap rows, and each driver pMOS above 10 um is drawn in 10 um
fingers, the height of the drivers' row. The estimated wire loads of the
schematic were removed, since the rows now run on the extracted strips.

The first LVS found 463 devices in the layout against 526 in the schematic,
from a wrong count in the script's loop over the tree, which was corrected.
DRC then failed met1.2 and via.2 in the fan from the drivers to the gate
lines, where the lines jog to their columns; the jogs now keep a 0.54 um
pitch. The first decoder_path deck voided its run on a ``.meas`` that
could not be evaluated; the time constant is now the time to the output's
63% point after the step (``meas tran ... targ``), and the transient was
cut to 80 ns, long after the step has settled.

Extracted, the level-0 gate lines carry 350 fF (decoder_p) and 260 fF
(decoder_n) of wiring, ten times the 35 fF that the schematic estimated,
because each line runs the height of the strip; the edges of those lines
were not measured on the strip. The time constant of a path at code 0, on the strip
alone with a 48 Ohm tap source and the buffer's 0.58 pF input in
``benches/decoder_path.sp`` (``signoff run signoff/decoder.toml``,
extracted), against 40 ns:

=========  ==============  ==============
corner     decoder_p, ns   decoder_n, ns
=========  ==============  ==============
tt         10.22           4.78
ss_cold    11.91           4.73
ss_hot     14.57           7.24
ff_cold    7.14            3.28
ff_hot     9.36            4.93
=========  ==============  ==============

The layout fault of the slice, ``tests/faults/tap_on_neighbour.patch``,
lands the via of tap line 38 on the switch of tap 39 in the script;
``make gds`` rebuilds the strip and LVS fails (``signoff/decoder.toml``).
The circuit fault ``swapped_decoder_levels.patch`` now patches the
schematic and the layout script alike, swapping the labels of d3 and d4.
On the extracted slice slice_dac_pin caught it (``signoff run
signoff/slice.toml``, 405 s for the fault alone, after the rows). The
fault now runs in ``signoff/decoder.toml`` instead, against decoder_map:
each decoder strip alone, every tap held at its level on the string, at
the 18 walked codes of slice_dac, counting the codes whose output lies
more than half an LSB from the code's own tap. Without the fault both
strips read 0 codes; with it decoder_p reads 4 (``signoff sim
signoff/decoder.toml decoder_map --corner tt`` on a patched copy, 109 s
for the run).

Gamma string
------------
``layout/gamma_string.py`` draws one string, 40.38 x 784.40 um
(31,674 um2), with its taps on the tap rows of the decoder strips. The unit
(res_generic_po, 16 by 2 um) keeps its contacts 0.5 um from its body (the
kit's 0.48 um rule from poly resistor to contact), so a unit with both heads
is 4.2 um long and does not fit one 3.0 um tap row. The string therefore
zigzags between two columns, unit k in column k mod 2 from tap row k to
tap row k + 1, every unit in the same orientation, with two dummy units
below tap 0 and two above tap 255, shorted to the end taps, and a p-tap
guard ring on vss around it. The joins between the columns carry the whole
string current, on met1 and met2, 2 um each, sized for 1.8 mA (5.5 V on
the low resistor corner with the 6 Ohm body alone). Each head has 92 contacts; the hand estimate of a
drawn unit was 13 Ohm against the 6 Ohm body.

Extracted with resistance (``signoff extract signoff/slice_cells.toml
gamma_string``, 34 s), each join adds about 8.7 Ohm, so a drawn unit is
about 14.7 Ohm against the 6 Ohm body. With that string and the
references landing on their taps through one via, the references' own
current ran along the tap rows that the decoders read, and the INL and DNL
at the end references read 0.325 LSB (``signoff sim`` of string_inl). Each
reference tap (0, 32, ..., 224, 255) is now brought to the left edge on its
own 2 um met3 band with a via2 pad, apart from the decoder's tap line, so
that no reference current crosses a line that a decoder reads.
With that the strings alone read 0.110 LSB of INL and DNL at worst
(ff_cold, ``signoff run signoff/slice_cells.toml``), all of it in the last
step (section on the extracted slice).

``benches/string_inl.sp`` walks every tap of the extracted string with
resistance, against the ideal line between the references
(``nipslew/string_inl.py``).

Polarity switch drawn
---------------------
``layout/polarity_switch.py`` draws the switch as two 31 um halves,
62.00 x 68.95 um (4,275 um2): the logic (gate drivers, interlock, break
before make) in a channel of met2 tracks along the middle, the column,
sense and local feedback gates of each column in its own half, the
columns on met4 at the bottom edge, and each buffer's output and feedback
pins at the top edge over its own strip. Its estimated wire loads were
removed from ``ip/polarity_switch.spice``. ``benches/switch_on.sp`` reads
the on resistance of the column gate from the buffer's output to its
column.

Drawn slice
-----------
``layout/nipslew_pair.py`` reads the GDS of the other cells and places them:
the polarity switch at the bottom, a buffer strip over each half, the
decoders over the buffers, aligned so that their tap rows meet the
strings' taps, and the positive string against the left strip, the
negative one mirrored against the right. Each strip also carries the other
polarity's 256 tap lines across it, so that both strips hold both
polarities' lines as the array needs. The channels between the stacked
cells hold met4 risers and met3 tracks for the decoder outputs to the
buffer inputs, the buffer outputs and feedback to the switch, and small and
the reference currents to side pins; met4 supply spines outside both
strings join every cell's rails. The slice is 160.76 x 1140.13 um
(183,288 um2); the two column strips and the switch are 62 um of its
width, the strings and their spines the rest.

Extracting the whole slice flat with Magic took 185 to 213 s, and its DRC
and LVS 175 to 229 s, against about 50 s for all of its leaves together;
neither the tap lines across the strips nor the strings alone cause it.
``signoff/slice_cells.toml`` therefore checks the drawn slice itself (DRC,
LVS, extraction and the pair_pin row), while ``signoff/slice.toml``
simulates the slice from its extracted leaves: the wiring of the top cell
(the channels between the stacked cells, the tap lines over the strips and
the supply spines) is not simulated there.

The pair_pin row (``benches/pair_pin.sp``: code 128 on both paths, both
polarities, the pins against their taps, on the extracted drawn slice)
first read 0.0044 LSB at tt and 0.53 LSB at ss_cold (``signoff run
signoff/slice_cells.toml``): at ss_cold both operating points converged
only through ngspice's transient fallback, which left the buffers short of
their final values. The bench now runs a 30 us transient, pol high from
15 us, and reads the pins at 14.9 and 29.9 us: 0.021 LSB at ss_cold
(``signoff sim signoff/slice_cells.toml pair_pin --corner ss_cold``, 3.5
minutes).

Operating points of the extracted slice
---------------------------------------
On the extracted leaves, the first ``signoff run signoff/slice.toml`` took
2,754 s and failed: one slice_deviation sample (ss_hot, sample 24) had
reached its code-255 operating point neither by source stepping nor by
ngspice's transient fallback after 30 minutes, and 19 of the 150 samples
had needed the fallback, which runs 10 us by default and left a pin up to
0.3 mV short of its value (-0.23 mV against -0.05 mV at code 0 of the
nominal sample at ss_hot). slice_loop lost one run at ss_hot: the
hiz-high loop at code 0 started from a fallback operating point with no
loop gain. The slice's 150 deviation samples took 7,587 s of CPU time.

What was tried (``signoff sim`` of slice_deviation at ss_hot, the nominal
sample unless stated; times on a loaded machine):

- the polarity switch alone (switch_on at tt) fails the direct solve and
  gmin stepping and needs 1,212 iterations; with a ``.nodeset`` on each of
  its 35 logic nodes at their known levels it converges in 115. In the
  slice the same nodesets still left source stepping to do the work, and
  with the buffers' and columns' nets added the fallback came back. Not
  kept;
- the gamma string with capacitance alone instead of resistance too: no
  clear gain (72 s against 51 s, the load varied). The string keeps its
  resistance;
- no gmin stepping (``gminsteps=0``): 51 to 41 s, the same figures where
  source stepping succeeds. Kept;
- one transient through the three codes (4 us a code) instead of three
  operating points: 63 s, and the pin at code 255 was still 0.43 mV short
  3.95 us after the step, in the buffer's slow tail near the rail. Dropped;
- a DC sweep of one index source feeding the code bits through behavioural
  sources, so that each code starts from the one before: the first point's
  fallback failed on "timestep too small" after 542 s. Dropped;
- the fallback's run lengthened to 100 us (``optran 1 0 1 100n 100u 0``):
  the pin error at code 0 of the nominal sample came to -0.053 mV against
  -0.050 mV from source stepping, at 83 s. Over the 30 samples at ss_hot
  (panel ladders removed, below) 9 samples needed the fallback, 92 to
  106 s each against 29 to 36 s for the others, 311 s in all, and every
  row held (sigma 1.24 to 2.45 mV).

Later, source stepping in fixed steps rather than ngspice's adaptive ones
(``optran 0 0 10 ...`` and ``optran 0 0 30 ...``, the nominal sample at
ss_hot) gave two fallbacks instead of one and no gain in time. Dropped.

Since then ``signoff/slice.toml`` goes straight to source stepping
(``optran 0 0 1 100n 50u 0``: no direct solve, which never succeeds on the
slice, and no gmin stepping) and runs the fallback for 50 us, between the
two lengths tried, and slice_deviation reads its pins without the panel
ladders: they carry no current at DC, and without them a fallback settles
sooner.

The second run (``signoff run signoff/slice.toml``, 2,381 s: 1,974 s of
rows and 405 s for the fault) held every deviation row, the negative
path's code 255 included (2.53 mV at ff_hot against 3.05 mV with the
blocks on their schematics). 25 of the 150 deviation samples needed the
fallback; the samples took 7,117 s of CPU time in all, 47 s each on
average. slice_loop lost the same run again: its loop breaks were a 1 GH
inductor from fb to inn and a 1 F capacitor from the injection source to
inn, and through a 50 us fallback the inductor's current cannot change, so
inn stayed near where it started and the buffer sat open and railed. The
break is now a series source from fb to inn, 0 V at DC and the injection
in the AC analysis, which holds inn at fb in any operating point. fb then
drives inn's input capacitance as it does in the closed loop; the margins
at ss_hot moved by less than 0.06 deg against the inductor's (68.41 against
68.40 deg, large mode, small ladder), and ff_hot's worst combination read
62.12 against 62.16 deg (``signoff sim signoff/slice.toml slice_loop``).

Extracted slice
---------------
Against the run with the blocks on their schematics, the extracted slice
moved little (README, results of the slice): settling 2.00 us large and
0.97 us small, the pin 0.021 LSB from its tap at worst, the deviation
sigmas 1.24 to 2.53 mV. Two rows moved the wrong way:

- INL and DNL read 0.110 LSB at ff_cold (0.038 and 0.0012 LSB on the
  schematic string), both in the last step, from tap 254 to the code-255
  reference: that step is about 1 mV longer than the others. The end
  references carry the whole string current, and their path from the pin
  to the tap (the 2 um met3 strap from the left edge, about 38 um, with its
  vias) adds to the last unit what the other references' paths, which
  carry almost no current, do not. The step is within both limits; wider
  straps at the two end references would take it back.
- slice_charge_small reads 55.41% against 55% at tt (54.7% on the
  schematic blocks): 0.4968 nC a line in plain mode, 0.2752 nC in share
  mode. The large panel's row moved from 71.7% to 71.8%, within its 72%.

Attempts on slice_charge_small, each ``signoff sim signoff/slice.toml
slice_charge --corner tt`` on a copy of the project with one block taken
back to its schematic (no wire loads) and every other block extracted:

1. decoders on their schematics: 55.26%. The drawn decoders' gate lines
   carry about ten times the wiring that the schematic once estimated,
   and their charge is paid in both modes, which pulls the ratio towards
   100%: 0.15 points.
2. polarity switch on its schematic: 55.47%. The drawn switch costs
   nothing here.
3. the switch's share gates at twice the width (nMOS and pMOS 80/0.5 um,
   eight fingers each) on its schematic: 54.96%, met by 0.04 points; the
   large panel's ratio falls to 71.6%. A wider gate helps because the
   share gate and the small ladder's own resistance move only part of the
   charge in the 0.25 us window. Where the rest of the 0.7 points lies
   (the buffer strip against the two-row buffer, or the drawn string) was
   not measured.

The wider share gate is not drawn yet: it needs eight fingers in the
middle of ``layout/polarity_switch.py`` and a new run of every slice row,
and its margin of 0.04 points on a schematic switch is too thin to take
without the extracted figure. The row stays pending with 55.41%.

CI time with the drawn slice
----------------------------
``make signoff`` now runs the configurations three at a time, the slice
first, so that one configuration's layout checks, extraction and faults
overlap another's simulations. ``.ci/run`` on a clean clone with an empty
HOME, eight cores, took 2,342 s (39 min), over the 30 minutes that CI aims
at: pytest 361 passed, then ``signoff run`` of ``signoff/slice_cells.toml``
664 s (SIGNOFF PASS), ``signoff/nipslew.toml`` 697 s (SIGNOFF PASS),
``signoff/boost.toml`` 112 s, ``signoff/layout.toml`` 24 s,
``signoff/decoder.toml`` 362 s (all SIGNOFF PASS) and
``signoff/slice.toml`` 2,256 s (SIGNOFF OPEN, with slice_crowd_large,
slice_crowd_small and slice_charge_small missed and pending). Every
planted fault was caught.

The slice sets the time. Its simulations took 17,105 s of CPU time in that
run, 9,834 s of it in the 150 slice_deviation samples (66 s each on
average while the other configurations ran beside it; 25 of them reached an
operating point only through ngspice's transient fallback), 2,846 s in
slice_settle and 1,326 s in slice_dac. With the blocks on their schematics
the whole slice run took 834 to 1,067 s. Every operating point of the
extracted slice needs source stepping (about 800 Newton iterations) or
the fallback, so the cost lies in the operating points and not in the
number of rows; the attempts on it are in the section on the operating
points of the extracted slice. Moving the decoder fault from slice_dac_pin
to the decoder strip alone removed the fault phase, 405 s in the run
before, from the end of the slice run. CI
stays over 30 minutes until the slice's operating points converge
directly or cheaper; this is open.

A second clean-clone run, after only the documents and the reasons in
signoff/pending had changed, took
2,566 s: nipslew 828 s, slice_cells 830 s, boost 116 s, layout 23 s,
decoder 398 s and slice 2,463 s, with the same verdicts and pending rows.

Settling over mismatch
----------------------
A source driver repeats the buffer in every column, and every column has its
own mismatch, so every sample must settle within the row's limit. The rows
``settle_large_rise_samples`` and ``settle_large_fall_samples`` run the settle
bench on 30 fixed-seed mismatch samples of the extracted strip at every locked
corner, large mode with the large ladder, and hold each sample to 5.0 us. The
band is taken around the sample's own output at the final input level: the
settle deck ends with an operating point at each of its two input levels, and
``nipslew.settle --own-level`` reads them (``rise_own_us``, ``fall_own_us``),
so that a sample's static offset counts only in the offset rows.

On the strip as it was (``signoff sim signoff/nipslew.toml settle`` at the
five corners, extracted):

==========  ===============  ===============  ===============
corner      rise: missed,    fall: missed,    median of the
            worst            worst            two edges
==========  ===============  ===============  ===============
tt          1, 5.14 us       1, 5.82 us       1.23, 2.14 us
ss_cold     1, 5.05 us       1, 5.79 us       1.11, 2.04 us
ss_hot      4, 5.46 us       3, 5.82 us       1.38, 2.36 us
ff_cold     0, 1.23 us       1, 5.86 us       1.02, 1.61 us
ff_hot      4, 5.19 us       1, 5.92 us       1.22, 2.04 us
==========  ===============  ===============  ===============

Ten of the 150 rising and seven of the 150 falling samples missed 5.0 us. In
such a sample the pin sits a few millivolts off its own level until the end
of the line. The offset moves with the output current while the boost
conducts: the two boost copies into the top folding nodes (one 4/2 um finger
each) differ, and their difference, a current proportional to B, must be
balanced by the input pairs. On the schematic (30 samples at tt, operating
points with a DC current drawn from or pushed into out, a short deck not
kept) the offset moved between rest and 100 uA of output current with a
sigma of 5.16 mV at 0.2 V and 3.41 mV at vdd-0.2 V, up to 10.0 mV, against a
band of 4.6 mV. The boost starts near 10 uA of output current, and after a
full-swing edge the large ladder draws more than that for about 5 us, so the
shifted offset lasts through the settling window.

Attempts, each judged on the extracted strip at the five corners with the
settle bench (nominal figures, and the 150 samples where named):

1. Each copy one 20/8 um device, drawn as a cross-coupled quad of 10 um
   fingers. Both sample rows were met (3.95 and 3.42 us at worst), but
   ``settle_tail`` read 0.053% (ss_hot, small mode, large ladder) against
   0.05%. Against the 4/2 um diode a longer copy loses current to the
   threshold's roll-off: a 20/8 um copy gives 0.6 B at the onset of the
   boost and 0.96 B at 100 uA of output current, against 0.93 B for the
   diode's own finger. At 16/8 um a one-sided n pair starved, and the tail
   read 0.36% at ss_cold in large mode with the small ladder; 18/8, 16/6
   and 12/4 um read 0.051, 0.056 and 0.060% at worst.
2. Each copy sixteen of the diode's own 4/2 um fingers, four series chains
   of four. On the schematic the tail stayed as it was (0.033%), but on the
   strip the large-mode falls with the small ladder slowed (2.49 us at
   ss_cold) and the tail read 0.088% there: the chains give 0.85 to 0.88 B at 30 to
   100 uA of output current, where the diode's finger gives 0.94 B.
3. The chains' fingers widened to 4.2, 4.4, 4.5, 4.6 and 4.7 um: the worst
   tail read 0.055, 0.051, 0.049, 0.049 and 0.050%, and three chains of
   three 4.4 um fingers 0.053%. A wider finger helps the large-mode falls
   with the small ladder and hurts the rising tail in small mode with the
   large ladder, and 4.5 um balances the two.

Three other changes were tried on the schematic alone and dropped: a third
subtraction unit, which still left 3 of 180 samples over 5.0 us (tt, ss_hot,
ss_cold) and slowed the small-panel rise to 1.60 us at ss_cold; all five
mirror devices at 12/6 or 16/8 um, whose gate capacitance on the mirror
node slowed the small-panel rise to 1.20 and 1.37 us at ss_hot; and a pMOS
holding the mirror node 0.5 V under vdd at rest, which did not move the
tail.

Attempt 3 with 4.5 um fingers is the circuit now (``ip/tail_boost.spice``,
``layout/nipslew.py``): each copy is four chains of four 4.5/2 um fingers,
144 um2 against 8 um2, drawn as four rows across the strip with the fa and
fb chains swapped in the middle rows. It gives 1.04 to 1.07 B at the onset
of the boost, 0.93 to 0.95 B at 30 and 100 uA of output current and 0.75 to
0.87 B during a full-swing edge, where the single finger gave 0.89 to 0.93,
0.93 to 0.95 and 0.71 to 0.83 B (short operating-point decks on the
schematic at tt, ss_cold and ff_hot, not kept). On the schematic at tt the
offset now moves with a sigma of 1.56 and 1.27 mV between rest and 100 uA,
3.2 mV at most, and by at most 1.9 mV at 30 uA. What is left is the folded
stage's own offset divided by the boosted input transconductance, which any
tail boost changes. ``signoff run signoff/nipslew.toml`` on the redrawn strip (DRC and LVS
pass, 102 devices) then met every row. The sample rows read 1.76 us rising
and 3.78 us falling at worst (ss_hot), every one of the 150 samples of each
edge within 5.0 us, and ``settle_tail`` read 0.049% (ss_hot, large mode,
small ladder). The nominal settling is slower than before: at ss_hot the
large-panel rise takes 1.48 us and the fall 1.75 us (1.38 and 1.61 us), the
small-panel rise 1.27 us and the fall 1.36 us (1.15 and 1.25 us). The strip
grew to 31.00 x 232.84 um (7,218 um2). On the slice (``signoff run
signoff/slice.toml``) the settling rows read 1.75 us large and 1.10 us
small at worst (2.00 and 0.97 us before). The crowd rows, listed misses
that judge the buffer's own input current while it settles (design review,
X1), moved with the slower boost: the large panel's now misses at every
corner, 1.005 to 1.45 us against 1.0 us, where it missed at ss_cold and
ss_hot alone (1.17 us at worst), and the small panel's reads 0.63 to
0.88 us (0.54 to 0.73 us before).

Two figures moved for another reason. The offset sigma at 0.3 V reads
2.95 mV at worst (2.22 mV before), and the boost's remainder at rest
(``signoff/boost.toml``, schematic) 0.12 uA (0.0053 uA before). The added
devices change which random number each device draws, so the 30 samples
are other samples. With 100 samples at tt and seeds 1 and 2 on the
schematic the offset sigma at 0.3 V reads 2.98 and 2.49 mV for the old
circuit and 2.82 and 2.66 mV for the new one, and the remainder at rest at
ff_cold in large mode, 30 samples with seeds 1 to 3, reads 0.13, 0.059 and
0.12 uA for the old circuit and 0.10, 1e-7 and 0.051 uA for the new one
(``signoff sim`` with ``--seed``).

``make crossings`` on the repaired strip (``signoff run
crossings/crossings.toml``) ends SIGNOFF FAIL with one row missed, as
before: ``settle_tail`` reads 0.067% at ss, 85 C with iref at 0.9 uA, in
large mode with the small ladder (0.058% before the repair). Every other
row is met in every case:

==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====
case                large  large  small  small  line  tail   PM    gain  pwr   iq
                    rise   fall   rise   fall   end                      up
==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====
tt                  1.30   1.56   1.11   1.26   0.35  0.028  68.2  89.0  0.04  13.6
ss_rclow_cold       1.13   1.48   0.98   1.13   0.39  0.022  62.5  94.9  0.02
ss_rclow_hot        1.30   1.50   1.09   1.28   0.69  0.046  59.3  81.9  0.09
ff_rchigh_cold      1.13   1.65   0.98   1.17   0.22  0.016  78.0  92.4  0.03
ff_rchigh_hot       1.43   1.74   1.31   1.45   0.66  0.042  73.8  76.7  0.13
ff_hot_4v5          1.23   1.39   1.11   1.29   0.83  0.042  59.8  77.5  0.14
tt_iref_low         1.36   1.67   1.19   1.34   0.40  0.028  67.3  89.8  0.04  12.3
tt_iref_high        1.25   1.48   1.05   1.19   0.44  0.028  69.1  88.2  0.05  14.9
ss_hot_iref_low     1.55   1.87   1.33   1.23   0.57  0.067  70.0  84.0  0.08
ff_cold_iref_high   1.03   1.32   0.88   1.07   0.28  0.015  66.8  91.8  0.03
tt_small_open       1.30   1.56                 0.35  0.028  68.2  92.6  0.03  13.6
==================  =====  =====  =====  =====  ====  =====  ====  ====  ====  ====

Model agreement with the new copies
-----------------------------------
The copies' 32 fingers put about 0.6 pF more on the boost's mirror node, so
the boost now follows a driver gate about 60 ns late. With the model's
parameters regenerated and nothing else changed, ``model_agreement`` read
21.4% at tt: the model's large-panel rise took 1.03 us, the transistors'
1.30 us. The model now gives each side of the boost a first-order lag, read
from the boost cell with one driver gate stepped across the boost sweep's
1.2 V in 10 ns (``model/decks/boost.sp``), the drive that a full-swing
edge gives: 57 and 58 ns at tt in large mode, 49 to 73 ns over the corners
and modes. A step to half the boost's limit reads about 100 ns, with which
the model's large-panel fall would be 19% slower than the transistors' at
tt. With the lag ``model_agreement`` reads 12.1% at tt (model 1.18 and
1.75 us, transistors 1.30 and 1.56 us), and 17.8 to 22.5% at the other
corners, which the row does not judge (23 to 27% before).

CI time with the matched copies
-------------------------------
With the copies of the section on settling over mismatch, the sample rows
and the model's boost steps, ``.ci/run`` on a clean clone with an empty
HOME, eight cores, took 2,908 s: pytest 380 passed, then ``signoff run`` of
``signoff/slice_cells.toml`` 883 s, ``signoff/decoder.toml`` 446 s,
``signoff/nipslew.toml`` 1,646 s (its rows 1,152 s and its two faults
494 s), ``signoff/layout.toml`` 21 s and ``signoff/boost.toml`` 195 s (all
SIGNOFF PASS), and ``signoff/slice.toml`` 2,799 s (SIGNOFF OPEN with its
three pending rows). An earlier clean-clone run of the same circuit took
3,082 s. The buffer's configuration now runs 150 more settle samples, and
the model bench two transient steps a mode at each corner, in the main run
and under the limiter fault. CI stays over the 30 minutes it
aims at; this is open.

Loop with hiz high
------------------
While hiz is high each buffer is closed on its own output through its local
gate, its ladder is cut off by the open column gate, and out carries only the
switch's drain junctions and wiring, about 0.3 pF. In that state the loop
gain fell through unity near 1 to 3 MHz with about 90 deg of margin and then
rose above unity again near 45 MHz, after its phase had passed -180 deg. The
peak comes from an inner loop that has no ladder to damp it: pu and pd drive
out through the drivers, out reaches the cascode sources fb and fd through
the lead resistors and Miller capacitors, and the cascodes return to pu and
pd. Above a few megahertz the loop gain settles on a plateau near the input
pairs' transconductance times the 22 kOhm lead resistor, about -13 dB, and
the inner loop's resonance lifts it by about 18 dB. A source resistance at
inp, such as the decoder path's, lowers the peak by a few decibels (about
4 dB with 20 kOhm in the runs below).

The slice loop bench read the margin at the first unity crossing alone, at
20 points a decade, and only at the locked corners, so it passed. It now
reads the margin at every unity crossing, as the angle between the loop gain
and -1 there, at 100 points a decade, and counts the net crossings of the
negative real axis left of -1 (Nyquist); a loop that encircles -1 reports the
negative of its least margin (``nipslew/loop.py``, for the buffer's loop
bench as well). The loop is broken at each buffer's inn by Middlebrook's
double injection, a voltage and then a current, so that the local gate's
few kilohms against inn's capacitance do not bias the reading near 45 MHz.
A run that still has loop gain above unity at 1 GHz fails.

On the slice as it was (extracted, ``signoff sim signoff/slice.toml
slice_loop`` at tt and ss_cold) the ``slice_loop`` row read 13.1 deg
(ss_cold, small mode, the negative buffer with hiz high, at its second
crossing) and 20.7 deg at tt, with three unity crossings in every hiz case;
the drive cases kept one crossing and 67.6 to 95.7 deg. ``make crossings``
now runs ``crossings/slice_crossings.toml``, which holds the hiz case in
both modes at the four supply and temperature crossings that the locked
corners leave out, and at ss, 5.5 V and -30 C over 30 fixed-seed mismatch
samples. There, in small mode on the slice as it was (``signoff sim`` of that
configuration's ``slice_loop``), the margins read -6.5 to 4.5 deg, and 13
of the 30 samples had a loop that encircles -1. The buffer alone on the extracted strip, from a source of
1 Ohm and with no ladder (``crossings/crossings.toml``, tt), was stable with
nothing on out but not with 1 pF (-21 deg in large mode, -43 deg in small
mode; 25 deg from 20 kOhm), nor with 10 or 100 pF.

Attempts (margins on the schematic with estimated wire loads, from a short
deck that breaks the buffer's loop as the loop bench does, with no ladder and
0, 0.5, 1 and 10 pF on out, not kept, and the gain margin of the peak where
it stays below unity):

1. Local Miller capacitors of 0.1 pF from each driver gate to out. They damp
   the inner loop at its source: from a 1 Ohm source the peak stays 11 dB
   under unity with nothing on out and 6 dB with 1 pF at four corners, and
   on the extracted slice at ss, 5.5 V and -30 C all 60 samples of both modes
   kept one crossing and 87 to 100 deg. But they load pu and pd through the
   whole swing. On the extracted strip the margin with a ladder fell to
   51.5 deg (ff_hot, large mode, small ladder; 62.4 before), the settling
   slowed (large fall 2.46 us at ss_cold, small fall 1.88 us), and in large
   mode with the small ladder the fall at ss_cold undershot its final level
   by 180 mV, so that ``settle_tail`` read 9.9%. On the schematic the same
   fall read 5.8% with both capacitors and 0.014% with the one on pu alone,
   so most of it comes from the capacitor on pd, which the falling output
   drags through the whole edge.
2. The capacitor on pu alone, 75 to 200 fF: with 0.1 pF the peak stays 8 dB
   under unity with nothing on out and 3 dB with 1 pF, but ``settle_tail``
   read 0.062% on the schematic (0.041% without), and 0.12 to 0.35% with
   0.15 and 0.2 pF. Half of it beside the snubber below read 0.051%.
3. An RC snubber from out to vss. Above its corner it holds out resistive,
   which damps the inner loop; a ladder's first section is far heavier, so
   with either ladder the snubber changes neither margin nor settling (on the
   schematic ``settle_tail`` 0.031% against 0.033% at ss_cold in large mode
   with the small ladder). Of 1.5 to 10 kOhm and 1 to 5 pF, 3 kOhm with
   3 pF (the kit's devices) keeps the peak, from a 1 Ohm source, 6.6 dB
   under unity with nothing on out, 4.0 dB with 0.5 pF and 1.7 dB with 1 pF
   at worst over six corners (ss, 5.5 V, -30 C); from 20 kOhm 10.4, 7.5 and
   5.3 dB (ss_cold). Bare capacitors of 10 pF and more still give an
   unstable loop, as before. 2 kOhm with 5 pF gives 4.3 dB with 1 pF, at
   two thirds more area; an RC of 10 kOhm and 0.5 pF on each cascode source
   made the loop worse.

Attempt 3 is the circuit now (``ip/output_stage.spice``): a 3 kOhm poly
resistor and a 24 x 62 um MIM capacitor of 3 pF from out to vss. It
is drawn at the bottom of the strip, under the pMOS driver, with the other
trunks carried on met2 under the plate; the strip grew to 31.00 x 298.67 um
(9,259 um2, from 7,218), and the drawn slice to 160.76 x 1229.50 um. DRC and
LVS pass (104 devices).

``signoff run signoff/nipslew.toml`` on the redrawn strip meets every row.
With either ladder the figures barely moved: phase margin 61.8 deg at worst
(ff_hot, large mode, small ladder; 62.4 deg before), settling at ss_hot 1.46
and 1.73 us large, 1.25 and 1.36 us small (1.48, 1.75, 1.27 and 1.36 us),
``settle_tail`` 0.049% (ss_hot, small mode, large ladder), the sample rows
1.65 and 3.05 us, ``model_agreement`` 13.2% at tt with the parameters
regenerated. The offset sigmas of 30 samples moved: 1.78, 0.85 and 1.38 mV at
worst (2.95, 1.38 and 1.94 mV before). The snubber adds no DC path. On the
schematic, where the two devices come last in the netlist, the same rows read
as before (2.93, 1.41 and 1.89 mV); in the extracted netlist they stand among
the others (devices 127 and 181 of 211), so the devices after them draw other
random numbers. With 100 samples at tt on the extracted
strip (``signoff sim`` with ``--samples 100`` and seeds 1 and 2) the sigma at
0.3 V reads 2.47 and 2.80 mV.

On the slice (``signoff run signoff/slice.toml``, extracted) every buffer's
loop now crosses unity once in every case: 61.3 deg at worst through the
column and sense gates (ff_hot, large mode, small ladder) and 83.2 to
100.0 deg with hiz high. The settling rows read 1.74 us large (ss_hot) and
1.10 us small (ss_cold). The listed misses moved a little: the small panel's
charge ratio reads 55.05% (55.44% before), the crowd rows 1.0004 to 1.46 us
and 0.62 to 0.87 us. The drawn cells pass DRC and LVS in
``signoff/layout.toml`` and ``signoff/slice_cells.toml``.

``make crossings`` on the repaired strip and slice:

- ``crossings/slice_crossings.toml`` ends SIGNOFF PASS. With hiz high the
  loop crosses unity once in all 68 runs: 82.6 to 106.5 deg at the four
  crossings (ss at 5.5 V, -30 and 85 C; ff at 4.5 V, -30 and 85 C), and at
  ss, 5.5 V, -30 C over 30 samples 90.7 to 91.6 deg in large mode and 105.6
  to 107.0 deg in small mode, with no loop that encircles -1.
- ``crossings/crossings.toml`` ends SIGNOFF FAIL with two rows missed. The
  new row ``phase_margin_bare_cap`` (10 and 100 pF on out with no ladder)
  misses in 40 of its 44 cases (-69.4 deg at worst, the loop encircling -1),
  which the datasheet states as outside the load range. ``settle_tail``
  reads 0.061% at ss, 85 C with iref at 0.9 uA, in large mode with the
  small ladder (0.067% before), the miss recorded since the first runs. The
  new row ``phase_margin_no_ladder`` (nothing or 1 pF on out, a 1 Ohm or
  20 kOhm source) reads 81.7 to 102.2 deg with one crossing in all 88 cases.
  Every other row is met: phase margin with the ladders 58.6 deg at worst
  (ss, 85 C, low resistors and capacitors), large-panel settling 1.52 and
  1.85 us at worst, rest current 12.3, 13.6 and 14.9 uA at tt with iref at
  0.9, 1.0 and 1.1 uA.


CI time with the snubber
------------------------
``.ci/run`` on a clean clone with an empty HOME, eight cores, on the circuit
of the section above took 4,110 s: pytest 390 passed, then ``signoff run`` of
``signoff/slice_cells.toml`` 1,342 s, ``signoff/decoder.toml`` 680 s,
``signoff/nipslew.toml`` 2,247 s, ``signoff/layout.toml`` 32 s and
``signoff/boost.toml`` 172 s (all SIGNOFF PASS), and ``signoff/slice.toml``
3,952 s (SIGNOFF OPEN with its three pending rows), with figures equal to
those of the run before it that the README and datasheet quote. The slice
took 1,150 s longer than before (2,799 s): with the double injection every
``slice_loop`` case solves the slice's operating point twice, by source
stepping each time, and the AC sweeps have five times the points. CI stays
over the 30 minutes it aims at; this is open.

The next clean-clone run, on the same circuit with changes to the documents
alone, took 3,624 s: ``signoff/slice_cells.toml`` 975 s,
``signoff/decoder.toml`` 603 s, ``signoff/boost.toml`` 184 s,
``signoff/layout.toml`` 29 s, ``signoff/nipslew.toml`` 1,842 s and
``signoff/slice.toml`` 3,496 s, with the same verdicts and figures. The
spread between the two runs is the machine's, not the circuit's.


Model over alternating lines
----------------------------
The model bench compared the model with the transistors on the settle
bench's two edges alone: a fall after 6 us of rest at the top, then a rise.
A source driver's falls follow a line at the top. The project row
``model_lines`` now compares the model's large-panel settling with the
extracted strip's over four alternating full-swing lines of 7.4 us from
rest at 0.2 V (20 ns edges through 20 kOhm, ``model/decks/lines.sp`` and
``model/tb_lines.sv``), each edge around its own static output, and holds
the worst edge to 15% at tt. On the model as it was it read 17.38%
(``signoff sim signoff/nipslew.toml model --corner tt``): the fall after the
first line took 1.717 us in the model and 1.463 us on the transistors, and
the settle bench's fall from rest 1.742 against 1.539 us.

Cause: the model's boost followed the present output current through one
lag fitted to a gate step from rest, with no threshold, and kept no state
from one line to the next. The transistors' boost is the current of the
mirror node rd's copies. At rest rd sits at 4.87 V, about 0.9 V above where
its copies conduct; at the end of a line at the top the ladder's slow tail
(4.2 uA) through the pMOS driver near triode still holds it at 4.23 V, and
the next fall settles sooner than one from rest (1.463 against 1.528 us).

The model now carries rd as a state: ``C(rd) d(rd)/dt = I_own(rd) +
pull(out, i_out)``, the boost being the copies' current ``B(rd)``.
``model/decks/boost.sp`` reads the tables from the boost cell: rd's own
current, the boost and rd's capacitance against rd with both gates at rest,
and, with rd held 0.7 V below vdd, what the sense devices pull against
output current at nine output levels. Driven by the transistors' own output
current and level through six lines at tt, this rd follows the extracted
strip's within 0.09 V for 90% of the time and within 0.45 V at worst, low
by about 0.35 V where a rise follows a line at the bottom. After a 1.2 V
gate step in 10 ns its boost reaches 1 - 1/e of its final value 53 to 55 ns
after the step's middle, against 58 ns in the cell. Runs at tt on the way,
each a ``signoff sim`` of the bench or the model in Verilator on that run's
parameters against the same transistor runs:

1. The mirror node alone, with the slew tables per ampere of the boost that
   it gives at each held point's output current, was 44 to 51% slow: the
   old lag's boost at every small current had stood in for the fast start
   of each edge, which the model leaves out.
2. With the charge of the tail that follows the input added (both tails'
   terms at every instant) it read 9.8% over the lines and 8.8% and 5.5%
   on the settle edges, all early. It was not kept: the held decks' boost
   follows the held gate alone (5.6 to 6.5 uA, read from rd in
   ``held.sp``), while the tables had been scaled by 0.6 to 12.0 uA
   estimated from the held output current.
3. With the tables scaled by the boost of the held gate (0.5 V of drive) it
   was 29 to 47% fast with that tail charge, and without it the rises were
   within 4.3% and the falls 16.2 to 20.0% slow (``model_agreement`` would
   read 20.0%). Scaling the tail charge to what the extracted buffer gives
   the held folding nodes for a 20 ns input step (+1.2 to 1.7 pC against
   the model's 2.4 pC on a rise, -2.0 against -2.3 pC on a fall) left it 27
   to 36% fast, and the tail current through a lag of 50 to 400 ns moved it
   from 44% fast to 19% slow: the first 0.3 us of each edge decides.
4. Kept: without the input's tail charge, the tail that follows the output
   takes the charge per volt that a steered output gives the held folding
   nodes beyond the Miller capacitance (``held.sp``, 1 V of AC on the output
   held at vdd/2 with the input at 0.2 V or vdd-0.2 V): 2.88 and 2.92 pF
   against 2.66 pF, 0.27 and 0.26 pF per volt of tail at tt where the tails'
   own capacitance at rest read 0.83 and 0.62 pF, since it counted the gate
   capacitance of the input devices that move with the tail. At tt
   ``model_agreement`` reads 12.9% (rise 1.12 against 1.28 us, fall 1.62
   against 1.54 us) and ``model_lines`` 12.0% (edges -8.2, +1.2, -12.0 and
   +1.3%).

``model/update_params.sh`` regenerated all five corners. It first stopped at
ff_hot: the two pull sweeps' first points, both at the gates' rest, differ
there by 0.5 nA of 1.3 mA, the solver's precision, so the bench now checks
them against 1e-5 of the sweeps' range. At the other corners, which the rows
do not judge, the model's large-panel settling differs by 8.2 to 22.9%
(ff_hot, both edges early) and the lines by 7.4 to 22.6%; before, the
settle edges differed by 16.6 to 23.9%. The model's own settling meets the
``model_*`` rows at every corner (1.87 us large, ss_cold fall; 1.68 us
small, ss_hot fall).

``.ci/run`` on a clean clone with an empty HOME, eight cores, on this model
took about 2,830 s: pytest 394 passed, then ``signoff run`` of
``signoff/slice_cells.toml`` 651 s, ``signoff/decoder.toml`` 487 s,
``signoff/boost.toml`` 143 s, ``signoff/layout.toml`` 21 s and
``signoff/nipslew.toml`` 1,812 s (all SIGNOFF PASS; its spec rows 1,161 s
and its two faults 651 s), and ``signoff/slice.toml`` 2,710 s (SIGNOFF OPEN
with its three pending rows, figures unchanged). The next clean-clone run,
with the model bench's two testbenches sharing one runner and the same
figures, took about 3,550 s: ``signoff/slice_cells.toml`` 932 s,
``signoff/decoder.toml`` 689 s, ``signoff/boost.toml`` 178 s,
``signoff/layout.toml`` 32 s, ``signoff/nipslew.toml`` 2,314 s (spec rows
1,491 s, faults 823 s) and ``signoff/slice.toml`` 3,372 s, with the same
verdicts; the spread is the machine's. The model bench now runs the lines
deck and ``tb_lines.sv`` at every corner as well, in the main run and under
the limiter fault. A third run, with the lines' static outputs read through
``nipslew.settle``, took about 3,480 s (pytest 395 passed;
``signoff/nipslew.toml`` 2,295 s, ``signoff/slice.toml`` 3,290 s) with the
same verdicts. CI stays over the 30 minutes it aims at; this is open.
