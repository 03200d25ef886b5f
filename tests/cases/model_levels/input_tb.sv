// Comparator input check

`timescale 1ps/1fs

module input_tb;
  import novrlm_model_pkg::*;

  localparam int STROBES = 20000;
  localparam real STROBE_PS = 4000.0;
  localparam int SAMPLES = 81;

  logic [4:0] zq_up = 5'd13, zq_down = 5'd13;
  logic [5:0] dac_msb = 6'd40, dac_lsb = 6'd43, ladder_scale = 6'd32, trim = 6'd32;
  logic       level_source = 1'b0, replica_swap = 1'b0, replica_enable = 1'b0;
  logic [1:0] replica_state = 2'b11, replica_mode = 2'b11;
  logic       clock = 1'b0, comparator_enable = 1'b0;
  logic       decision, valid;
  real        plus, minus;

  initial load_table();

  novrlm_replica replica (
    .zq_up, .zq_down, .dac_msb, .dac_lsb, .ladder_scale, .level_source, .replica_state, .replica_mode,
    .replica_swap, .enable(replica_enable), .plus, .minus
  );

  novrlm_comparator comparator (
    .plus(0.35), .minus(0.35), .clock, .enable(comparator_enable), .trim, .replica_mode, .replica_state,
    .level_source, .decision, .valid
  );

  // Print the comparator input after one setting change, every 250 ps
  // The change falls on an update of the replica model, so each sample reads one update.
  task automatic step_response(input string name);
    $display("%s_start = %.12f", name, replica.difference);
    for (int sample = 0; sample < SAMPLES; sample++) begin
      #(10);
      $display("%s_%0d = %.12f", name, sample, replica.difference);
      #(240);
    end
    $display("%s_target = %.12f", name, replica.target);
  endtask

  // Strobe the comparator once on the kind given
  task automatic strobe(input logic [1:0] state, input logic source, input string name);
    {replica_state, level_source} = {state, source};
    #(STROBE_PS / 2 - 1);
    clock = 1'b1;
    #(1);
    $display("%s %.6f %.6f", name, comparator.network_uv, comparator.own_uv);
    #(STROBE_PS / 2 - 1);
    clock = 1'b0;
    #(1);
  endtask

  initial begin
    wait (loaded);

    // Step dac_msb on the outer level, then change the kind to the inner level
    replica_enable = 1'b1;
    #(1e6 - $realtime);
    dac_msb = 6'd50;
    step_response("outer");
    #(2e6 - $realtime);
    replica_state = 2'b10;
    step_response("inner");

    // Strobe one kind throughout, then two kinds by turns
    replica_enable = 1'b0;
    comparator_enable = 1'b1;
    repeat (STROBES) strobe(2'b11, 1'b0, "steady");
    for (int count = 0; count < STROBES; count++)
      if (count % 2 == 0) strobe(2'b11, 1'b0, "level_outer");
      else strobe(2'b11, 1'b1, "pad_outer");
    $finish;
  end

endmodule
