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
outputs, pu and pd, drive the gates of an 80 um pMOS and a 40 um nMOS output
device. A floating class-AB source between pu and pd, biased by replicas in
the bias block, sets the rest current of the drivers. Two Miller capacitors
with lead resistors close the loop from out to the cascode sources. The tail
boost reads one finger of each driver, subtracts a fixed current, limits the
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
mismatch samples.

=================================================  =====  =======  =======  =======  =====
Parameter                                          Limit  Minimum  Typical  Maximum  Unit
=================================================  =====  =======  =======  =======  =====
99.9% settling, large panel, rising                5.0    1.19     1.48     2.82     us
99.9% settling, large panel, falling               5.0    1.23     1.42     1.53     us
99.9% settling, small panel, rising                2.0    1.01     1.11     1.80     us
99.9% settling, small panel, falling               2.0    0.80     1.03     1.19     us
Quiescent current, large-panel mode (tt only)      16     \-       15.3     \-       uA
Quiescent current, small-panel mode (tt only)      40     \-       38.1     \-       uA
Input offset sigma at 0.3 V                        3.0    1.65     1.94     2.01     mV
Input offset sigma at vdd/2                        3.0    1.05     1.18     1.19     mV
Input offset sigma at vdd-0.3 V                    3.0    1.47     1.66     1.71     mV
Unity-gain phase margin, five common modes         45     50.5     56.8     \-       deg
Open-loop DC gain, five common modes               72     78.6     90.8     \-       dB
Rest current change across full-swing edges        10     \-       0.26     0.27     %
Output error 20 us after power-up                  10     \-       0.03     0.09     mV
Line-end error after full-swing edges              10     \-       0.43     0.58     mV
Error late in each line (tail)                     0.05   \-       0.064    0.100    %
=================================================  =====  =======  =======  =======  =====

The tail row is not met: after a rising edge into the large ladder the output
stays up to 4.1 mV above its input while the ladder's slow mode still draws
current (design notes, output tail after a rising edge).

Supply rejection
----------------

Rejection of a ripple on vdd at the output, follower at vdd/2 (``psrr``
bench of ``signoff run signoff/nipslew.toml``, extracted). The ladder
changes it by less than 0.05 dB. The specification sets no limit; the
project's stretch row asks 60 dB at 1 kHz.

=========  ====================  ====================
Corner     1 kHz, large / small  100 kHz, large / small
=========  ====================  ====================
tt         67.9 / 75.0 dB        28.0 / 35.1 dB
ss_cold    68.4 / 75.5 dB        28.5 / 35.6 dB
ss_hot     65.5 / 72.8 dB        25.7 / 32.9 dB
ff_cold    70.7 / 77.5 dB        30.8 / 37.5 dB
ff_hot     67.7 / 74.7 dB        27.8 / 34.8 dB
=========  ====================  ====================

.. image:: nipslew_psrr.png

Rest current
------------

The rest current spreads over mismatch with the driver currents that the
class-AB loops set, replica against driver. The boost adds nothing to it at
rest: its summed remainder is at most 0.0088 uA in any of 30 samples in
either mode at each of the five locked corners and five input levels, at
ff_cold in large mode (1.2e-8 uA at tt, 2.1e-5 uA at ff_hot, 4.5e-7 uA at
ss_hot, 8.2e-13 uA at ss_cold), from ``signoff run signoff/boost.toml`` on
the schematic, 300 runs. That is against a static total of 15.3 uA in large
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

The drawn cell is 255 x 137 um (34,942 um2), with the bias and summing
stage in the upper row, the input stage, tail boost, output stage and the
summing stage's floating source in the lower row, and the block
interconnect in one channel between them. It passes Magic and KLayout DRC
and netgen LVS.

.. image:: nipslew_layout.png

Real-number model
-----------------

``model/nipslew.sv`` models one buffer with its five-section ladder in one
module, for chip simulation in Verilator or Icarus. The buffer drives a
current into the first section, so the ladder loads it back. The model
covers the output stage's class-AB law clipped at the peak currents, the
boost, the slew current against input difference, a two-pole loop, the
drivers' gate charge, the tail node's charge and the input offset (nominal
plus one seeded draw from the measured sigma). The parameters of every
locked corner are in ``model/params``; ``model/README.md`` gives the
equations. Against the transistors (extracted, large mode, large ladder)
its large-panel settling differs by 11.6% at tt, the row the specification
sets, and by 13 to 49% at the other corners (``model`` bench of ``signoff
run signoff/nipslew.toml``; model figures below).

=========  ==========  ==========  ==========  ==========  ==========
Corner     large rise  large fall  small rise  small fall  error
=========  ==========  ==========  ==========  ==========  ==========
tt         1.39 us     1.59 us     1.52 us     1.22 us     11.6%
ss_cold    1.54 us     1.87 us     1.67 us     1.46 us     27.8%
ss_hot     1.43 us     1.52 us     1.77 us     1.52 us     49.4%
ff_cold    1.30 us     1.40 us     1.26 us     0.90 us     13.4%
ff_hot     1.26 us     1.37 us     1.36 us     1.28 us     13.0%
=========  ==========  ==========  ==========  ==========  ==========

The model leaves out the fast start of each edge, when the tail node jumps
with the input, and the overshoot of about 13 mV at the end of the large
rising edge at tt. At ss_hot the transistors' tail after the rising edge
stays near the edge of the band for 1.4 us longer than the model's. In small
mode at tt the model settles 37% (rise) and 19% (fall) later than the
transistors; the bench compares large mode alone. The offset
sigma comes from eight mismatch samples. Noise, the supply, the reference
current and the mode pin's transitions are not modelled.

Application notes
-----------------

Reference current
   Feed iref from a current source into the pin, 1.0 uA for every buffer. The
   pin sits one nMOS gate-source voltage above vss (about 1 V). Every bias
   current and the rest current follow iref: in large mode the rest current
   is 13.8, 15.3 and 16.8 uA at 0.9, 1.0 and 1.1 uA at tt (``make
   crossings``, extracted).

Panel mode
   Drive small to vdd for the small panel and to vss for the large panel. In
   small mode the bias currents rise 2.5 times, for the faster settling that
   the 2.0 us limit asks, and the rest current rises to 38.1 uA at tt
   (extracted). The boost
   limiters take their bias from iref alone, so the limit does not grow in
   small mode.

Open mode pin
   A pull-down of about 50 nA holds an open small pin low, so the buffer runs
   in large mode, with the same rest current and settling as with the pin
   driven low (crossing ``tt_small_open``: 15.3 uA, large-panel rise 1.48 us).

Load range
   The settling figures cover the two ladders above, driven at the pin.
   Both ladders keep the phase margin above 45 deg in either mode. Other
   loads were not simulated.
