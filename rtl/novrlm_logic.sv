// novrlm lane logic

module novrlm_logic (
  input  logic        clk_ser,
  input  logic        reset_n,
  output logic        clk_word,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  input  logic [63:0] data_word,
  output logic [7:0]  msb,
  output logic [7:0]  lsb,
  output logic [5:0]  tap_post,
  output logic [7:0]  post1_quarter,
  output logic [7:0]  post2_quarter,
  output logic [4:0]  zq_up,
  output logic [4:0]  zq_down,
  output logic [5:0]  dac_msb,
  output logic [5:0]  dac_lsb,
  output logic [5:0]  comparator_trim,
  output logic [5:0]  ladder_scale,
  output logic        level_source,
  output logic [1:0]  replica_state,
  output logic        replica_swap,
  output logic [1:0]  replica_mode,
  output logic        comparator_clock,
  output logic        cal_enable,
  input  logic        decision,
  input  logic        valid,
  output logic        cal_done,
  output logic        cal_timeout,
  output logic        cal_range
);

  logic        ser_reset_n, word_reset_n;
  logic [1:0]  phase;
  logic        train_start, idle_request, check_failed, pad_trim_missed, send;
  logic [5:0]  post_setting;
  logic [7:0]  post1_setting, post2_setting;
  logic [1:0]  data_select;
  logic [4:0]  zq_up_default, zq_down_default;
  logic [5:0]  dac_msb_default, dac_lsb_default, trim_default;
  logic [31:0] pattern_low, pattern_high;
  logic [2:0]  failed_loops;
  logic [3:0]  state;
  logic [15:0] training_cycles;
  logic [7:0]  offset_decisions, impedance_decisions, level_decisions, pad_decisions;
  logic [31:0] word_msb, word_lsb;

  // Divide the clock
  novrlm_word_clock word_clock (
    .clk_ser, .reset_n, .ser_reset_n, .word_reset_n, .phase, .clk_word
  );

  // Decode the register bus
  novrlm_registers registers (
    .clk(clk_word), .reset_n(word_reset_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .train_start, .idle_request, .data_select, .tap_post(post_setting),
    .post1_quarter(post1_setting), .post2_quarter(post2_setting),
    .zq_up_default, .zq_down_default, .dac_msb_default, .dac_lsb_default, .trim_default,
    .pattern_low, .pattern_high,
    .cal_done, .cal_timeout, .cal_range, .check_failed, .pad_trim_missed, .failed_loops, .state,
    .zq_up, .zq_down, .dac_msb, .dac_lsb, .comparator_trim, .ladder_scale,
    .training_cycles, .offset_decisions, .impedance_decisions, .level_decisions, .pad_decisions
  );

  // Sequence training and power states
  novrlm_sequencer sequencer (
    .clk(clk_word), .reset_n(word_reset_n),
    .train_start, .idle_request,
    .zq_up_default, .zq_down_default, .dac_msb_default, .dac_lsb_default, .trim_default,
    .decision, .valid,
    .zq_up, .zq_down, .dac_msb, .dac_lsb, .comparator_trim, .ladder_scale, .level_source,
    .replica_state, .replica_swap, .replica_mode, .comparator_clock, .cal_enable,
    .cal_done, .cal_timeout, .cal_range, .check_failed, .pad_trim_missed, .failed_loops, .state, .send,
    .training_cycles, .offset_decisions, .impedance_decisions, .level_decisions, .pad_decisions
  );

  // Hold both post taps off while the pads are read
  assign tap_post = level_source ? 6'd0 : post_setting;
  assign post1_quarter = level_source ? 8'd0 : post1_setting;
  assign post2_quarter = level_source ? 8'd0 : post2_setting;

  // Send the mission data
  novrlm_data_path data_path (
    .clk(clk_word), .reset_n(word_reset_n),
    .send, .hold(level_source), .hold_state(replica_state), .select(data_select), .data_word, .pattern({pattern_high, pattern_low}),
    .word_msb, .word_lsb
  );

  novrlm_output_stage output_stage (
    .clk_ser, .reset_n(ser_reset_n), .phase,
    .word_msb, .word_lsb, .msb, .lsb
  );

endmodule
