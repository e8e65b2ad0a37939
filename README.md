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
basis: `signoff run signoff/nipslew.toml` on the drawn buffer strip,
extracted by Magic with its wiring capacitance (`parasitics = "c"`). The schematic
column comes from `make schematic`, the same benches on the schematic with
estimated wire loads (`ip/nipslew_wires.spice`), same circuit. That run ends
SIGNOFF FAIL on the model's rows alone, which compare the schematic's
derived parameters and settling with the committed files of the extracted
strip, so the column leaves them out. The extracted run of the buffer ends
SIGNOFF PASS.

| Row | Limit | Schematic | Where | Extracted | Where |
|---|---|---|---|---|---|
| 99.9% settling, large panel, rising | 5.0 us | 1.32 us | ss_hot | 1.46 us | ss_hot |
| 99.9% settling, large panel, falling | 5.0 us | 1.55 us | ss_hot | 1.73 us | ss_hot |
| 99.9% settling, small panel, rising | 2.0 us | 1.11 us | ss_hot | 1.25 us | ss_hot |
| 99.9% settling, small panel, falling | 2.0 us | 1.24 us | ss_cold | 1.36 us | ss_hot |
| quiescent current, large panel | 16 uA | 13.6 uA | tt | 13.6 uA | tt |
| quiescent current, small panel | 40 uA | 33.3 uA | tt | 33.3 uA | tt |
| offset sigma at 0.3 V, 30 samples | 3.0 mV | 2.93 mV | ff_hot | 1.78 mV | ff_hot |
| offset sigma at vdd/2, 30 samples | 3.0 mV | 1.41 mV | ff_hot | 0.85 mV | ff_hot |
| offset sigma at vdd-0.3 V, 30 samples | 3.0 mV | 1.89 mV | ff_hot | 1.38 mV | ss_hot |
| unity-gain phase margin at every unity crossing, five common modes | 45 deg | 54.8 deg | ff_hot, large mode, small ladder | 61.8 deg | ff_hot, large mode, small ladder |
| open-loop DC gain, five common modes | 72 dB | 76.2 dB | ff_hot, small mode | 76.7 dB | ff_hot, small mode |
| rest current change across edges | 10% | 0.38% | ff_cold | 0.39% | ss_cold |
| output error 20 us after power-up | 10 mV | 0.14 mV | ff_hot, small mode | 0.13 mV | ff_hot, small mode |
| line-end error, twelve-line pattern | 10 mV | 0.40 mV | tt | 0.43 mV | tt |
| line-end error after full-swing edges | 10 mV | 0.61 mV | ff_hot, small mode | 0.62 mV | ff_hot, small mode |
| model against transistors, large-panel settling | 15% | | | 12.9% | tt |
| partial fall to 2.0 V, large panel (project row) | 5.0 us | 1.33 us | ss_hot | 1.40 us | ss_cold |
| partial rise from 2.0 V, large panel (project row) | 5.0 us | 0.99 us | ss_cold | 1.28 us | ss_hot |
| partial fall to 2.0 V, small panel (project row) | 2.0 us | 0.83 us | ss_cold | 0.93 us | ss_cold |
| partial rise from 2.0 V, small panel (project row) | 2.0 us | 0.96 us | ss_hot | 1.18 us | ss_hot |
| settling over 30 mismatch samples, large panel, rising (project row) | 5.0 us | 3.41 us | ss_hot | 1.65 us | ss_hot |
| settling over 30 mismatch samples, large panel, falling (project row) | 5.0 us | 2.78 us | ss_hot | 3.05 us | ss_hot |
| tail after each edge (project row) | 0.05% | 0.041% | ss_hot, small mode, large ladder | 0.049% | ss_hot, small mode, large ladder |
| negative dc gain points (project row) | 0 | 0 | | 0 | |
| boost remainder at rest, 30 samples (project row) | 0.5 uA | 0.12 uA | ff_cold, large mode | schematic row | |
| model against transistors, worst edge of four alternating lines (project row) | 15% | | | 12.0% | tt |
| model's settling, large panel, rise and fall (project rows) | 5.0 us | | | 1.87 us | ss_cold, fall |
| model's settling, small panel, rise and fall (project rows) | 2.0 us | | | 1.68 us | ss_hot, fall |
| model parameters against the committed files (project row) | 1% | | | 0% | every corner |
| model, Verilator against Icarus (project row) | 1% | | | 0% | every corner |
| supply rejection at 1 kHz (stretch project row) | 60 dB | | | 65.8 dB | ss_hot, large mode |

The model rows come from the command bench `model`, which characterises the
extracted buffer at each corner, runs `model/nipslew.sv` in Verilator and
Icarus and compares it with the transistors: on the settle bench's two edges
(the specification's row) and over four alternating full-swing lines from
rest at 0.2 V, where each fall follows a line at the top (`model_lines`).
Both rows judge tt; at the other corners the model differs from the
transistors by 8.2 to 22.9% and 7.4 to 22.6% (datasheet, real-number
model). The stretch rows on the
extracted buffer: large-panel settling within 3.5 us is met (1.46 and
1.73 us); the 1.5 mV offset sigma is met at vdd/2 (0.85 mV) and vdd-0.3 V
(1.38 mV, ss_hot) and missed at 0.3 V (1.78 mV, ff_hot). These 30-sample
sigmas move by up to 40% when a device is added, because the extracted
netlist's order sets which random number each device draws: with 100
samples at tt and seeds 1 and 2 the sigma at 0.3 V reads 2.47 and 2.80 mV
(design notes, loop with hiz high). The settling rows are those of the
nominal buffer. Over mismatch, every one of the 30 samples at every corner
settles within 5.0 us in large mode with the large ladder (the two sample
rows), each against its own static output, so that its offset counts only
in the offset rows (design notes, settling over mismatch); small-panel
settling is not run over mismatch. The tail row has the least margin
(design notes, output tail after a rising edge). The boost remainder probes
devices by name and runs on the schematic alone (`signoff/boost.toml`). What is not
built or not met yet is listed in `signoff/pending`, which CI prints.
`doc/design_notes.rst` keeps the failures met on the way, the attempts on
the rows still missed, and the crossings.

The datasheet, with the pins, operating conditions, minimum, typical and
maximum figures, curves and application notes, is `doc/datasheet.rst`.

### Layout

![buffer strip](doc/nipslew_layout.png)

The buffer is drawn as one strip of the 31 um channel pitch (`layout/nipslew.py`,
one klayout.db script; the picture is turned on its side, the strip's bottom
edge at the left), so that buffers abut side by side across a column array.
From the supply rails at the bottom up: the output snubber (its 3 pF MIM
capacitor and its resistor), the drivers and their sense fingers, the bottom mirror in common centroid, the floating class-AB pair
and the summing stage's floating source in isolated p-wells over deep
n-wells, the cascodes, the upper vdd well (with the boost's copies into
the top folding nodes as four rows of series chains), the bias nMOS and
replicas, and
both input pairs as two-row common-centroid quads under the two MIM Miller
capacitors. Each net runs on one vertical met3 trunk. The 47 long fingers
that no longer fit across the strip are turned on their side in four
bands. `signoff run signoff/layout.toml` checks the cell alone: Magic and
KLayout DRC, netgen LVS (104 devices, 7 ports), capacitance extraction, one settling
row and a layout fault. The strip misses the 5,000 um2 target by 85%, a
third of its area being MIM capacitors.

Every drawn cell, read from the GDS that `make gds` writes:

| Cell | Script | Width | Height | Area | Checked in |
|---|---|---|---|---|---|
| nipslew (buffer strip) | `layout/nipslew.py` | 31.00 um | 298.67 um | 9,259 um2 | `signoff/layout.toml`, `signoff/nipslew.toml` |
| decoder_p, decoder_n | `layout/decoder.py` | 31.00 um | 825.875 um | 25,602 um2 each | `signoff/decoder.toml` |
| gamma_string | `layout/gamma_string.py` | 40.38 um | 784.40 um | 31,674 um2 | `signoff/slice_cells.toml` |
| polarity_switch (two 31 um halves) | `layout/polarity_switch.py` | 62.00 um | 68.95 um | 4,275 um2 | `signoff/slice_cells.toml` |
| nipslew_pair (the drawn slice) | `layout/nipslew_pair.py` | 160.76 um | 1229.50 um | 197,654 um2 | `signoff/slice_cells.toml` |

A column strip (decoder, buffer and half of the polarity switch) is 31 um
wide and 1,230 um tall in the slice; the strings, drawn once a polarity,
sit beside the two strips with their supply spines.

## The two-column slice

A source driver repeats one pair of columns across the chip. In dot
inversion the two columns of a pair always carry opposite polarities and
swap every line, so a pair needs one positive and one negative data path.
`nipslew_pair` holds exactly that: a positive and a negative 8-bit
resistor-string DAC (a gamma string and a decoder tree each), one nipslew
buffer behind each decoder, and the polarity switch that gives column a the
positive path and column b the negative path in one line and the reverse
in the next. A share gate can join the two columns at the start of a line,
while both buffers are disconnected, so that part of each column's swing
comes from its neighbour instead of the supply.

```
   gp0..gp8                                       gn0..gn8
      |                                              |
 +----v-----------+ 256 taps           256 taps +----v-----------+
 | gamma_string   |------+               +------| gamma_string   |
 | (positive)     |      |               |      | (negative)     |
 +----------------+  +---v---------+ +---v---------+  +----------+
          dp0..dp7 ->| decoder_p   | | decoder_n   |<- dn0..dn7
                     | pMOS tree   | | nMOS tree   |
                     +---+---------+ +---+---------+
                         | vinp          | vinn
                     +---v----+      +---v----+
           iref_p -->|nipslew |      |nipslew |<-- iref_n      small -> both
                     +-+----+-+      +-+----+-+
                  outp |    ^ fbp  outn|    ^ fbn
                     +-v----+----------v----+-+
     pol, hiz, share ->|   polarity_switch     |
                     +---+---------------+----+
                         | col_a         | col_b
```

Each buffer closes its loop at the column it drives, through a sense gate
beside its column gate, so the column gate's resistance is inside the loop
and the ladder current through it leaves no error at the pin. While hiz is
high a local feedback gate closes each buffer on its own output, with no
ladder on it; the snubber on each buffer's output keeps that loop at one
unity crossing with at least 82.6 deg of margin, at the locked corners, at
the four supply and temperature crossings of `make crossings` and over 30
mismatch samples at ss, 5.5 V and -30 C, extracted (design notes, loop with
hiz high). The gate drivers interlock the share gate against every column
gate and break before make, so no timing of the pins can join outp to outn or a buffer to
a sharing pair.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 4.5 to 5.5 V, ground |
| iref_p, iref_n | input | 1.0 uA into each buffer's reference pin |
| small | input | panel mode of both buffers, as on nipslew |
| gp0..gp8 | input | positive gamma references at codes 0, 32, ..., 224 and 255; gp0 nearest vdd/2 |
| gn0..gn8 | input | negative gamma references at the same codes; gn0 nearest vdd/2 |
| dp0..dp7, dn0..dn7 | input | codes of the positive and negative paths, 5 V levels, LSB first |
| pol | input | low: the positive path drives col_a and the negative path col_b; high: the reverse |
| hiz | input | high: every column gate open, each buffer follows itself |
| share | input | high: col_a and col_b joined, allowed only while hiz is high |
| col_a, col_b | output | the two column pins |

A code k gives the same distance from vdd/2 on either side, so a gray level
keeps its brightness when its column changes polarity. The benches set the
references on a straight line from vdd/2 + 0.1 V (code 0) to vdd - 0.2 V
(code 255), and the mirror image below vdd/2, each through 0.25 Ohm, a
twentieth of the string's 6 Ohm unit at its low corner, as a chip's gamma
buffers would drive them. One LSB is (vdd/2 - 0.3 V)/255, 8.6 mV at 5.0 V.

Each 7.4 us line starts with hiz high for a window: 100 ns in plain mode,
only to break before make, and in share mode 1.0 us in large mode and
0.25 us in small mode, with share high inside it. New codes arrive at the
line start, pol toggles inside the window, and at its end share falls
first, then hiz. Settling counts from the line start, so the window is part
of the 5.0 and 2.0 us.

### Results of the slice

Every row runs at the five locked corners unless it names fewer, worst case
over the corners and the combinations each row names. The extracted column
is `signoff run signoff/slice.toml` with every block drawn: both buffer
strips, both decoder strips, both gamma strings and the polarity switch,
each extracted by Magic with its wiring capacitance (the strings with
their wires' resistance too), while the wiring of the top cell that joins
them is not simulated (design notes, drawn slice). The figures are those
of the clean-clone run of `.ci/run` (design notes, CI time). The schematic
column is the last run before the blocks were drawn: the buffers extracted
from the two-row layout and the other blocks on their schematics with
estimated wire loads. The rows are the project's own; the run is OPEN, with
the misses in `signoff/pending`.

| Row | Limit | Schematic blocks | Where | Extracted | Where |
|---|---|---|---|---|---|
| 99.9% settling of both columns from the line start, large panel, plain and share mode | 5.0 us | 2.19 us | ff_cold, share mode | 1.74 us | ss_hot, share mode |
| the same, small panel | 2.0 us | 1.01 us | ss_cold, share mode | 1.10 us | ss_cold, share mode |
| phase margin at every unity crossing, through the column and sense gates with both ladders in both modes, and on the local gate with hiz high | 45 deg | 53.9 deg (first crossing alone) | ff_hot, large mode, small ladder | 61.3 deg (83.2 deg with hiz high, one crossing in every case) | ff_hot, large mode, small ladder |
| INL of both strings | 0.5 LSB | 0.038 LSB | ff_cold | 0.110 LSB | ff_cold |
| DNL of both strings | 0.25 LSB | 0.0012 LSB | ff_cold | 0.110 LSB | ff_cold |
| pin minus selected tap, walked codes and codes 0 and 255 | 0.25 LSB | 0.014 LSB | ff_hot | 0.014 LSB | ff_hot |
| buffer input within 0.1 LSB, 480 paths on one tap, large panel | 1.0 us | 1.16 us (missed) | ss_cold | 1.46 us (missed) | ss_cold |
| the same, small panel | 0.3 us | 0.69 us (missed) | ss_cold | 0.87 us (missed) | ss_cold |
| sigma of the pin error, positive path, codes 0, 128 and 255 (30 samples) | 3.0 mV | 1.48, 1.57, 1.90 mV | ss_hot, ss_cold, ss_hot | 1.07, 1.29, 1.69 mV | ff_hot, ss_cold, ff_hot |
| the same, negative path | 3.0 mV | 1.63, 2.84, 3.05 mV (code 255 missed) | ff_hot, ss_cold, ff_hot | 1.19, 2.42, 2.52 mV | ff_hot, ss_cold, ff_hot |
| mean of a column's two polarities against vdd/2, code 128 | 1 mV | 0.15 mV | ff_hot | 0.19 mV | ff_hot |
| supply charge above rest, share over plain mode, white pattern, large panel | 72% | 71.7% | tt only | 71.7% | tt only |
| the same, small panel | 55% | 54.7% | tt only | 55.05% (missed) | tt only |
| line-end error, twelve lines of random codes, share mode, large panel | 0.5 LSB | 0.085 LSB | tt only | 0.084 LSB | tt only |

The drawn cells alone, each in its own configuration of kind analog with
DRC, LVS and extraction (`signoff run signoff/decoder.toml` and `signoff
run signoff/slice_cells.toml` in the clean-clone run of `.ci/run`, both
SIGNOFF PASS):

| Row | Cell | Limit | Figure | Where |
|---|---|---|---|---|
| time constant of a path at code 0, positive tree, on a buffer input | decoder_p | 40 ns | 14.6 ns | ss_hot |
| the same, negative tree | decoder_n | 40 ns | 7.2 ns | ss_hot |
| INL of both strings alone, extracted with their wires' resistance | gamma_string | 0.5 LSB | 0.110 LSB | ff_cold |
| on-resistance of the worst column gate, mid-range of its side | polarity_switch | 150 Ohm | 117 Ohm | ss_hot |
| pin minus reference at code 128 of both sides, both polarities | nipslew_pair | 0.25 LSB | 0.023 LSB | ff_hot |
| walked codes at which a decoder's output is more than 0.5 LSB from its tap | decoder_p, decoder_n | 0 codes | 0 codes | every corner |

![drawn slice](doc/nipslew_pair_layout.png)

The drawn slice `nipslew_pair` (`layout/nipslew_pair.py`; the picture is
turned on its side, the polarity switch at the left): the switch at the
bottom, a buffer strip over each half of it, a decoder strip over each
buffer, and the positive gamma string beside the left strip and the
negative one beside the right, with the other polarity's 256 tap lines
drawn across each strip, as a column array needs them.

The buffer input misses its crowd rows although the tap settles in about
0.2 us: as the buffer ends its slew its input pairs draw their rebalancing
charge through the decoder path (design notes, buffer input at the end of
the slew). The small panel's charge ratio misses by 0.05 points on the
drawn slice; share gates twice as wide meet it with the switch on its
schematic, and are not drawn yet (design notes, extracted slice). The INL
and DNL of 0.11 LSB on the drawn strings lie in the
last step, between tap 254 and the code-255 reference, whose strap
carries the whole string current (design notes, gamma string). The
twelve-line run at every corner and every code of both paths at the pins
are runs of `make sweeps`, outside CI, recorded in the design notes (with
the blocks on their schematics). The planted circuit fault
`tests/faults/swapped_decoder_levels.patch` (two decoder levels on each
other's bit, in the schematic and the layout script) is caught on the
decoder strip alone at the walked codes (`decoder_p_map` in
`signoff/decoder.toml`: four wrong codes at tt), and the layout fault
`tests/faults/tap_on_neighbour.patch` (a tap line landing on its
neighbour's switch) by LVS of the decoder strip.

## Use

Two commands do the set-up and the work on a machine with ngspice,
Verilator, Icarus Verilog, the `signoff` sign-off command, the sky130A PDK
under `PDK_ROOT` and a `python3`. Both first run `make setup`, which makes a
virtual environment in `build/venv` from the system's `python3` (installing
Debian's python3-venv where it is missing) and installs `requirements.txt`
into it; every target then runs that environment's Python, so a
distribution's python3, which refuses a system-wide pip install, is enough.
The GDS is written by `PYTHON_EXE` where it is set (or `LAYOUT_PYTHON`),
else by the environment's klayout module:

```
make run     # the settle bench at the typical corner, printing its figures
make test    # pytest, the GDS of every drawn cell, then signoff run on each configuration, three at a time
```

`make schematic`, `make crossings` and `make sweeps` are runs outside CI
for the design notes: the buffer's schematic at the locked corners, the
buffer at the cases outside them (and with no ladder) and each buffer's loop
in the slice with hiz high at the supply and temperature crossings over
mismatch samples, and the slice's long runs (every code of
both paths at the pins, and the twelve-line function run at every corner).
`make plots` redraws the datasheet's curves from the last `signoff run`, and
`model/update_params.sh` regenerates the model's committed parameters.

`signoff` is a tool the project needs and does not contain. Only a run that
ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

## Files

| Folder | Contents |
|---|---|
| ip/ | the top cell `nipslew.spice` (includes its blocks, used for LVS), one file for each block, `nipslew_wires.spice` with the estimated wire loads for schematic simulation; the slice's `polarity_switch.spice` (hand-written) and `nipslew_pair.spice`, `gamma_string.spice`, `decoder_p.spice` and `decoder_n.spice`, typed out by `slice_netlists.py` |
| model/ | the real-number SystemVerilog model (`nipslew.sv`, its testbenches `tb_nipslew.sv` and `tb_lines.sv` and its edge meter), the command bench `model` with its characterisation decks, the generated parameters of each locked corner |
| layout/ | one klayout.db script a drawn cell: `nipslew.py` (the buffer strip), `decoder.py` (both decoder strips), `gamma_string.py`, `polarity_switch.py` and `nipslew_pair.py` (the drawn slice, placing the others); `kit.py` with the kit's layers and device primitives; `picture.py` for the layout PNGs |
| crossings/ | the configurations of `make crossings`, the once-only runs outside the locked corners, of the buffer and of the slice |
| sweeps/ | the configuration of `make sweeps`, the slice's runs too long for CI |
| benches/ | ngspice testbenches, the five-section panel ladder and the gamma references; `slice_dac.sp`, `slice_crowd.sp`, `decoder_path.sp` and `nipslew_pair_open.spice` are typed out by `ip/slice_netlists.py`, `slice_function_codes.spice` by `slice_function_codes.py`; `string_inl.sp`, `switch_on.sp` and `pair_pin.sp` judge the drawn cells alone |
| nipslew/ | Python measurements of settling, slew rate, offset, loop margins, quiescent current, supply rejection, and of the slice's settling, margins, DAC linearity (of the slice and of the drawn strings alone), tap settling, pin deviation, balance and charge |
| tests/ | pytest for the measurements, `cases/` written here, `faults/` planted circuit and layout faults |
| signoff/ | `nipslew.toml` (every locked row), `layout.toml` (DRC, LVS, a row and the layout fault on the buffer strip), `boost.toml` (boost remainder at rest, schematic), `decoder.toml` (DRC, LVS and a row on each decoder strip, the slice's layout fault), `slice_cells.toml` (DRC, LVS and a row on the gamma string, the polarity switch and the drawn slice), `slice.toml` (the two-column slice on its extracted leaves), the copy of the locked limits, the pending list |
| doc/ | datasheet, design review table, design notes, the plots and `plots/`, the scripts that draw them |
