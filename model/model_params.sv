// Model parameter reader

`timescale 1ps/1fs

package model_params;

  localparam int MAX_IV = 129;
  localparam int MAX_STEP = 32768;
  localparam int DELAY_CODES = 128;

  // Grid on which the slicers' first stages take the pin
  localparam real STAGE_GRID_PS = 25.0;

  // I-V table kinds
  // The lane's quad and pair each have their legs' mean current, so four or two of them sum exactly
  localparam int QUAD_PU = 0;
  localparam int QUAD_PD = 1;
  localparam int ZQ1_PU = 2;
  localparam int ZQ2_PU = 3;
  localparam int ZQ2_PD = 4;
  localparam int TERM = 5;
  localparam int PAIR_PU = 6;
  localparam int PAIR_PD = 7;
  localparam int TABLE_KINDS = 8;

  // Comparator targets and slicers, in mux_target and h, m, l order
  localparam int T40 = 0;
  localparam int T50 = 1;
  localparam int T60 = 2;
  localparam int T80 = 3;
  localparam int SLICER_H = 0;
  localparam int SLICER_M = 1;
  localparam int SLICER_L = 2;

  // Trimmed slicers, the DQS-rise ones first, each level h, m, l
  localparam int SLICER_RH = 0;
  localparam int SLICER_RM = 1;
  localparam int SLICER_RL = 2;
  localparam int SLICER_FH = 3;
  localparam int SLICER_FM = 4;
  localparam int SLICER_FL = 5;
  localparam int TRIMMED_SLICERS = 6;

  // Loaded values
  bit loaded;
  bit timing_loaded;
  real vdd, vddq, ui_ps, rext_ohm, channel_ohm, slicer_delay_ps, slicer_delay_h_ps, slicer_delay_l_ps, step_ps, data_lat_ps, strobe_lat_ps, settle_ns;
  int iv_points, step_points;
  real iv [0:TABLE_KINDS-1][0:31][0:MAX_IV-1];
  real ref_tap [0:3];
  real zq_offset [0:3];
  real vref [0:2][0:15];
  real slicer_off0 [0:TRIMMED_SLICERS-1];
  real slicer_step [0:TRIMMED_SLICERS-1];
  real stage_tau_ps [0:2];
  real stage_clamp_v [0:2];
  real stage_read_ps [0:2];
  real step_table [0:MAX_STEP-1];
  real strobe_rise_ps [0:DELAY_CODES-1];
  real strobe_fall_ps [0:DELAY_CODES-1];

  // Entries seen so far
  bit seen_scalar [0:47];
  bit seen_iv [0:TABLE_KINDS-1][0:31][0:MAX_IV-1];
  bit seen_vector [0:7][0:DELAY_CODES-1];
  bit seen_step [0:MAX_STEP-1];

  localparam int SCALARS = 42;
  localparam int SLOT_OFF0 = 21;
  localparam int SLOT_STEP = 27;
  localparam int SLOT_TAU = 33;
  localparam int SLOT_CLAMP = 36;
  localparam int SLOT_READ = 39;
  localparam int VECTOR_VREF_H = 0;
  localparam int VECTOR_STROBE_R = 3;
  localparam int VECTOR_STROBE_F = 4;

  function automatic string scalar_name(int slot);
    string names [0:SCALARS-1];
    names = '{"vdd", "vddq", "ui_ps", "iv_points", "rext_ohm",
              "ref_t40", "ref_t50", "ref_t60", "ref_t80",
              "zq_off_t40", "zq_off_t50", "zq_off_t60", "zq_off_t80",
              "slicer_delay_ps", "step_ps", "data_lat_ps", "strobe_lat_ps", "settle_ns",
              "channel_ohm", "slicer_delay_h_ps", "slicer_delay_l_ps",
              "slicer_off0_rh", "slicer_off0_rm", "slicer_off0_rl",
              "slicer_off0_fh", "slicer_off0_fm", "slicer_off0_fl",
              "slicer_step_rh", "slicer_step_rm", "slicer_step_rl",
              "slicer_step_fh", "slicer_step_fm", "slicer_step_fl",
              "slicer_tau_h_ps", "slicer_tau_m_ps", "slicer_tau_l_ps",
              "slicer_clamp_h_v", "slicer_clamp_m_v", "slicer_clamp_l_v",
              "slicer_read_h_ps", "slicer_read_m_ps", "slicer_read_l_ps"};
    return names[slot];
  endfunction

  // Scalars that only the time-domain parts of the model read
  function automatic bit timing_scalar(int slot);
    return slot == 2 || (slot >= 13 && slot <= 17) || slot >= 19;
  endfunction

  function automatic int table_kind(string prefix);
    if (prefix == "quad_pu_") return QUAD_PU;
    if (prefix == "quad_pd_") return QUAD_PD;
    if (prefix == "pair_pu_") return PAIR_PU;
    if (prefix == "pair_pd_") return PAIR_PD;
    if (prefix == "zq1_pu_") return ZQ1_PU;
    if (prefix == "zq2_pu_") return ZQ2_PU;
    if (prefix == "zq2_pd_") return ZQ2_PD;
    return -1;
  endfunction

  function automatic int table_codes(int kind);
    return (kind == TERM) ? 32 : 16;
  endfunction

  function automatic int vector_slot(string name);
    if (name == "vref_h") return 0;
    if (name == "vref_m") return 1;
    if (name == "vref_l") return 2;
    if (name == "strobe_r_ps") return VECTOR_STROBE_R;
    if (name == "strobe_f_ps") return VECTOR_STROBE_F;
    return -1;
  endfunction

  function automatic int vector_length(int slot);
    return (slot >= VECTOR_STROBE_R) ? DELAY_CODES : 16;
  endfunction

  // Parse a decimal code suffix, -1 when it is not all digits
  function automatic int code_suffix(string text);
    int value;
    if (text.len() == 0 || text.len() > 2) return -1;
    value = 0;
    for (int k = 0; k < text.len(); k++) begin
      if (text[k] < "0" || text[k] > "9") return -1;
      value = value * 10 + (text[k] - "0");
    end
    return value;
  endfunction

  function automatic void store_scalar(int slot, real value);
    case (slot)
      0: vdd = value;
      1: vddq = value;
      2: ui_ps = value;
      3: iv_points = $rtoi(value);
      4: rext_ohm = value;
      5, 6, 7, 8: ref_tap[slot - 5] = value;
      9, 10, 11, 12: zq_offset[slot - 9] = value;
      13: slicer_delay_ps = value;
      14: step_ps = value;
      15: data_lat_ps = value;
      16: strobe_lat_ps = value;
      17: settle_ns = value;
      18: channel_ohm = value;
      19: slicer_delay_h_ps = value;
      20: slicer_delay_l_ps = value;
      default: begin
        if (slot >= SLOT_OFF0 && slot < SLOT_STEP) slicer_off0[slot - SLOT_OFF0] = value;
        else if (slot >= SLOT_STEP && slot < SLOT_TAU) slicer_step[slot - SLOT_STEP] = value;
        else if (slot >= SLOT_TAU && slot < SLOT_CLAMP) stage_tau_ps[slot - SLOT_TAU] = value;
        else if (slot >= SLOT_CLAMP && slot < SLOT_READ) stage_clamp_v[slot - SLOT_CLAMP] = value;
        else if (slot >= SLOT_READ && slot < SCALARS) stage_read_ps[slot - SLOT_READ] = value;
        else $fatal(1, "params: no scalar slot %0d", slot);
      end
    endcase
  endfunction

  // Store one entry, or stop on a name or index that has no place
  function automatic void store(string name, int index, real value, int line_number);
    int slot, kind, code, cut;
    string prefix, suffix;

    for (slot = 0; slot < SCALARS; slot++)
      if (name == scalar_name(slot)) begin
        if (index != 0) $fatal(1, "params line %0d: %s takes index 0, not %0d", line_number, name, index);
        if (seen_scalar[slot]) $fatal(1, "params line %0d: %s given twice", line_number, name);
        if (slot == 3 && (value != $floor(value) || value < 2 || value > MAX_IV))
          $fatal(1, "params line %0d: iv_points %g is not a count in 2..%0d", line_number, value, MAX_IV);
        seen_scalar[slot] = 1;
        store_scalar(slot, value);
        return;
      end

    slot = vector_slot(name);
    if (slot >= 0) begin
      if (index < 0 || index >= vector_length(slot))
        $fatal(1, "params line %0d: %s index %0d out of range", line_number, name, index);
      if (seen_vector[slot][index]) $fatal(1, "params line %0d: %s %0d given twice", line_number, name, index);
      seen_vector[slot][index] = 1;
      if (slot < VECTOR_STROBE_R) vref[slot][index] = value;
      else if (slot == VECTOR_STROBE_R) strobe_rise_ps[index] = value;
      else strobe_fall_ps[index] = value;
      return;
    end

    if (name == "step") begin
      if (index < 0 || index >= MAX_STEP) $fatal(1, "params line %0d: step index %0d out of range", line_number, index);
      if (seen_step[index]) $fatal(1, "params line %0d: step %0d given twice", line_number, index);
      seen_step[index] = 1;
      step_table[index] = value;
      if (index + 1 > step_points) step_points = index + 1;
      return;
    end

    // Split an I-V table name into its prefix and code at the last underscore
    kind = -1;
    cut = -1;
    for (int k = name.len() - 1; k > 0 && cut < 0; k--)
      if (name[k] == "_") cut = k;
    if (cut > 0 && cut < name.len() - 1) begin
      prefix = name.substr(0, cut);
      suffix = name.substr(cut + 1, name.len() - 1);
      kind = (prefix == "term_") ? TERM : table_kind(prefix);
    end
    if (kind < 0) $fatal(1, "params line %0d: unknown name %s", line_number, name);
    code = code_suffix(suffix);
    if (code < 0 || code >= table_codes(kind)) $fatal(1, "params line %0d: no code %s in %s", line_number, suffix, name);
    if (index < 0 || index >= MAX_IV) $fatal(1, "params line %0d: %s index %0d out of range", line_number, name, index);
    if (seen_iv[kind][code][index]) $fatal(1, "params line %0d: %s %0d given twice", line_number, name, index);
    seen_iv[kind][code][index] = 1;
    iv[kind][code][index] = value;
  endfunction

  // Stop on any entry the file should hold but does not
  function automatic void check_complete(bit with_timing);
    for (int slot = 0; slot < SCALARS; slot++)
      if (!seen_scalar[slot] && (with_timing || !timing_scalar(slot)))
        $fatal(1, "params: %s missing", scalar_name(slot));
    for (int kind = 0; kind < TABLE_KINDS; kind++)
      for (int code = 0; code < table_codes(kind); code++)
        for (int k = 0; k < MAX_IV; k++)
          if (seen_iv[kind][code][k] != (k < iv_points))
            $fatal(1, "params: I-V table %0d code %0d point %0d %s", kind, code, k,
                   (k < iv_points) ? "missing" : "beyond iv_points");
    if (vddq <= 0.0 || rext_ohm <= 0.0 || channel_ohm < 0.0)
      $fatal(1, "params: vddq and rext_ohm must be positive, channel_ohm not negative");
    if (!with_timing) return;

    for (int slot = 0; slot <= VECTOR_STROBE_F; slot++)
      for (int k = 0; k < vector_length(slot); k++)
        if (!seen_vector[slot][k]) $fatal(1, "params: table %0d entry %0d missing", slot, k);
    if (step_points < 2) $fatal(1, "params: step table has %0d points", step_points);
    for (int k = 0; k < step_points; k++)
      if (!seen_step[k]) $fatal(1, "params: step %0d missing", k);
    if (ui_ps <= 0.0 || step_ps <= 0.0) $fatal(1, "params: ui_ps and step_ps must be positive");

    // The offset search takes a trip that rises with the trim code
    for (int slicer = 0; slicer < TRIMMED_SLICERS; slicer++)
      if (!(slicer_step[slicer] > 0.0))
        $fatal(1, "params: %s %g is not a positive step", scalar_name(SLOT_STEP + slicer), slicer_step[slicer]);

    // Every first stage needs a time constant and a clamp
    for (int level = 0; level < 3; level++) begin
      if (!(stage_tau_ps[level] > 0.0))
        $fatal(1, "params: %s %g is not a positive time constant", scalar_name(SLOT_TAU + level), stage_tau_ps[level]);
      if (!(stage_clamp_v[level] > 0.0))
        $fatal(1, "params: %s %g is not a positive clamp", scalar_name(SLOT_CLAMP + level), stage_clamp_v[level]);
    end
  endfunction

  // Count the fields of a line, between spaces and control characters
  // The test is on the byte value, because Icarus takes "\r" in a string literal for a plain r.
  function automatic int field_count(string line);
    int count;
    bit blank, in_field;
    count = 0;
    in_field = 0;
    for (int k = 0; k < line.len(); k++) begin
      blank = line[k] <= 8'h20;
      if (!blank && !in_field) count++;
      in_field = !blank;
    end
    return count;
  endfunction

  // Load every entry, or only the DC ones when with_timing is 0
  function automatic void load(string path, bit with_timing);
    int fd, index, line_number;
    string line, name;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "params: cannot open %s", path);
    step_points = 0;
    line_number = 0;

    // Read one entry a line
    while ($fgets(line, fd) != 0) begin
      line_number++;
      // Count the fields apart, because Verilator's $sscanf returns -1 when a line has fewer than asked for
      if (field_count(line) == 0) continue;
      if (field_count(line) != 3 || $sscanf(line, "%s %d %f", name, index, value) != 3)
        $fatal(1, "params line %0d: expected 'name index value', got: %s", line_number, line);
      store(name, index, value, line_number);
    end
    $fclose(fd);

    check_complete(with_timing);
    timing_loaded = with_timing;
    loaded = 1;
  endfunction

  // Load from the +params=PATH plusarg
  function automatic void load_from_plusarg(bit with_timing);
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "params: no +params=PATH given");
    load(path, with_timing);
  endfunction

  // Largest integer not above x, for x within the int range
  // The nearest integer, one less where it lies above x: the same as $rtoi($floor(x)), without the system
  // function calls that cost the model most of its run time in Icarus.
  function automatic int floor_int(real x);
    int k;
    k = int'(x);
    if (k > x) k--;
    return k;
  endfunction

  // Current from a table at pad voltage v, linear between grid points
  function automatic real iv_current(int kind, int code, real v);
    real position, fraction;
    int k;
    position = v / vddq * (iv_points - 1);
    k = floor_int(position);
    if (k < 0) k = 0;
    if (k > iv_points - 2) k = iv_points - 2;
    fraction = position - k;
    return iv[kind][code][k] + fraction * (iv[kind][code][k + 1] - iv[kind][code][k]);
  endfunction

  // Offset of one trimmed slicer at its trim code
  function automatic real trimmed_offset(int slicer, logic [4:0] code);
    if ($isunknown(code)) $fatal(1, "params: unknown trim code at slicer %0d", slicer);
    return slicer_off0[slicer] + slicer_step[slicer] * code;
  endfunction

  // Latest of the three slicers' decision and read instants after their clock's crossing, never before it
  function automatic real slicer_latest_ps();
    real latest;
    latest = 0.0;
    if (slicer_delay_h_ps > latest) latest = slicer_delay_h_ps;
    if (slicer_delay_ps > latest) latest = slicer_delay_ps;
    if (slicer_delay_l_ps > latest) latest = slicer_delay_l_ps;
    for (int level = 0; level < 3; level++)
      if (stage_read_ps[level] > latest) latest = stage_read_ps[level];
    return latest;
  endfunction

  // Normalised step at time t after a launch reference
  function automatic real step_at(real t);
    real position, fraction;
    int k;
    if (t <= 0.0) return 0.0;
    position = t / step_ps;
    if (position >= step_points - 1) return 1.0;
    k = floor_int(position);
    fraction = position - k;
    return step_table[k] + fraction * (step_table[k + 1] - step_table[k]);
  endfunction

  // Time of the step's first crossing of one half
  function automatic real step_half_ps();
    for (int k = 1; k < step_points; k++)
      if (step_table[k] >= 0.5)
        return step_ps * (k - 1 + (0.5 - step_table[k - 1]) / (step_table[k] - step_table[k - 1]));
    return step_ps * (step_points - 1);
  endfunction

endpackage
