// Pin with the legs off: ties, termination and their checks

`timescale 1ps/1fs

module tie_tb;
  import model_params::*;

  logic        clk = 1'b0, clk2 = 1'b0, cmp_clk = 1'b0, zq_en = 1'b0, mux_swap = 1'b0;
  logic [1:0]  mux_node = 2'd3, mux_target = 2'd1, dqs_mode = 2'd0;
  logic [3:0]  rep_pcode = 4'd8, rep_ncode = 4'd8, pcode_quad = 4'd8, pcode_pair = 4'd8, ncode = 4'd8;
  logic [4:0]  tcode = 5'd16;
  logic [3:0]  vref_h = 4'd3, vref_m = 4'd8, vref_l = 4'd12;
  logic [6:0]  dly_code = 7'd0;
  logic        drv_en = 1'b1, oe = 1'b1, rx_en = 1'b1, dq_term_en = 1'b1, vref_en = 1'b1, clk_gate = 1'b0;
  logic        tie_h = 1'b0, tie_m = 1'b0, tie_l = 1'b0;
  logic [4:0]  ocode_rh = 5'd16, ocode_rm = 5'd16, ocode_rl = 5'd16, ocode_fh = 5'd16, ocode_fm = 5'd16;
  logic [4:0]  ocode_fl = 5'd16;
  logic [7:0]  plane_msb = 8'hFF, plane_lsb = 8'hFF;
  real         rext_ohm = 240.0;
  logic        cmp_out, rx_valid;
  logic [15:0] rx_h, rx_m, rx_l;

  lane_model model (.*);

  initial forever begin
    #2500;
    clk2 = 1'b1;
    clk = ~clk;
    #2500;
    clk2 = 1'b0;
  end

  // Settle a few beats, then print the released pin and the near pad, in V
  task automatic show(string name);
    repeat (3) @(posedge clk2);
    #10;
    $display("%s_released = %0.6f", name, model.v_released);
    $display("%s_pad = %0.6f", name, model.v_pad);
  endtask

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name)) name = "levels";
    load_from_plusarg(1'b1);
    $display("vref_m_volts = %0.6f", vref[SLICER_M][8]);
    $display("vref_l_volts = %0.6f", vref[SLICER_L][12]);
    show("driven");

    // Legs and termination off, then one tie after another
    {oe, dq_term_en} = 2'b00;
    tie_m = 1'b1;
    show("tie_m");
    {tie_m, tie_l} = 2'b01;
    show("tie_l");
    tie_l = 1'b0;
    show("floating");
    dq_term_en = 1'b1;
    show("terminated");

    // Faults of the logic, each in its own run
    if (name == "tie_driven") begin
      {oe, dq_term_en, tie_h} = 3'b101;
      show("fault");
    end else if (name == "tie_terminated") begin
      {dq_term_en, tie_h} = 2'b11;
      show("fault");
    end else if (name == "two_ties") begin
      dq_term_en = 1'b0;
      {tie_h, tie_l} = 2'b11;
      show("fault");
    end
    $finish;
  end
endmodule
