// Comparator mux and comparator check

`timescale 1ps/1fs

module cmp_tb;
  import model_params::*;

  logic clk = 1'b0, en = 1'b1, swap = 1'b0, out;
  logic [1:0] node = 2'd0, target = 2'd1;
  real zq = 0.0, ncal = 0.0, pad = 0.0, t80, t60, t50, t40, inp, inm;

  ref_div taps (.en, .t80, .t60, .t50, .t40);
  cmp_mux mux (.node, .target, .swap, .zq, .ncal, .pad, .t80, .t60, .t50, .t40, .inp, .inm);
  zq_cmp comparator (.clk, .en, .target, .inp, .inm, .out);

  task automatic decide(string name, logic [1:0] node_select, logic [1:0] target_select, logic swap_select);
    node = node_select;
    target = target_select;
    swap = swap_select;
    #1000 clk = 1'b1;
    #1000 clk = 1'b0;
    $display("%s = %0d", name, out);
  endtask

  initial begin
    load_from_plusarg(1'b0);
    zq = 0.605;
    ncal = 0.595;
    pad = 0.961;

    // ZQ pin 5 mV above t50, offset +2 mV
    decide("zq_swap0", 2'd0, 2'd1, 1'b0);
    decide("zq_swap1", 2'd0, 2'd1, 1'b1);

    // Pad 1 mV above t80, inside the -3 mV offset
    decide("pad_swap0", 2'd2, 2'd3, 1'b0);
    decide("pad_swap1", 2'd2, 2'd3, 1'b1);

    // ncal 5 mV below t50
    decide("ncal_swap0", 2'd1, 2'd1, 1'b0);
    decide("ncal_swap1", 2'd1, 2'd1, 1'b1);

    // Held output, then disabled
    #3000;
    $display("held = %0d", out);
    en = 1'b0;
    #1;
    $display("disabled = %0d", out);
    $finish;
  end
endmodule
