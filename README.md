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

Every row runs at the five locked corners (tt; ss at 4.5 V, -30 C and 85 C;
ff at 5.5 V, -30 C and 85 C), worst case over the corners and the mode and
load combinations each row names. The extracted column is the sign-off
basis: `signoff run signoff/nipslew.toml` on the drawn buffer, extracted by
Magic with its wiring capacitance (`parasitics = "c"`). The schematic
column comes from the same benches on the schematic with estimated wire
loads (`ip/nipslew_wires.spice`): the run of the first landing, and for the
two loop rows `signoff sim signoff/nipslew.toml loop` at each corner once
the loop bench read five common modes. That schematic predates the drawn
fingers, which the schematic now carries too (about 10% more bias current,
design notes). The extracted run is OPEN, not signed off: the rows and
items in `signoff/pending` are still open.

| Row | Limit | Schematic | Where | Extracted | Where |
|---|---|---|---|---|---|
| 99.9% settling, large panel, rising | 5.0 us | 1.56 us | ss_hot | 1.52 us | ss_hot |
| 99.9% settling, large panel, falling | 5.0 us | 1.50 us | ff_hot | 1.63 us | ff_hot |
| 99.9% settling, small panel, rising | 2.0 us | 1.29 us | ss_hot | 1.30 us | ss_hot |
| 99.9% settling, small panel, falling | 2.0 us | 1.21 us | ss_hot | 1.39 us | ss_hot |
| quiescent current, large panel | 16 uA | 14.5 uA | tt | 15.1 uA | tt |
| quiescent current, small panel | 40 uA | 35.1 uA | tt | 37.5 uA | tt |
| offset sigma at 0.3 V, 30 samples | 3.0 mV | 2.39 mV | ss_hot | 1.81 mV | ff_hot |
| offset sigma at vdd/2, 30 samples | 3.0 mV | 1.30 mV | ss_hot | 0.90 mV | ss_hot |
| offset sigma at vdd-0.3 V, 30 samples | 3.0 mV | 2.17 mV | ss_hot | 1.41 mV | ss_hot |
| unity-gain phase margin, five common modes | 45 deg | 49.4 deg | ff_hot | 50.5 deg | ff_hot, large mode, small ladder |
| open-loop DC gain, five common modes | 72 dB | 74.7 dB | ff_hot, 0.2 V | 74.4 dB | ff_hot |
| rest current change across edges | 10% | 0.28% | ss_cold | 0.28% | ss_cold |
| output error 20 us after power-up | 10 mV | 0.56 mV | ff_hot | 1.68 mV | ff_hot, small mode |
| line-end error, twelve-line pattern | 10 mV | 0.60 mV | tt | 1.47 mV | tt |
| line-end error after full-swing edges | 10 mV | 1.60 mV | ff_hot | 4.23 mV | ff_hot, small mode, large ladder |
| model against transistors | 15% | not built | | not built | |
| partial fall to 2.0 V, large panel (project row) | 5.0 us | 1.18 us | ss_hot | 1.03 us | ss_cold |
| partial rise from 2.0 V, large panel (project row) | 5.0 us | 3.24 us | ss_hot | 3.74 us | ss_hot |
| partial fall to 2.0 V, small panel (project row) | 2.0 us | 0.87 us | ss_hot | 0.99 us | ss_hot |
| partial rise from 2.0 V, small panel (project row) | 2.0 us | 1.57 us | ss_hot | 1.85 us | ss_hot |
| tail after each edge (project row) | 0.05% | 0.070% (missed) | ss_hot | 0.108% (missed) | ff_hot, small mode, large ladder |
| negative dc gain points (project row) | 0 | 5 (missed) | ff_cold, ff_hot | 5 (missed) | ff_cold |
| boost remainder at rest, 30 samples (project row) | 0.5 uA | 0.073 uA | tt, 0.2 V, large mode | schematic row | |

The stretch rows on the extracted buffer: large-panel settling within
3.5 us is met (1.52 and 1.63 us); the 1.5 mV offset sigma is met at vdd/2
(0.90 mV) and vdd-0.3 V (1.41 mV) and missed at 0.3 V (1.81 mV at ff_hot).
The offset sigma is lower extracted than on the schematic because every
drawn finger is a device of its own with its own mismatch draw. The boost
remainder probes devices by name and runs on the schematic alone
(`signoff/boost.toml`). What is not built or not met yet is listed in
`signoff/pending`, which CI prints. `doc/design_notes.rst` keeps the
failures met on the way, the attempts on the rows still missed, and the
crossings.

![layout](doc/nipslew_layout.png)

The layout (`layout/nipslew.py`, one klayout.db script) is 252 x 129 um,
32,580 um2, with the bias and summing stage in the upper row, the input
stage, tail boost and output stage in the lower row, and the block
interconnect in one channel between them. `signoff run signoff/layout.toml`
checks it alone: Magic and KLayout DRC, netgen LVS (68 devices, 7 ports),
capacitance extraction and one settling row.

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
