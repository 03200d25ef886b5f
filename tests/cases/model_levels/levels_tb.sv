// Model equation check

`timescale 1ps/1fs

module levels_tb;
  import novrlm_model_pkg::*;

  initial begin
    load_table();
    $display("outer = %.9f", main_level(3, 13, 13, 40, 43, 1));
    $display("inner = %.9f", main_level(2, 13, 13, 40, 43, 1));
    $display("low_inner = %.9f", main_level(1, 13, 13, 40, 43, 1));
    $display("low_outer = %.9f", main_level(0, 13, 13, 40, 43, 1));
    $display("sst_outer = %.9f", main_level(3, 13, 13, 40, 43, 0));
    $display("replica_outer = %.9f", replica_level(3, 13, 13, 40, 43));
    $display("rext_match = %.9f", replica_difference(1, 0, 13, 13, 0, 0));
    $display("rext_strong = %.9f", replica_difference(1, 0, 31, 13, 0, 0));
    $display("down_weak = %.9f", replica_difference(2, 0, 31, 13, 0, 0));
    $display("outer_compare = %.9f", replica_difference(3, 3, 13, 13, 40, 43));
    $display("inner_compare = %.9f", replica_difference(3, 2, 13, 13, 40, 43));
    $display("pad_inner_fit = %.9f", main_pad_level(2, 13, 13, 40, 43));
    $display("pad_inner_lsb_bit4 = %.9f", main_pad_level(2, 13, 13, 40, 59));
    $display("pad_inner_lsb_bit0 = %.9f", main_pad_level(2, 13, 13, 40, 42));
    $display("pad_outer_msb_bit0 = %.9f", main_pad_level(3, 13, 13, 41, 43));
    $display("q3 = %.9e", q_function(3.0));
    $display("q7 = %.9e", q_function(7.0));
    $display("rlm_uneven = %.9f", rlm(-0.3, -0.1, 0.12, 0.3));
    $finish;
  end

endmodule
