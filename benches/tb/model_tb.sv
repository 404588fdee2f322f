// Model bench: plaq_ctrl around the lane model

`timescale 1ps/1fs

module plaq_harness;
  import model_params::*;

  localparam int BURST_WORDS = 8;
  localparam int BURST_SYMBOLS = 127;

  logic        clk = 1'b0, clk2 = 1'b0;
  logic        rst_n = 1'b0, wake_req = 1'b1, zqcs_req = 1'b0, tx_valid = 1'b0, reg_we = 1'b0;
  logic [31:0] tx_word = '0;
  logic [7:0]  reg_addr = '0, reg_wdata = '0;
  real         rext_ohm;
  logic        tx_ready, cmp_out, cmp_clk, zq_en, mux_swap;
  logic [7:0]  reg_rdata;
  logic [1:0]  mux_node, mux_target, dqs_mode;
  logic [3:0]  rep_pcode, rep_ncode, pcode, pcode_quad, pcode_pair, ncode;
  logic [4:0]  tcode;
  logic [3:0]  vref_h, vref_m, vref_l, slip, state;
  logic [6:0]  dly_code;
  logic        drv_en, oe, rx_en, dq_term_en, vref_en, clk_gate, tie_h, tie_m, tie_l;
  logic [4:0]  ocode_rh, ocode_rm, ocode_rl, ocode_fh, ocode_fm, ocode_fl;
  logic [7:0]  plane_msb, plane_lsb;
  logic        rx_valid;
  logic [15:0] rx_h, rx_m, rx_l;
  logic        timeout_flag, range_flag, train_flag, cal_done, train_done;

  plaq_ctrl ctrl (.*);
  lane_model model (.*);

  // Word clock and gear clock from one process, rising together
  initial forever begin
    #2500;
    clk2 = 1'b1;
    clk = ~clk;
    #2500;
    clk2 = 1'b0;
  end

  // Strobe edges as the DRAM side saw them
  real edge_time, edge_v, edge_v_h, edge_v_l;
  int edge_level, edge_burst, edge_number;
  logic edge_h, edge_m, edge_l;
  logic edge_seen = 1'b0;

  // Segment of edges under one set of codes
  string segment_phase = "";
  int segment_dly, segment_vh, segment_vm, segment_vl;
  int segment_edges, segment_err_h, segment_err_m, segment_err_l, segment_check_m;
  int segment_first_zero, segment_first_l;
  logic [6:0] m_history;
  int history_burst = -1;

  // Sequencer state codes of plaq_ctrl, with the slicer offset search told apart by its released pin
  function automatic string phase_of(logic [3:0] value);
    if (value == 4'd3 && oe !== 1'b1) return "offset";
    if (value == 4'd3) return "train";
    if (value >= 4'd5 && value <= 4'd8) return "mission";
    return "other";
  endfunction

  task automatic flush_segment();
    if (segment_edges > 0)
      $display("segment phase=%s dly=%0d vh=%0d vm=%0d vl=%0d edges=%0d err_h=%0d err_m=%0d err_l=%0d check_m=%0d first_zero=%0d first_l=%0d",
               segment_phase, segment_dly, segment_vh, segment_vm, segment_vl, segment_edges,
               segment_err_h, segment_err_m, segment_err_l, segment_check_m, segment_first_zero, segment_first_l);
    segment_edges = 0;
    segment_first_zero = 0;
    segment_first_l = 0;
    segment_err_h = 0;
    segment_err_m = 0;
    segment_err_l = 0;
    segment_check_m = 0;
  endtask

  always @(edge model.captured) begin
    edge_time = $realtime;
    edge_v = model.v_sample;
    edge_v_h = model.v_sample_h;
    edge_v_l = model.v_sample_l;
    edge_level = model.level_sample;
    edge_h = model.q_h;
    edge_m = model.q_m;
    edge_l = model.q_l;
    edge_burst = model.burst_index;
    edge_number = model.edge_index;

    // Close the segment when a code or the phase changes
    if (phase_of(state) != segment_phase || dly_code != segment_dly || vref_h != segment_vh
        || vref_m != segment_vm || vref_l != segment_vl) begin
      flush_segment();
      segment_phase = phase_of(state);
      segment_dly = dly_code;
      segment_vh = vref_h;
      segment_vm = vref_m;
      segment_vl = vref_l;
    end

    // Count decisions against the symbol at the pad
    segment_edges++;
    segment_err_h += (edge_h != (edge_level >= 3));
    segment_err_m += (edge_m != (edge_level >= 2));
    segment_err_l += (edge_l != (edge_level >= 1));

    // Count bursts that open on a level 0, and the low slicer's errors on it
    if (edge_number == 0 && edge_level == 0) begin
      segment_first_zero++;
      segment_first_l += edge_l;
    end

    // Check the middle decisions as a self-synchronising PRBS-7 stream
    if (edge_burst != history_burst) begin
      history_burst = edge_burst;
      m_history = '0;
    end
    if (edge_number >= 7 && (edge_m ^ m_history[5] ^ m_history[6])) segment_check_m++;
    m_history = {m_history[5:0], edge_m};

    edge_seen = ~edge_seen;
  end

  // Shared steps for the testbenches
  int   sent_level [0:BURST_WORDS*16-1];
  // The slicer input at each eye's own slicer's decision instant: low, middle, high
  real  burst_v [0:2][0:BURST_WORDS*16-1];
  int   burst_decoded [0:BURST_WORDS*16-1];
  real  burst_time [0:BURST_WORDS*16-1];
  int   burst_edges, burst_index_seen, accepted, beat_count;
  bit   watching_burst = 0, feeding = 0, dumping = 0, dumped = 0, dump_beats = 0;
  real  last_accept, wake_time;
  logic [7:0] previous_msb [0:1], previous_lsb [0:1];
  logic [1:0] previous_mode [0:1];
  logic previous_gate [0:1];

  // Results of the last mission burst
  int   symbol_errors, first_word_errors, wake_clocks;
  logic idle_drv_en, idle_rx_en, idle_vref_en;
  real  eye_h, eye_m, eye_l;

  // Requests that the tasks raise on the next word clock
  // The tasks leave these nonblocking writes to this process, because Verilator runs one in a task of an
  // initial block as a blocking write, which races the logic on that edge.
  bit zqcs_next = 0, burst_next = 0;
  always @(posedge clk) begin
    zqcs_req <= zqcs_next;
    if (burst_next) begin
      wake_req <= 1'b1;
      tx_word <= word_of(0);
      tx_valid <= 1'b1;
      burst_next = 0;
    end
  end

  task automatic clocks(int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic wait_state(logic [3:0] value, int limit, output bit reached);
    int count;
    count = 0;
    reached = 1;
    while (state != value) begin
      @(posedge clk);
      #1;
      if (++count > limit) begin
        reached = 0;
        return;
      end
    end
  endtask

  task automatic read_register(logic [7:0] address, output logic [7:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // Run one ZQCS and return its length in word clocks, or -1 if it never ran
  task automatic zqcs(output int length);
    zqcs_next = 1'b1;
    @(posedge clk);
    #1 zqcs_next = 1'b0;
    @(posedge clk);
    length = 1;
    while (zq_en !== 1'b1) begin
      @(posedge clk);
      if (++length > 16) begin
        length = -1;
        return;
      end
    end
    while (zq_en === 1'b1) begin
      @(posedge clk);
      if (++length > 1000) begin
        length = -1;
        return;
      end
    end
    #1;
  endtask

  // PRBS-7 symbols, first bit g1
  task automatic prbs_levels();
    logic [6:0] register;
    logic g1, g0;
    register = 7'h7F;
    for (int k = 0; k < BURST_WORDS * 16; k++) begin
      g1 = register[6] ^ register[5];
      register = {register[5:0], g1};
      g0 = register[6] ^ register[5];
      register = {register[5:0], g0};
      sent_level[k] = 2 * g1 + (g1 ^ g0);
    end
  endtask

  function automatic logic [31:0] word_of(int first);
    logic [31:0] word;
    int level;
    for (int k = 0; k < 16; k++) begin
      level = sent_level[first + k];
      word[2 * k + 1] = level[1];
      word[2 * k] = level[1] ^ level[0];
    end
    return word;
  endfunction

  // Host words of the mission burst
  always @(posedge clk) begin
    if (feeding && tx_valid && tx_ready) begin
      accepted++;
      last_accept = $realtime;
      if (accepted < BURST_WORDS) tx_word <= word_of(16 * accepted);
      else begin
        tx_valid <= 1'b0;
        feeding = 0;
      end
    end
  end

  // Edges of the mission burst
  always @(edge edge_seen) begin
    if (watching_burst && burst_index_seen < 0) burst_index_seen = edge_burst;
    if (watching_burst && edge_burst == burst_index_seen && edge_number < BURST_WORDS * 16) begin
      burst_v[0][edge_number] = edge_v_l;
      burst_v[1][edge_number] = edge_v;
      burst_v[2][edge_number] = edge_v_h;
      burst_decoded[edge_number] = (edge_h && edge_m && edge_l) ? 3 : (!edge_h && edge_m && edge_l) ? 2
                                 : (!edge_h && !edge_m && edge_l) ? 1 : (!edge_h && !edge_m && !edge_l) ? 0 : -1;
      burst_time[edge_number] = edge_time;
      if (edge_number + 1 > burst_edges) burst_edges = edge_number + 1;
    end
  end

  // Dump the gear's beats from two beats before the strobe leaves idle to four
  // beats after the last word's second beat, with one beat spare for the slip
  always @(posedge clk2) begin
    #1;
    if (dump_beats && watching_burst && !dumped) begin
      if (!dumping && dqs_mode != 2'd0) begin
        dumping = 1;
        for (int k = 1; k >= 0; k--) begin
          $display("beat index=%0d msb=%0d lsb=%0d dqs_mode=%0d clk_gate=%0d", beat_count, previous_msb[k],
                   previous_lsb[k], previous_mode[k], previous_gate[k]);
          beat_count++;
        end
      end
      if (dumping) begin
        $display("beat index=%0d msb=%0d lsb=%0d dqs_mode=%0d clk_gate=%0d", beat_count, plane_msb, plane_lsb,
                 dqs_mode, clk_gate);
        beat_count++;
        if (!feeding && accepted >= BURST_WORDS && $realtime > last_accept + 35000.0) dumped = 1;
      end
      previous_msb[1] = previous_msb[0];
      previous_lsb[1] = previous_lsb[0];
      previous_mode[1] = previous_mode[0];
      previous_gate[1] = previous_gate[0];
      previous_msb[0] = plane_msb;
      previous_lsb[0] = plane_lsb;
      previous_mode[0] = dqs_mode;
      previous_gate[0] = clk_gate;
    end
  end

  // Eye between level lower and lower + 1 over the burst's symbols, -1e6 when a side is empty
  function automatic real eye_mv(int lower);
    real top, bottom;
    top = 1.0e9;
    bottom = -1.0e9;
    for (int k = 0; k < BURST_SYMBOLS; k++) begin
      if (sent_level[k] == lower + 1 && burst_v[lower][k] < top) top = burst_v[lower][k];
      if (sent_level[k] == lower && burst_v[lower][k] > bottom) bottom = burst_v[lower][k];
    end
    if (top > 1.0e8 || bottom < -1.0e8) return -1.0e6;
    return 1000.0 * (top - bottom);
  endfunction

  // Go idle, wake with a PRBS-7 burst waiting, and score it at the trained alignment
  task automatic mission_burst(output bit completed);
    bit reached;
    completed = 0;
    wake_req = 1'b0;
    wait_state(4'd4, 400, reached);
    if (!reached) return;
    clocks(40);
    {idle_drv_en, idle_rx_en, idle_vref_en} = {drv_en, rx_en, vref_en};

    prbs_levels();
    burst_edges = 0;
    burst_index_seen = -1;
    accepted = 0;
    beat_count = 0;
    dumping = 0;
    dumped = 0;
    burst_next = 1;
    @(posedge clk);
    wake_time = $realtime;
    feeding = 1;
    watching_burst = 1;
    clocks(1);
    while (feeding || burst_edges < BURST_WORDS * 16 || (dump_beats && !dumped)) begin
      clocks(1);
      if ($realtime - wake_time > 2000.0 * 10000.0) begin
        watching_burst = 0;
        return;
      end
    end
    watching_burst = 0;

    symbol_errors = 0;
    for (int k = 0; k < BURST_SYMBOLS; k++) symbol_errors += (burst_decoded[k] != sent_level[k]);
    first_word_errors = 0;
    for (int k = 0; k < 16; k++) first_word_errors += (burst_decoded[k] != sent_level[k]);
    wake_clocks = $rtoi($ceil((burst_time[0] - wake_time) / 10000.0));
    eye_h = eye_mv(2);
    eye_m = eye_mv(1);
    eye_l = eye_mv(0);
    completed = 1;
  endtask

  function automatic int signed_nibble(logic [3:0] value);
    return value[3] ? int'(value) - 16 : int'(value);
  endfunction

  function automatic int end_distance(logic [3:0] code);
    return (code < 15 - code) ? code : 15 - code;
  endfunction

  // Print the model's four levels at one set of codes, in mV
  task automatic print_levels(string prefix, int quad, int pair, int n, int t);
    for (int level = 0; level < 4; level++)
      $display("%slevel%0d_mv = %0.3f", prefix, level, 1000.0 * pad_dc::lane_level(level, quad, pair, n, t, 1'b1));
  endtask

  task automatic print_codes(string prefix);
    logic [7:0] offsets;
    read_register(8'h02, offsets);
    $display("%spcode = %0d", prefix, pcode);
    $display("%sncode = %0d", prefix, ncode);
    $display("%stcode = %0d", prefix, tcode);
    $display("%spcode_quad = %0d", prefix, pcode_quad);
    $display("%spcode_pair = %0d", prefix, pcode_pair);
    $display("%squad_offset = %0d", prefix, signed_nibble(offsets[3:0]));
    $display("%spair_offset = %0d", prefix, signed_nibble(offsets[7:4]));
    $display("%squad_code_to_end = %0d", prefix, end_distance(pcode_quad));
    $display("%spair_code_to_end = %0d", prefix, end_distance(pcode_pair));
  endtask

  task automatic print_flags(string prefix);
    $display("%stimeout_flag = %0d", prefix, timeout_flag);
    $display("%srange_flag = %0d", prefix, range_flag);
    $display("%strain_flag = %0d", prefix, train_flag);
    $display("%scal_done = %0d", prefix, cal_done);
    $display("%strain_done = %0d", prefix, train_done);
  endtask

  task automatic print_offsets(string prefix);
    logic [7:0] status;
    read_register(8'h00, status);
    $display("%socode_rh = %0d", prefix, ocode_rh);
    $display("%socode_rm = %0d", prefix, ocode_rm);
    $display("%socode_rl = %0d", prefix, ocode_rl);
    $display("%socode_fh = %0d", prefix, ocode_fh);
    $display("%socode_fm = %0d", prefix, ocode_fm);
    $display("%socode_fl = %0d", prefix, ocode_fl);
    $display("%sslicer_range_flag = %0d", prefix, status[5]);
  endtask

  task automatic print_training(string prefix);
    print_offsets(prefix);
    $display("%svref_h_code = %0d", prefix, vref_h);
    $display("%svref_m_code = %0d", prefix, vref_m);
    $display("%svref_l_code = %0d", prefix, vref_l);
    $display("%sdly_code = %0d", prefix, dly_code);
    $display("%sslip = %0d", prefix, slip);
  endtask

  task automatic print_burst(string prefix);
    $display("%sidle_drv_en = %0d", prefix, idle_drv_en);
    $display("%sidle_rx_en = %0d", prefix, idle_rx_en);
    $display("%sidle_vref_en = %0d", prefix, idle_vref_en);
    $display("%ssymbol_errors = %0d", prefix, symbol_errors);
    $display("%ssymbols = %0d", prefix, BURST_SYMBOLS);
    if (first_word_errors == 0) $display("%swake_clocks = %0d", prefix, wake_clocks);
    $display("%swake_first_word_errors = %0d", prefix, first_word_errors);
    $display("%smodel_eye_h_mv = %0.3f", prefix, eye_h);
    $display("%smodel_eye_m_mv = %0.3f", prefix, eye_m);
    $display("%smodel_eye_l_mv = %0.3f", prefix, eye_l);
    $display("%smodel_eye_mv = %0.3f", prefix, (eye_h < eye_m) ? ((eye_h < eye_l) ? eye_h : eye_l) : ((eye_m < eye_l) ? eye_m : eye_l));
  endtask
endmodule

module model_tb;
  import model_params::*;

  plaq_harness h ();

  initial begin
    string mode;
    int zqcl_length, zqcs_length;
    bit reached, completed, kept;
    logic [66:0] held;

    if (!$value$plusargs("mode=%s", mode)) mode = "full";
    if (mode != "full" && mode != "calibration") $fatal(1, "model_tb: mode %s is neither full nor calibration", mode);
    load_from_plusarg(mode == "full");
    h.rext_ohm = rext_ohm;

    // Reset, then ZQCL
    h.clocks(4);
    h.rst_n = 1'b1;
    h.wait_state(4'd1, 20, reached);
    if (!reached) $fatal(1, "model_tb: ZQCL did not start");
    zqcl_length = 0;
    while (h.state == 4'd1) begin
      h.clocks(1);
      if (++zqcl_length > 2000) $fatal(1, "model_tb: ZQCL did not end");
    end
    $display("zqcl_clocks = %0d", zqcl_length);
    $display("zqcl_pcode = %0d", h.pcode);
    $display("zqcl_ncode = %0d", h.ncode);
    $display("zqcl_timeout_flag = %0d", h.timeout_flag);
    $display("zqcl_range_flag = %0d", h.range_flag);

    // Level trim, training, then mission
    h.wait_state(4'd3, 2000, reached);
    if (!reached) $fatal(1, "model_tb: level trim did not end");
    h.print_codes("trim_");
    h.wait_state(4'd7, 400000, reached);
    if (!reached) $fatal(1, "model_tb: no mission mode after training");
    h.clocks(20);

    // ZQCS with nothing drifted
    h.zqcs(zqcs_length);
    if (zqcs_length < 0) $fatal(1, "model_tb: ZQCS did not run");
    $display("zqcs_clocks = %0d", zqcs_length);
    h.clocks(4);
    h.print_codes("");
    h.print_flags("");
    h.print_levels("", h.pcode_quad, h.pcode_pair, h.ncode, h.tcode);
    h.print_levels("zq_", h.pcode, h.pcode, h.ncode, h.tcode);

    if (mode == "full") begin
      h.print_training("");

      // Idle keeps every code, then wake into a PRBS-7 burst
      held = {h.pcode, h.ncode, h.pcode_quad, h.pcode_pair, h.tcode, h.vref_h, h.vref_m, h.vref_l, h.slip,
              h.ocode_rh, h.ocode_rm, h.ocode_rl, h.ocode_fh, h.ocode_fm, h.ocode_fl};
      h.dump_beats = 1;
      h.mission_burst(completed);
      if (!completed) $fatal(1, "model_tb: mission burst did not complete");
      $display("idle_codes_kept = %0d", held === {h.pcode, h.ncode, h.pcode_quad, h.pcode_pair, h.tcode,
                                                   h.vref_h, h.vref_m, h.vref_l, h.slip, h.ocode_rh, h.ocode_rm,
                                                   h.ocode_rl, h.ocode_fh, h.ocode_fm, h.ocode_fl});
      h.print_burst("");
    end

    h.flush_segment();
    $finish;
  end
endmodule
