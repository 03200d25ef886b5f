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
  input  logic [1:0] replica_mode,
  input  logic [1:0] replica_state,
  input  logic       level_source,
  output logic       decision,
  output logic       valid
);

  real seen_mv, own_uv, network_uv, rho;
  bit stuck;
  int seed;
  int kind;
  int last_kind = -1;
  realtime last_strobe;

  initial begin
    decision = 0;
    valid = 0;
    network_uv = 0.0;
    stuck = $test$plusargs("comparator_stuck");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
  end

  // Draw the input noise of one strobe
  // The comparator's own noise is white. The input network's noise of the selected kind is
  // first-order in time, n = rho n_last + sqrt(1 - rho^2) sigma w with rho = exp(-dt/tau),
  // where dt is the time since the last strobe of that kind. A change of kind starts it
  // afresh (rho = 0). A kind without network noise takes no second draw.
  task automatic draw_noise();
    real sigma_uv;
    kind = input_kind(replica_mode, replica_state, level_source);
    sigma_uv = input_noise_uv[kind];
    own_uv = noise_uv * $dist_normal(seed, 0, 1000000) / 1e6;
    rho = kind == last_kind ? $exp(-($realtime - last_strobe) / (1e3 * input_tau_ns[kind])) : 0.0;
    if (sigma_uv > 0.0)
      network_uv = rho * network_uv + $sqrt(1.0 - rho * rho) * sigma_uv * $dist_normal(seed, 0, 1000000) / 1e6;
    else
      network_uv = 0.0;
    last_kind = kind;
    last_strobe = $realtime;
  endtask

  // Evaluate on the rising clock
  // The input, trim and noise are taken at the edge; the result and valid come
  // one resolve time later, unless the clock or enable has fallen by then.
  always @(posedge clock) begin
    if (enable === 1'b1 && loaded) begin
      draw_noise();
      seen_mv = 1e3 * (plus - minus) + offset_mid_mv + comparator_offset_mv + trim_step_mv * ($itor(trim) - TRIM_MID)
              + 1e-3 * (own_uv + network_uv);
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
