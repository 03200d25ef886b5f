// Register block

module novrlm_registers
  import novrlm_defaults_pkg::*;
(
  input  logic        clk,
  input  logic        reset_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        train_start,
  output logic        idle_request,
  output logic [1:0]  data_select,
  output logic [5:0]  tap_post,
  output logic [7:0]  post1_quarter,
  output logic [7:0]  post2_quarter,
  output logic [4:0]  zq_up_default,
  output logic [4:0]  zq_down_default,
  output logic [5:0]  dac_msb_default,
  output logic [5:0]  dac_lsb_default,
  output logic [5:0]  trim_default,
  output logic [31:0] pattern_low,
  output logic [31:0] pattern_high,
  input  logic        cal_done,
  input  logic        cal_timeout,
  input  logic        cal_range,
  input  logic        check_failed,
  input  logic        pad_trim_missed,
  input  logic [2:0]  failed_loops,
  input  logic [3:0]  state,
  input  logic [4:0]  zq_up,
  input  logic [4:0]  zq_down,
  input  logic [5:0]  dac_msb,
  input  logic [5:0]  dac_lsb,
  input  logic [5:0]  comparator_trim,
  input  logic [5:0]  ladder_scale,
  input  logic [15:0] training_cycles,
  input  logic [7:0]  offset_decisions,
  input  logic [7:0]  impedance_decisions,
  input  logic [7:0]  level_decisions,
  input  logic [7:0]  pad_decisions
);

  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] TAP = 8'h08;
  localparam logic [7:0] CODES = 8'h0C;
  localparam logic [7:0] DEFAULTS = 8'h10;
  localparam logic [7:0] TRIM = 8'h14;
  localparam logic [7:0] TRIM_DEFAULT = 8'h18;
  localparam logic [7:0] TRAINING_TIME = 8'h1C;
  localparam logic [7:0] DECISIONS = 8'h20;
  localparam logic [7:0] PATTERN_LOW = 8'h24;
  localparam logic [7:0] PATTERN_HIGH = 8'h28;
  localparam logic [7:0] FINE_TAP = 8'h2C;

  localparam logic [3:0] IDLE = 4'd8;
  localparam int MAX_POST_SLICES = 6;
  localparam int QUARTERS = 8;

  logic [2:0]  post_slices;
  logic [3:0]  post1_quarters, post2_quarters, post1_written, post2_written;
  logic        write;
  logic [31:0] read_value;

  assign pready = 1'b1;
  assign write = psel && penable && pwrite;

  // Clamp both fine counts of one FINE_TAP write
  // Post-1 is clamped to the eight segments first, and post-2 to the segments left over.
  assign post1_written = pwdata[3:0] > 4'(QUARTERS) ? 4'(QUARTERS) : pwdata[3:0];
  assign post2_written = pwdata[11:8] > 4'(QUARTERS) - post1_written ? 4'(QUARTERS) - post1_written : pwdata[11:8];

  // Write registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      train_start <= 1'b0;
      idle_request <= 1'b0;
      data_select <= 2'd0;
      post_slices <= RESET_POST_SLICES;
      post1_quarters <= RESET_POST1_QUARTERS;
      post2_quarters <= RESET_POST2_QUARTERS;
      zq_up_default <= RESET_ZQ_UP;
      zq_down_default <= RESET_ZQ_DOWN;
      dac_msb_default <= RESET_DAC_MSB;
      dac_lsb_default <= RESET_DAC_LSB;
      trim_default <= RESET_TRIM;
      pattern_low <= '0;
      pattern_high <= '0;
    end else begin
      train_start <= 1'b0;
      if (write)
        case (paddr)
          CONTROL: begin
            train_start <= pwdata[0];
            idle_request <= pwdata[1];
            data_select <= pwdata[5:4];
          end
          TAP: post_slices <= pwdata[2:0] > 3'(MAX_POST_SLICES) ? 3'(MAX_POST_SLICES) : pwdata[2:0];
          DEFAULTS: begin
            zq_up_default <= pwdata[4:0];
            zq_down_default <= pwdata[12:8];
            dac_msb_default <= pwdata[21:16];
            dac_lsb_default <= pwdata[29:24];
          end
          TRIM_DEFAULT: trim_default <= pwdata[5:0];
          PATTERN_LOW:  pattern_low <= pwdata;
          PATTERN_HIGH: pattern_high <= pwdata;
          FINE_TAP: begin
            post1_quarters <= post1_written;
            post2_quarters <= post2_written;
          end
          default: ;
        endcase
    end

  // Decode the post-tap slices
  always_comb
    for (int slice = 0; slice < 6; slice++)
      tap_post[slice] = 3'(slice) < post_slices;

  // Decode the quarter segments, post-1 from segment 0 up and post-2 from segment 7 down
  always_comb
    for (int segment = 0; segment < QUARTERS; segment++) begin
      post1_quarter[segment] = 4'(segment) < post1_quarters;
      post2_quarter[segment] = 4'(segment) >= 4'(QUARTERS) - post2_quarters;
    end

  // Read registers
  always_comb
    case (paddr)
      CONTROL:       read_value = {26'd0, data_select, 2'd0, idle_request, 1'b0};
      STATUS:        read_value = {19'd0, pad_trim_missed, state, state == IDLE, failed_loops, check_failed,
                                   cal_range, cal_timeout, cal_done};
      TAP:           read_value = {29'd0, post_slices};
      CODES:         read_value = {2'd0, dac_lsb, 2'd0, dac_msb, 3'd0, zq_down, 3'd0, zq_up};
      DEFAULTS:      read_value = {2'd0, dac_lsb_default, 2'd0, dac_msb_default, 3'd0, zq_down_default,
                                   3'd0, zq_up_default};
      TRIM:          read_value = {18'd0, ladder_scale, 2'd0, comparator_trim};
      TRIM_DEFAULT:  read_value = {26'd0, trim_default};
      TRAINING_TIME: read_value = {16'd0, training_cycles};
      DECISIONS:     read_value = {pad_decisions, level_decisions, impedance_decisions, offset_decisions};
      PATTERN_LOW:   read_value = pattern_low;
      PATTERN_HIGH:  read_value = pattern_high;
      FINE_TAP:      read_value = {20'd0, post2_quarters, 4'd0, post1_quarters};
      default:       read_value = '0;
    endcase

  // Hold read data from the setup phase through the access phase
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                          prdata <= '0;
    else if (psel && !penable && !pwrite)  prdata <= read_value;

endmodule
