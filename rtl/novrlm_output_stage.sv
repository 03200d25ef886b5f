// 4:1 symbol stage on clk_ser

module novrlm_output_stage (
  input  logic        clk_ser,
  input  logic        reset_n,
  input  logic [1:0]  phase,
  input  logic [31:0] word_msb,
  input  logic [31:0] word_lsb,
  output logic [7:0]  msb,
  output logic [7:0]  lsb
);

  logic [23:0] rest_msb, rest_lsb;

  // Load a word at phase 0, then shift eight symbols a cycle
  // Keep msb and lsb straight on these flops. The serialiser needs them to change inside
  // the symbol window after ck2, and the flow holds that window only on a flop-to-pin path.
  always_ff @(posedge clk_ser or negedge reset_n)
    if (!reset_n) begin
      msb <= '0;
      lsb <= '0;
      rest_msb <= '0;
      rest_lsb <= '0;
    end else if (phase == 2'd0) begin
      msb <= word_msb[7:0];
      lsb <= word_lsb[7:0];
      rest_msb <= word_msb[31:8];
      rest_lsb <= word_lsb[31:8];
    end else begin
      msb <= rest_msb[7:0];
      lsb <= rest_lsb[7:0];
      rest_msb <= {8'd0, rest_msb[23:8]};
      rest_lsb <= {8'd0, rest_lsb[23:8]};
    end

endmodule
