nipslew column buffer
=====================

nipslew is a rail-to-rail class-AB output buffer for one column of a TFT-LCD
source driver, built on the SKY130 5 V devices (``nfet_g5v0d10v5`` and
``pfet_g5v0d10v5``). It is used as a unity-gain follower. Each line period it
settles a full-swing step into the column line, modelled as a five-section RC
ladder, and between steps it draws a static current small enough to repeat in
every column. An adaptive tail boost senses the output current and copies a
fraction of it into the input tails and the top folding nodes, so the slew
current is there only while the output current is large.

Block diagram
-------------

::

               iref   small
                 |      |
             +---v------v---+  vbn vbp vcn vcp vabp vabn vlimp vsubn vsubp
             |     bias     |-------------------------------------------+
             +--------------+                                           |
     inp ---+--------------+ fa fb  +---------------+  pu  +------------v--+
     inn ---| input_stage  |------->| summing_stage |----->| output_stage  |---+--- out
            | n, p pairs,  | fc fd  | folded        |  pd  | class-AB ctrl |   |
            | tails, steer |------->| cascode, fcs  |----->| drivers, Cc   |   |
            +--^--------^--+        +---------------+      +--+--------+---+   |
               | tn     | tp                                  | pu     | pd    |
            +--+--------+------------------------------------+--------+--+    |
            |  tail_boost: sense, subtract, limit, mirror B into tn, tp,  |    |
            |  fa and fb                                                  |    |
            +-------------------------------------------------------------+    |
     inn is tied to out in the channel.

The input stage holds an n and a p differential pair, so the common mode
reaches both rails. Their currents fold into a cascode summing stage whose two
outputs, pu and pd, drive the gates of a 40 um pMOS (L = 0.8 um) and a
40 um nMOS (L = 1 um) output device. A floating class-AB source between pu and pd, biased by replicas in
the bias block, sets the rest current of the drivers. Two Miller capacitors
with lead resistors close the loop from out to the cascode sources, and an
RC snubber (3 kOhm, 3 pF) from out to vss keeps the loop stable when out has
no ladder and nothing or 1 pF on it (Application notes, load range). The
tail boost reads one finger of each driver, subtracts a fixed current, limits the
remainder and mirrors it into the tails and the top folding nodes. The
floating nMOS devices sit in p-wells of their own, which keeps their
substrate current inside the floating source.

Pins
----

=====  =========  ==========================================================
Pin    Direction  Function
=====  =========  ==========================================================
vdd    supply     4.5 to 5.5 V
vss    supply     ground and substrate
inp    input      non-inverting input, 0.2 V to vdd-0.2 V
inn    input      inverting input, tied to out in the channel
out    output     column line drive
small  input      panel mode: low or open for the large panel, high (vdd) for
                  the small panel
iref   input      1.0 uA reference current flowing into the pin
=====  =========  ==========================================================

Operating conditions
--------------------

=========================  ===================================================
Supply                     4.5 to 5.5 V
Temperature                -30 to 85 C
Reference current          1.0 uA into iref
Input and output range     0.2 V to vdd-0.2 V
Load                       five-section RC ladder: 1.7 kOhm and 60 pF a
                           section (large panel), 300 Ohm and 20 pF a section
                           (small panel)
Line period                7.4 us (settling limit 5.0 us large, 2.0 us small)
=========================  ===================================================

Specifications
--------------

Figures are the worst over the five locked corners (tt at 5.0 V and 27 C; ss
at 4.5 V, -30 C and 85 C with high resistors and capacitors; ff at 5.5 V,
-30 C and 85 C with low ones) and over the mode and load combinations each row
names, from ``signoff run signoff/nipslew.toml`` on the drawn buffer extracted
with its wiring capacitance. Minimum and maximum are over the corners, typical
is the tt figure (the worst combination at tt). Offsets are the sigma of 30
mismatch samples, which moves by up to 40% when the extracted netlist's
device order changes which random number each device draws: with 100
samples at tt and seeds 1 and 2 the sigma at 0.3 V reads 2.47 and 2.80 mV.
The settling rows are those of the nominal buffer. The two rows beneath the
large-panel ones give the worst of 30 mismatch samples at each corner, large
mode with the large ladder, each sample settling around its own static output
at the final input level: every one of the 150 samples of each edge settles
within 5.0 us. Small-panel settling is not run over mismatch.

=================================================  =====  =======  =======  =======  =====
Parameter                                          Limit  Minimum  Typical  Maximum  Unit
=================================================  =====  =======  =======  =======  =====
99.9% settling, large panel, rising                5.0    1.06     1.28     1.46     us
Same, worst of 30 mismatch samples                 5.0    1.15     1.38     1.65     us
99.9% settling, large panel, falling               5.0    1.39     1.54     1.73     us
Same, worst of 30 mismatch samples                 5.0    2.46     2.80     3.05     us
99.9% settling, small panel, rising                2.0    0.91     1.08     1.25     us
99.9% settling, small panel, falling               2.0    1.12     1.25     1.36     us
Quiescent current, large-panel mode (tt only)      16     \-       13.6     \-       uA
Quiescent current, small-panel mode (tt only)      40     \-       33.3     \-       uA
Input offset sigma at 0.3 V                        3.0    1.67     1.70     1.78     mV
Input offset sigma at vdd/2                        3.0    0.81     0.83     0.85     mV
Input offset sigma at vdd-0.3 V                    3.0    1.26     1.33     1.38     mV
Phase margin at every crossing, five common modes  45     61.8     67.5     \-       deg
Open-loop DC gain, five common modes               72     76.7     89.0     \-       dB
Rest current change across full-swing edges        10     \-       0.37     0.39     %
Output error 20 us after power-up                  10     \-       0.04     0.13     mV
Line-end error after full-swing edges              10     \-       0.36     0.62     mV
Error late in each line (tail)                     0.05   \-       0.028    0.049    %
=================================================  =====  =======  =======  =======  =====

Schematic against the drawn strip, worst over the corners (schematic with
estimated wire loads from ``make schematic``; extracted strip from
``signoff run signoff/nipslew.toml``):

=================================================  =====  =========  =========  =====
Parameter                                          Limit  Schematic  Extracted  Unit
=================================================  =====  =========  =========  =====
99.9% settling, large panel, rising                5.0    1.32       1.46       us
99.9% settling, large panel, falling               5.0    1.55       1.73       us
99.9% settling, small panel, rising                2.0    1.11       1.25       us
99.9% settling, small panel, falling               2.0    1.24       1.36       us
Input offset sigma at 0.3 V                        3.0    2.93       1.78       mV
Phase margin at every crossing, five common modes  45     54.8       61.8       deg
Open-loop DC gain, five common modes               72     76.2       76.7       dB
Error late in each line (tail)                     0.05   0.041      0.049      %
=================================================  =====  =========  =========  =====

The tail row, the largest error from 2.5 us after each edge to the end of
its line, has the least margin: 0.049% at ss_hot in small mode with the
large ladder (design notes, output tail after a rising edge and settling
over mismatch).

Supply rejection
----------------

Rejection of a ripple on vdd at the output, follower at vdd/2 (``psrr``
bench of ``signoff run signoff/nipslew.toml``, extracted). The ladder
changes it by less than 0.05 dB. The specification sets no limit; the
project's stretch row asks 60 dB at 1 kHz.

=========  ====================  ====================
Corner     1 kHz, large / small  100 kHz, large / small
=========  ====================  ====================
tt         68.2 / 75.6 dB        28.2 / 35.6 dB
ss_cold    68.7 / 76.2 dB        28.7 / 36.2 dB
ss_hot     65.8 / 73.3 dB        25.8 / 33.4 dB
ff_cold    71.0 / 78.1 dB        31.0 / 38.1 dB
ff_hot     68.0 / 75.2 dB        28.0 / 35.3 dB
=========  ====================  ====================

.. image:: nipslew_psrr.png

Rest current
------------

The rest current spreads over mismatch with the driver currents that the
class-AB loops set, replica against driver. The boost adds nothing to it at
rest: its summed remainder is at most 0.12 uA in any of 30 samples in
either mode at each of the five locked corners and five input levels, at
ff_cold in large mode (3.9e-6 uA at tt, 0.024 uA at ff_hot, 6.6e-7 uA at
ss_hot, 0.030 uA at ss_cold), from ``signoff run signoff/boost.toml`` on
the schematic, 300 runs. That is against a static total of 13.6 uA in large
mode at tt (quiescent bench of ``signoff run signoff/nipslew.toml``,
extracted).

.. image:: nipslew_rest_current.png

Curves
------

Settling of both edges in both modes at tt, with the 0.1% band:

.. image:: nipslew_settling.png

Loop gain and phase at tt for the combination with the least margin:

.. image:: nipslew_loop.png

Offset at the three common modes, 30 mismatch samples at tt:

.. image:: nipslew_offset.png

Slew current against input difference at vdd/2, transistors beside the
model:

.. image:: nipslew_slew.png

Layout
------

The buffer is drawn as one strip of the channel pitch, 31.00 x 298.67 um
(9,259 um2), so that buffers abut side by side across a column array
(``layout/nipslew.py``). From the supply rails at the bottom: the output
snubber's 24 x 62 um MIM capacitor with its resistor beside it, the drivers
with their sense fingers, the bottom mirror in common centroid, the
floating class-AB pair and the summing stage's floating source in isolated
p-wells, the cascodes, the upper vdd well with the boost mirror, the
boost's copies into the top folding nodes (four rows of series chains, the
fa and fb chains swapped in the middle rows), the top sources, tails and
bias pMOS, the bias nMOS and replicas, and both input pairs in two-row
common-centroid quads under the two 24 x 24 um MIM Miller capacitors.
Each net runs on one vertical met3 trunk. The pins: inp at the top edge
(met2); out (1 um wide), inn, iref and small at the bottom edge (met3);
vss and vdd on met1 rails across the strip. It passes
Magic and KLayout DRC and netgen LVS (``signoff run signoff/layout.toml``),
and the figures of the specification table above come from the extracted
strip.

The pictures are turned on their side, each cell's bottom edge at the
left.

.. image:: nipslew_layout.png

The buffer is one of the drawn cells of the two-column slice
``nipslew_pair``, whose column strips hold a decoder, a buffer and half of
the polarity switch each, 31 um wide:

======================  =========  ===========  =========
Cell                    Width, um  Height, um   Area, um2
======================  =========  ===========  =========
nipslew                 31.00      298.67       9,259
decoder_p, decoder_n    31.00      825.875      25,602
gamma_string            40.38      784.40       31,674
polarity_switch         62.00      68.95        4,275
nipslew_pair            160.76     1229.50      197,654
======================  =========  ===========  =========

.. image:: nipslew_pair_layout.png

Real-number model
-----------------

``model/nipslew.sv`` models one buffer with its five-section ladder in one
module, for chip simulation in Verilator or Icarus. The buffer drives a
current into the first section, so the ladder loads it back. The model
covers the output stage's class-AB law clipped at the peak currents, the
boost through its mirror node (the node's own current, capacitance and
copies against its voltage, and what the sense devices pull from it against
output current and output level), the slew current against input
difference, a two-pole loop, the drivers' gate charge, the charge of the
tail node that follows the output and the input offset (nominal plus one
seeded draw from the measured sigma). The mirror node carries its state
from one line to the next, as the transistors' does: after a line at the
top the ladder's slow tail still holds it part of the way on. The
parameters of every locked corner are in ``model/params``;
``model/README.md`` gives the equations. Against the transistors
(extracted, large mode, large ladder) its large-panel settling differs by
12.9% at tt, the row the specification sets, and by 8.2 to 22.9% at the
other corners. Over four alternating full-swing lines from rest at 0.2 V,
each edge against its own static output, the worst edge differs by 12.0%
at tt (project row ``model_lines``) and by 7.4 to 22.6% at the other
corners (``model`` bench of ``model/update_params.sh``, on the extracted
buffer strip; model figures below).

=========  ==========  ==========  ==========  ==========  ==========  ==========
Corner     large rise  large fall  small rise  small fall  error       lines
=========  ==========  ==========  ==========  ==========  ==========  ==========
tt         1.12 us     1.62 us     1.17 us     1.46 us     12.9%       12.0%
ss_cold    1.24 us     1.87 us     1.23 us     1.34 us     10.4%       11.8%
ss_hot     1.21 us     1.74 us     1.32 us     1.68 us     16.7%       16.2%
ff_cold    0.97 us     1.42 us     0.95 us     1.21 us     8.2%        7.4%
ff_hot     0.97 us     1.40 us     1.11 us     1.44 us     22.9%       22.6%
=========  ==========  ==========  ==========  ==========  ==========  ==========

The model leaves out the fast start of each edge, when the tail node that
follows the input jumps with it, and the overshoot at the end of the large
edges. It starts each edge more slowly than the transistors and then slews
faster on a rise (8.3 against 5.9 V/us at tt): it settles the large-panel
rise 12.9% earlier and the fall 5.3% later than the transistors (1.28 and
1.54 us), and at ff_hot both edges 15 to 23% earlier. The bench compares
large mode alone. The offset sigma comes from eight mismatch samples.
Noise, the supply, the reference current and the mode pin's transitions are
not modelled.

Application notes
-----------------

Reference current
   Feed iref from a current source into the pin, 1.0 uA for every buffer. The
   pin sits one nMOS gate-source voltage above vss (about 1 V). Every bias
   current and the rest current follow iref: in large mode the rest current
   is 12.3, 13.6 and 14.9 uA at 0.9, 1.0 and 1.1 uA at tt (``make
   crossings``, extracted strip).

Panel mode
   Drive small to vdd for the small panel and to vss for the large panel. In
   small mode the bias currents rise 2.5 times, for the faster settling that
   the 2.0 us limit asks, and the rest current rises to 33.3 uA at tt
   (extracted). The boost
   limiters take their bias from iref alone, so the limit does not grow in
   small mode.

Open mode pin
   A pull-down of about 50 nA holds an open small pin low, so the buffer runs
   in large mode, with the same rest current and settling as with the pin
   driven low (crossing ``tt_small_open`` on the strip: 13.6 uA, large-panel
   rise 1.28 us).

Load range
   The settling figures cover the two ladders above, driven at the pin.
   Both ladders keep the phase margin above 45 deg in either mode, read at
   every unity crossing. With no ladder, with nothing or 1 pF on out and
   the input driven through 1 Ohm or 20 kOhm, the loop crosses unity once
   with 81.7 deg at worst over the crossings of ``make crossings`` (extracted
   strip); the output snubber holds it there. A bare capacitance of 10 pF
   or 100 pF on out, with no series resistance and the input driven
   through 20 kOhm, makes the loop unstable in 40 of the 44 cases run
   there (a stiffer source was not run with such a load on the extracted
   strip). Such a load needs a series resistance like the ladder's first
   section. Other loads were not simulated.
