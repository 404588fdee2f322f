// Strobe path, slicer and capture check

`timescale 1ps/1fs

module strobe_tb;
  import model_params::*;

  logic clk = 1'b0, clk2 = 1'b0, drv_en = 1'b1, rx_en = 1'b1, clk_gate = 1'b0;
  logic [1:0] dqs_mode = 2'd0;
  logic [6:0] dly_code = 7'd3;
  logic [7:0] plane_msb = 8'hFF, plane_lsb = 8'h00;
  logic slicer_clk, sample_clk, sampled, decided, captured, q_h, q_m, q_l, rx_valid;
  logic [15:0] rx_h, rx_m, rx_l;
  real v_sample_h, v_sample, v_sample_l, probe_ps, v_probe;
  logic probe, probed;
  int level_sample, burst_index, edge_index, decisions = 0, words = 0;

  strobe_path strobe (.clk2, .dqs_mode, .clk_gate, .dly_code, .drv_en, .rx_en, .slicer_clk);
  channel line (
    .clk2, .plane_msb, .plane_lsb, .drv_en, .oe(1'b1), .v_released(-1.0), .v_level0(0.4), .v_level1(0.7), .v_level2(0.95), .v_level3(1.2),
    .sample_clk, .probe_ps, .probe, .v_probe, .probed, .v_sample_h, .v_sample, .v_sample_l, .level_sample, .sampled
  );
  slicer slicers (
    .slicer_clk, .sampled, .v_probe, .probed, .vref_h(1.0), .vref_m(0.8), .vref_l(0.6),
    .ocode_rh(5'd16), .ocode_rm(5'd16), .ocode_rl(5'd16), .ocode_fh(5'd16), .ocode_fm(5'd16), .ocode_fl(5'd16), .probe_ps,
    .probe, .sample_clk, .q_h, .q_m, .q_l, .decided
  );
  capture dram (.clk, .decided, .q_h, .q_m, .q_l, .rx_valid, .rx_h, .rx_m, .rx_l, .burst_index, .edge_index, .captured);

  // Clocks rising together
  initial forever begin
    #2500;
    clk2 = 1'b1;
    clk = ~clk;
    #2500;
    clk2 = 1'b0;
  end

  // A preamble beat, then two toggle beats from the clk2 edge at 22.5 ns, the first beat's data at
  // level 0, then one more preamble and burst at 62.5 ns on level 2
  initial begin
    load_from_plusarg(1'b1);
    #13000;
    @(posedge clk2);
    dqs_mode = 2'd1;
    @(posedge clk2);
    {dqs_mode, clk_gate} = {2'd2, 1'b1};
    plane_msb = 8'h00;
    @(posedge clk2);
    plane_msb = 8'hFF;
    @(posedge clk2);
    dqs_mode = 2'd0;
    #(55000.0 - $realtime);
    @(posedge clk2);
    dqs_mode = 2'd1;
    @(posedge clk2);
    dqs_mode = 2'd2;
    repeat (2) @(posedge clk2);
    dqs_mode = 2'd0;
  end

  // Decision instants of the first burst
  always @(edge captured) begin
    if (decisions < 8) $display("decision_%0d_ps = %0.3f", decisions, $realtime);
    decisions++;
  end

  // Words returned on the word clock
  always @(posedge clk) begin
    #1;
    if (rx_valid) begin
      $display("word_%0d_ps = %0.1f", words, $realtime - 1.0);
      $display("word_%0d_h = %0d", words, rx_h);
      $display("word_%0d_m = %0d", words, rx_m);
      $display("word_%0d_l = %0d", words, rx_l);
      words++;
    end
  end

  initial begin
    #100000;
    $display("decisions = %0d", decisions);
    $finish;
  end
endmodule
