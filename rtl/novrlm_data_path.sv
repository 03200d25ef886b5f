// Word select and Gray map

module novrlm_data_path (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        send,
  input  logic        hold,
  input  logic [1:0]  hold_state,
  input  logic [1:0]  select,
  input  logic [63:0] data_word,
  input  logic [63:0] pattern,
  output logic [31:0] word_msb,
  output logic [31:0] word_lsb
);

  localparam logic [1:0] SELECT_PRBS7 = 2'd0;
  localparam logic [1:0] SELECT_PRBS31 = 2'd1;
  localparam logic [1:0] SELECT_DATA = 2'd2;

  logic [63:0] prbs7_word, prbs31_word, word;
  logic [31:0] map_msb, map_lsb;

  // Generate both sequences
  novrlm_prbs #(.ORDER(7), .TAP(6)) prbs7 (
    .clk, .reset_n, .run(send), .word(prbs7_word)
  );

  novrlm_prbs #(.ORDER(31), .TAP(28)) prbs31 (
    .clk, .reset_n, .run(send), .word(prbs31_word)
  );

  // Select the source
  always_comb
    case (select)
      SELECT_PRBS7:  word = prbs7_word;
      SELECT_PRBS31: word = prbs31_word;
      SELECT_DATA:   word = data_word;
      default:       word = pattern;
    endcase

  // Map bit pairs to Gray symbols
  always_comb
    for (int symbol = 0; symbol < 32; symbol++) begin
      map_msb[symbol] = word[2*symbol];
      map_lsb[symbol] = word[2*symbol] ^ word[2*symbol+1];
    end

  // Register the symbols, level 0 while not sending
  // In the pad pass every symbol holds the replica's state, so the pads sit at its level.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      word_msb <= '0;
      word_lsb <= '0;
    end else if (send) begin
      word_msb <= map_msb;
      word_lsb <= map_lsb;
    end else if (hold) begin
      word_msb <= {32{hold_state[1]}};
      word_lsb <= {32{hold_state[0]}};
    end else begin
      word_msb <= '0;
      word_lsb <= '0;
    end

endmodule
