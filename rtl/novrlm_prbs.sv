// PRBS word generator

module novrlm_prbs #(
  parameter int ORDER = 7,
  parameter int TAP = 6
) (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        run,
  output logic [63:0] word
);

  logic [ORDER-1:0] state, advanced;

  // Step the register 64 times, bit 0 of the word first
  function automatic logic [ORDER+63:0] steps(input logic [ORDER-1:0] start);
    logic [ORDER-1:0] register;
    logic [63:0]      bits;
    register = start;
    for (int index = 0; index < 64; index++) begin
      bits[index] = register[ORDER-1] ^ register[TAP-1];
      register = {register[ORDER-2:0], bits[index]};
    end
    return {register, bits};
  endfunction

  assign {advanced, word} = steps(state);

  // Hold the all-ones seed while stopped
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)  state <= '1;
    else if (run)  state <= advanced;
    else           state <= '1;

endmodule
