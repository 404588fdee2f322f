// Slicer first stages after a long hold

`timescale 1ps/1fs

module stage_tb;
  import model_params::*;

  localparam real VREF = 0.8;
  localparam real HOLD_PS = 4000.0;
  localparam real RAMP_PS = 100.0;

  logic slicer_clk = 1'b0, sampled = 1'b0, sample_clk, q_h, q_m, q_l, decided, probe, probed = 1'b0;
  real v_probe, probe_ps;
  real start_v = VREF, end_v = VREF, step_ps = 0.0;

  slicer slicers (
    .slicer_clk, .sampled, .v_probe, .probed, .vref_h(VREF), .vref_m(VREF), .vref_l(VREF),
    .ocode_rh(5'd16), .ocode_rm(5'd16), .ocode_rl(5'd16), .ocode_fh(5'd16), .ocode_fm(5'd16), .ocode_fl(5'd16),
    .probe_ps, .probe, .sample_clk, .q_h, .q_m, .q_l, .decided
  );

  // Pin held at start_v, then ramped to end_v over RAMP_PS from step_ps
  function automatic real pin_at(real t);
    if (t <= step_ps) return start_v;
    if (t >= step_ps + RAMP_PS) return end_v;
    return start_v + (end_v - start_v) * (t - step_ps) / RAMP_PS;
  endfunction

  always @(edge probe) begin
    v_probe = pin_at(probe_ps);
    probed = ~probed;
  end

  // Hold the pin, step it, and decide with the clock's crossing `after` ps past the ramp's middle
  task automatic trial(string name, real start, real finish, real after);
    start_v = start;
    end_v = finish;
    step_ps = $realtime + HOLD_PS;
    #(HOLD_PS + RAMP_PS / 2 + after + slicer_latest_ps());
    sampled = ~sampled;
    #1;
    $display("trial case=%s after=%0.1f h=%0d m=%0d l=%0d", name, after, q_h, q_m, q_l);
  endtask

  initial begin
    load_from_plusarg(1'b1);
    for (int k = 0; k <= 100; k++) trial("far", 1.3, 0.765, -50.0 + 5.0 * k);
    for (int k = 0; k <= 100; k++) trial("near", 0.92, 0.765, -50.0 + 5.0 * k);
    for (int k = 0; k <= 100; k++) trial("rise", 0.3, 0.835, -50.0 + 5.0 * k);
    $finish;
  end
endmodule
