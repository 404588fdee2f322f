// Lane model around the controller

`timescale 1ps/1fs

module lane_model (
  input  logic        clk,
  input  logic        clk2,
  input  logic        cmp_clk,
  input  logic        zq_en,
  input  logic [1:0]  mux_node,
  input  logic [1:0]  mux_target,
  input  logic        mux_swap,
  input  logic [3:0]  rep_pcode,
  input  logic [3:0]  rep_ncode,
  input  logic [3:0]  pcode_quad,
  input  logic [3:0]  pcode_pair,
  input  logic [3:0]  ncode,
  input  logic [4:0]  tcode,
  input  logic [3:0]  vref_h,
  input  logic [3:0]  vref_m,
  input  logic [3:0]  vref_l,
  input  logic [6:0]  dly_code,
  input  logic        drv_en,
  input  logic        oe,
  input  logic        rx_en,
  input  logic        dq_term_en,
  input  logic        vref_en,
  input  logic        tie_h,
  input  logic        tie_m,
  input  logic        tie_l,
  input  logic [4:0]  ocode_rh,
  input  logic [4:0]  ocode_rm,
  input  logic [4:0]  ocode_rl,
  input  logic [4:0]  ocode_fh,
  input  logic [4:0]  ocode_fm,
  input  logic [4:0]  ocode_fl,
  input  logic [1:0]  dqs_mode,
  input  logic        clk_gate,
  input  logic [7:0]  plane_msb,
  input  logic [7:0]  plane_lsb,
  input  real         rext_ohm,
  output logic        cmp_out,
  output logic        rx_valid,
  output logic [15:0] rx_h,
  output logic [15:0] rx_m,
  output logic [15:0] rx_l
);
  real v_level0, v_level1, v_level2, v_level3;
  real v_far0, v_far1, v_far2, v_far3;
  real v_zq, v_ncal, v_pad;
  real t80, t60, t50, t40, inp, inm;
  real v_vref_h, v_vref_m, v_vref_l;
  real v_released;
  real v_sample_h, v_sample, v_sample_l, probe_ps, v_probe;
  int level_sample, burst_index, edge_index;
  logic slicer_clk, sample_clk, sampled, probe, probed, decided, captured;
  logic q_h, q_m, q_l;

  // DC nodes
  pad_solver solver (
    .pcode_quad, .pcode_pair, .ncode, .tcode, .term_en(dq_term_en), .rep_pcode, .rep_ncode, .rext_ohm,
    .v_level0, .v_level1, .v_level2, .v_level3, .v_far0, .v_far1, .v_far2, .v_far3, .v_zq, .v_ncal
  );

  dq_pad near_pad (
    .clk2, .plane_msb, .plane_lsb, .drv_en, .oe, .v_released, .v_level0, .v_level1, .v_level2, .v_level3, .v_pad
  );

  // Pin with the legs off: held at one Vref by its tie, at VDDQ by the termination, or floating (-1 V)
  // The tie's resistance is small only against a high-Z pin, so a tie beside driving legs or the
  // termination is a fault of the logic.
  always_comb begin
    case ({tie_h, tie_m, tie_l})
      3'b100: v_released = v_vref_h;
      3'b010: v_released = v_vref_m;
      3'b001: v_released = v_vref_l;
      3'b000: v_released = (dq_term_en === 1'b1 && model_params::loaded) ? model_params::vddq : -1.0;
      default: v_released = -1.0;
    endcase
  end

  always @(posedge clk2) begin
    #1;
    if ((^{tie_h, tie_m, tie_l}) === 1'bx) $fatal(1, "lane_model: unknown Vref tie select");
    if ((tie_h && tie_m) || (tie_h && tie_l) || (tie_m && tie_l)) $fatal(1, "lane_model: more than one Vref tie on the pin");
    if ((tie_h || tie_m || tie_l) && (oe !== 1'b0 || dq_term_en !== 1'b0))
      $fatal(1, "lane_model: Vref tie on a pin that the legs or the termination hold");
  end

  // ZQ comparator path
  ref_div taps (.en(zq_en), .t80, .t60, .t50, .t40);

  cmp_mux mux (
    .node(mux_node), .target(mux_target), .swap(mux_swap), .zq(v_zq), .ncal(v_ncal), .pad(v_pad),
    .t80, .t60, .t50, .t40, .inp, .inm
  );

  zq_cmp comparator (.clk(cmp_clk), .en(zq_en), .target(mux_target), .inp, .inm, .out(cmp_out));

  // Receiver path
  vref_ladder ladder (
    .en(vref_en), .code_h(vref_h), .code_m(vref_m), .code_l(vref_l),
    .vref_h(v_vref_h), .vref_m(v_vref_m), .vref_l(v_vref_l)
  );

  channel line (
    .clk2, .plane_msb, .plane_lsb, .drv_en, .oe, .v_released, .v_level0(v_far0), .v_level1(v_far1), .v_level2(v_far2),
    .v_level3(v_far3), .sample_clk, .probe_ps, .probe, .v_probe, .probed, .v_sample_h, .v_sample, .v_sample_l,
    .level_sample, .sampled
  );

  strobe_path strobe (.clk2, .dqs_mode, .clk_gate, .dly_code, .drv_en, .rx_en, .slicer_clk);

  slicer slicers (
    .slicer_clk, .sampled, .v_probe, .probed, .vref_h(v_vref_h), .vref_m(v_vref_m), .vref_l(v_vref_l),
    .ocode_rh, .ocode_rm, .ocode_rl, .ocode_fh, .ocode_fm, .ocode_fl, .probe_ps, .probe, .sample_clk, .q_h, .q_m,
    .q_l, .decided
  );

  capture dram (
    .clk, .decided, .q_h, .q_m, .q_l, .rx_valid, .rx_h, .rx_m, .rx_l, .burst_index, .edge_index, .captured
  );
endmodule
