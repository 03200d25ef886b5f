// Main driver levels

`timescale 1ps/1fs

module novrlm_driver
  import novrlm_model_pkg::*;
(
  input  logic [4:0] zq_up,
  input  logic [4:0] zq_down,
  input  logic [5:0] dac_msb,
  input  logic [5:0] dac_lsb,
  output real        level0, level1, level2, level3,
  output real        sst0, sst1, sst2, sst3,
  output real        up_ohm,
  output real        down_ohm
);

  // Recompute the levels on a code change
  // sstN is the same level with the injection off, which the post tap scales. The
  // pad impedance when high includes both injection cells, which then feed it.
  always @(zq_up, zq_down, dac_msb, dac_lsb, loaded) begin
    if (loaded && !unknown({zq_up, zq_down, dac_msb, dac_lsb})) begin
      level0 = main_level(0, zq_up, zq_down, dac_msb, dac_lsb, 1);
      level1 = main_level(1, zq_up, zq_down, dac_msb, dac_lsb, 1);
      level2 = main_level(2, zq_up, zq_down, dac_msb, dac_lsb, 1);
      level3 = main_level(3, zq_up, zq_down, dac_msb, dac_lsb, 1);
      sst0 = main_level(0, zq_up, zq_down, dac_msb, dac_lsb, 0);
      sst1 = main_level(1, zq_up, zq_down, dac_msb, dac_lsb, 0);
      sst2 = main_level(2, zq_up, zq_down, dac_msb, dac_lsb, 0);
      sst3 = main_level(3, zq_up, zq_down, dac_msb, dac_lsb, 0);
      up_ohm = 1.0 / (1.0 / main_up_ohm(zq_up) + injection_conductance(dac_msb, dac_lsb));
      down_ohm = main_down_ohm(zq_down);
    end
  end

endmodule
