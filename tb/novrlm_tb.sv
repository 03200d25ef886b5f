// Logic testbench around the model

`timescale 1ps/1fs

module novrlm_tb;
  import novrlm_model_pkg::*;

  localparam real SER_PERIOD_PS = 500.0;
  localparam real LIMIT_US = 200.0;
  localparam int ZQ_TOLERANCE = 1;
  // Four codes of dac_msb move the outer level by 1.6 mV, under 0.01 of RLM. The
  // dac_lsb code is held to its ideal for the trained dac_msb, because each dac_msb
  // code moves it by two.
  localparam int DAC_TOLERANCE = 4;
  localparam int TRIM_TOLERANCE = 2;
  // A ladder-scale code moves the outer taps by about 0.25%, 0.9 mV at the outer level.
  // The scale sets no mission level, and its last search comes before the last dac_lsb
  // search, whose change moves the pads' outer level by about 0.2 mV a code, so it is
  // held to the check's own step.
  localparam int SCALE_TOLERANCE = 4;
  localparam int CAPTURE_WORDS = 16;

  // Registers
  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] TAP = 8'h08;
  localparam logic [7:0] TRIM = 8'h14;
  localparam logic [7:0] DECISIONS = 8'h20;
  localparam logic [7:0] FINE_TAP = 8'h2C;
  localparam logic [3:0] STATE_MISSION = 4'd7;
  localparam logic [3:0] STATE_IDLE = 4'd8;

  // Reset defaults
  localparam int DEFAULT_ZQ_UP = novrlm_defaults_pkg::RESET_ZQ_UP;
  localparam int DEFAULT_ZQ_DOWN = novrlm_defaults_pkg::RESET_ZQ_DOWN;
  localparam int DEFAULT_DAC_MSB = novrlm_defaults_pkg::RESET_DAC_MSB;
  localparam int DEFAULT_DAC_LSB = novrlm_defaults_pkg::RESET_DAC_LSB;
  localparam int DEFAULT_TRIM = novrlm_defaults_pkg::RESET_TRIM;
  localparam int DEFAULT_SCALE = novrlm_defaults_pkg::RESET_LADDER_SCALE;
  localparam int DEFAULT_POST_SLICES = novrlm_defaults_pkg::RESET_POST_SLICES;
  localparam int DEFAULT_POST1_QUARTERS = novrlm_defaults_pkg::RESET_POST1_QUARTERS;
  localparam int DEFAULT_POST2_QUARTERS = novrlm_defaults_pkg::RESET_POST2_QUARTERS;

  logic        clk_ser = 1'b0;
  logic        reset_n = 1'b0;
  logic        clk_word;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic [63:0] data_word = '0;
  logic [7:0]  msb, lsb;
  logic [5:0]  tap_post;
  logic [7:0]  post1_quarter, post2_quarter;
  logic [4:0]  zq_up, zq_down;
  logic [5:0]  dac_msb, dac_lsb, comparator_trim, ladder_scale;
  logic        level_source;
  logic [1:0]  replica_state, replica_mode;
  logic        replica_swap, comparator_clock, cal_enable;
  logic        decision, valid;
  logic        cal_done, cal_timeout, cal_range;
  logic        collect = 1'b0;

  always #(SER_PERIOD_PS / 2) clk_ser = ~clk_ser;

  novrlm_logic dut (
    .clk_ser, .reset_n, .clk_word, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .data_word, .msb, .lsb, .tap_post, .post1_quarter, .post2_quarter, .zq_up, .zq_down, .dac_msb, .dac_lsb,
    .comparator_trim, .ladder_scale, .level_source, .replica_state, .replica_swap, .replica_mode, .comparator_clock,
    .cal_enable, .decision, .valid, .cal_done, .cal_timeout, .cal_range
  );

  novrlm_model model (
    .clk_ser, .reset_n, .collect, .msb, .lsb, .tap_post, .post1_quarter, .post2_quarter, .zq_up, .zq_down,
    .dac_msb, .dac_lsb, .comparator_trim, .ladder_scale, .level_source, .replica_state, .replica_swap, .replica_mode,
    .comparator_clock, .enable(cal_enable), .cal_done, .cal_timeout, .cal_range, .decision, .valid
  );

  // Time of calibration
  realtime done_at;

  always @(posedge cal_done) done_at = $realtime;

  string case_name;
  string dump_path;
  string budget_path;
  int failures;
  realtime released;

  task automatic fail(input string text);
    failures++;
    $display("tb: FAIL %s: %s", case_name, text);
  endtask

  task automatic figure(input string name, input real value);
    $display("figure %s = %0g", name, value);
  endtask

  // Register bus
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(posedge clk_word);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= value;
    @(posedge clk_word);
    penable <= 1'b1;
    @(posedge clk_word);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(posedge clk_word);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= 1'b0;
    paddr <= address;
    @(posedge clk_word);
    penable <= 1'b1;
    @(negedge clk_word);
    value = prdata;
    @(posedge clk_word);
    psel <= 1'b0;
    penable <= 1'b0;
  endtask

  // Unknown outputs after reset
  // Every output bit is watched on each clk_ser falling edge from the second one
  // after reset is asserted to the end of the run; a bit counts once.
  logic [127:0] unknown_bits = '0;
  bit watching = 0;

  function automatic logic [127:0] outputs();
    return {clk_word, prdata, pready, msb, lsb, tap_post, post1_quarter, post2_quarter, zq_up, zq_down, dac_msb,
            dac_lsb, comparator_trim, ladder_scale, level_source, replica_state, replica_swap, replica_mode,
            comparator_clock, cal_enable, cal_done, cal_timeout, cal_range};
  endfunction

  always @(negedge clk_ser) begin
    if (watching) begin
      logic [127:0] now;
      now = outputs();
      if (unknown(now)) for (int k = 0; k < 128; k++) if (now[k] === 1'bx || now[k] === 1'bz) unknown_bits[k] = 1'b1;
    end
  end

  function automatic int count_unknown();
    int count;
    count = 0;
    for (int k = 0; k < 128; k++) count += unknown_bits[k];
    return count;
  endfunction

  // Optional code trace (+trace=FILE)
  // One line is written at reset release and at every later change of a calibration
  // output, with the time in ns from the release.
  int trace_handle = 0;

  initial begin
    string trace_path;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_handle = $fopen(trace_path, "w");
      if (trace_handle == 0) $fatal(1, "tb: cannot write %s", trace_path);
      $fdisplay(trace_handle, "time_ns zq_up zq_down dac_msb dac_lsb comparator_trim replica_mode replica_state replica_swap cal_enable cal_done cal_timeout cal_range ladder_scale level_source");
    end
  end

  function automatic void trace_codes();
    $fdisplay(trace_handle, "%.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", ($realtime - released) / 1e3,
              zq_up, zq_down, dac_msb, dac_lsb, comparator_trim, replica_mode, replica_state, replica_swap,
              cal_enable, cal_done, cal_timeout, cal_range, ladder_scale, level_source);
  endfunction

  always @(zq_up, zq_down, dac_msb, dac_lsb, comparator_trim, replica_mode, replica_state, replica_swap,
           cal_enable, cal_done, cal_timeout, cal_range, ladder_scale, level_source)
    if (trace_handle != 0 && reset_n === 1'b1) trace_codes();

  task automatic apply_reset();
    reset_n = 1'b0;
    repeat (2) @(negedge clk_ser);
    watching = 1;
    #(20 * SER_PERIOD_PS + 125);
    reset_n = 1'b1;
    released = $realtime;
    if (trace_handle != 0) trace_codes();
    repeat (8) @(posedge clk_word);
  endtask

  // Wait for the sequencer to reach mission, polling STATUS
  task automatic wait_mission(output logic [31:0] status);
    do begin
      repeat (32) @(posedge clk_word);
      read_register(STATUS, status);
      if ($realtime - released > LIMIT_US * 1e6) begin
        fail($sformatf("no mission state within %.0f us (STATUS %h)", LIMIT_US, status));
        return;
      end
    end while (status[11:8] != STATE_MISSION);
  endtask

  // Ideal codes from the same table
  function automatic int ideal_zq_up();
    int best;
    best = 0;
    for (int code = 1; code < ZQ_CODES; code++)
      if ($abs(replica_difference(1, 0, code, 0, 0, 0)) < $abs(replica_difference(1, 0, best, 0, 0, 0))) best = code;
    return best;
  endfunction

  function automatic int ideal_zq_down(input int up);
    int best;
    best = 0;
    for (int code = 1; code < ZQ_CODES; code++)
      if ($abs(replica_difference(2, 0, up, code, 0, 0)) < $abs(replica_difference(2, 0, up, best, 0, 0))) best = code;
    return best;
  endfunction

  // Solve both level conditions by turns, as the loop does
  task automatic ideal_dac(input int up, input int down, output int best_msb, output int best_lsb);
    real error, best_error;
    best_msb = DEFAULT_DAC_MSB;
    best_lsb = DEFAULT_DAC_LSB;
    for (int pass = 0; pass < 4; pass++) begin
      best_error = 1e9;
      for (int code = 0; code < DAC_CODES; code++) begin
        error = $abs(replica_difference(3, 3, up, down, code, best_lsb));
        if (error < best_error) begin
          best_error = error;
          best_msb = code;
        end
      end
      best_error = 1e9;
      for (int code = 0; code < DAC_CODES; code++) begin
        error = $abs(replica_difference(3, 2, up, down, best_msb, code));
        if (error < best_error) begin
          best_error = error;
          best_lsb = code;
        end
      end
    end
  endtask

  function automatic int ideal_dac_lsb(input int up, input int down, input int msb_code);
    int best;
    best = 0;
    for (int code = 1; code < DAC_CODES; code++)
      if ($abs(replica_difference(3, 2, up, down, msb_code, code)) < $abs(replica_difference(3, 2, up, down, msb_code, best)))
        best = code;
    return best;
  endfunction

  // Solve the pad pass's two conditions by turns at the trained dac_msb
  // Under mismatch a dac_lsb bit can weigh less than the bits below it, so the inner
  // difference can cross zero more than once; the crossing nearest toward is taken.
  task automatic ideal_pad(input int up, input int down, input int msb_code, input int toward,
                           output int best_scale, output int best_lsb);
    real error, best_error;
    best_scale = DEFAULT_SCALE;
    best_lsb = DEFAULT_DAC_LSB;
    // Each pass leaves about half of the last one's distance, so eight passes settle on a code
    for (int pass = 0; pass < 8; pass++) begin
      best_error = 1e9;
      for (int code = 0; code < SCALE_CODES; code++) begin
        error = $abs(level_difference(3, 3, up, down, msb_code, best_lsb, 1, code));
        if (error < best_error) begin
          best_error = error;
          best_scale = code;
        end
      end
      best_lsb = ideal_pad_lsb(up, down, msb_code, best_scale, toward);
    end
  endtask

  function automatic int ideal_pad_lsb(input int up, input int down, input int msb_code, input int scale,
                                       input int toward);
    int best, best_distance;
    real here, above;

    // Take the nearer code of the crossing nearest toward
    best = -1;
    best_distance = DAC_CODES;
    for (int code = 0; code < DAC_CODES - 1; code++) begin
      here = level_difference(3, 2, up, down, msb_code, code, 1, scale);
      above = level_difference(3, 2, up, down, msb_code, code + 1, 1, scale);
      if ((here <= 0.0) == (above <= 0.0)) continue;
      if ($abs(above) < $abs(here)) code_nearer(code + 1, toward, best, best_distance);
      else code_nearer(code, toward, best, best_distance);
    end
    if (best >= 0) return best;

    // Without a crossing the search ends on the rail nearest zero
    best = 0;
    for (int code = 1; code < DAC_CODES; code++)
      if ($abs(level_difference(3, 2, up, down, msb_code, code, 1, scale))
          < $abs(level_difference(3, 2, up, down, msb_code, best, 1, scale)))
        best = code;
    return best;
  endfunction

  task automatic code_nearer(input int code, input int toward, inout int best, inout int best_distance);
    int distance;
    distance = code > toward ? code - toward : toward - code;
    if (distance < best_distance) begin
      best = code;
      best_distance = distance;
    end
  endtask

  function automatic int ideal_trim();
    return DEFAULT_TRIM - $rtoi($floor((offset_mid_mv + comparator_offset_mv) / trim_step_mv + 0.5));
  endfunction

  // Comparator offset that the trim leaves, and what the half-step test allows
  // The test reads the comparator at a dac_msb trip code, so it resolves half a trim
  // step to within one dac_msb code of comparator input.
  function automatic real residual_mv();
    return offset_mid_mv + comparator_offset_mv + trim_step_mv * ($itor(comparator_trim) - DEFAULT_TRIM);
  endfunction

  function automatic real residual_limit_mv();
    int next;
    next = dac_msb < DAC_CODES - 1 ? dac_msb + 1 : dac_msb - 1;
    return trim_step_mv / 2.0 + 1e3 * $abs(replica_difference(3, 3, zq_up, zq_down, next, dac_lsb)
                                           - replica_difference(3, 3, zq_up, zq_down, dac_msb, dac_lsb));
  endfunction

  // Code that a search of the pad pass ends on in the model at the trained codes and trim
  // It searches bit by bit from the top as the sequencer does, with the swap undone and
  // the comparator's noise left out. State 11 moves the ladder scale, state 10 dac_lsb.
  function automatic int pad_trip(input int state, input bit swap);
    int result, trial;
    real seen_mv;
    result = 0;
    for (int position = 5; position >= 0; position--) begin
      trial = result | (1 << position);
      seen_mv = 1e3 * level_difference(3, state, zq_up, zq_down, dac_msb, state == 3 ? dac_lsb : trial, 1,
                                       state == 3 ? trial : ladder_scale);
      if (swap) seen_mv = -seen_mv;
      seen_mv += residual_mv();
      if ((seen_mv > 0.0) ^ swap) result = trial;
    end
    return result;
  endfunction

  function automatic bit near(input int value, input int ideal, input int tolerance);
    return value >= ideal - tolerance && value <= ideal + tolerance;
  endfunction

  // Compare the trained codes with the ideal ones
  // Returns the number of codes outside their tolerance and prints each. With pads set,
  // dac_lsb and the ladder scale are held to the pad pass's ideal at the trained dac_msb,
  // where both of its conditions hold, otherwise dac_lsb to the replica's and the scale to
  // its middle.
  task automatic check_codes(input bit dac_trained, input bit pads, output int misses);
    int up, down, msb_code, lsb_code, trim, scale;
    up = ideal_zq_up();
    down = ideal_zq_down(zq_up);
    ideal_dac(zq_up, zq_down, msb_code, lsb_code);
    if (pads) begin
      ideal_pad(zq_up, zq_down, dac_msb, dac_lsb, scale, lsb_code);
    end else begin
      lsb_code = ideal_dac_lsb(zq_up, zq_down, dac_msb);
      scale = DEFAULT_SCALE;
    end
    trim = ideal_trim();
    misses = 0;
    $display("tb: codes zq_up %0d (ideal %0d), zq_down %0d (%0d), dac_msb %0d (%0d), dac_lsb %0d (%0d), trim %0d (%0d), scale %0d (%0d)",
             zq_up, up, zq_down, down, dac_msb, msb_code, dac_lsb, lsb_code, comparator_trim, trim, ladder_scale, scale);
    if (!near(zq_up, up, ZQ_TOLERANCE)) misses++;
    if (!near(zq_down, down, ZQ_TOLERANCE)) misses++;
    if (!near(comparator_trim, trim, TRIM_TOLERANCE)) misses++;
    if (dac_trained && !near(dac_msb, msb_code, DAC_TOLERANCE)) misses++;
    if (dac_trained && !near(dac_lsb, lsb_code, DAC_TOLERANCE)) misses++;
    if (dac_trained && !near(ladder_scale, scale, pads ? SCALE_TOLERANCE : 0)) misses++;
    if (!dac_trained && (dac_msb != DEFAULT_DAC_MSB || dac_lsb != DEFAULT_DAC_LSB || ladder_scale != DEFAULT_SCALE))
      misses++;

    // Check the residual offset where the half-step test ran
    if (dac_trained) begin
      $display("tb: comparator offset after trim %.3f mV, allowed %.3f mV", residual_mv(), residual_limit_mv());
      if ($abs(residual_mv()) > residual_limit_mv()) misses++;
    end
  endtask

  task automatic print_codes();
    logic [31:0] counts;
    read_register(DECISIONS, counts);
    figure("zq_up", zq_up);
    figure("zq_down", zq_down);
    figure("dac_msb", dac_msb);
    figure("dac_lsb", dac_lsb);
    figure("comparator_trim", comparator_trim);
    figure("ladder_scale", ladder_scale);
    figure("decisions", counts[7:0] + counts[15:8] + counts[23:16] + counts[31:24]);
    $display("tb: decisions %0d offset, %0d impedance, %0d level, %0d pad; %0d comparator evaluations with valid",
             counts[7:0], counts[15:8], counts[23:16], counts[31:24], model.monitor.decisions);
  endtask

  // Check the flags of a training that ends on the pad codes
  task automatic check_calibrated(input logic [31:0] status);
    if (status[2:0] != 3'b001 || status[12])
      fail($sformatf("flags done/timeout/range/pad %b%b%b%b, expected 1000", status[0], status[1], status[2],
                     status[12]));
  endtask

  // Post tap selects
  // A segment reads 1 on post-1 (lines 10), 2 on post-2 (01) and m on main (00). Both
  // lines high read !, because the cell decodes 11 as main but the logic must not drive it.
  function automatic string segment_map(input logic [7:0] post1_lines, input logic [7:0] post2_lines);
    string map;
    map = "";
    for (int segment = 0; segment < 8; segment++)
      case ({post1_lines[segment], post2_lines[segment]})
        2'b10:   map = {map, "1"};
        2'b01:   map = {map, "2"};
        2'b00:   map = {map, "m"};
        2'b11:   map = {map, "!"};
        default: map = {map, "x"};
      endcase
    return map;
  endfunction

  function automatic string segment_layout(input int post1, input int post2);
    logic [7:0] post1_lines, post2_lines;
    for (int segment = 0; segment < 8; segment++) begin
      post1_lines[segment] = segment < post1;
      post2_lines[segment] = segment >= 8 - post2;
    end
    return segment_map(post1_lines, post2_lines);
  endfunction

  task automatic check_selects(input int slices, input int post1, input int post2, input string when);
    string seen, wanted;
    seen = segment_map(post1_quarter, post2_quarter);
    wanted = segment_layout(post1, post2);
    if (seen != wanted || tap_post !== 6'((1 << slices) - 1))
      fail($sformatf("%s: tap_post %b and segments %s, expected %b and %s", when, tap_post, seen,
                     6'((1 << slices) - 1), wanted));
  endtask

  function automatic int driven_quarters(input logic [1:0] select);
    int count;
    count = 0;
    for (int segment = 0; segment < 8; segment++) count += {post1_quarter[segment], post2_quarter[segment]} === select;
    return count;
  endfunction

  // Write TAP and FINE_TAP from +post_slices, +post1_quarters and +post2_quarters
  // An absent count keeps its reset value. A setting that the registers would clamp fails.
  task automatic set_post_taps();
    int slices, post1, post2;
    bit asked;
    slices = DEFAULT_POST_SLICES;
    post1 = DEFAULT_POST1_QUARTERS;
    post2 = DEFAULT_POST2_QUARTERS;
    asked = $value$plusargs("post_slices=%d", slices);
    asked |= $value$plusargs("post1_quarters=%d", post1);
    asked |= $value$plusargs("post2_quarters=%d", post2);
    if (!asked) return;
    if (slices < 0 || slices > 6 || post1 < 0 || post2 < 0 || post1 + post2 > 8) begin
      fail($sformatf("post tap setting %0d slices, %0d and %0d quarters is out of range", slices, post1, post2));
      return;
    end
    write_register(TAP, 32'(slices));
    write_register(FINE_TAP, {20'd0, 4'(post2), 4'd0, 4'(post1)});
    repeat (2) @(posedge clk_word);
    $display("tb: post taps set to %0d slices, %0d post-1 and %0d post-2 quarters, segments %s", slices, post1, post2,
             segment_map(post1_quarter, post2_quarter));
    check_selects(slices, post1, post2, "post tap setting from the plusargs");
  endtask

  // Train from reset and check the result
  task automatic trained_case();
    logic [31:0] status;
    int misses;
    wait_mission(status);
    if (failures > 0) return;
    check_calibrated(status);
    figure("pad_trim_missed", status[12]);
    figure("train_us", (done_at - released) / 1e6);
    print_codes();
    figure("trim_residual_mv", residual_mv());
    check_codes(1, 1, misses);
    if (misses > 0) fail("trained codes outside the tolerance of the ideal codes");
  endtask

  // Symbols on msb and lsb, symbol 0 first, written for the bench to compare
  task automatic capture(input int words, output int handle_count);
    int handle;
    handle = 0;
    if (dump_path != "") begin
      handle = $fopen(dump_path, "w");
      if (handle == 0) fail($sformatf("cannot write %s", dump_path));
    end
    handle_count = 0;
    repeat (4 * words) begin
      @(negedge clk_ser);
      if (handle != 0) $fdisplay(handle, "%02h %02h", msb, lsb);
      handle_count++;
    end
    if (handle != 0) $fclose(handle);
  endtask

  // Check x^7 + x^6 + 1 across the captured groups
  bit stream [0:16 * 4 * CAPTURE_WORDS - 1];

  task automatic check_prbs_recurrence(input int groups);
    int errors, length;
    length = 0;
    repeat (groups) begin
      @(negedge clk_ser);
      for (int position = 0; position < 8; position++) begin
        stream[length] = msb[position];
        stream[length + 1] = msb[position] ^ lsb[position];
        length += 2;
      end
    end
    errors = 0;
    for (int n = 7; n < length; n++) if (stream[n] != (stream[n - 7] ^ stream[n - 6])) errors++;
    if (errors > 0) fail($sformatf("%0d of %0d bits break the PRBS7 recurrence", errors, length - 7));
    else $display("tb: %0d bits follow the PRBS7 recurrence", length - 7);
  endtask

  // Cases
  task automatic run_train();
    real eye_mv, bound_mv, ber_log10;
    int compared, msb_code, lsb_code;
    trained_case();
    if (failures > 0) return;
    ideal_dac(zq_up, zq_down, msb_code, lsb_code);
    // Only the full replica deck searches on transistors, so a table from the short deck has no trips
    if (table_has("deck_trip_zq_up"))
      $display("tb: replica deck trips zq_up %0d, zq_down %0d, dac_msb %0d, dac_lsb %0d; model ideal %0d, %0d, %0d, %0d",
               $rtoi(table_value("deck_trip_zq_up")), $rtoi(table_value("deck_trip_zq_down")),
               $rtoi(table_value("deck_trip_outer_code")), $rtoi(table_value("deck_trip_inner_code")),
               ideal_zq_up(), ideal_zq_down(zq_up), msb_code, lsb_code);
    else
      $display("tb: model ideal codes %0d, %0d, %0d, %0d", ideal_zq_up(), ideal_zq_down(zq_up), msb_code, lsb_code);
    begin
      int scale_code, pad_lsb;
      ideal_pad(zq_up, zq_down, dac_msb, dac_lsb, scale_code, pad_lsb);
      $display("tb: model ideal pad codes, scale %0d and dac_lsb %0d at dac_msb %0d", scale_code, pad_lsb, dac_msb);
    end
    figure("model_pad_trip_scale", pad_trip(3, 0));
    figure("model_pad_trip_scale_swap", pad_trip(3, 1));
    figure("model_pad_trip_lsb", pad_trip(2, 0));
    figure("model_pad_trip_lsb_swap", pad_trip(2, 1));
    set_post_taps();
    if (failures > 0) return;
    figure("post_slices", $countones(tap_post));
    figure("post1_quarters", driven_quarters(2'b10));
    figure("post2_quarters", driven_quarters(2'b01));
    collect = 1'b1;
    repeat (4 * CAPTURE_WORDS) @(posedge clk_ser);
    collect = 1'b0;
    model.channel.report(eye_mv, bound_mv, ber_log10, compared);
    figure("model_swing_vppd", model.level3 - model.level0);
    figure("model_zout_up_ohm", model.up_ohm);
    figure("model_zout_down_ohm", model.down_ohm);
    figure("model_rlm", rlm(model.level0, model.level1, model.level2, model.level3));
    figure("model_eye_mv", eye_mv);
    figure("model_eye_bound_mv", bound_mv);
    figure("model_ber_log10_estimate", ber_log10);
    figure("model_symbols", compared);
    if (budget_path != "") write_budget(eye_mv, bound_mv, ber_log10, compared);
  endtask

  // Optional budget file (+budget=FILE)
  // Trained codes, the model's levels and figures, and every symbol the channel
  // collected, for bench/link_budget.py.
  task automatic write_budget(input real eye_mv, input real bound_mv, input real ber_log10, input int compared);
    int handle, slices;
    handle = $fopen(budget_path, "w");
    if (handle == 0) begin
      fail($sformatf("cannot write %s", budget_path));
      return;
    end
    slices = 0;
    for (int slice = 0; slice < 6; slice++) slices += tap_post[slice];
    $fdisplay(handle, "table %s", table_path);
    $fdisplay(handle, "codes %0d %0d %0d %0d %0d", zq_up, zq_down, dac_msb, dac_lsb, comparator_trim);
    $fdisplay(handle, "post_slices %0d", slices);
    $fdisplay(handle, "post1_quarters %0d", driven_quarters(2'b10));
    $fdisplay(handle, "post2_quarters %0d", driven_quarters(2'b01));
    $fdisplay(handle, "levels %.9f %.9f %.9f %.9f", model.level0, model.level1, model.level2, model.level3);
    $fdisplay(handle, "sst %.9f %.9f %.9f %.9f", model.sst0, model.sst1, model.sst2, model.sst3);
    $fdisplay(handle, "figures %.6f %.6f %.6f %0d", eye_mv, bound_mv, ber_log10, compared);
    $fdisplay(handle, "train_us %.6f", (done_at - released) / 1e6);
    $fwrite(handle, "symbols %0d", model.channel.symbols);
    for (int n = 0; n < model.channel.symbols; n++) $fwrite(handle, " %0d", model.channel.sent[n]);
    $fdisplay(handle, "");
    $fclose(handle);
  endtask

  // Final checks decided by majority
  // A check point counts when its three votes disagree, so the majority, and not any
  // single vote, decided it.
  int split_votes = 0;

  always @(negedge clk_word)
    if (dut.sequencer.done && dut.sequencer.checking && dut.sequencer.vote_count == 2'd2
        && dut.sequencer.votes_total != 2'd0 && dut.sequencer.votes_total != 2'd3)
      split_votes++;

  task automatic run_noise();
    logic [31:0] status;
    wait_mission(status);
    if (failures > 0) return;
    $display("tb: mission after %.2f us at %.0f uV rms, STATUS %h, %0d check points with split votes",
             ($realtime - released) / 1e6, noise_uv, status, split_votes);
    figure("split_votes", split_votes);
    print_codes();
    figure("model_rlm", rlm(model.level0, model.level1, model.level2, model.level3));
    if (status[6:0] != 7'b0000001) fail($sformatf("STATUS %h, expected cal_done and no flag", status));
    if (split_votes == 0) fail("no check point had split votes, so the case does not exercise the majority");
  endtask

  task automatic run_stuck();
    logic [31:0] status;
    wait_mission(status);
    if (failures > 0) return;
    $display("tb: mission after %.2f us, STATUS %h", ($realtime - released) / 1e6, status);
    if (!cal_timeout) fail("cal_timeout not set");
    if (cal_done) fail("cal_done set");
    if (zq_up != DEFAULT_ZQ_UP || zq_down != DEFAULT_ZQ_DOWN || dac_msb != DEFAULT_DAC_MSB
        || dac_lsb != DEFAULT_DAC_LSB || comparator_trim != DEFAULT_TRIM)
      fail($sformatf("codes %0d/%0d/%0d/%0d trim %0d are not the defaults", zq_up, zq_down, dac_msb, dac_lsb, comparator_trim));
  endtask

  task automatic run_range();
    logic [31:0] status;
    int misses;
    wait_mission(status);
    if (failures > 0) return;
    $display("tb: mission after %.2f us, STATUS %h", ($realtime - released) / 1e6, status);
    if (!cal_range) fail("cal_range not set");
    if (cal_done) fail("cal_done set");
    check_codes(0, 0, misses);
    if (misses > 0) fail("impedance codes not trained or injection codes not at their defaults");
    if (status[12]) fail("pad_trim_missed set, although the pad pass never ran");
  endtask

  task automatic run_idle_wake();
    logic [31:0] status;
    logic [4:0] up, down;
    logic [5:0] msb_code, lsb_code, trim;
    realtime asked;
    trained_case();
    if (failures > 0) return;
    {up, down, msb_code, lsb_code, trim} = {zq_up, zq_down, dac_msb, dac_lsb, comparator_trim};

    // Idle for 2 us
    write_register(CONTROL, 32'h2);
    repeat (16) @(posedge clk_word);
    read_register(STATUS, status);
    if (status[11:8] != STATE_IDLE) fail($sformatf("state %0d after the idle request, expected idle", status[11:8]));
    repeat (1000) begin
      @(negedge clk_word);
      if (cal_enable !== 1'b0) fail("replica enabled in idle");
      if (msb !== 8'h00 || lsb !== 8'h00) fail("data sent in idle");
      if (failures > 0) break;
    end

    // Wake and wait for data
    write_register(CONTROL, 32'h0);
    asked = $realtime;
    fork : waiting
      wait (msb != 8'h00 || lsb != 8'h00);
      #(1e6) fail("no data within 1 us of wake");
    join_any
    disable waiting;
    figure("wake_ns", ($realtime - asked) / 1e3);
    if ({zq_up, zq_down, dac_msb, dac_lsb, comparator_trim} != {up, down, msb_code, lsb_code, trim})
      fail("codes changed over idle and wake");
    if (cal_enable) fail("replica enabled after wake");
    check_prbs_recurrence(4 * CAPTURE_WORDS);
  endtask

  task automatic run_cold_start(input int seed);
    logic [31:0] status;
    int misses;
    wait_mission(status);
    misses = 1;
    if (failures == 0 && status[2:0] == 3'b001 && !status[12]) check_codes(1, 1, misses);
    $display("cold_start seed %0d %s after %.2f us, flags done/timeout/range/pad %b%b%b%b, RLM %.4f, STATUS %h", seed,
             misses == 0 ? "calibrated" : "missed", ($realtime - released) / 1e6, status[0], status[1], status[2],
             status[12], rlm(model.level0, model.level1, model.level2, model.level3), status);
    figure("model_rlm", rlm(model.level0, model.level1, model.level2, model.level3));
    if (misses > 0 && failures == 0) fail("missed: flags or codes outside the tolerance of the ideal codes");
  endtask

  // Far end open: the scale search runs into its top code, and the replica's codes stay
  task automatic run_far_end_open();
    logic [31:0] status;
    int misses;
    wait_mission(status);
    if (failures > 0) return;
    $display("tb: mission after %.2f us, STATUS %h, scale %0d", ($realtime - released) / 1e6, status, ladder_scale);
    figure("pad_trim_missed", status[12]);
    if (!status[12]) fail("pad_trim_missed not set");
    if (status[2:0] != 3'b001) fail($sformatf("flags done/timeout/range %b%b%b, expected 100", status[0], status[1], status[2]));
    check_codes(1, 0, misses);
    if (misses > 0) fail("codes are not the replica's");
  endtask

  // Replica's dac_lsb within 16 codes of its top, while the pads need a code far from it
  task automatic run_replica_near_rail();
    logic [31:0] status;
    int misses;
    wait_mission(status);
    if (failures > 0) return;
    $display("tb: mission after %.2f us, STATUS %h, replica dac_lsb %0d, pad dac_lsb %0d",
             ($realtime - released) / 1e6, status, dut.sequencer.replica_lsb, dac_lsb);
    figure("replica_dac_lsb", dut.sequencer.replica_lsb);
    if (dut.sequencer.replica_lsb < DAC_CODES - 16) fail("the replica's dac_lsb is not within 16 codes of its top");
    check_calibrated(status);
    check_codes(1, 1, misses);
    if (misses > 0) fail("pad codes outside the tolerance of the ideal codes");
  endtask

  // Select watch
  // While armed, the selects are checked on every falling edge of clk_word: all low in
  // the pad pass and the held setting otherwise. The first failure disarms it.
  bit select_watch = 0;
  int held_slices, held_post1, held_post2;
  int pad_cycles = 0;

  always @(negedge clk_word)
    if (select_watch) begin
      if (level_source === 1'b1) begin
        pad_cycles++;
        check_selects(0, 0, 0, "in the pad pass");
      end else begin
        check_selects(held_slices, held_post1, held_post2, "outside the pad pass");
      end
      if (failures > 0) select_watch = 0;
    end

  // Watch the selects through training into mission
  task automatic watch_selects(input int slices, input int post1, input int post2);
    logic [31:0] status;
    held_slices = slices;
    held_post1 = post1;
    held_post2 = post2;
    select_watch = 1;
    wait_mission(status);
    select_watch = 0;
    if (failures > 0) return;
    check_calibrated(status);
    figure("pad_pass_cycles", pad_cycles);
    $display("tb: mission after %.2f us, %0d clk_word cycles in the pad pass, segments %s",
             ($realtime - released) / 1e6, pad_cycles, segment_map(post1_quarter, post2_quarter));
    if (pad_cycles == 0) fail("no pad pass seen, so the case does not exercise it");
  endtask

  task automatic run_select_reset();
    logic [31:0] tap, fine;
    read_register(TAP, tap);
    read_register(FINE_TAP, fine);
    $display("tb: after reset TAP %h, FINE_TAP %h, tap_post %b, segments %s", tap, fine, tap_post,
             segment_map(post1_quarter, post2_quarter));
    check_selects(DEFAULT_POST_SLICES, DEFAULT_POST1_QUARTERS, DEFAULT_POST2_QUARTERS, "after reset");
    // Reset keeps the weights of the coarse tap alone
    if (segment_map(post1_quarter, post2_quarter) != "mmmmmmmm") fail("a quarter segment is off main after reset");
    if (tap !== 32'(DEFAULT_POST_SLICES) || fine !== 32'(DEFAULT_POST2_QUARTERS << 8 | DEFAULT_POST1_QUARTERS))
      fail("TAP or FINE_TAP does not read its reset value");
    watch_selects(DEFAULT_POST_SLICES, DEFAULT_POST1_QUARTERS, DEFAULT_POST2_QUARTERS);
  endtask

  // Set every segment away from main, so that a select left on in the pad pass shows
  task automatic run_select_pad_pass();
    write_register(TAP, 32'd6);
    write_register(FINE_TAP, 32'h0000_0503);
    @(negedge clk_word);
    $display("tb: before the pad pass tap_post %b, segments %s", tap_post, segment_map(post1_quarter, post2_quarter));
    check_selects(6, 3, 5, "after the writes");
    watch_selects(6, 3, 5);
  endtask

  // Write FINE_TAP and check its clamped counts as read back and as driven
  task automatic write_fine_tap(input logic [31:0] value, input int slices, input bit show);
    int post1, post2;
    logic [31:0] seen;
    post1 = value[3:0] > 8 ? 8 : value[3:0];
    post2 = value[11:8] > 8 - post1 ? 8 - post1 : value[11:8];
    write_register(FINE_TAP, value);
    read_register(FINE_TAP, seen);
    if (show) $display("tb: FINE_TAP %h reads %h, segments %s", value, seen, segment_map(post1_quarter, post2_quarter));
    if (seen !== 32'(post2 << 8 | post1))
      fail($sformatf("FINE_TAP %h reads %h, expected %0d and %0d quarters", value, seen, post1, post2));
    check_selects(slices, post1, post2, $sformatf("FINE_TAP %h", value));
  endtask

  // Clamp, read-back and segment layout of FINE_TAP in mission
  // Both fields at 5 give 5 and 3 whatever the register held before. Each field above 8
  // clamps on its own bound.
  task automatic run_fine_tap();
    logic [31:0] status, seen;
    wait_mission(status);
    if (failures > 0) return;
    check_calibrated(status);

    // Both fields at 5, after each field alone
    write_fine_tap(32'h0000_0500, DEFAULT_POST_SLICES, 1);
    write_fine_tap(32'h0000_0505, DEFAULT_POST_SLICES, 1);
    write_fine_tap(32'h0000_0005, DEFAULT_POST_SLICES, 1);
    write_fine_tap(32'h0000_0505, DEFAULT_POST_SLICES, 1);

    // Clamp of each field
    write_fine_tap(32'h0000_0803, DEFAULT_POST_SLICES, 1);
    write_fine_tap(32'h0000_0009, DEFAULT_POST_SLICES, 1);
    write_fine_tap(32'h0000_0C00, DEFAULT_POST_SLICES, 1);
    write_fine_tap(32'h0000_0F0F, DEFAULT_POST_SLICES, 1);

    // Every pair of fields, unused bits set
    for (int post1 = 0; post1 < 16; post1++)
      for (int post2 = 0; post2 < 16; post2++)
        if (failures == 0) write_fine_tap({20'hF_FFFF, 4'(post2), 4'hF, 4'(post1)}, DEFAULT_POST_SLICES, 0);
    $display("tb: 256 field pairs written");

    // TAP beside FINE_TAP
    write_register(TAP, 32'd7);
    read_register(TAP, seen);
    $display("tb: TAP 7 reads %h, tap_post %b, segments %s", seen, tap_post, segment_map(post1_quarter, post2_quarter));
    if (seen !== 32'd6) fail($sformatf("TAP 7 reads %h, expected 6", seen));
    check_selects(6, 8, 0, "TAP 7");
    write_fine_tap(32'h0000_0201, 6, 1);
  endtask

  task automatic run_prbs();
    int groups;
    wait (cal_enable === 1'b1);
    wait (cal_enable === 1'b0);
    // Skip the pad pass's last level, which the pipeline still holds
    wait (msb === 8'h00 && lsb === 8'h00);
    capture(CAPTURE_WORDS, groups);
    check_prbs_recurrence(4 * CAPTURE_WORDS);
  endtask

  // Run one case
  initial begin
    int seed;
    failures = 0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb: no +case=NAME");
    if (!$value$plusargs("dump=%s", dump_path)) dump_path = "";
    if (!$value$plusargs("budget=%s", budget_path)) budget_path = "";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    $display("tb: case %s, table %s, seed %0d", case_name, table_path, seed);
    apply_reset();
    if (case_name == "train") run_train();
    else if (case_name == "offset" || case_name == "target") trained_case();
    else if (case_name == "noise") run_noise();
    else if (case_name == "stuck") run_stuck();
    else if (case_name == "range") run_range();
    else if (case_name == "idle_wake") run_idle_wake();
    else if (case_name == "cold_start") run_cold_start(seed);
    else if (case_name == "prbs") run_prbs();
    else if (case_name == "far_end_open") run_far_end_open();
    else if (case_name == "replica_near_rail") run_replica_near_rail();
    else if (case_name == "select_reset") run_select_reset();
    else if (case_name == "select_pad_pass") run_select_pad_pass();
    else if (case_name == "fine_tap") run_fine_tap();
    else fail("unknown case");
    finish_case();
  end

  // Stop a case that runs past its limit
  initial begin
    #(LIMIT_US * 1e6 + 20 * SER_PERIOD_PS);
    fail($sformatf("still running after %.0f us", LIMIT_US));
    finish_case();
  end

  task automatic finish_case();
    repeat (8) @(posedge clk_word);
    figure("reset_unknowns", count_unknown());
    figure("model_errors", model.monitor.errors);
    figure("model_warnings", model.monitor.warnings);
    if (count_unknown() > 0) fail($sformatf("%0d output bits unknown after reset", count_unknown()));
    if (model.monitor.errors > 0) fail($sformatf("%0d model assertions failed", model.monitor.errors));
    $display("tb: case %s %s", case_name, failures == 0 ? "passed" : "failed");
    $display("tb: end");
    $finish;
  endtask

endmodule
