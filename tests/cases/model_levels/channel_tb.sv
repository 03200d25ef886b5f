// Channel model check

`timescale 1ps/1fs

module channel_tb;
  import novrlm_model_pkg::*;

  logic clk_ser = 1'b0;
  logic collect = 1'b0;
  logic [7:0] msb = '0, lsb = '0;
  logic [5:0] tap_post;
  logic [7:0] post1_quarter, post2_quarter;
  logic [6:0] state = 7'h7F;
  real eye_mv, bound_mv, ber_log10;
  int compared, slices, post1, post2;
  bit first_bit, second_bit;

  always #250 clk_ser = ~clk_ser;

  // Levels of 0.3 and 0.1 V, a sixth of them from the injection
  novrlm_channel channel (
    .clk_ser, .collect, .msb, .lsb, .tap_post, .post1_quarter, .post2_quarter,
    .level0(-0.3), .level1(-0.1), .level2(0.1), .level3(0.3),
    .sst0(-0.25), .sst1(-0.25 / 3), .sst2(0.25 / 3), .sst3(0.25)
  );

  // Draw one PRBS7 bit
  task automatic next_bit(output bit value);
    value = state[6] ^ state[5];
    state = {state[5:0], value};
  endtask

  initial begin
    if (!$value$plusargs("slices=%d", slices)) slices = 0;
    if (!$value$plusargs("post1_quarters=%d", post1)) post1 = 0;
    if (!$value$plusargs("post2_quarters=%d", post2)) post2 = 0;
    tap_post = 6'((1 << slices) - 1);
    for (int segment = 0; segment < 8; segment++) begin
      post1_quarter[segment] = segment < post1;
      post2_quarter[segment] = segment >= 8 - post2;
    end

    // Raw select lines, for the decode of both lines high
    void'($value$plusargs("post1_lines=%h", post1_quarter));
    void'($value$plusargs("post2_lines=%h", post2_quarter));
    load_table();

    // Send Gray-mapped PRBS7, symbol 0 of each cycle in bit 0
    @(posedge clk_ser);
    collect = 1'b1;
    repeat (80) begin
      for (int position = 0; position < 8; position++) begin
        next_bit(first_bit);
        next_bit(second_bit);
        msb[position] = first_bit;
        lsb[position] = first_bit ^ second_bit;
      end
      @(posedge clk_ser);
    end
    collect = 1'b0;
    channel.report(eye_mv, bound_mv, ber_log10, compared);
    $display("eye_mv = %.9f", eye_mv);
    $display("bound_mv = %.9f", bound_mv);
    $display("compared = %0d", compared);
    $display("ber_log10 = %.6f", ber_log10);
    $finish;
  end

endmodule
