`timescale 1ns / 1ps

// 99.9% settling and 20% to 80% slew rate of one edge, as nipslew/settle.py
// measures them: from the edge to the last exit from the band of 0.1% of
// the step around the final input value
module edge_meter #(
    parameter real START = 6e-6,
    parameter real LINE = 7.4e-6,
    parameter real BEFORE = 4.8,
    parameter real FINAL = 0.2
) (
    input logic clock,
    input real out
);
  real settle, slew;
  real band, step_size, low_mark, high_mark;
  real last_time, last_error, cross_low, cross_high;
  logic outside, started;

  initial begin
    step_size = FINAL - BEFORE;
    band = 1e-3 * (step_size < 0.0 ? -step_size : step_size);
    low_mark = BEFORE + 0.2 * step_size;
    high_mark = BEFORE + 0.8 * step_size;
    settle = -1.0;
    cross_low = -1.0;
    cross_high = -1.0;
    outside = 1'b0;
    started = 1'b0;
  end

  // sampled on the falling edge, after the model has moved on the rising one
  always @(negedge clock) begin : sample
    real now, error, limit, beyond_low, beyond_high;
    // divided, because Verilator 5.046 rounds $realtime * 1e-9 to the time unit
    now = $realtime / 1e9;
    error = out - FINAL;
    if (now >= START && now <= START + LINE) begin
      if (!started) begin
        started = 1'b1;
        outside = (error > band || error < -band);
        settle = outside ? -1.0 : 0.0;
      end else begin
        if (outside && error <= band && error >= -band) begin
          limit = last_error > 0.0 ? band : -band;
          settle = last_time + (limit - last_error) / (error - last_error) * (now - last_time) - START;
          outside = 1'b0;
        end else if (error > band || error < -band) begin
          outside = 1'b1;
        end
        beyond_low = step_size < 0.0 ? low_mark - out : out - low_mark;
        beyond_high = step_size < 0.0 ? high_mark - out : out - high_mark;
        if (cross_low < 0.0 && beyond_low >= 0.0)
          cross_low = last_time + (low_mark - (last_error + FINAL)) / (out - last_error - FINAL) * (now - last_time);
        if (cross_high < 0.0 && beyond_high >= 0.0)
          cross_high = last_time + (high_mark - (last_error + FINAL)) / (out - last_error - FINAL) * (now - last_time);
      end
    end
    if (now > START + LINE && started && outside) settle = LINE;
    last_time = now;
    last_error = error;
  end

  function automatic real slew_rate();
    if (cross_low < 0.0 || cross_high <= cross_low) return -1.0;
    return 0.6 * (step_size < 0.0 ? -step_size : step_size) / (cross_high - cross_low);
  endfunction
endmodule
