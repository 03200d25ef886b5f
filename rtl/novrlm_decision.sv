// Comparator strobe and decision capture

module novrlm_decision (
  input  logic clk,
  input  logic reset_n,
  input  logic enable,
  input  logic request,
  input  logic settle,
  input  logic cancel,
  input  logic decision,
  input  logic valid,
  output logic comparator_clock,
  output logic done,
  output logic timeout,
  output logic result
);

  localparam int SETTLE_CYCLES = 16;
  localparam int WAIT_CYCLES = 64;

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    WAITING,
    CAPTURE
  } phase_t;

  phase_t phase;
  logic [1:0] divider;
  logic [3:0] settle_count;
  logic [5:0] wait_count;
  logic armed, decision_sync, valid_sync, valid_last, valid_rise;

  // Divide clk_word by four while enabled
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)     divider <= 2'd0;
    else if (!enable) divider <= 2'd0;
    else              divider <= divider + 2'd1;

  assign comparator_clock = divider[1];

  // Synchronise the comparator outputs
  novrlm_synchroniser decision_synchroniser (
    .clk, .reset_n, .in(decision), .out(decision_sync)
  );

  novrlm_synchroniser valid_synchroniser (
    .clk, .reset_n, .in(valid), .out(valid_sync)
  );

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) valid_last <= 1'b0;
    else          valid_last <= valid_sync;

  assign valid_rise = valid_sync && !valid_last;

  // Settle, then take the first evaluation that starts after settling
  // Arming waits until the strobe has been high for one cycle, so a late valid of the
  // previous evaluation, still in the synchroniser, is never taken for this one.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase <= IDLE;
      settle_count <= '0;
      wait_count <= '0;
      armed <= 1'b0;
      done <= 1'b0;
      timeout <= 1'b0;
      result <= 1'b0;
    end else begin
      done <= 1'b0;
      timeout <= 1'b0;
      if (cancel) begin
        phase <= IDLE;
      end else begin
        case (phase)
          IDLE:
            if (request) begin
              if (settle) phase <= SETTLING;
              else        phase <= WAITING;
              settle_count <= '0;
              wait_count <= '0;
              armed <= 1'b0;
            end
          SETTLING: begin
            settle_count <= settle_count + 4'd1;
            if (settle_count == 4'(SETTLE_CYCLES - 1)) phase <= WAITING;
          end
          WAITING: begin
            wait_count <= wait_count + 6'd1;
            if (divider == 2'd2) armed <= 1'b1;
            if (armed && valid_rise) begin
              phase <= CAPTURE;
            end else if (wait_count == 6'(WAIT_CYCLES - 1)) begin
              phase <= IDLE;
              timeout <= 1'b1;
            end
          end
          CAPTURE: begin
            phase <= IDLE;
            result <= decision_sync;
            done <= 1'b1;
          end
          default: phase <= IDLE;
        endcase
      end
    end

endmodule
