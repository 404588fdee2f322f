// Logic bench: one case of plaq_ctrl around the lane model

`timescale 1ps/1fs

module logic_tb;
  import model_params::*;

  localparam int RELEASE_LIMIT = 20;
  localparam int SEARCH_LIMIT = 1000;
  localparam int WAKE_CLOCK = 50;

  plaq_harness h ();

  // Word clocks of the first training run, from its first clock to the last
  int train_clocks = 0;
  bit train_left = 0;
  always @(posedge h.clk) begin
    if (h.state == 4'd3 && !train_left) train_clocks++;
    else if (train_clocks > 0) train_left = 1;
  end

  // Where the first decision word of the offset search begins within the word clock, in ps after clk rises
  real clk_rise_ps = 0.0;
  real word_phase_ps = -1.0;
  always @(posedge h.clk) clk_rise_ps = $realtime;
  always @(edge h.edge_seen)
    if (word_phase_ps < 0.0 && h.oe === 1'b0 && h.edge_number == 0) word_phase_ps = h.edge_time - clk_rise_ps;

  // Print the model's DC node at every code, in V
  task automatic print_tables(int pcode_zq);
    for (int code = 0; code < 16; code++) $display("zq_pin_%0d = %0.6f", code, pad_dc::zq_pin(code, h.rext_ohm));
    for (int code = 0; code < 16; code++) $display("ncal_%0d = %0.6f", code, pad_dc::ncal_node(pcode_zq, code));
  endtask

  task automatic print_level_tables();
    for (int code = 0; code < 32; code++)
      $display("level0_tcode_%0d = %0.6f", code, pad_dc::lane_level(0, 0, 0, h.ncode, code, 1'b1));
    for (int code = 0; code < 16; code++)
      $display("level2_quad_%0d = %0.6f", code, pad_dc::lane_level(2, code, 0, h.ncode, h.tcode, 1'b1));
    for (int code = 0; code < 16; code++)
      $display("level1_pair_%0d = %0.6f", code, pad_dc::lane_level(1, 0, code, h.ncode, h.tcode, 1'b1));
  endtask

  // Count from training's first clock until the legs drive the pin again, with the wake request of
  // its case raised meanwhile
  task automatic offset_phase(string name, output int length, output bit ended);
    bit released;
    length = 0;
    released = 0;
    ended = 0;
    while (length <= SEARCH_LIMIT) begin
      if (name == "wake_during_training" && length == WAKE_CLOCK) begin
        $display("wake_state = %0d", h.state);
        $display("wake_released = %0d", h.oe === 1'b0);
        h.wake_req = 1'b1;
      end
      h.clocks(1);
      length++;
      if (h.oe === 1'b0) begin
        released = 1;
      end else if (released) begin
        ended = 1;
        return;
      end else if (length > RELEASE_LIMIT) begin
        return;
      end
    end
  endtask

  initial begin
    string name;
    int zqcl_length, zqcs_length, offset_length;
    bit reached, completed, ended;
    logic [66:0] held;

    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: no +case=NAME given");
    load_from_plusarg(1'b1);
    h.rext_ohm = rext_ohm;
    $display("ref_t40 = %0.6f", ref_tap[T40]);
    $display("ref_t50 = %0.6f", ref_tap[T50]);
    $display("ref_t60 = %0.6f", ref_tap[T60]);
    $display("ref_t80 = %0.6f", ref_tap[T80]);
    $display("zq_off_t40 = %0.6f", zq_offset[T40]);
    $display("zq_off_t50 = %0.6f", zq_offset[T50]);
    $display("zq_off_t60 = %0.6f", zq_offset[T60]);
    $display("zq_off_t80 = %0.6f", zq_offset[T80]);

    // Reset with the case's wake request
    if (name == "wake_during_training") h.wake_req = 1'b0;
    h.clocks(4);
    h.rst_n = 1'b1;
    h.clocks(1);
    $display("reset_pcode = %0d", h.pcode);
    $display("reset_ncode = %0d", h.ncode);

    // ZQCL
    h.wait_state(4'd1, 20, reached);
    $display("zqcl_started = %0d", reached);
    zqcl_length = 0;
    while (reached && h.state == 4'd1 && zqcl_length <= 2000) begin
      h.clocks(1);
      zqcl_length++;
    end
    $display("zqcl_clocks = %0d", zqcl_length);
    $display("zqcl_pcode = %0d", h.pcode);
    $display("zqcl_ncode = %0d", h.ncode);
    h.print_flags("zqcl_");
    print_tables(h.pcode);

    // Cases that end with ZQCL
    if (name == "open_ref" || name == "shorted_ref" || name == "weak_end" || name == "just_below") begin
      h.flush_segment();
      $finish;
    end

    // Level trim
    h.wait_state(4'd3, 3000, reached);
    $display("trim_ended = %0d", reached);
    h.print_codes("trim_");
    print_level_tables();

    // Cases that end with level trim
    if (name == "level_half_step") begin
      h.flush_segment();
      $finish;
    end

    // Slicer offset search, then the cases that end with it
    offset_phase(name, offset_length, ended);
    $display("offset_ended = %0d", ended);
    $display("slicer_search_clocks = %0d", offset_length);
    $display("offset_state = %0d", h.state);
    $display("offset_train_flag = %0d", h.train_flag);
    $display("offset_word_phase_ps = %0.1f", word_phase_ps);
    h.print_offsets("offset_");
    if (name == "offset_tables" || name == "offset_ends" || name == "offset_no_decisions"
        || name == "offset_early_words") begin
      h.flush_segment();
      $finish;
    end

    // Training, then mission
    h.wait_state(4'd7, 400000, reached);
    $display("mission_reached = %0d", reached);
    $display("train_clocks = %0d", train_clocks);
    h.clocks(20);
    h.print_flags("");
    h.print_training("");
    h.print_codes("");

    // ZQCS, with the resistor opened first in its case
    if (name == "open_after_zqcl") h.rext_ohm = 1.0e9;
    if (name == "normal" || name == "open_after_zqcl") begin
      h.zqcs(zqcs_length);
      $display("zqcs_clocks = %0d", zqcs_length);
      h.clocks(4);
      h.print_codes("zqcs_");
      h.print_flags("zqcs_");
    end

    // Idle, wake and a PRBS-7 burst at the trained alignment
    if (name != "open_after_zqcl" && reached) begin
      held = {h.pcode, h.ncode, h.pcode_quad, h.pcode_pair, h.tcode, h.vref_h, h.vref_m, h.vref_l, h.slip,
              h.ocode_rh, h.ocode_rm, h.ocode_rl, h.ocode_fh, h.ocode_fm, h.ocode_fl};
      h.mission_burst(completed);
      $display("burst_completed = %0d", completed);
      $display("idle_codes_kept = %0d", held === {h.pcode, h.ncode, h.pcode_quad, h.pcode_pair, h.tcode,
                                                   h.vref_h, h.vref_m, h.vref_l, h.slip, h.ocode_rh, h.ocode_rm,
                                                   h.ocode_rl, h.ocode_fh, h.ocode_fm, h.ocode_fl});
      if (completed) begin
        h.print_burst("");
        h.print_offsets("wake_");
      end
    end

    h.flush_segment();
    $finish;
  end
endmodule
