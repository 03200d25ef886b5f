// Bring-up sequencer and calibration loops

module novrlm_sequencer
  import novrlm_defaults_pkg::*;
(
  input  logic        clk,
  input  logic        reset_n,
  input  logic        train_start,
  input  logic        idle_request,
  input  logic [4:0]  zq_up_default,
  input  logic [4:0]  zq_down_default,
  input  logic [5:0]  dac_msb_default,
  input  logic [5:0]  dac_lsb_default,
  input  logic [5:0]  trim_default,
  input  logic        decision,
  input  logic        valid,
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
  output logic        cal_done,
  output logic        cal_timeout,
  output logic        cal_range,
  output logic        check_failed,
  output logic        pad_trim_missed,
  output logic [2:0]  failed_loops,
  output logic [3:0]  state,
  output logic        send,
  output logic [15:0] training_cycles,
  output logic [7:0]  offset_decisions,
  output logic [7:0]  impedance_decisions,
  output logic [7:0]  level_decisions,
  output logic [7:0]  pad_decisions
);

  localparam int BIAS_CYCLES = 500;
  localparam int LOOP_CYCLES = 2048;
  localparam int ZQ_CHECK_STEP = 2;
  localparam int DAC_CHECK_STEP = 16;
  // Four scale codes move the outer taps by about 3.7 mV, as far as 16 dac_lsb codes
  // move the inner level.
  localparam int SCALE_CHECK_STEP = 4;
  // A scale code moves the inner taps by about 1.2 dac_lsb codes and a dac_lsb code moves
  // the outer trip by about 0.25 scale codes, so each pad round leaves about 0.3 of the
  // last round's error. Where dac_lsb must move 30 codes from the replica's, the scale is
  // still about 3 codes off after two rounds, which leaves the 4-code scale check one code
  // of margin against comparator noise, and under one code off after three. The first
  // round only brings both codes near, so it searches without swap and keeps training
  // under 9 us.
  localparam int PAD_ROUNDS = 3;
  localparam int PAD_ITEMS = 2 + 4 * (PAD_ROUNDS - 1);

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] SETTLE = 4'd1;
  localparam logic [3:0] OFFSET = 4'd2;
  localparam logic [3:0] IMPEDANCE = 4'd3;
  localparam logic [3:0] IMPEDANCE_CHECK = 4'd4;
  localparam logic [3:0] LEVEL = 4'd5;
  localparam logic [3:0] LEVEL_CHECK = 4'd6;
  localparam logic [3:0] MISSION = 4'd7;
  localparam logic [3:0] IDLE = 4'd8;
  localparam logic [3:0] WAKE = 4'd9;
  localparam logic [3:0] PAD = 4'd10;
  localparam logic [3:0] PAD_CHECK = 4'd11;

  localparam logic [2:0] TRIM = 3'd0;
  localparam logic [2:0] ZQ_UP = 3'd1;
  localparam logic [2:0] ZQ_DOWN = 3'd2;
  localparam logic [2:0] DAC_MSB = 3'd3;
  localparam logic [2:0] DAC_LSB = 3'd4;
  localparam logic [2:0] SCALE = 3'd5;

  localparam logic START = 1'b0;
  localparam logic DECIDE = 1'b1;

  logic [3:0]  state_next;
  logic [3:0]  item, item_next;
  logic        step, step_next;
  logic [2:0]  bit_index, bit_index_next;
  logic [5:0]  result, result_next;
  logic [5:0]  first, first_next;
  logic [5:0]  center, center_next;
  logic [4:0]  plain_up, plain_down;
  logic [5:0]  plain_msb, plain_lsb, plain_scale, plain_code;
  logic [5:0]  replica_lsb;
  logic [1:0]  votes, votes_next;
  logic [1:0]  vote_count, vote_count_next;
  logic        check_high, check_high_next;
  logic        low_ok, low_ok_next;
  logic [8:0]  bias_count;
  logic [10:0] loop_count;
  logic        request, request_next;
  logic        settle, settle_next;
  logic        testing, testing_next;

  logic [2:0]  target, target_next;
  logic        item_swap, item_swap_next;
  logic        last_item, unused_last_next;
  logic        checking, training, training_next;
  logic        final_pass, test_due;
  logic        narrow;
  logic [2:0]  top_bit;
  logic [5:0]  max_code;
  logic [5:0]  check_step;
  logic        lower_on_one;
  logic [5:0]  current_code;
  logic        done, timeout, decided, lower, raise;
  logic        voting, vote_again, chosen_raise;
  logic [1:0]  votes_total;
  logic [5:0]  searched;
  logic [5:0]  average;
  logic [6:0]  high_sum;
  logic [5:0]  low_point, high_point;

  logic        code_write, restore, begin_training, advance, fail;
  logic        timeout_set, range_set, check_set;
  logic        pad_pass, pad_miss;
  logic        trim_write;
  logic [5:0]  code_value, trim_value;
  logic [2:0]  loop_bit;

  // List the items of each loop
  function automatic logic [4:0] plan(input logic [3:0] at_state, input logic [3:0] at_item);
    logic [2:0] to;
    logic       swap;
    logic       last;
    logic [1:0] pad_item;
    to = TRIM;
    swap = 1'b0;
    last = 1'b1;
    case (at_state)
      IMPEDANCE: begin
        to = at_item[1] ? ZQ_DOWN : ZQ_UP;
        swap = at_item[0];
        last = at_item == 4'd3;
      end
      IMPEDANCE_CHECK: begin
        to = at_item[0] ? ZQ_DOWN : ZQ_UP;
        last = at_item == 4'd1;
      end
      LEVEL: begin
        to = at_item[1] ? DAC_LSB : DAC_MSB;
        swap = at_item[0];
        last = at_item == 4'd7;
      end
      LEVEL_CHECK: begin
        to = at_item[0] ? DAC_LSB : DAC_MSB;
        last = at_item == 4'd1;
      end
      PAD: begin
        // Items 0 and 1 are the first round's searches, without swap
        pad_item = at_item[1:0] - 2'd2;
        to = (at_item < 4'd2 ? at_item[0] : pad_item[1]) ? DAC_LSB : SCALE;
        swap = at_item >= 4'd2 && pad_item[0];
        last = at_item == 4'(PAD_ITEMS - 1);
      end
      PAD_CHECK: begin
        to = at_item[0] ? DAC_LSB : SCALE;
        last = at_item == 4'd1;
      end
      default: ;
    endcase
    return {to, swap, last};
  endfunction

  function automatic logic is_training(input logic [3:0] at_state);
    return (at_state >= SETTLE && at_state <= LEVEL_CHECK) || at_state == PAD || at_state == PAD_CHECK;
  endfunction

  assign {target, item_swap, last_item} = plan(state, item);
  assign checking = state == IMPEDANCE_CHECK || state == LEVEL_CHECK || state == PAD_CHECK;
  assign pad_pass = state == PAD || state == PAD_CHECK;
  assign training = is_training(state);

  // Judge range on the second level pass and the last pad round only
  // An earlier pass starts from a code of the other DAC that is not yet trained, so a rail
  // there says nothing about the trained codes.
  assign final_pass = state == LEVEL ? item[2] : state == PAD ? item >= 4'(PAD_ITEMS - 4) : 1'b1;

  // Test the trim's last step after the first pass's dac_msb searches
  // At the code that the search without swap found, the comparator input cancels the
  // residual offset o. Swapped, with the trim one code up, the comparator sees 2o plus
  // one trim step, so its sign tells whether o is under half a step. Both searches of
  // the pass run on one trim, so their average keeps no offset. The test is skipped
  // when that search ended on a rail or the trim is at its top.
  assign test_due = state == LEVEL && item == 4'd1 && comparator_trim != 6'd63
                    && plain_msb != 6'd0 && plain_msb != 6'd63;

  // Look up range and polarity
  assign narrow = target == ZQ_UP || target == ZQ_DOWN;
  assign top_bit = narrow ? 3'd4 : 3'd5;
  assign max_code = narrow ? 6'd31 : 6'd63;
  assign check_step = narrow ? 6'(ZQ_CHECK_STEP) : target == SCALE ? 6'(SCALE_CHECK_STEP) : 6'(DAC_CHECK_STEP);
  assign lower_on_one = target == TRIM || target == ZQ_UP || target == DAC_MSB;

  always_comb
    case (target)
      ZQ_UP:   current_code = {1'b0, zq_up};
      ZQ_DOWN: current_code = {1'b0, zq_down};
      DAC_MSB: current_code = dac_msb;
      DAC_LSB: current_code = dac_lsb;
      SCALE:   current_code = ladder_scale;
      default: current_code = comparator_trim;
    endcase

  // Take decisions from the comparator
  novrlm_decision comparator (
    .clk, .reset_n,
    .enable(cal_enable),
    .request, .settle,
    .cancel(fail),
    .decision, .valid,
    .comparator_clock,
    .done, .timeout,
    .result(decided)
  );

  // Undo the input swap, then read the decision as a direction for the code
  assign lower = lower_on_one ? (decided ^ replica_swap) : !(decided ^ replica_swap);
  assign raise = !lower;
  assign votes_total = votes + {1'b0, raise};

  // Vote at the last two bits of every level and pad search
  // A majority of three decisions sets each of these bits, because near the null the input
  // network's noise turns single decisions often enough to miss a cold start. The third
  // decision is taken only when the first two disagree, since it cannot outvote a pair.
  // The trim's null and the 5-bit impedance searches decide once.
  assign voting = (state == LEVEL || state == PAD) && !testing && bit_index <= 3'd1;
  assign vote_again = voting && (vote_count == 2'd0 || (vote_count == 2'd1 && votes_total == 2'd1));
  assign chosen_raise = voting ? votes_total >= 2'd2 : raise;

  assign searched = chosen_raise ? result | (6'd1 << bit_index) : result;
  // Average the two searches, rounding half up
  assign average = (first >> 1) + (searched >> 1) + {5'd0, first[0] | searched[0]};

  // Place the check points within range
  // A check steps around the code its search found without swap, and decides without swap,
  // so the comparator's residual offset does not eat into the step.
  always_comb
    case (target)
      ZQ_UP:   plain_code = {1'b0, plain_up};
      ZQ_DOWN: plain_code = {1'b0, plain_down};
      DAC_MSB: plain_code = plain_msb;
      SCALE:   plain_code = plain_scale;
      default: plain_code = plain_lsb;
    endcase

  assign low_point = plain_code >= check_step ? plain_code - check_step : 6'd0;
  assign high_sum = {1'b0, plain_code} + {1'b0, check_step};
  assign high_point = high_sum > {1'b0, max_code} ? max_code : high_sum[5:0];

  always_comb
    case (state)
      IMPEDANCE, IMPEDANCE_CHECK: loop_bit = 3'b010;
      LEVEL, LEVEL_CHECK, PAD, PAD_CHECK: loop_bit = 3'b100;
      default:                    loop_bit = 3'b001;
    endcase

  // Choose the next state
  always_comb begin
    state_next = state;
    item_next = item;
    step_next = step;
    bit_index_next = bit_index;
    result_next = result;
    first_next = first;
    center_next = center;
    votes_next = votes;
    vote_count_next = vote_count;
    check_high_next = check_high;
    low_ok_next = low_ok;
    testing_next = testing;
    request_next = 1'b0;
    settle_next = 1'b0;
    code_write = 1'b0;
    code_value = current_code;
    trim_write = 1'b0;
    trim_value = comparator_trim;
    begin_training = 1'b0;
    advance = 1'b0;
    fail = 1'b0;
    timeout_set = 1'b0;
    range_set = 1'b0;
    check_set = 1'b0;

    case (state)
      RESET: begin
        state_next = SETTLE;
        begin_training = 1'b1;
      end

      SETTLE:
        if (bias_count == 9'(BIAS_CYCLES - 1)) begin
          state_next = OFFSET;
          item_next = '0;
          step_next = START;
        end

      OFFSET, IMPEDANCE, IMPEDANCE_CHECK, LEVEL, LEVEL_CHECK, PAD, PAD_CHECK:
        if (loop_count == 11'(LOOP_CYCLES - 1)) begin
          fail = 1'b1;
          timeout_set = 1'b1;
        end else if (step == START) begin
          if (checking) begin
            center_next = current_code;
            code_value = low_point;
            votes_next = '0;
            vote_count_next = '0;
            check_high_next = 1'b0;
          end else begin
            bit_index_next = top_bit;
            result_next = '0;
            code_value = 6'd1 << top_bit;
            votes_next = '0;
            vote_count_next = '0;
          end
          code_write = 1'b1;
          request_next = 1'b1;
          settle_next = 1'b1;
          step_next = DECIDE;
        end else if (timeout) begin
          fail = 1'b1;
          timeout_set = 1'b1;
        end else if (done) begin
          if (testing) begin
            votes_next = votes_total;
            vote_count_next = vote_count + 2'd1;
            if (vote_count != 2'd2) begin
              request_next = 1'b1;
            end else begin
              // Go back to the lower trim when most votes find o under half a step
              testing_next = 1'b0;
              code_write = 1'b1;
              code_value = center;
              if (votes_total >= 2'd2) begin
                trim_write = 1'b1;
                trim_value = comparator_trim - 6'd1;
              end
              advance = 1'b1;
            end
          end else if (checking) begin
            votes_next = votes_total;
            vote_count_next = vote_count + 2'd1;
            if (vote_count != 2'd2) begin
              request_next = 1'b1;
            end else if (!check_high) begin
              low_ok_next = votes_total >= 2'd2;
              check_high_next = 1'b1;
              votes_next = '0;
              vote_count_next = '0;
              code_write = 1'b1;
              code_value = high_point;
              request_next = 1'b1;
              settle_next = 1'b1;
            end else begin
              code_write = 1'b1;
              code_value = center;
              if (low_ok && votes_total < 2'd2) begin
                advance = 1'b1;
              end else begin
                fail = 1'b1;
                timeout_set = 1'b1;
                check_set = 1'b1;
              end
            end
          end else if (vote_again) begin
            // Decide again at the same code
            votes_next = votes_total;
            vote_count_next = vote_count + 2'd1;
            request_next = 1'b1;
          end else if (bit_index != 3'd0) begin
            bit_index_next = bit_index - 3'd1;
            result_next = searched;
            votes_next = '0;
            vote_count_next = '0;
            code_write = 1'b1;
            code_value = searched | (6'd1 << (bit_index - 3'd1));
            request_next = 1'b1;
            settle_next = 1'b1;
          end else begin
            first_next = searched;
            code_write = 1'b1;
            code_value = item_swap ? average : searched;
            if (final_pass && (searched == 6'd0 || searched == max_code
                               || (item_swap && (average == 6'd0 || average == max_code)))) begin
              fail = 1'b1;
              range_set = 1'b1;
            end else if (test_due) begin
              center_next = average;
              code_value = plain_msb;
              trim_write = 1'b1;
              trim_value = comparator_trim + 6'd1;
              testing_next = 1'b1;
              votes_next = '0;
              vote_count_next = '0;
              request_next = 1'b1;
              settle_next = 1'b1;
            end else begin
              advance = 1'b1;
            end
          end
        end

      MISSION:
        if (train_start) begin
          state_next = SETTLE;
          begin_training = 1'b1;
        end else if (idle_request) begin
          state_next = IDLE;
        end

      IDLE:
        if (train_start) begin
          state_next = SETTLE;
          begin_training = 1'b1;
        end else if (!idle_request) begin
          state_next = WAKE;
        end

      WAKE: state_next = MISSION;

      default: state_next = RESET;
    endcase

    // Move to the next item or loop
    if (advance) begin
      step_next = START;
      if (!last_item) begin
        item_next = item + 4'd1;
      end else begin
        item_next = '0;
        case (state)
          OFFSET:          state_next = IMPEDANCE;
          IMPEDANCE:       state_next = IMPEDANCE_CHECK;
          IMPEDANCE_CHECK: state_next = LEVEL;
          LEVEL:           state_next = LEVEL_CHECK;
          LEVEL_CHECK:     state_next = PAD;
          PAD:             state_next = PAD_CHECK;
          default:         state_next = MISSION;
        endcase
      end
    end

    // Leave a failed loop on its defaults
    // A failed pad pass is a miss, which keeps the replica's codes and sets no loop flag.
    if (fail) begin
      step_next = START;
      item_next = '0;
      testing_next = 1'b0;
      case (state)
        OFFSET:                     state_next = IMPEDANCE;
        IMPEDANCE, IMPEDANCE_CHECK: state_next = LEVEL;
        default:                    state_next = MISSION;
      endcase
    end
  end

  assign pad_miss = fail && pad_pass;
  assign restore = fail && !pad_pass;
  assign {target_next, item_swap_next, unused_last_next} = plan(state_next, item_next);
  assign training_next = is_training(state_next);

  // Update the sequencer registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= RESET;
      item <= '0;
      step <= START;
      testing <= 1'b0;
      bit_index <= '0;
      result <= '0;
      first <= '0;
      center <= '0;
      votes <= '0;
      vote_count <= '0;
      check_high <= 1'b0;
      low_ok <= 1'b0;
      request <= 1'b0;
      settle <= 1'b0;
    end else begin
      state <= state_next;
      item <= item_next;
      step <= step_next;
      testing <= testing_next;
      bit_index <= bit_index_next;
      result <= result_next;
      first <= first_next;
      center <= center_next;
      votes <= votes_next;
      vote_count <= vote_count_next;
      check_high <= check_high_next;
      low_ok <= low_ok_next;
      request <= request_next;
      settle <= settle_next;
    end

  // Count bias settle and loop time
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      bias_count <= '0;
      loop_count <= '0;
    end else begin
      bias_count <= state == SETTLE ? bias_count + 9'd1 : 9'd0;
      // The pad pass counts on its own, because the level loop uses most of its count
      if (state_next != state && (state_next == OFFSET || state_next == IMPEDANCE || state_next == LEVEL
                                  || state_next == PAD))
        loop_count <= '0;
      else if (training)
        loop_count <= loop_count + 11'd1;
    end

  // Set the replica for the next item
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      replica_mode <= 2'b00;
      replica_state <= 2'b00;
      replica_swap <= 1'b0;
      level_source <= 1'b0;
      cal_enable <= 1'b0;
      send <= 1'b0;
    end else begin
      cal_enable <= training_next;
      // Send one word of level 0 after the pad pass, so the held level leaves the pipeline
      // before the data
      send <= state_next == MISSION && !level_source;
      level_source <= state_next == PAD || state_next == PAD_CHECK;
      replica_swap <= item_swap_next;
      case (training_next ? target_next : TRIM)
        ZQ_UP:   {replica_mode, replica_state} <= 4'b01_00;
        ZQ_DOWN: {replica_mode, replica_state} <= 4'b10_00;
        DAC_MSB: {replica_mode, replica_state} <= 4'b11_11;
        DAC_LSB: {replica_mode, replica_state} <= 4'b11_10;
        SCALE:   {replica_mode, replica_state} <= 4'b11_11;
        default: {replica_mode, replica_state} <= 4'b00_00;
      endcase
    end

  // Keep the results without swap
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      plain_up <= '0;
      plain_down <= '0;
      plain_msb <= '0;
      plain_lsb <= '0;
      plain_scale <= '0;
    end else if (code_write && step == DECIDE && !checking && bit_index == 3'd0 && !item_swap) begin
      case (target)
        ZQ_UP:   plain_up <= searched[4:0];
        ZQ_DOWN: plain_down <= searched[4:0];
        DAC_MSB: plain_msb <= searched;
        DAC_LSB: plain_lsb <= searched;
        SCALE:   plain_scale <= searched;
        default: ;
      endcase
    end

  // Drive the codes
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      zq_up <= RESET_ZQ_UP;
      zq_down <= RESET_ZQ_DOWN;
      dac_msb <= RESET_DAC_MSB;
      dac_lsb <= RESET_DAC_LSB;
      comparator_trim <= RESET_TRIM;
      ladder_scale <= RESET_LADDER_SCALE;
      replica_lsb <= RESET_DAC_LSB;
    end else if (begin_training) begin
      zq_up <= zq_up_default;
      zq_down <= zq_down_default;
      dac_msb <= dac_msb_default;
      dac_lsb <= dac_lsb_default;
      comparator_trim <= trim_default;
      ladder_scale <= RESET_LADDER_SCALE;
    end else if (pad_miss) begin
      dac_lsb <= replica_lsb;
      ladder_scale <= RESET_LADDER_SCALE;
    end else if (restore) begin
      case (loop_bit)
        3'b001: comparator_trim <= trim_default;
        3'b010: begin
          zq_up <= zq_up_default;
          zq_down <= zq_down_default;
        end
        default: begin
          dac_msb <= dac_msb_default;
          dac_lsb <= dac_lsb_default;
        end
      endcase
    end else begin
      if (code_write)
        case (target)
          ZQ_UP:   zq_up <= code_value[4:0];
          ZQ_DOWN: zq_down <= code_value[4:0];
          DAC_MSB: dac_msb <= code_value;
          DAC_LSB: dac_lsb <= code_value;
          SCALE:   ladder_scale <= code_value;
          default: comparator_trim <= code_value;
        endcase
      if (trim_write) comparator_trim <= trim_value;
      // Keep the replica's dac_lsb for a pad miss
      if (state == LEVEL_CHECK && state_next == PAD)
        replica_lsb <= code_write && target == DAC_LSB ? code_value : dac_lsb;
    end

  // Record flags and counts
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cal_done <= 1'b0;
      cal_timeout <= 1'b0;
      cal_range <= 1'b0;
      check_failed <= 1'b0;
      pad_trim_missed <= 1'b0;
      failed_loops <= '0;
      training_cycles <= '0;
      offset_decisions <= '0;
      impedance_decisions <= '0;
      level_decisions <= '0;
      pad_decisions <= '0;
    end else if (begin_training) begin
      cal_done <= 1'b0;
      cal_timeout <= 1'b0;
      cal_range <= 1'b0;
      check_failed <= 1'b0;
      pad_trim_missed <= 1'b0;
      failed_loops <= '0;
      training_cycles <= '0;
      offset_decisions <= '0;
      impedance_decisions <= '0;
      level_decisions <= '0;
      pad_decisions <= '0;
    end else begin
      if (timeout_set && !pad_pass) cal_timeout <= 1'b1;
      if (range_set && !pad_pass) cal_range <= 1'b1;
      if (check_set && !pad_pass) check_failed <= 1'b1;
      if (pad_miss) pad_trim_missed <= 1'b1;
      if (restore) failed_loops <= failed_loops | loop_bit;
      if (training && state_next == MISSION)
        cal_done <= (failed_loops | (restore ? loop_bit : 3'b000)) == 3'b000;
      if (training && training_cycles != 16'hFFFF)
        training_cycles <= training_cycles + 16'd1;
      if (done && pad_pass)
        pad_decisions <= pad_decisions + {7'd0, pad_decisions != 8'hFF};
      else if (done && training)
        case (loop_bit)
          3'b001:  offset_decisions <= offset_decisions + {7'd0, offset_decisions != 8'hFF};
          3'b010:  impedance_decisions <= impedance_decisions + {7'd0, impedance_decisions != 8'hFF};
          default: level_decisions <= level_decisions + {7'd0, level_decisions != 8'hFF};
        endcase
    end

endmodule
