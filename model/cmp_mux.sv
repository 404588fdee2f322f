// Comparator mux

`timescale 1ps/1fs

module cmp_mux (
  input  logic [1:0] node,
  input  logic [1:0] target,
  input  logic       swap,
  input  real        zq,
  input  real        ncal,
  input  real        pad,
  input  real        t80,
  input  real        t60,
  input  real        t50,
  input  real        t40,
  output real        inp,
  output real        inm
);
  real v_node, v_target;

  // Pick the node and its target
  always_comb begin
    case (node)
      2'd0: v_node = zq;
      2'd1: v_node = ncal;
      2'd2: v_node = pad;
      default: v_node = 0.0;
    endcase
    case (target)
      2'd0: v_target = t40;
      2'd1: v_target = t50;
      2'd2: v_target = t60;
      default: v_target = t80;
    endcase
  end

  // Swap the comparator inputs
  always_comb begin
    inp = swap ? v_target : v_node;
    inm = swap ? v_node : v_target;
  end
endmodule
