// Reset codes

package novrlm_defaults_pkg;

  // Codes held until training ends, and kept when it fails
  localparam logic [4:0] RESET_ZQ_UP = 5'd13;
  localparam logic [4:0] RESET_ZQ_DOWN = 5'd13;
  localparam logic [5:0] RESET_DAC_MSB = 6'd40;
  localparam logic [5:0] RESET_DAC_LSB = 6'd43;
  localparam logic [5:0] RESET_TRIM = 6'd32;
  localparam logic [5:0] RESET_LADDER_SCALE = 6'd32;
  localparam logic [2:0] RESET_POST_SLICES = 3'd4;
  localparam logic [3:0] RESET_POST1_QUARTERS = 4'd0;
  localparam logic [3:0] RESET_POST2_QUARTERS = 4'd0;

endpackage
