`timescale 1ns / 1ps

// known edges for edge_meter: an exponential fall and a ringing rise
module tb_edge;
  localparam real TAU = 0.2e-6;
  localparam real RING = 2.0e6;

  logic clock = 1'b0;
  real fall_out, rise_out;

  edge_meter #(.START(1e-6), .LINE(3e-6), .BEFORE(4.8), .FINAL(0.2)) fall (.clock(clock), .out(fall_out));
  edge_meter #(.START(1e-6), .LINE(3e-6), .BEFORE(0.2), .FINAL(4.8)) rise (.clock(clock), .out(rise_out));

  always #0.05 clock = ~clock;

  always @(posedge clock) begin : waveform
    real now, elapsed;
    now = $realtime / 1e9;
    elapsed = now - 1e-6;
    if (elapsed < 0.0) begin
      fall_out = 4.8;
      rise_out = 0.2;
    end else begin
      fall_out = 0.2 + 4.6 * $exp(-elapsed / TAU);
      rise_out = 4.8 - 4.6 * $exp(-elapsed / TAU) * $cos(6.283185307179586 * RING * elapsed);
    end
  end

  initial begin
    #4100;
    $display("fall_us = %.9g", fall.settle * 1e6);
    $display("fall_vus = %.9g", fall.slew_rate() * 1e-6);
    $display("rise_us = %.9g", rise.settle * 1e6);
    $display("rise_vus = %.9g", rise.slew_rate() * 1e-6);
    $finish;
  end
endmodule
