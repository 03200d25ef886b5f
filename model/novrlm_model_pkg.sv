// Model parameters and equations

`timescale 1ps/1fs

package novrlm_model_pkg;

  localparam int ZQ_CODES = 32;
  localparam int DAC_CODES = 64;
  localparam int DAC_BITS = 6;
  localparam int TRIM_MID = 32;
  localparam int SCALE_CODES = 64;
  localparam int SCALE_MID = 32;
  localparam int PULSE_MAX = 128;
  localparam int PHASE_MAX = 32;
  localparam real UI_PS = 62.5;

  // Kinds of comparison, each with its own input network
  localparam int KINDS = 7;
  localparam int OFFSET_KIND = 0;
  localparam int ZQ_UP_KIND = 1;
  localparam int ZQ_DOWN_KIND = 2;
  localparam int LEVEL_OUTER_KIND = 3;
  localparam int LEVEL_INNER_KIND = 4;
  localparam int PAD_OUTER_KIND = 5;
  localparam int PAD_INNER_KIND = 6;

  // Table values
  string table_path = "";
  bit loaded = 0;
  real vdd, rext_ohm, load_ohm, replica_scale, middle_v;
  real replica_up_ohm [0:ZQ_CODES-1];
  real replica_down_ohm [0:ZQ_CODES-1];
  real main_up_factor, main_down_factor;
  real injection_zero_ua, injection_step_ua, injection_ratio;
  real injection_rout_ohm, injection_pad_v;
  real target_outer_mv, target_inner_mv;
  real replica_outer_error_mv, replica_inner_error_mv, main_outer_error_mv, main_inner_error_mv;
  real settle_ns;
  real pad_load_ohm;
  int pad_fit_zq_up, pad_fit_zq_down, pad_fit_msb, pad_fit_lsb;
  real pad_outer_error_mv, pad_inner_error_mv;
  real pad_outer_msb_mv [0:DAC_BITS-1];
  real pad_outer_lsb_mv [0:DAC_BITS-1];
  real pad_inner_msb_mv [0:DAC_BITS-1];
  real pad_inner_lsb_mv [0:DAC_BITS-1];
  real pad_read_outer_mv, pad_read_inner_mv;
  real ladder_scale_ratio [0:SCALE_CODES-1];
  bit far_end_open;
  real trim_step_mv, offset_mid_mv, resolve_ps, noise_uv;
  real input_noise_uv [0:KINDS-1];
  real input_tau_ns [0:KINDS-1];
  real comparator_offset_mv;
  int pulse_first, pulse_count, pulse_phases;
  real pulse [0:PHASE_MAX-1][0:PULSE_MAX-1];
  real pulse_offset_ps [0:PHASE_MAX-1];
  real pulse_tail [0:PHASE_MAX-1];

  // Any X or Z among the bits
  // Icarus gives 1 for $isunknown of a concatenation, so the XOR reduction is used.
  function automatic bit unknown(input logic [127:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // Table name of each kind
  function automatic string kind_name(input int kind);
    case (kind)
      OFFSET_KIND:      return "offset";
      ZQ_UP_KIND:       return "zq_up";
      ZQ_DOWN_KIND:     return "zq_down";
      LEVEL_OUTER_KIND: return "level_outer";
      LEVEL_INNER_KIND: return "level_inner";
      PAD_OUTER_KIND:   return "pad_outer";
      default:          return "pad_inner";
    endcase
  endfunction

  // Kind of comparison that the replica settings select
  // Level mode compares an outer level where both state bits agree, as ladder_target reads them.
  function automatic int input_kind(input logic [1:0] mode, input logic [1:0] state, input logic source);
    bit outer;
    outer = state[1] == state[0];
    case (mode)
      2'b00:   return OFFSET_KIND;
      2'b01:   return ZQ_UP_KIND;
      2'b10:   return ZQ_DOWN_KIND;
      default: return source ? (outer ? PAD_OUTER_KIND : PAD_INNER_KIND) : (outer ? LEVEL_OUTER_KIND : LEVEL_INNER_KIND);
    endcase
  endfunction

  // Table lines
  // The pulse samples go straight into their array, because a linear search
  // over some 2,000 names would slow the load down.
  localparam int NAMES_MAX = 512;
  string names [0:NAMES_MAX-1];
  real numbers [0:NAMES_MAX-1];
  int name_count = 0;
  bit pulse_given [0:PHASE_MAX-1][0:PULSE_MAX-1];

  // Split pulse_P_K into its phase and cursor index
  // $sscanf is not used here, because %d reads the underscore as a digit separator.
  task automatic pulse_key(input string key, output bit matched, output int phase, output int index);
    int part, digits;
    matched = 0;
    phase = 0;
    index = 0;
    if (key.len() < 9 || key.substr(0, 5) != "pulse_") return;
    part = 0;
    digits = 0;
    for (int position = 6; position < key.len(); position++) begin
      if (key[position] == "_" && part == 0 && digits > 0) begin
        part = 1;
        digits = 0;
      end
      else if (key[position] >= "0" && key[position] <= "9") begin
        if (part == 0) phase = 10 * phase + (key[position] - "0");
        else index = 10 * index + (key[position] - "0");
        digits++;
      end
      else return;
    end
    matched = part == 1 && digits > 0;
  endtask

  task automatic read_table();
    int handle, phase, index;
    bit matched;
    string line, key;
    real value;
    handle = $fopen(table_path, "r");
    if (handle == 0) $fatal(1, "model: cannot open table '%s'", table_path);
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      key = "";
      if (line.len() == 0 || line[0] == "#" || $sscanf(line, "%s", key) != 1) continue;
      if ($sscanf(line, "%s %f", key, value) != 2) $fatal(1, "model: table '%s' has no number for %s", table_path, key);
      pulse_key(key, matched, phase, index);
      if (matched) begin
        if (phase < 0 || phase >= PHASE_MAX || index < 0 || index >= PULSE_MAX)
          $fatal(1, "model: table '%s' has %s, beyond %0d phases of %0d cursors", table_path, key, PHASE_MAX, PULSE_MAX);
        if (pulse_given[phase][index]) $fatal(1, "model: table '%s' gives %s twice", table_path, key);
        pulse[phase][index] = value;
        pulse_given[phase][index] = 1;
        continue;
      end
      for (int k = 0; k < name_count; k++)
        if (names[k] == key) $fatal(1, "model: table '%s' gives %s twice", table_path, key);
      if (name_count == NAMES_MAX) $fatal(1, "model: table '%s' has more than %0d names", table_path, NAMES_MAX);
      names[name_count] = key;
      numbers[name_count] = value;
      name_count++;
    end
    $fclose(handle);
  endtask

  // Read one value, and stop on a missing name
  function automatic real table_value(input string name);
    for (int k = 0; k < name_count; k++) if (names[k] == name) return numbers[k];
    $fatal(1, "model: table '%s' has no %s", table_path, name);
    return 0.0;
  endfunction

  function automatic bit table_has(input string name);
    for (int k = 0; k < name_count; k++) if (names[k] == name) return 1;
    return 0;
  endfunction

  function automatic real indexed(input string name, input int index);
    return table_value($sformatf("%s_%0d", name, index));
  endfunction

  // Load the table named by +table=FILE
  task automatic load_table();
    if (loaded) return;
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "model: no +table=FILE given");
    read_table();
    vdd = table_value("vdd");
    rext_ohm = table_value("rext_ohm");
    load_ohm = table_value("load_ohm");
    replica_scale = table_value("replica_scale");
    middle_v = 1e-3 * table_value("ladder_middle_mv");
    for (int code = 0; code < ZQ_CODES; code++) begin
      replica_up_ohm[code] = indexed("replica_up_ohm", code);
      replica_down_ohm[code] = indexed("replica_down_ohm", code);
    end
    main_up_factor = table_value("main_up_factor");
    main_down_factor = table_value("main_down_factor");
    injection_zero_ua = table_value("injection_zero_ua");
    injection_step_ua = table_value("injection_step_ua");
    injection_ratio = table_value("injection_ratio");
    injection_rout_ohm = table_value("injection_rout_ohm");
    injection_pad_v = table_value("injection_pad_v");
    target_outer_mv = table_value("target_outer_mv");
    target_inner_mv = table_value("target_inner_mv");
    replica_outer_error_mv = 0.0;
    replica_inner_error_mv = 0.0;
    main_outer_error_mv = 0.0;
    main_inner_error_mv = 0.0;
    settle_ns = table_value("settle_ns");
    trim_step_mv = table_value("trim_step_mv");
    offset_mid_mv = table_value("offset_mid_mv");
    resolve_ps = table_value("resolve_ps");
    noise_uv = table_value("noise_uv_rms");
    for (int kind = 0; kind < KINDS; kind++) begin
      input_noise_uv[kind] = table_value({"input_noise_", kind_name(kind), "_uv_rms"});
      input_tau_ns[kind] = table_value({"input_tau_", kind_name(kind), "_ns"});
      if (input_noise_uv[kind] < 0.0 || !(input_tau_ns[kind] > 0.0))
        $fatal(1, "model: table '%s' gives the %s input network %g uV rms and %g ns", table_path, kind_name(kind),
               input_noise_uv[kind], input_tau_ns[kind]);
    end
    pulse_first = $rtoi(table_value("pulse_first_cursor"));
    pulse_count = $rtoi(table_value("pulse_count"));
    pulse_phases = $rtoi(table_value("pulse_phases"));
    if (pulse_count < 1 || pulse_count > PULSE_MAX) $fatal(1, "model: pulse_count %0d out of 1 to %0d", pulse_count, PULSE_MAX);
    if (pulse_phases < 1 || pulse_phases > PHASE_MAX) $fatal(1, "model: pulse_phases %0d out of 1 to %0d", pulse_phases, PHASE_MAX);
    for (int phase = 0; phase < pulse_phases; phase++) begin
      pulse_offset_ps[phase] = indexed("pulse_offset_ps", phase);
      pulse_tail[phase] = indexed("pulse_tail", phase);
      for (int k = 0; k < pulse_count; k++)
        if (!pulse_given[phase][k]) $fatal(1, "model: table '%s' has no pulse_%0d_%0d", table_path, phase, k);
    end

    // Fit the level errors to the replica deck's transistor levels at its codes
    begin
      int up, down, msb, lsb;
      up = $rtoi(table_value("fit_zq_up"));
      down = $rtoi(table_value("fit_zq_down"));
      msb = $rtoi(table_value("fit_dac_msb"));
      lsb = $rtoi(table_value("fit_dac_lsb"));
      main_outer_error_mv = table_value("fit_main_outer_mv") - 1e3 * main_level(3, up, down, msb, lsb, 1);
      main_inner_error_mv = table_value("fit_main_inner_mv") - 1e3 * main_level(2, up, down, msb, lsb, 1);
      replica_outer_error_mv = table_value("fit_replica_outer_mv") - 1e3 * replica_level(3, up, down, msb, lsb);
      replica_inner_error_mv = table_value("fit_replica_inner_mv") - 1e3 * replica_level(2, up, down, msb, lsb);
      $display("model: level errors fitted at codes %0d/%0d/%0d/%0d: main %.3f/%.3f mV, replica %.3f/%.3f mV (outer/inner)",
               up, down, msb, lsb, main_outer_error_mv, main_inner_error_mv, replica_outer_error_mv, replica_inner_error_mv);
    end

    // Fit the pad levels to the pad table
    // At the table's codes the model's outer and inner levels are set to the table's, and
    // the weight of every DAC bit, flipped from those codes, to the table's weight. The
    // model's own levels and weights come from main_pad_level() before any correction.
    pad_load_ohm = table_value("pad_load_ohm");
    pad_read_outer_mv = table_value("pad_read_error_outer_mv");
    pad_read_inner_mv = table_value("pad_read_error_inner_mv");
    for (int code = 0; code < SCALE_CODES; code++) ladder_scale_ratio[code] = indexed("ladder_scale", code);
    begin
      int up, down, msb, lsb;
      up = $rtoi(table_value("pad_fit_zq_up"));
      down = $rtoi(table_value("pad_fit_zq_down"));
      msb = $rtoi(table_value("pad_fit_dac_msb"));
      lsb = $rtoi(table_value("pad_fit_dac_lsb"));
      pad_fit_zq_up = up;
      pad_fit_zq_down = down;
      pad_fit_msb = msb;
      pad_fit_lsb = lsb;
      pad_outer_error_mv = 0.0;
      pad_inner_error_mv = 0.0;
      for (int index = 0; index < DAC_BITS; index++) begin
        pad_outer_msb_mv[index] = 0.0;
        pad_outer_lsb_mv[index] = 0.0;
        pad_inner_msb_mv[index] = 0.0;
        pad_inner_lsb_mv[index] = 0.0;
      end

      // Correct each bit's weight
      // The corrections are stored only after every model weight is read, so that each
      // weight is the model's own.
      begin
        real outer_msb [0:DAC_BITS-1];
        real outer_lsb [0:DAC_BITS-1];
        real inner_msb [0:DAC_BITS-1];
        real inner_lsb [0:DAC_BITS-1];
        for (int index = 0; index < DAC_BITS; index++) begin
          outer_msb[index] = indexed("pad_outer_msb_bit_mv", index) - pad_bit_mv(3, up, down, msb, lsb, 1, index);
          outer_lsb[index] = indexed("pad_outer_lsb_bit_mv", index) - pad_bit_mv(3, up, down, msb, lsb, 0, index);
          inner_msb[index] = indexed("pad_inner_msb_bit_mv", index) - pad_bit_mv(2, up, down, msb, lsb, 1, index);
          inner_lsb[index] = indexed("pad_inner_lsb_bit_mv", index) - pad_bit_mv(2, up, down, msb, lsb, 0, index);
        end
        for (int index = 0; index < DAC_BITS; index++) begin
          pad_outer_msb_mv[index] = outer_msb[index];
          pad_outer_lsb_mv[index] = outer_lsb[index];
          pad_inner_msb_mv[index] = inner_msb[index];
          pad_inner_lsb_mv[index] = inner_lsb[index];
        end
      end

      // Set the levels at the table's codes
      pad_outer_error_mv = table_value("pad_outer_mv") - 1e3 * main_pad_level(3, up, down, msb, lsb);
      pad_inner_error_mv = table_value("pad_inner_mv") - 1e3 * main_pad_level(2, up, down, msb, lsb);
      $display("model: pad levels fitted at codes %0d/%0d/%0d/%0d: %.3f/%.3f mV, inner weights of dac_lsb bits 0 to 5 corrected by %.3f/%.3f/%.3f/%.3f/%.3f/%.3f mV",
               up, down, msb, lsb, pad_outer_error_mv, pad_inner_error_mv, pad_inner_lsb_mv[0], pad_inner_lsb_mv[1],
               pad_inner_lsb_mv[2], pad_inner_lsb_mv[3], pad_inner_lsb_mv[4], pad_inner_lsb_mv[5]);
    end

    // Override single values for a bench case
    begin
      real value;
      if ($value$plusargs("target_outer_mv=%f", value)) target_outer_mv = value;
      if ($value$plusargs("target_inner_mv=%f", value)) target_inner_mv = value;
      if ($value$plusargs("target_outer_shift_mv=%f", value)) target_outer_mv += value;
      if ($value$plusargs("target_inner_shift_mv=%f", value)) target_inner_mv += value;
      if ($value$plusargs("input_noise_scale=%f", value))
        for (int kind = 0; kind < KINDS; kind++) input_noise_uv[kind] *= value;
      // White noise alone on every decision
      if ($value$plusargs("noise_uv_rms=%f", value)) begin
        noise_uv = value;
        for (int kind = 0; kind < KINDS; kind++) input_noise_uv[kind] = 0.0;
      end
      comparator_offset_mv = 0.0;
      if ($value$plusargs("comparator_offset_mv=%f", value)) comparator_offset_mv += value;
      if ($value$plusargs("comparator_offset_steps=%f", value)) comparator_offset_mv += value * trim_step_mv;
      far_end_open = $test$plusargs("far_end_open");
      if ($value$plusargs("replica_inner_shift_mv=%f", value)) replica_inner_error_mv += value;
      if ($value$plusargs("pad_outer_shift_mv=%f", value)) pad_outer_error_mv += value;
      if ($value$plusargs("pad_inner_shift_mv=%f", value)) pad_inner_error_mv += value;
    end
    loaded = 1;
  endtask

  // Single-ended leg resistance of the main driver, all 48 legs of one pad
  function automatic real main_up_ohm(input int zq_up);
    return main_up_factor * replica_up_ohm[zq_up] / replica_scale;
  endfunction

  function automatic real main_down_ohm(input int zq_down);
    return main_down_factor * replica_down_ohm[zq_down] / replica_scale;
  endfunction

  // Injection current of one DAC at its pad voltage, full-size cell
  // The output conductance scales with the current, so every code loses the same
  // fraction for the same headroom change.
  function automatic real injection_a(input int code, input bit is_msb, input real pad_v);
    real current;
    current = 1e-6 * (injection_zero_ua + injection_step_ua * code);
    if (is_msb) current = current * injection_ratio;
    current = current * (1.0 - (pad_v - injection_pad_v) / (injection_rout_ohm * 1e-6 * (injection_zero_ua + 42 * injection_step_ua)));
    return current < 0.0 ? 0.0 : current;
  endfunction

  // Output conductance of both injection cells on the high pad
  function automatic real injection_conductance(input int dac_msb, input int dac_lsb);
    real reference;
    reference = 1e-6 * (injection_zero_ua + 42 * injection_step_ua);
    return (injection_a(dac_msb, 1, injection_pad_v) + injection_a(dac_lsb, 0, injection_pad_v)) / (reference * injection_rout_ohm);
  endfunction

  // Differential level of driver state (msb, lsb)
  // Two of a slice's three legs follow the MSB and one the LSB. Each pad is a
  // Thevenin source from its up and down conductances, the injection follows the
  // data, and the two pads meet across the load. The pad voltages are iterated
  // because the injection currents depend on them; the
  // injection's output resistance is many times the legs', so eight passes converge. scale is 1 for the main driver
  // and replica_scale for the replica (currents divided, resistances multiplied).
  function automatic real pad_level(input bit msb, input bit lsb, input real up_ohm, input real down_ohm,
                                    input real across_ohm, input int dac_msb, input int dac_lsb,
                                    input real scale, input bit injection_on);
    real share_p, share_n, conductance_p, conductance_n, source_p, source_n;
    real current_p, current_n, pad_p, pad_n, g_load, a11, a12, a22, b1, b2, det;
    real i_msb, i_lsb;
    share_p = (2.0 * msb + lsb) / 3.0;
    share_n = 1.0 - share_p;
    conductance_p = share_p / up_ohm + share_n / down_ohm;
    conductance_n = share_n / up_ohm + share_p / down_ohm;
    source_p = vdd * (share_p / up_ohm) / conductance_p;
    source_n = vdd * (share_n / up_ohm) / conductance_n;
    g_load = 1.0 / across_ohm;
    pad_p = 0.75 * vdd;
    pad_n = 0.25 * vdd;
    for (int pass = 0; pass < 8; pass++) begin
      current_p = 0.0;
      current_n = 0.0;
      if (injection_on) begin
        i_msb = injection_a(dac_msb, 1, msb ? pad_p : pad_n) / scale;
        i_lsb = injection_a(dac_lsb, 0, lsb ? pad_p : pad_n) / scale;
        if (msb) current_p += i_msb; else current_n += i_msb;
        if (lsb) current_p += i_lsb; else current_n += i_lsb;
      end
      a11 = conductance_p + g_load;
      a12 = -g_load;
      a22 = conductance_n + g_load;
      b1 = conductance_p * source_p + current_p;
      b2 = conductance_n * source_n + current_n;
      det = a11 * a22 - a12 * a12;
      pad_p = (b1 * a22 - a12 * b2) / det;
      pad_n = (a11 * b2 - a12 * b1) / det;
    end
    return pad_p - pad_n;
  endfunction

  // Main driver level into the receiver, level index 2 msb + lsb
  // The fitted error applies to the full level only, not to the SST part alone.
  function automatic real main_level(input int level, input int zq_up, input int zq_down,
                                     input int dac_msb, input int dac_lsb, input bit injection_on);
    real error_v;
    error_v = 0.0;
    if (injection_on) begin
      if (level == 3) error_v = 1e-3 * main_outer_error_mv;
      if (level == 2) error_v = 1e-3 * main_inner_error_mv;
      if (level == 1) error_v = -1e-3 * main_inner_error_mv;
      if (level == 0) error_v = -1e-3 * main_outer_error_mv;
    end
    return error_v + pad_level(level[1], level[0], main_up_ohm(zq_up), main_down_ohm(zq_down), load_ohm,
                               dac_msb, dac_lsb, 1.0, injection_on);
  endfunction

  // Replica level, its load built from legs on the same zq codes
  function automatic real replica_level(input int level, input int zq_up, input int zq_down,
                                        input int dac_msb, input int dac_lsb);
    real across, error_v;
    across = replica_up_ohm[zq_up] + replica_down_ohm[zq_down];
    error_v = 0.0;
    if (level == 3) error_v = 1e-3 * replica_outer_error_mv;
    if (level == 2) error_v = 1e-3 * replica_inner_error_mv;
    if (level == 1) error_v = -1e-3 * replica_inner_error_mv;
    if (level == 0) error_v = -1e-3 * replica_outer_error_mv;
    return error_v + pad_level(level[1], level[0], replica_up_ohm[zq_up], replica_down_ohm[zq_down],
                               across, dac_msb, dac_lsb, replica_scale, 1);
  endfunction

  // Main driver level at the pads in the pad pass
  // The pads see the far-end termination through the channel's DC resistance, and the
  // pad table corrects the level at its codes and the weight of each DAC bit. A bench case with
  // the far end open puts 100 kohm across instead, far above any termination.
  function automatic real main_pad_level(input int level, input int zq_up, input int zq_down,
                                         input int dac_msb, input int dac_lsb);
    real level_v, error_mv;
    level_v = pad_level(level[1], level[0], main_up_ohm(zq_up), main_down_ohm(zq_down),
                        far_end_open ? 1e5 : pad_load_ohm, dac_msb, dac_lsb, 1.0, 1);
    error_mv = (level == 3 || level == 0) ? pad_outer_error_mv : pad_inner_error_mv;
    for (int index = 0; index < DAC_BITS; index++) begin
      int msb_change, lsb_change;
      msb_change = ((dac_msb >> index) & 1) - ((pad_fit_msb >> index) & 1);
      lsb_change = ((dac_lsb >> index) & 1) - ((pad_fit_lsb >> index) & 1);
      if (level == 3 || level == 0)
        error_mv += pad_outer_msb_mv[index] * msb_change + pad_outer_lsb_mv[index] * lsb_change;
      else
        error_mv += pad_inner_msb_mv[index] * msb_change + pad_inner_lsb_mv[index] * lsb_change;
    end
    return level_v + (level >= 2 ? 1e-3 : -1e-3) * error_mv;
  endfunction

  // Weight of one DAC bit on a pad level in mV, the level with the bit set less the level
  // with it clear, the other bits at the given codes
  function automatic real pad_bit_mv(input int level, input int zq_up, input int zq_down,
                                     input int dac_msb, input int dac_lsb, input bit on_msb, input int index);
    int mask;
    mask = 1 << index;
    if (on_msb)
      return 1e3 * (main_pad_level(level, zq_up, zq_down, dac_msb | mask, dac_lsb)
                    - main_pad_level(level, zq_up, zq_down, dac_msb & ~mask, dac_lsb));
    return 1e3 * (main_pad_level(level, zq_up, zq_down, dac_msb, dac_lsb | mask)
                  - main_pad_level(level, zq_up, zq_down, dac_msb, dac_lsb & ~mask));
  endfunction

  // Ladder taps at a scale code, outer or inner, in V
  function automatic real ladder_target(input int state, input int scale);
    return 1e-3 * ((state == 0 || state == 3) ? target_outer_mv : target_inner_mv) * ladder_scale_ratio[scale];
  endfunction

  // Comparator input difference (plus minus minus) before the swap
  // Level mode averages each replica pad with a ladder tap, so the comparator sees
  // half of (replica level minus target). The replica deck reads its levels and
  // taps with the averaging network in place, so the table's values already carry
  // its load.
  function automatic real replica_difference(input int mode, input int state, input int zq_up,
                                             input int zq_down, input int dac_msb, input int dac_lsb);
    return level_difference(mode, state, zq_up, zq_down, dac_msb, dac_lsb, 0, SCALE_MID);
  endfunction

  // The same with the level source and the ladder scale
  // From the pads the arms read the level less the taps with the table's read error,
  // which holds the taps' extra load and the selects' leakage at the ladder's middle code.
  function automatic real level_difference(input int mode, input int state, input int zq_up,
                                           input int zq_down, input int dac_msb, input int dac_lsb,
                                           input bit pads, input int scale);
    real node, target, error;
    case (mode)
      0: return 0.0;
      1: begin
        node = vdd * rext_ohm / (rext_ohm + replica_up_ohm[zq_up]);
        return node - middle_v;
      end
      2: begin
        node = vdd * replica_down_ohm[zq_down] / (replica_down_ohm[zq_down] + replica_up_ohm[zq_up]);
        return node - middle_v;
      end
      default: begin
        target = ladder_target(state, scale);
        if (!pads) return (replica_level(state, zq_up, zq_down, dac_msb, dac_lsb) - target) / 2.0;
        error = 1e-3 * ((state == 0 || state == 3) ? pad_read_outer_mv : pad_read_inner_mv);
        return (main_pad_level(state, zq_up, zq_down, dac_msb, dac_lsb) - target + error) / 2.0;
      end
    endcase
  endfunction

  // Ratio of level mismatch
  function automatic real rlm(input real level0, input real level1, input real level2, input real level3);
    real spacing;
    spacing = level1 - level0;
    if (level2 - level1 < spacing) spacing = level2 - level1;
    if (level3 - level2 < spacing) spacing = level3 - level2;
    return 3.0 * spacing / (level3 - level0);
  endfunction

  // Gaussian tail probability
  // Uses the Borjesson-Sundberg form, within 0.3% of Q(x) for every x >= 0, because
  // the tails reach far below what an absolute-error erfc fit can hold.
  function automatic real q_function(input real x);
    real pi, a, b, density;
    pi = 3.14159265358979;
    if (x < 0.0) return 1.0 - q_function(-x);
    a = 0.339;
    b = 5.510;
    density = $exp(-x * x / 2.0) / $sqrt(2.0 * pi);
    return density / ((1.0 - a) * x + a * $sqrt(x * x + b));
  endfunction

endpackage
