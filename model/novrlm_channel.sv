// Channel and link budget

`timescale 1ps/1fs

module novrlm_channel
  import novrlm_model_pkg::*;
(
  input  logic       clk_ser,
  input  logic       collect,
  input  logic [7:0] msb,
  input  logic [7:0] lsb,
  input  logic [5:0] tap_post,
  input  logic [7:0] post1_quarter,
  input  logic [7:0] post2_quarter,
  input  real        level0, level1, level2, level3,
  input  real        sst0, sst1, sst2, sst3
);

  localparam int SYMBOLS_MAX = 8192;
  localparam real NOISE_MV = 1.0;
  localparam real JITTER_UI = 0.01;

  int symbols;
  byte sent [0:SYMBOLS_MAX-1];
  int unknown_symbols;

  initial begin
    symbols = 0;
    unknown_symbols = 0;
  end

  // Take eight symbols a word clock, symbol 0 first
  // The 4:1 stage changes its outputs just after the rising edge, so they are read
  // on the falling edge.
  always @(negedge clk_ser) begin
    if (collect === 1'b1) begin
      for (int position = 0; position < 8; position++) begin
        if (unknown({msb[position], lsb[position]})) unknown_symbols++;
        else if (symbols < SYMBOLS_MAX) begin
          sent[symbols] = 2 * msb[position] + lsb[position];
          symbols++;
        end
      end
    end
  end

  function automatic real full_level(input int level);
    case (level)
      0: return level0;
      1: return level1;
      2: return level2;
      default: return level3;
    endcase
  endfunction

  function automatic real sst_level(input int level);
    case (level)
      0: return sst0;
      1: return sst1;
      2: return sst2;
      default: return sst3;
    endcase
  endfunction

  // Count the post tap settings
  // Each quarter segment decodes its two select lines as its cell does: 10 is post-1,
  // 01 is post-2, and 00 and 11 are main.
  function automatic int post_slices();
    int count;
    count = 0;
    for (int slice = 0; slice < 6; slice++) count += tap_post[slice];
    return count;
  endfunction

  function automatic int post1_quarters();
    int count;
    count = 0;
    for (int segment = 0; segment < 8; segment++) count += post1_quarter[segment] && !post2_quarter[segment];
    return count;
  endfunction

  function automatic int post2_quarters();
    int count;
    count = 0;
    for (int segment = 0; segment < 8; segment++) count += post2_quarter[segment] && !post1_quarter[segment];
    return count;
  endfunction

  // Level sent in one UI, FFE applied
  // Post-1 and post-2 subtract w1 and w2 of the SST part of the last two symbols. The
  // injection follows the main data only.
  function automatic real sent_level(input int index, input real w1, input real w2);
    real value;
    value = (1.0 - w1 - w2) * sst_level(sent[index]) + (full_level(sent[index]) - sst_level(sent[index]));
    if (index > 0) value -= w1 * sst_level(sent[index - 1]);
    if (index > 1) value -= w2 * sst_level(sent[index - 2]);
    return value;
  endfunction

  // Contribution of a symbol of level s at cursor c, with the FFE
  function automatic real cursor_weight(input int phase, input int cursor);
    int k;
    k = cursor - pulse_first;
    return (k >= 0 && k < pulse_count) ? pulse[phase][k] : 0.0;
  endfunction

  function automatic real contribution(input int phase, input int level, input int cursor, input real w1,
                                       input real w2);
    real main_part;
    main_part = (1.0 - w1 - w2) * sst_level(level) + (full_level(level) - sst_level(level));
    return cursor_weight(phase, cursor) * main_part - cursor_weight(phase, cursor - 1) * w1 * sst_level(level)
           - cursor_weight(phase, cursor - 2) * w2 * sst_level(level);
  endfunction

  // Smallest opening between adjacent levels at one phase
  real sent_value [0:SYMBOLS_MAX-1];

  function automatic real eye_at(input int phase, input int first, input int last);
    real received, opening;
    real top [0:3];
    real bottom [0:3];
    for (int level = 0; level < 4; level++) begin
      top[level] = -1e9;
      bottom[level] = 1e9;
    end
    for (int n = first; n < last; n++) begin
      received = 0.0;
      for (int k = 0; k < pulse_count; k++) received += pulse[phase][k] * sent_value[n - pulse_first - k];
      if (received > top[sent[n]]) top[sent[n]] = received;
      if (received < bottom[sent[n]]) bottom[sent[n]] = received;
    end
    opening = 1e9;
    for (int level = 0; level < 3; level++)
      if (bottom[level + 1] - top[level] < opening) opening = bottom[level + 1] - top[level];
    return opening;
  endfunction

  // Print the link budget of the collected symbols
  // Every phase of the table is tried and the one with the widest eye is kept, as
  // the lane does with its transistor waveform.
  task automatic report(output real eye_mv, output real bound_mv, output real ber_log10, output int compared);
    int slices, quarters1, quarters2, first, last, level, best;
    real w1, w2, received, slope, sigma, ber, g_max, g_min, g, opening, eye;
    real mean [0:3];
    int count [0:3];
    real swing;

    slices = post_slices();
    quarters1 = post1_quarters();
    quarters2 = post2_quarters();
    w1 = slices / 16.0 + quarters1 / 64.0;
    w2 = quarters2 / 64.0;
    first = pulse_count + pulse_first + 1;
    last = symbols + pulse_first - 1;
    compared = last - first;
    eye_mv = 0.0;
    bound_mv = 0.0;
    ber_log10 = 0.0;
    if (compared < 127) begin
      $display("MODEL ERROR: channel collected %0d symbols, %0d usable, fewer than 127", symbols, compared);
      return;
    end
    if (unknown_symbols > 0) $display("MODEL ERROR: %0d unknown symbols reached the channel", unknown_symbols);
    if (unknown({tap_post, post1_quarter, post2_quarter})) begin
      $display("MODEL ERROR: post tap selects unknown (%b, %b, %b)", tap_post, post1_quarter, post2_quarter);
      return;
    end
    for (level = 0; level < 4; level++) count[level] = 0;
    for (int n = first; n < last; n++) count[sent[n]]++;
    for (level = 0; level < 4; level++)
      if (count[level] == 0) begin
        $display("MODEL ERROR: level %0d never sent", level);
        return;
      end

    // Find the widest eye over the phases
    for (int n = 0; n < symbols; n++) sent_value[n] = sent_level(n, w1, w2);
    best = 0;
    eye_mv = -1e9;
    for (int phase = 0; phase < pulse_phases; phase++) begin
      eye = 1e3 * eye_at(phase, first, last);
      if (eye > eye_mv) begin
        eye_mv = eye;
        best = phase;
      end
    end

    // Estimate the error rate with the stated noise and jitter
    // The slope comes from the central difference of the UI-spaced pulse, so the
    // jitter term is a first-order estimate.
    for (level = 0; level < 4; level++) mean[level] = 0.0;
    for (int n = first; n < last; n++) begin
      received = 0.0;
      for (int k = 0; k < pulse_count; k++) received += pulse[best][k] * sent_value[n - pulse_first - k];
      mean[sent[n]] += received / count[sent[n]];
    end
    ber = 0.0;
    for (int n = first; n < last; n++) begin
      received = 0.0;
      slope = 0.0;
      for (int k = 0; k < pulse_count; k++) begin
        received += pulse[best][k] * sent_value[n - pulse_first - k];
        slope += 0.5 * (((k + 1 < pulse_count) ? pulse[best][k + 1] : 0.0) - ((k > 0) ? pulse[best][k - 1] : 0.0))
               * sent_value[n - pulse_first - k];
      end
      sigma = $sqrt((1e-3 * NOISE_MV) ** 2 + (JITTER_UI * slope) ** 2);
      level = sent[n];
      if (level < 3) ber += q_function(((mean[level] + mean[level + 1]) / 2.0 - received) / sigma);
      if (level > 0) ber += q_function((received - (mean[level] + mean[level - 1]) / 2.0) / sigma);
    end
    ber = ber / (2.0 * compared);
    ber_log10 = (ber > 1e-300) ? $log10(ber) : -300.0;

    // Bound the eye for any pattern, tail taken as one-signed
    bound_mv = 1e9;
    for (level = 0; level < 3; level++) begin
      opening = contribution(best, level + 1, 0, w1, w2) - contribution(best, level, 0, w1, w2);
      for (int cursor = pulse_first; cursor <= pulse_first + pulse_count + 1; cursor++) begin
        if (cursor == 0) continue;
        g_max = -1e9;
        g_min = 1e9;
        for (int s = 0; s < 4; s++) begin
          g = contribution(best, s, cursor, w1, w2);
          if (g > g_max) g_max = g;
          if (g < g_min) g_min = g;
        end
        opening -= g_max - g_min;
      end
      opening -= pulse_tail[best] * (level3 - level0);
      if (1e3 * opening < bound_mv) bound_mv = 1e3 * opening;
    end

    // Print the budget
    swing = level3 - level0;
    $display("budget: swing %.4f Vppd at the pad, FFE off", swing);
    $display("budget: RLM %.4f at the pad, FFE off", rlm(level0, level1, level2, level3));
    $display("budget: main cursor %.4f (%.2f dB with pads and channel) at %.1f ps from the table's own phase",
             cursor_weight(best, 0), 20.0 * $log10(cursor_weight(best, 0)), pulse_offset_ps[best]);
    $display("budget: FFE %0d slices and %0d quarters on post-1, %0d quarters on post-2 (main %.4f, post-1 -%.4f, post-2 -%.4f of the SST part)",
             slices, quarters1, quarters2, 1.0 - w1 - w2, w1, w2);
    $display("budget: %0d symbols compared, smallest eye %.2f mV, bound for any pattern %.2f mV", compared, eye_mv, bound_mv);
    $display("budget: estimated BER 1e%.1f with %.1f mV rms noise at the receiver and %.2f UI rms jitter",
             ber_log10, NOISE_MV, JITTER_UI);
  endtask

endmodule
