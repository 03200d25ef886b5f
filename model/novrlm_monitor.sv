// Model assertions

`timescale 1ps/1fs

module novrlm_monitor
  import novrlm_model_pkg::*;
(
  input  logic       reset_n,
  input  logic [4:0] zq_up,
  input  logic [4:0] zq_down,
  input  logic [5:0] dac_msb,
  input  logic [5:0] dac_lsb,
  input  logic [5:0] comparator_trim,
  input  logic [5:0] ladder_scale,
  input  logic       level_source,
  input  logic [1:0] replica_state,
  input  logic [1:0] replica_mode,
  input  logic       replica_swap,
  input  logic       comparator_clock,
  input  logic       enable,
  input  logic       valid,
  input  logic       cal_done,
  input  logic       cal_timeout,
  input  logic       cal_range
);

  localparam real POLL_PS = 250.0;
  // Two word clocks, the least time decision and valid take through the logic's
  // two-flop synchroniser
  localparam real SYNCHRONISER_PS = 4000.0;

  int errors;
  int warnings;
  int decisions;
  bit up_ended, down_seen, down_ended;
  logic [1:0] mode_before;
  int searched, searched_before;
  logic [5:0] phase, phase_before;
  realtime evaluation_start, setting_changed, first_fresh;
  bit fresh_seen, fresh_at_change;
  bit enabled_before;
  bit started;
  logic [9:0] zq_before;
  logic [5:0] msb_before;
  bit source_before;

  task automatic fail(input string text);
    errors++;
    $display("MODEL ERROR: %0t ps: %s", $time, text);
  endtask

  initial begin
    errors = 0;
    warnings = 0;
    decisions = 0;
  end

  // Restart the bookkeeping at reset
  always @(negedge reset_n) begin
    up_ended = 0;
    down_seen = 0;
    down_ended = 0;
    mode_before = 2'b00;
    enabled_before = 0;
    phase_before = '1;
    searched_before = -1;
    fresh_seen = 0;
    fresh_at_change = 0;
    evaluation_start = 0;
    setting_changed = 0;
  end

  // Count the decisions
  // A valid is fresh when its evaluation began after the last change of any
  // setting, so it cannot be a late result for the setting before. A code change
  // can follow from it only once it has passed the synchroniser.
  always @(posedge comparator_clock) evaluation_start = $realtime;

  always @(posedge valid) begin
    decisions++;
    if (evaluation_start > setting_changed && !fresh_seen) begin
      fresh_seen = 1;
      first_fresh = $realtime;
    end
  end

  always @(comparator_trim, zq_up, zq_down, dac_msb, dac_lsb, ladder_scale, level_source, replica_state, replica_mode,
           replica_swap) begin
    if ($realtime > setting_changed) fresh_at_change = fresh_seen && $realtime - first_fresh >= SYNCHRONISER_PS;
    fresh_seen = 0;
    setting_changed = $realtime;
  end

  // Hold every setting known while calibrating
  always @(zq_up, zq_down, dac_msb, dac_lsb, comparator_trim, ladder_scale, level_source, replica_state, replica_mode,
           replica_swap, comparator_clock) begin
    if (reset_n === 1'b1 && enable === 1'b1
        && unknown({zq_up, zq_down, dac_msb, dac_lsb, comparator_trim, ladder_scale, level_source, replica_state,
                    replica_mode, replica_swap, comparator_clock}))
      fail("unknown calibration setting while the replica is enabled");
  end

  // Sample the settings between clock edges
  // Codes, mode and swap can change in one time step in any order, so the checks
  // below look at settled values a quarter of a clk_ser period after its edges.
  initial begin
    #(POLL_PS / 2);
    forever begin
      if (reset_n === 1'b1 && enable === 1'b1
          && !unknown({comparator_trim, zq_up, zq_down, dac_msb, dac_lsb, ladder_scale, level_source, replica_state,
                       replica_mode, replica_swap}))
        check_settled();
      else
        enabled_before = 0;
      #(POLL_PS);
    end
  end

  task automatic check_settled();
    logic [1:0] mode;
    mode = replica_mode;

    // Keep the loops in order
    // The pull-down search needs the calibrated pull-up, and the level searches need
    // the impedance loop ended (or failed), after which its codes stay put.
    if (mode_before == 2'b01 && mode != 2'b01) up_ended = 1;
    if (mode_before == 2'b10 && mode != 2'b10) down_ended = 1;
    if (mode == 2'b10 && !down_seen) begin
      down_seen = 1;
      if (!up_ended) fail("pull-down search before the pull-up search ended");
    end
    if (mode == 2'b11 && mode_before != 2'b11 && !(up_ended && (down_ended || cal_timeout || cal_range)))
      fail("level search before the impedance loop ended");
    if (enabled_before && mode == 2'b11 && mode_before == 2'b11 && {zq_up, zq_down} != zq_before)
      fail($sformatf("impedance codes changed from %0d/%0d to %0d/%0d during the level search",
                     zq_before[9:5], zq_before[4:0], zq_up, zq_down));

    // Take no decision without valid
    // Within one search phase (mode, state, swap) the searched code may change only
    // after a fresh valid result has passed the synchroniser. The first change of a
    // phase loads the start code and needs none.
    phase = {level_source, mode, replica_state, replica_swap};
    case (mode)
      2'b00: searched = comparator_trim;
      2'b01: searched = zq_up;
      2'b10: searched = zq_down;
      default: searched = replica_state[0] ? dac_lsb : level_source ? ladder_scale : dac_msb;
    endcase
    if (!enabled_before || phase != phase_before) begin
      phase_before = phase;
      searched_before = searched;
      started = 0;
    end
    else if (searched != searched_before) begin
      if (!fresh_at_change && started)
        fail($sformatf("code changed from %0d to %0d in mode %b state %b swap %b source %b with no fresh valid decision",
                       searched_before, searched, mode, replica_state, replica_swap, level_source));
      searched_before = searched;
      started = 1;
    end

    // Hold dac_msb through the pad pass, which trims only the ratio
    if (enabled_before && level_source && source_before && dac_msb != msb_before)
      fail($sformatf("dac_msb changed from %0d to %0d while the pads were read", msb_before, dac_msb));

    mode_before = mode;
    source_before = level_source;
    msb_before = dac_msb;
    zq_before = {zq_up, zq_down};
    enabled_before = 1;
  endtask

  // Check the trained codes
  always @(posedge cal_done) begin
    real total_ma;
    total_ma = 1e3 * (injection_a(dac_msb, 1, 0.75 * vdd) + injection_a(dac_lsb, 0, 0.75 * vdd));
    if (!cal_range && (zq_up == 0 || zq_up == 31 || zq_down == 0 || zq_down == 31))
      fail($sformatf("impedance code on a rail (%0d/%0d) without cal_range", zq_up, zq_down));
    if (!cal_range && (dac_msb == 0 || dac_msb == 63 || dac_lsb == 0 || dac_lsb == 63))
      fail($sformatf("injection code on a rail (%0d/%0d) without cal_range", dac_msb, dac_lsb));
    if (total_ma > 1.0) begin
      warnings++;
      $display("MODEL WARNING: %0t ps: injection I_S %.3f mA at the top level, above the 1 mA headroom limit", $time, total_ma);
    end
  end

endmodule
