# nipslew

nipslew is a rail-to-rail class-AB column buffer for a TFT-LCD source driver,
built on the SKY130 5 V devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`). It is
used as a unity-gain follower that settles a full-swing step into a long RC
column line every line period, at a static current small enough to repeat for
every column. An adaptive tail boost copies a fraction of the output current
into the input tails and the top folding nodes, so the slew current is there
only while the output current is large.

The circuit is hand-written SPICE, one block a file under `ip/`:

```
            iref   small
              |      |
          +---v------v---+  vbn vbp vcn vcp vabp vabn vlimp
          |     bias     |----------------------------------+
          +--------------+                                  |
  inp ---+--------------+ fa fb  +---------------+  pu  +---v-----------+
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
```

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 4.5 to 5.5 V |
| vss | supply | ground and substrate |
| inp | input | non-inverting input, 0.2 V to vdd-0.2 V |
| inn | input | inverting input, tied to out in the channel |
| out | output | column line drive |
| small | input | panel mode: low (or open) for the large panel, high for the small panel |
| iref | input | 1.0 uA reference current flowing into the pin |

## Results

Figures are from `signoff run signoff/nipslew.toml` on the schematic with
estimated wire loads, at the five locked corners (tt; ss at 4.5 V, -30 C and
85 C; ff at 5.5 V, -30 C and 85 C). The buffer is drawn and passes DRC and
LVS, but no row is signed off on its extracted netlist yet: in large mode
the extracted buffer latches with the boost on at vdd-0.2 V (design notes,
extraction), so the extracted column is empty. Worst case over the corners
and the mode and load combinations each row names.

| Row | Limit | Worst (schematic) | Where | Extracted |
|---|---|---|---|---|
| 99.9% settling, large panel, rising | 5.0 us | 1.56 us | ss_hot | not signed off |
| 99.9% settling, large panel, falling | 5.0 us | 1.50 us | ff_hot | not signed off |
| 99.9% settling, small panel, rising | 2.0 us | 1.29 us | ss_hot | not signed off |
| 99.9% settling, small panel, falling | 2.0 us | 1.21 us | ss_hot | not signed off |
| quiescent current, large panel | 16 uA | 14.5 uA | tt | not signed off |
| quiescent current, small panel | 40 uA | 35.1 uA | tt | not signed off |
| offset sigma at 0.3 V, 30 samples | 3.0 mV | 2.39 mV | ss_hot, large panel | schematic row |
| offset sigma at vdd/2, 30 samples | 3.0 mV | 1.30 mV | ss_hot, large panel | schematic row |
| offset sigma at vdd-0.3 V, 30 samples | 3.0 mV | 2.17 mV | ss_hot, large panel | schematic row |
| unity-gain phase margin, five common modes | 45 deg | 49.4 deg | ff_hot, large panel, small ladder | not signed off |
| open-loop DC gain, five common modes | 72 dB | 74.7 dB | ff_hot, 0.2 V | not signed off |
| rest current change across edges | 10% | 0.28% | ss_cold | not signed off |
| output error 20 us after power-up | 10 mV | 0.56 mV | ff_hot | not signed off |
| line-end error, twelve-line pattern | 10 mV | 0.60 mV | tt | not signed off |
| line-end error after full-swing edges | 10 mV | 1.60 mV | ff_hot | not signed off |
| model against transistors | 15% | not built | | |
| tail after each edge (project row) | 0.05% | 0.070% (missed) | ss_hot | |
| negative dc gain points (project row) | 0 | 5 (missed) | ff_cold, ff_hot | |
| boost remainder at rest, 30 samples (project row) | 0.5 uA | 0.063 uA at tt | vdd-0.2 V | schematic row |
| partial steps to and from 2.0 V (project rows) | 5.0 and 2.0 us | 3.24 us (large rise) | ss_hot | |

The settling, quiescent, offset, margin, release, start-up and line-end
figures come from the run of the first landing on the same circuit; the
loop bench now reads five common modes, and its worst figures above come
from `signoff sim signoff/nipslew.toml loop` at each corner in this round.
The stretch rows: large-panel settling within 3.5 us is met (1.56 us), and
the 1.5 mV offset sigma is met at vdd/2 (1.30 mV) but missed at 0.3 V and
vdd-0.3 V. What is not built or not met yet is listed in `signoff/pending`,
which CI prints. `doc/design_notes.rst` keeps the failures met on the way,
the attempts on the rows still missed, and the crossings.

![layout](doc/nipslew_layout.png)

The layout (`layout/nipslew.py`, one klayout.db script) is 252 x 129 um,
32,580 um2, with the bias and summing stage in the upper row, the input
stage, tail boost and output stage in the lower row, and the block
interconnect in one channel between them.

## Use

Two commands do the set-up and the work on a machine with ngspice, the
`signoff` sign-off command, the sky130A PDK under `PDK_ROOT`, and a Python
with the klayout module in `PYTHON_EXE` (or `LAYOUT_PYTHON`):

```
make run     # the settle bench at the typical corner, printing its figures
make test    # pytest, the GDS from layout/nipslew.py, then signoff run on each configuration
```

`signoff` is a tool the project needs and does not contain. Only a run that
ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

## Files

| Folder | Contents |
|---|---|
| ip/ | the top cell `nipslew.spice` (includes its blocks, used for LVS), one file for each block, `nipslew_wires.spice` with the estimated wire loads for schematic simulation |
| layout/ | `nipslew.py`, the klayout.db script that draws the buffer, and `picture.py` for the layout PNG |
| crossings/ | the configuration of `make crossings`, the once-only runs outside the locked corners |
| benches/ | ngspice testbenches and the five-section panel ladder |
| nipslew/ | Python measurements of settling, slew rate, offset, loop margins, quiescent current |
| tests/ | pytest for the measurements, `cases/` written here, `faults/` planted circuit and layout faults |
| signoff/ | `nipslew.toml` (every locked row), `layout.toml` (DRC, LVS and a row on the drawn buffer), `boost.toml` (boost remainder at rest, schematic), the copy of the locked limits, the pending list |
| doc/ | design review table and design notes |
