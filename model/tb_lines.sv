`timescale 1ns / 1ps

// alternating full-swing lines from rest at 0.2 V, large panel with the
// large ladder, as a source driver uses the buffer; two more models held at
// 0.2 V and vdd-0.2 V give the static output at each level. The timing
// comes from plusargs in ns: +first (first edge, the model resting at 0.2 V
// before it), +line, +edges, +ramp (edge time), +sample (waveform step) and
// +wave (waveform file, "time v(dac) v(out)").
module tb_lines;
  localparam real STEP = 0.1e-9;
  localparam real VDD = `NIPSLEW_VDD;
  localparam real TOP = VDD - 0.2;
  localparam real BOTTOM = 0.2;

  logic clock = 1'b0;
  real inp, out, current, boost, slew;
  real bottom_inp, bottom_out, bottom_current, bottom_boost, bottom_slew;
  real top_inp, top_out, top_current, top_boost, top_slew;
  int first, line, edges, ramp, sample, count, sink;
  string wave;

  nipslew #(.SMALL(0), .LADDER_R(1700.0), .LADDER_C(60e-12), .STEP(STEP)) lines (
      .clock(clock), .inp(inp), .out(out), .i_out(current), .boost(boost), .slew(slew));
  nipslew #(.SMALL(0), .LADDER_R(1700.0), .LADDER_C(60e-12), .STEP(STEP)) held_bottom (
      .clock(clock), .inp(bottom_inp), .out(bottom_out), .i_out(bottom_current), .boost(bottom_boost),
      .slew(bottom_slew));
  nipslew #(.SMALL(0), .LADDER_R(1700.0), .LADDER_C(60e-12), .STEP(STEP)) held_top (
      .clock(clock), .inp(top_inp), .out(top_out), .i_out(top_current), .boost(top_boost), .slew(top_slew));

  // rest at 0.2 V, then edge k at first + k line, rising first
  function automatic real stimulus(input real now);
    real level, target, start;
    level = BOTTOM;
    for (int k = 0; k < edges; k++) begin
      start = (first + k * line) * 1e-9;
      target = (k % 2 == 0) ? TOP : BOTTOM;
      if (now < start) return level;
      if (now < start + ramp * 1e-9) return level + (target - level) * (now - start) / (ramp * 1e-9);
      level = target;
    end
    return level;
  endfunction

  initial begin
    if (!($value$plusargs("first=%d", first) && $value$plusargs("line=%d", line)
          && $value$plusargs("edges=%d", edges) && $value$plusargs("ramp=%d", ramp)
          && $value$plusargs("sample=%d", sample) && $value$plusargs("wave=%s", wave)))
      $fatal(1, "tb_lines needs +first, +line, +edges, +ramp, +sample and +wave");
    if (first <= 0 || line <= 0 || edges < 1 || ramp <= 0 || sample <= 0)
      $fatal(1, "tb_lines: the timing plusargs must be positive");
    sink = $fopen(wave, "w");
    if (sink == 0) $fatal(1, "cannot write %s", wave);
    $fdisplay(sink, "time v(dac) v(out)");
  end

  initial begin
    inp = BOTTOM;
    bottom_inp = BOTTOM;
    top_inp = TOP;
    count = 0;
  end

  // the input moves half a step away from the models' update, and the
  // waveform is written there, after the models have moved
  always #(STEP * 0.5e9) begin
    clock = ~clock;
    if (!clock) begin
      inp = stimulus($realtime / 1e9);
      if (sink != 0 && (count + 1) % (sample * 10) == 0)
        $fdisplay(sink, "%.9e %.9e %.9e", $realtime / 1e9, inp, out);
      count++;
    end
  end

  initial begin
    #1;
    // one ns at a time, since the end comes from plusargs
    repeat (first + edges * line) #1;
    $fclose(sink);
    $display("bottom_static_v = %.9g", bottom_out);
    $display("top_static_v = %.9g", top_out);
    $finish;
  end
endmodule
