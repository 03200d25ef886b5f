// StrongARM comparator

`timescale 1ps/1fs

module novrlm_comparator
  import novrlm_model_pkg::*;
(
  input  real        plus,
  input  real        minus,
  input  logic       clock,
  input  logic       enable,
  input  logic [5:0] trim,
  output logic       decision,
  output logic       valid
);

  real seen_mv;
  bit stuck;
  int seed;
  int noise_draw;

  initial begin
    decision = 0;
    valid = 0;
    stuck = $test$plusargs("comparator_stuck");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
  end

  // Evaluate on the rising clock
  // The input, trim and noise are taken at the edge; the result and valid come
  // one resolve time later, unless the clock or enable has fallen by then.
  always @(posedge clock) begin
    if (enable === 1'b1 && loaded) begin
      noise_draw = $dist_normal(seed, 0, 1000000);
      seen_mv = 1e3 * (plus - minus) + offset_mid_mv + comparator_offset_mv + trim_step_mv * ($itor(trim) - TRIM_MID)
              + 1e-3 * noise_uv * noise_draw / 1e6;
      if (!stuck) begin
        #(resolve_ps);
        if (clock === 1'b1 && enable === 1'b1) begin
          decision = seen_mv > 0.0;
          valid = 1'b1;
        end
      end
    end
  end

  // Reset phase and power-down
  always @(negedge clock) valid = 1'b0;

  always @(enable) begin
    if (enable !== 1'b1) begin
      valid = 1'b0;
      decision = 1'b0;
    end
  end

endmodule
