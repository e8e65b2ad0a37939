`timescale 1ns / 1ps

module tb_nipslew;
  localparam real STEP = 0.1e-9;
  localparam real VDD = `NIPSLEW_VDD;
  localparam real TOP = VDD - 0.2;
  localparam real BOTTOM = 0.2;
  localparam real FALL = 6e-6;
  localparam real RISE = 13.4e-6;
  localparam real EDGE = 0.1e-6;
  localparam real LINE = 7.4e-6;

  logic clock = 1'b0;
  real inp;
  real large_out, large_current, large_boost, large_slew;
  real small_out, small_current, small_boost, small_slew;

  nipslew #(.SMALL(0), .LADDER_R(1700.0), .LADDER_C(60e-12), .STEP(STEP)) large_panel (
      .clock(clock), .inp(inp), .out(large_out), .i_out(large_current), .boost(large_boost), .slew(large_slew));
  nipslew #(.SMALL(1), .LADDER_R(300.0), .LADDER_C(20e-12), .STEP(STEP)) small_panel (
      .clock(clock), .inp(inp), .out(small_out), .i_out(small_current), .boost(small_boost), .slew(small_slew));

  edge_meter #(.START(FALL), .LINE(LINE), .BEFORE(TOP), .FINAL(BOTTOM)) large_fall (.clock(clock), .out(large_out));
  edge_meter #(.START(RISE), .LINE(LINE), .BEFORE(BOTTOM), .FINAL(TOP)) large_rise (.clock(clock), .out(large_out));
  edge_meter #(.START(FALL), .LINE(LINE), .BEFORE(TOP), .FINAL(BOTTOM)) small_fall (.clock(clock), .out(small_out));
  edge_meter #(.START(RISE), .LINE(LINE), .BEFORE(BOTTOM), .FINAL(TOP)) small_rise (.clock(clock), .out(small_out));

  // input of benches/settle.sp: rest at vdd-0.2 V, fall at 6 us, rise at 13.4 us
  function automatic real stimulus(input real now);
    if (now < FALL) return TOP;
    if (now < FALL + EDGE) return TOP + (BOTTOM - TOP) * (now - FALL) / EDGE;
    if (now < RISE) return BOTTOM;
    if (now < RISE + EDGE) return BOTTOM + (TOP - BOTTOM) * (now - RISE) / EDGE;
    return TOP;
  endfunction

  initial inp = TOP;

  // the input moves half a step away from the model's update
  always #(STEP * 0.5e9) begin
    clock = ~clock;
    if (!clock) inp = stimulus($realtime / 1e9);
  end

  // slew current of the large-mode model at vdd/2 at the points of a file,
  // "input difference, source boost, sink boost" a line
  task automatic slew_points(input string name, input string result);
    int source, sink, count;
    real difference, source_boost, sink_boost, level;
    level = VDD / 2.0;
    source = $fopen(name, "r");
    if (source == 0) $fatal(1, "cannot read %s", name);
    sink = $fopen(result, "w");
    if (sink == 0) $fatal(1, "cannot write %s", result);
    while ($fscanf(source, "%f %f %f\n", difference, source_boost, sink_boost) == 3)
      $fdisplay(sink, "%.9e %.9e", difference, large_panel.slew_table(0, level, difference)
                + source_boost * large_panel.slew_table(1, level, difference)
                + sink_boost * large_panel.slew_table(2, level, difference));
    $fclose(source);
    $fclose(sink);
  endtask

  // waveform every 10 ns on request
  initial begin
    string wave;
    int sink;
    if ($value$plusargs("wave=%s", wave)) begin
      sink = $fopen(wave, "w");
      if (sink == 0) $fatal(1, "cannot write %s", wave);
      $fdisplay(sink, "time inp large_out large_current small_out small_current");
      forever begin
        #10;
        $fdisplay(sink, "%.6e %.9e %.9e %.9e %.9e %.9e", $realtime / 1e9, inp, large_out, large_current,
                  small_out, small_current);
      end
    end
  end

  initial begin
    string name, result;
    #(1.0);
    if ($value$plusargs("points=%s", name) && $value$plusargs("slew=%s", result)) slew_points(name, result);
    #((RISE + LINE) * 1e9);
    $display("large_rise_us = %.6g", large_rise.settle * 1e6);
    $display("large_fall_us = %.6g", large_fall.settle * 1e6);
    $display("small_rise_us = %.6g", small_rise.settle * 1e6);
    $display("small_fall_us = %.6g", small_fall.settle * 1e6);
    $display("slew_rise_vus = %.6g", large_rise.slew_rate() * 1e-6);
    $display("slew_fall_vus = %.6g", large_fall.slew_rate() * 1e-6);
    $display("small_slew_rise_vus = %.6g", small_rise.slew_rate() * 1e-6);
    $display("small_slew_fall_vus = %.6g", small_fall.slew_rate() * 1e-6);
    $finish;
  end
endmodule
