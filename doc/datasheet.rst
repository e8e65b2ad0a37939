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
99.9% settling, large panel, rising                5.0    1.00     1.20     1.35     us
99.9% settling, large panel, falling               5.0    1.28     1.51     1.66     us
99.9% settling, small panel, rising                2.0    0.89     1.03     1.16     us
99.9% settling, small panel, falling               2.0    1.02     1.02     1.25     us
Quiescent current, large-panel mode (tt only)      16     \-       13.6     \-       uA
Quiescent current, small-panel mode (tt only)      40     \-       33.3     \-       uA
Input offset sigma at 0.3 V                        3.0    2.34     2.39     2.48     mV
Input offset sigma at vdd/2                        3.0    1.10     1.12     1.15     mV
Input offset sigma at vdd-0.3 V                    3.0    1.42     1.47     1.52     mV
Unity-gain phase margin, five common modes         45     53.4     59.9     \-       deg
Open-loop DC gain, five common modes               72     76.7     89.0     \-       dB
Rest current change across full-swing edges        10     \-       0.33     0.34     %
Output error 20 us after power-up                  10     \-       0.04     0.13     mV
Line-end error after full-swing edges              10     \-       0.41     0.62     mV
Error late in each line (tail)                     0.05   \-       0.028    0.047    %
=================================================  =====  =======  =======  =======  =====

The tail row, the largest error from 2.5 us after each edge to the end of
its line, has the least margin: 0.047% at ss_hot in small mode with the
large ladder (design notes, output tail after a rising edge).

Supply rejection
----------------

Rejection of a ripple on vdd at the output, follower at vdd/2 (``psrr``
bench of ``signoff run signoff/nipslew.toml``, extracted). The ladder
changes it by less than 0.05 dB. The specification sets no limit; the
project's stretch row asks 60 dB at 1 kHz.

=========  ====================  ====================
Corner     1 kHz, large / small  100 kHz, large / small
=========  ====================  ====================
tt         68.1 / 75.5 dB        28.3 / 35.6 dB
ss_cold    68.6 / 76.1 dB        28.7 / 36.2 dB
ss_hot     65.7 / 73.3 dB        25.8 / 33.4 dB
ff_cold    70.9 / 78.0 dB        31.0 / 38.1 dB
ff_hot     67.9 / 75.2 dB        28.0 / 35.3 dB
=========  ====================  ====================

.. image:: nipslew_psrr.png

Rest current
------------

The rest current spreads over mismatch with the driver currents that the
class-AB loops set, replica against driver. The boost adds nothing to it at
rest: its summed remainder is at most 0.0053 uA in any of 30 samples in
either mode at each of the five locked corners and five input levels, at
ff_cold in large mode (8.3e-9 uA at tt, 5.0e-5 uA at ff_hot, 1.4e-7 uA at
ss_hot, 1.3e-12 uA at ss_cold), from ``signoff run signoff/boost.toml`` on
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
its large-panel settling differs by 11.9% at tt, the row the specification
sets, and by 17 to 32% at the other corners (``model`` bench of ``signoff
run signoff/nipslew.toml``; model figures below).

=========  ==========  ==========  ==========  ==========  ==========
Corner     large rise  large fall  small rise  small fall  error
=========  ==========  ==========  ==========  ==========  ==========
tt         1.09 us     1.69 us     1.06 us     1.35 us     11.9%
ss_cold    1.19 us     2.01 us     1.06 us     1.58 us     31.9%
ss_hot     1.08 us     1.61 us     1.17 us     1.69 us     20.3%
ff_cold    1.04 us     1.50 us     0.94 us     1.18 us     17.4%
ff_hot     0.97 us     1.45 us     1.08 us     1.44 us     19.5%
=========  ==========  ==========  ==========  ==========  ==========

The model leaves out the fast start of each edge, when the tail node jumps
with the input, and the overshoot of about 15 mV at the end of the large
rising edge at tt, where the pMOS driver leaves triode near vdd-0.2 V. At
tt it settles the large-panel rise 9% earlier and the fall 12% later than
the transistors, and in small mode 3% (rise) and 32% (fall) later; the
bench compares large mode alone. The offset
sigma comes from eight mismatch samples. Noise, the supply, the reference
current and the mode pin's transitions are not modelled.

Application notes
-----------------

Reference current
   Feed iref from a current source into the pin, 1.0 uA for every buffer. The
   pin sits one nMOS gate-source voltage above vss (about 1 V). Every bias
   current and the rest current follow iref: in large mode the rest current
   is 12.3, 13.6 and 14.9 uA at 0.9, 1.0 and 1.1 uA at tt (``make
   crossings``, extracted).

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
   driven low (crossing ``tt_small_open``: 13.6 uA, large-panel rise 1.20 us).

Load range
   The settling figures cover the two ladders above, driven at the pin.
   Both ladders keep the phase margin above 45 deg in either mode. Other
   loads were not simulated.
