// Transmitter model

`timescale 1ps/1fs

module novrlm_model
  import novrlm_model_pkg::*;
(
  input  logic       clk_ser,
  input  logic       reset_n,
  input  logic       collect,
  input  logic [7:0] msb,
  input  logic [7:0] lsb,
  input  logic [5:0] tap_post,
  input  logic [7:0] post1_quarter,
  input  logic [7:0] post2_quarter,
  input  logic [4:0] zq_up,
  input  logic [4:0] zq_down,
  input  logic [5:0] dac_msb,
  input  logic [5:0] dac_lsb,
  input  logic [5:0] comparator_trim,
  input  logic [5:0] ladder_scale,
  input  logic       level_source,
  input  logic [1:0] replica_state,
  input  logic       replica_swap,
  input  logic [1:0] replica_mode,
  input  logic       comparator_clock,
  input  logic       enable,
  input  logic       cal_done,
  input  logic       cal_timeout,
  input  logic       cal_range,
  output logic       decision,
  output logic       valid
);

  real plus, minus;
  real level0, level1, level2, level3, sst0, sst1, sst2, sst3, up_ohm, down_ohm;

  initial load_table();

  novrlm_replica replica (
    .zq_up, .zq_down, .dac_msb, .dac_lsb, .ladder_scale, .level_source, .replica_state, .replica_mode,
    .replica_swap, .enable, .plus, .minus
  );

  novrlm_comparator comparator (
    .plus, .minus, .clock(comparator_clock), .enable, .trim(comparator_trim), .replica_mode, .replica_state,
    .level_source, .decision, .valid
  );

  novrlm_driver driver (
    .zq_up, .zq_down, .dac_msb, .dac_lsb,
    .level0, .level1, .level2, .level3, .sst0, .sst1, .sst2, .sst3, .up_ohm, .down_ohm
  );

  novrlm_channel channel (
    .clk_ser, .collect, .msb, .lsb, .tap_post, .post1_quarter, .post2_quarter,
    .level0, .level1, .level2, .level3, .sst0, .sst1, .sst2, .sst3
  );

  novrlm_monitor monitor (
    .reset_n, .zq_up, .zq_down, .dac_msb, .dac_lsb, .comparator_trim, .ladder_scale, .level_source, .replica_state,
    .replica_mode, .replica_swap, .comparator_clock, .enable, .valid, .cal_done, .cal_timeout, .cal_range
  );

endmodule
