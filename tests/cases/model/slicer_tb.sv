// Trimmed slicers by edge

`timescale 1ps/1fs

module slicer_tb;
  import model_params::*;

  logic slicer_clk = 1'b0, sampled = 1'b0, sample_clk, q_h, q_m, q_l, decided, probe, probed = 1'b0;
  logic [4:0] ocode_rh = 5'd5, ocode_rm = 5'd5, ocode_rl = 5'd5, ocode_fh = 5'd5, ocode_fm = 5'd5, ocode_fl = 5'd5;
  real pin = 0.8, v_probe, probe_ps;

  // Every level on one Vref, so that one pin gives each the same difference
  slicer slicers (
    .slicer_clk, .sampled, .v_probe, .probed, .vref_h(0.8), .vref_m(0.8), .vref_l(0.8),
    .ocode_rh, .ocode_rm, .ocode_rl, .ocode_fh, .ocode_fm, .ocode_fl, .probe_ps, .probe, .sample_clk, .q_h, .q_m, .q_l,
    .decided
  );

  always @(edge probe) begin
    v_probe = pin;
    probed = ~probed;
  end

  // One decision on an edge with the pin at the Vref plus a difference, in V
  task automatic decide(string name, logic rising, real difference);
    pin = 0.8 + difference;
    slicer_clk = rising;
    #1000;
    sampled = ~sampled;
    #1;
    $display("%s_h = %0d", name, q_h);
    $display("%s_m = %0d", name, q_m);
    $display("%s_l = %0d", name, q_l);
    $display("%s_edge = %0d", name, sample_clk);
  endtask

  // Decide from 1 ps on, because the slicer's edge processes may not wait yet at time 0
  initial begin
    load_from_plusarg(1'b1);
    #1;
    decide("rise_above", 1'b1, -0.004);
    decide("fall_above", 1'b0, -0.004);
    decide("rise_below", 1'b1, -0.006);

    // Falling trims to code 0, decided before and after one word clock of settling
    ocode_fh = 5'd0;
    ocode_fm = 5'd0;
    ocode_fl = 5'd0;
    decide("fall_unsettled", 1'b0, 0.004);
    #9000;
    decide("fall_code0", 1'b0, 0.004);
    decide("fall_code0_below", 1'b0, 0.0015);
    $finish;
  end
endmodule
