// Replica, pads and comparator inputs

`timescale 1ps/1fs

module novrlm_replica
  import novrlm_model_pkg::*;
(
  input  logic [4:0] zq_up,
  input  logic [4:0] zq_down,
  input  logic [5:0] dac_msb,
  input  logic [5:0] dac_lsb,
  input  logic [5:0] ladder_scale,
  input  logic       level_source,
  input  logic [1:0] replica_state,
  input  logic [1:0] replica_mode,
  input  logic       replica_swap,
  input  logic       enable,
  output real        plus,
  output real        minus
);

  localparam real UPDATE_PS = 250.0;

  real target, start, difference;
  realtime changed;
  real tau_ps;

  function automatic real settling(input realtime now);
    return target + (start - target) * $exp(-(now - changed) / tau_ps);
  endfunction

  // Retarget on every setting change
  // An unknown setting holds the old target; the monitor reports it.
  always @(zq_up, zq_down, dac_msb, dac_lsb, ladder_scale, level_source, replica_state, replica_mode, replica_swap,
           enable, loaded) begin
    if (loaded && !unknown({zq_up, zq_down, dac_msb, dac_lsb, ladder_scale, level_source, replica_state, replica_mode,
                            replica_swap, enable})) begin
      start = settling($realtime);
      changed = $realtime;
      if (!enable) target = 0.0;
      else target = level_difference(replica_mode, replica_state, zq_up, zq_down, dac_msb, dac_lsb, level_source,
                                     ladder_scale);
      if (replica_swap) target = -target;
    end
  end

  // Follow the target with the settling time constant
  // The table gives the 1% settling time, which is 4.6 time constants.
  initial begin
    wait (loaded);
    tau_ps = 1e3 * settle_ns / $ln(100.0);
    target = 0.0;
    start = 0.0;
    changed = 0;
    forever begin
      difference = settling($realtime);
      plus = vdd / 2.0 + difference / 2.0;
      minus = vdd / 2.0 - difference / 2.0;
      #(UPDATE_PS);
    end
  end

endmodule
