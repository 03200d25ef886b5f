// Two-flop synchroniser

module novrlm_synchroniser (
  input  logic clk,
  input  logic reset_n,
  input  logic in,
  output logic out
);

  logic first;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {out, first} <= 2'b00;
    else          {out, first} <= {first, in};

endmodule
