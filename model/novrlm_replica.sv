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

  real target, start, start_seen, difference;
  realtime changed;
  real settle_tau_ps, network_tau_ps;
  bit ready = 0;

  // Replica output, a first-order step from start towards the target
  function automatic real settled(input realtime now);
    return target + (start - target) * $exp(-(now - changed) / settle_tau_ps);
  endfunction

  // Comparator input, the replica output through the input network's first-order lag
  // With a = settle_tau_ps and b = network_tau_ps, from start_seen at the change,
  //   seen(t) = target + (start_seen - target) e^(-t/b) + (start - target) a (e^(-t/a) - e^(-t/b)) / (a - b).
  // Equal time constants take the limit of the last term, (start - target) (t/a) e^(-t/a).
  function automatic real seen(input realtime now);
    real elapsed, a, b, coupling;
    elapsed = now - changed;
    a = settle_tau_ps;
    b = network_tau_ps;
    if ($abs(a - b) > 1e-6 * a) coupling = a * ($exp(-elapsed / a) - $exp(-elapsed / b)) / (a - b);
    else coupling = elapsed / a * $exp(-elapsed / a);
    return target + (start_seen - target) * $exp(-elapsed / b) + (start - target) * coupling;
  endfunction

  // Retarget on every setting change
  // Both lags carry on from where they are, and the comparator input then follows through
  // the network of the newly selected kind. An unknown setting holds the old target; the
  // monitor reports it.
  always @(zq_up, zq_down, dac_msb, dac_lsb, ladder_scale, level_source, replica_state, replica_mode, replica_swap,
           enable, ready) begin
    if (ready && !unknown({zq_up, zq_down, dac_msb, dac_lsb, ladder_scale, level_source, replica_state, replica_mode,
                            replica_swap, enable})) begin
      start = settled($realtime);
      start_seen = seen($realtime);
      changed = $realtime;
      network_tau_ps = 1e3 * input_tau_ns[input_kind(replica_mode, replica_state, level_source)];
      if (!enable) target = 0.0;
      else target = level_difference(replica_mode, replica_state, zq_up, zq_down, dac_msb, dac_lsb, level_source,
                                     ladder_scale);
      if (replica_swap) target = -target;
    end
  end

  // Follow the target through both lags
  // The table gives the replica's 1% settling time, which is 4.6 time constants. Retargeting
  // waits for ready, so that no setting at load time meets a time constant of zero.
  initial begin
    wait (loaded);
    settle_tau_ps = 1e3 * settle_ns / $ln(100.0);
    network_tau_ps = 1e3 * input_tau_ns[OFFSET_KIND];
    target = 0.0;
    start = 0.0;
    start_seen = 0.0;
    changed = 0;
    ready = 1;
    forever begin
      difference = seen($realtime);
      plus = vdd / 2.0 + difference / 2.0;
      minus = vdd / 2.0 - difference / 2.0;
      #(UPDATE_PS);
    end
  end

endmodule
