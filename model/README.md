# nipslew real-number model

`nipslew.sv` models one buffer in unity gain together with its five-section
panel ladder. The buffer drives the first section with a current, so the
ladder loads the buffer back. The model is updated once a clock period with
a fixed step (`STEP`, 0.1 ns in the testbench), and every real is in SI units.

## Equations

With the input difference `e = inp + offset - out`, each step evaluates:

| Part | Equation |
|---|---|
| input offset | `offset = nominal + draw * sigma`, piecewise linear in `inp` between 0.3 V, vdd/2 and vdd-0.3 V |
| slew current | `slew = rest(inp, e) + boost_source * source(inp, e) + boost_sink * sink(inp, e)` |
| tail nodes | the tail node that follows the output adds `tanh(e / steer_width) * C_tail * d(tail)/dt` (sign by pair), `C_tail` being the charge that a steered output gives the folding nodes beyond the Miller capacitance, per volt of the tail |
| Miller integrator | `miller * dv = (slew + tail - leak * (v - vdd/2)) * dt - dQ_gate(i_out)` |
| second pole | `pole = second_pole * sqrt(i_out^2 + 4 Iq^2) / (2 Iq)` |
| class-AB stage | `drive = V_ab * asinh(demand / 2 Iq)`, clipped at the peak source and sink currents, `i_out = 2 Iq sinh(drive / V_ab)` |
| output demand | `demand = i_ladder + miller * (v - out) * pole` |
| boost mirror node | `C_rd(rd) * d(rd)/dt = I_own(rd) + pull(out, i_out)`: rd's own devices (its diode and the subtraction) against what the sense devices pull with the output current, read between rows of output level |
| boost | `B(rd)`, the current of rd's copies, counted as `boost_source` while `i_out >= 0` and as `boost_sink` otherwise |
| pin and ladder | `miller * d(out)/dt = i_out - i_ladder`, five R-C sections of `LADDER_R` and `LADDER_C` |

The slew tables are indexed by `inp` (rows at 0.2 V, vdd/2 and vdd-0.2 V) and
by `e` (81 points spaced evenly in `asinh(e / 20 mV)`), and are interpolated
linearly in both. The mirror node's tables hold 61 evenly spaced values of
rd from vdd-1.8 V to vdd-20 mV; the pull table 61 output currents spaced
evenly in `asinh(i / 20 uA)` up to 3 mA, in nine rows of output level (0.2,
0.4, 0.7 and 1.2 V from either rail, and vdd/2), since the driver that
carries the current leaves saturation near its rail and needs more gate,
and so more sense current, for the same output current. The mirror node
carries its state from one line to the next: after a line at the top, the
ladder's slow tail still holds rd part of the way down when the next edge
starts. The loop is two-pole: DC gain `slope / leak`, gain-bandwidth
`slope / (2 pi miller)` and a second pole that moves with the drivers'
transconductance.

## Ports and parameters

| Name | Kind | Function |
|---|---|---|
| clock | input | one update on each rising edge |
| inp | input real | non-inverting input (V) |
| out | output real | output pin (V) |
| i_out | output real | current into the first ladder section (A) |
| boost | output real | tail boost (A) |
| slew | output real | slew current into the Miller capacitors (A) |
| SMALL | parameter | 0 for the large-panel mode, 1 for the small-panel mode |
| LADDER_R, LADDER_C | parameter | one ladder section: 1700 Ohm and 60 pF (large panel), 300 Ohm and 20 pF (small panel) |
| STEP | parameter | update step (s), equal to the clock period |

The model starts at rest at vdd-0.2 V, its mirror node at rest. The
parameters of both modes come from one generated include file,
`nipslew_params.svh`, found on the include path.

## Parameters from the transistors

`python3 -m model.bench` is the command bench `model` (cell `nipslew`, in
`signoff/nipslew.toml`). At the corner in `SIGNOFF_CORNER` it runs its decks in
`decks/` through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, one ngspice thread
each:

| Deck | Gives |
|---|---|
| `held.sp` | rest states at eleven levels (tail node voltages, nominal offset), slew current against `e` with the output held and fb and fd held at rest (at rest, with pd driven 0.5 V up and with pu driven 0.5 V down), the charge per volt that the folding nodes take from the output held at vdd/2 with the input at 0.2 V or vdd-0.2 V (the steered states of a fall and of a rise), driver gate charge against output current, the class-AB fit and the peak currents |
| `loop.sp` | loop gain at 0.2 V, vdd/2 and vdd-0.2 V with the mode's ladder: Miller capacitance from the crossover and the table slope, second pole from the margin, leak from the DC gain |
| `boost.sp` | the `tail_boost` cell (with `bias` and `output_stage`): with rd held 0.7 V below vdd, where its copies are off, the current that the sense devices pull from it against output current, pu or pd moved across 1.2 V at each output level; then both gates at rest and rd swept: rd's own current, the boost, and rd's capacitance every 0.1 V |
| `offset.sp` | eight mismatch samples (`MC_MM_SWITCH=1`, seeds 1 to 8) at 0.3 V, vdd/2 and vdd-0.3 V, for the offset sigma |
| `settle.sp` | the transistors in large mode with the large ladder, measured by `nipslew.settle` |
| `lines.sp` | the transistors in large mode with the large ladder over four alternating full-swing lines of 7.4 us from rest at 0.2 V (20 ns edges through 20 kOhm), and the static output at both levels |

The slew current per ampere of boost is that of the held drives, whose
boost is the mirror node's static boost at the pull of a gate moved 0.5 V
from rest: the pull follows the gate alone. The offset draw is one standard
normal number per common mode from seed 1, the same in both modes.

The bench then runs the model in Verilator and in Icarus: `tb_nipslew.sv`
with the input of `settle.sp` in both modes, and `tb_lines.sv` with the
input of `lines.sp` after 12 us of rest at 0.2 V, beside two models held at
0.2 V and vdd-0.2 V for the static outputs. It prints:

| Figure | Meaning |
|---|---|
| error_pct | larger of the rise and fall errors of large-panel settling, model against transistors (%) |
| lines_error_pct | largest error of the four edges of `lines.sp` and `tb_lines.sv`, each edge settled around its own static output, model against transistors (%) |
| lines_worst_edge, lines_model_us, lines_transistor_us | that edge (1 is the first rise) and its settling in the model and the transistors |
| large_rise_us, large_fall_us, small_rise_us, small_fall_us | the model's 99.9% settling |
| slew_rise_vus, slew_fall_vus | the model's 20% to 80% slew rate, large panel (small_slew_rise_vus and small_slew_fall_vus for the small panel) |
| transistor_rise_us, transistor_fall_us | the transistors' settling, large panel |
| param_change_pct | largest change of a derived parameter against `params/<corner>.svh` (tables and arrays on their largest entry, the nominal offset on its sigma) |
| sim_diff_pct | largest difference between the Verilator and Icarus figures, the lines' edges among them |

It also writes `slew.csv` in the run folder: the slew current at vdd/2 with
the boost on (pd driven for negative `e`, pu driven for positive `e`), the
transistors beside the model.

## Committed parameters

`params/<corner>.svh` holds the parameters of each locked corner, generated
from the extracted netlist. `model/update_params.sh` regenerates all five
(`signoff sim build/model.toml model` at every corner on three cores).

To run the model alone on a committed file:

```
mkdir -p build/model && cp model/params/tt.svh build/model/nipslew_params.svh
verilator --binary --timing -Ibuild/model --top-module tb_nipslew -Mdir build/model/obj \
    model/nipslew.sv model/edge_meter.sv model/tb_nipslew.sv
build/model/obj/Vtb_nipslew
```
