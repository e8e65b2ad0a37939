`timescale 1ns / 1ps

// the buffer drives its ladder with a current, so the ladder loads it back;
// reals are in V, A, F, s and Ohm
module nipslew #(
    parameter int SMALL = 0,
    parameter real LADDER_R = 1700.0,
    parameter real LADDER_C = 60e-12,
    parameter real STEP = 0.1e-9
) (
    input logic clock,
    input real inp,
    output real out,
    output real i_out,
    output real boost,
    output real slew
);
  localparam int LEVELS = 3;
  localparam int POINTS = 81;
  localparam int TAILS = 11;
  localparam int CHARGES = 13;
  localparam int SECTIONS = 5;
  localparam int MIRRORS = 61;
  localparam int PULLS = 61;
  localparam int PULL_ROWS = 9;

  // parameters of the mode, filled in by the generated file
  real vdd;
  real miller;
  real leak;
  real second_pole;
  real quiescent;
  real class_ab_voltage;
  real peak_source;
  real peak_sink;
  real mirror_low, mirror_high, mirror_rest;
  real pull_scale, pull_reach;
  real tail_n_capacitance, tail_p_capacitance;
  real steer_width;
  real offset_nominal[LEVELS];
  real offset_sigma[LEVELS];
  real offset_draw[LEVELS];
  real slew_scale, slew_reach;
  real rest_slew[LEVELS * POINTS];
  real source_slew[LEVELS * POINTS];
  real sink_slew[LEVELS * POINTS];
  real tail_n[TAILS];
  real tail_p[TAILS];
  real charge_current[CHARGES];
  real charge[CHARGES];
  real mirror_current[MIRRORS];
  real mirror_boost[MIRRORS];
  real mirror_capacitance[MIRRORS];
  real pull_level[PULL_ROWS];
  real pull[PULL_ROWS * PULLS];

  // state
  real miller_node;
  real mirror;
  real boost_source, boost_sink;
  real node[SECTIONS];
  real n_tail_last, p_tail_last, charge_last;
  real offset;

  // piecewise-linear value at x from three points at 0.3 V, vdd/2 and vdd-0.3 V
  function automatic real offset_at(input real x);
    real low, middle, high;
    low = 0.3;
    middle = vdd / 2.0;
    high = vdd - 0.3;
    if (x <= low) return offset_nominal[0] + offset_draw[0] * offset_sigma[0];
    if (x >= high) return offset_nominal[2] + offset_draw[2] * offset_sigma[2];
    if (x < middle)
      return (offset_nominal[0] + offset_draw[0] * offset_sigma[0]) * (middle - x) / (middle - low)
           + (offset_nominal[1] + offset_draw[1] * offset_sigma[1]) * (x - low) / (middle - low);
    return (offset_nominal[1] + offset_draw[1] * offset_sigma[1]) * (high - x) / (high - middle)
         + (offset_nominal[2] + offset_draw[2] * offset_sigma[2]) * (x - middle) / (high - middle);
  endfunction

  // position of x on points spaced evenly in asinh(x / scale) from -reach
  // to reach, held at the ends
  function automatic real asinh_position(input real x, input real scale, input real reach, input int points);
    real span;
    span = $asinh(reach / scale);
    return clamp(($asinh(x / scale) + span) / (2.0 * span) * (points - 1), 0.0, points - 1);
  endfunction

  // slew table (0 at rest, 1 and 2 per ampere of boost from the sourcing
  // and the sinking driver) at the input level (0.2 V, vdd/2, vdd-0.2 V
  // rows) and the input difference (asinh-spaced points)
  function automatic real slew_table(input int which, input real level, input real difference);
    real position, fraction, row_weight, low, high;
    real value[LEVELS];
    int k, row;
    position = asinh_position(difference, slew_scale, slew_reach, POINTS);
    k = int'($floor(position));
    if (k > POINTS - 2) k = POINTS - 2;
    fraction = position - k;
    for (row = 0; row < LEVELS; row++) begin
      if (which == 0)
        value[row] = rest_slew[row * POINTS + k] * (1.0 - fraction) + rest_slew[row * POINTS + k + 1] * fraction;
      else if (which == 1)
        value[row] = source_slew[row * POINTS + k] * (1.0 - fraction) + source_slew[row * POINTS + k + 1] * fraction;
      else
        value[row] = sink_slew[row * POINTS + k] * (1.0 - fraction) + sink_slew[row * POINTS + k + 1] * fraction;
    end
    low = 0.2;
    high = vdd - 0.2;
    if (level <= low) return value[0];
    if (level >= high) return value[2];
    if (level < vdd / 2.0) begin
      row_weight = (level - low) / (vdd / 2.0 - low);
      return value[0] * (1.0 - row_weight) + value[1] * row_weight;
    end
    row_weight = (level - vdd / 2.0) / (high - vdd / 2.0);
    return value[1] * (1.0 - row_weight) + value[2] * row_weight;
  endfunction

  // tail node voltage against the gate that sets it, 0.2 V to vdd-0.2 V
  function automatic real tail_at(input int which, input real gate);
    real position, fraction;
    int k;
    position = (gate - 0.2) / (vdd - 0.4) * (TAILS - 1);
    if (position < 0.0) position = 0.0;
    if (position > TAILS - 1) position = TAILS - 1;
    k = int'($floor(position));
    if (k > TAILS - 2) k = TAILS - 2;
    fraction = position - k;
    if (which == 0) return tail_n[k] * (1.0 - fraction) + tail_n[k + 1] * fraction;
    return tail_p[k] * (1.0 - fraction) + tail_p[k + 1] * fraction;
  endfunction

  // drivers' gate charge against the output current
  function automatic real charge_at(input real current);
    int k;
    if (current <= charge_current[0]) return charge[0];
    if (current >= charge_current[CHARGES - 1]) return charge[CHARGES - 1];
    k = 0;
    while (current > charge_current[k + 1]) k++;
    return charge[k] + (charge[k + 1] - charge[k]) * (current - charge_current[k])
                     / (charge_current[k + 1] - charge_current[k]);
  endfunction

  // rd's own current into it (0), the boost (1) and rd's capacitance (2) at
  // rd, on an even grid from mirror_low to mirror_high
  function automatic real mirror_at(input int which, input real level);
    real position, fraction;
    int k;
    position = clamp((level - mirror_low) / (mirror_high - mirror_low) * (MIRRORS - 1), 0.0, MIRRORS - 1);
    k = int'($floor(position));
    if (k > MIRRORS - 2) k = MIRRORS - 2;
    fraction = position - k;
    if (which == 0) return mirror_current[k] * (1.0 - fraction) + mirror_current[k + 1] * fraction;
    if (which == 1) return mirror_boost[k] * (1.0 - fraction) + mirror_boost[k + 1] * fraction;
    return mirror_capacitance[k] * (1.0 - fraction) + mirror_capacitance[k + 1] * fraction;
  endfunction

  // change of the current into rd that the sense devices make at the output
  // current (asinh-spaced points) and the output level (rows at pull_level,
  // linear between them and flat beyond)
  function automatic real pull_at(input real level, input real current);
    real position, fraction, weight, below, above;
    int k, row;
    position = asinh_position(current, pull_scale, pull_reach, PULLS);
    k = int'($floor(position));
    if (k > PULLS - 2) k = PULLS - 2;
    fraction = position - k;
    row = 0;
    while (row < PULL_ROWS - 2 && level > pull_level[row + 1]) row++;
    weight = clamp((level - pull_level[row]) / (pull_level[row + 1] - pull_level[row]), 0.0, 1.0);
    below = pull[row * PULLS + k] * (1.0 - fraction) + pull[row * PULLS + k + 1] * fraction;
    above = pull[(row + 1) * PULLS + k] * (1.0 - fraction) + pull[(row + 1) * PULLS + k + 1] * fraction;
    return below * (1.0 - weight) + above * weight;
  endfunction

  function automatic real clamp(input real x, input real low, input real high);
    if (x < low) return low;
    if (x > high) return high;
    return x;
  endfunction

  initial begin
`include "nipslew_params.svh"
    out = vdd - 0.2;
    miller_node = out;
    for (int k = 0; k < SECTIONS; k++) node[k] = out;
    i_out = 0.0;
    boost = 0.0;
    mirror = mirror_rest;
    boost_source = 0.0;
    boost_sink = 0.0;
    slew = 0.0;
    n_tail_last = tail_at(0, out);
    p_tail_last = tail_at(1, out);
    charge_last = charge_at(0.0);
  end

  always @(posedge clock) begin
    real error, n_tail, p_tail, steer, tail_current, gate_charge;
    real ladder_current, pole, demand, drive, drive_low, drive_high;
    real section_current[SECTIONS + 1];

    // input stage: offset, slew current and its boost
    offset = offset_at(inp);
    error = inp + offset - out;
    slew = slew_table(0, inp, error) + boost_source * slew_table(1, inp, error)
         + boost_sink * slew_table(2, inp, error);

    // the tail node that follows the output is charged by its own pair
    n_tail = tail_at(0, inp > out ? inp : out);
    p_tail = tail_at(1, inp < out ? inp : out);
    steer = $tanh(error / steer_width);
    tail_current = 0.0;
    if (out >= inp) tail_current += steer * tail_n_capacitance * (n_tail - n_tail_last) / STEP;
    if (out <= inp) tail_current -= steer * tail_p_capacitance * (p_tail - p_tail_last) / STEP;
    n_tail_last = n_tail;
    p_tail_last = p_tail;

    // miller integrator, less the charge that moves the driver gates
    gate_charge = charge_at(i_out);
    miller_node = miller_node + (STEP * (slew + tail_current - leak * (miller_node - vdd / 2.0))
                                 - (gate_charge - charge_last)) / miller;
    charge_last = gate_charge;

    // class-AB output stage: the pin follows the miller node through the
    // second pole, which moves with the drivers' transconductance
    ladder_current = (out - node[0]) / LADDER_R;
    pole = second_pole * $sqrt(i_out * i_out + 4.0 * quiescent * quiescent) / (2.0 * quiescent);
    demand = ladder_current + miller * (miller_node - out) * pole;
    drive = class_ab_voltage * $asinh(demand / (2.0 * quiescent));
    drive_low = -class_ab_voltage * $asinh(peak_sink / (2.0 * quiescent));
    drive_high = class_ab_voltage * $asinh(peak_source / (2.0 * quiescent));
    drive = clamp(drive, drive_low, drive_high);
    i_out = 2.0 * quiescent * $sinh(drive / class_ab_voltage);
    out = out + STEP * (i_out - ladder_current) / miller;

    // boost: the mirror node rd is charged by its own devices and pulled
    // by the sense devices; its copies give the boost, counted on the
    // driver that carries the output current
    mirror = clamp(mirror + STEP * (mirror_at(0, mirror) + pull_at(out, i_out)) / mirror_at(2, mirror),
                   mirror_low, mirror_high);
    boost = mirror_at(1, mirror);
    boost_source = i_out >= 0.0 ? boost : 0.0;
    boost_sink = i_out < 0.0 ? boost : 0.0;

    // panel ladder
    section_current[0] = ladder_current;
    for (int k = 1; k < SECTIONS; k++) section_current[k] = (node[k - 1] - node[k]) / LADDER_R;
    section_current[SECTIONS] = 0.0;
    for (int k = 0; k < SECTIONS; k++)
      node[k] = node[k] + STEP * (section_current[k] - section_current[k + 1]) / LADDER_C;
  end
endmodule
