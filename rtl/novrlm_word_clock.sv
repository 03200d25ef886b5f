// Word clock divider

module novrlm_word_clock (
  input  logic       clk_ser,
  input  logic       reset_n,
  output logic       ser_reset_n,
  output logic       word_reset_n,
  output logic [1:0] phase,
  output logic       clk_word
);

  logic release_n, word_release_n;

  // Release reset on clk_ser
  always_ff @(posedge clk_ser or negedge reset_n)
    if (!reset_n) {ser_reset_n, release_n} <= 2'b00;
    else          {ser_reset_n, release_n} <= {release_n, 1'b1};

  // Count clk_ser cycles of a word
  always_ff @(posedge clk_ser or negedge ser_reset_n)
    if (!ser_reset_n) phase <= 2'd0;
    else              phase <= phase + 2'd1;

  // Take clk_word from the count
  // It rises as the count reaches 2, two clk_ser cycles before the output stage loads.
  // The gate with reset_n changes nothing, because the count is cleared while reset_n is
  // low. It gives the layout flow a gate output to define clk_word on, since the clock tree
  // builder fails on a clock defined at a register's own output.
  assign clk_word = phase[1] & reset_n;

  // Release the word reset on a falling edge of clk_word
  // It is held through two rising edges of clk_word, so every word flop also sees the
  // reset on a clock edge, and it changes two clk_ser cycles away from either rising edge.
  always_ff @(posedge clk_ser or negedge ser_reset_n)
    if (!ser_reset_n)       {word_reset_n, word_release_n} <= 2'b00;
    else if (phase == 2'd3) {word_reset_n, word_release_n} <= {word_release_n, 1'b1};

endmodule
