// ZQ comparator

`timescale 1ps/1fs

module zq_cmp #(parameter real DECISION_PS = 100.0) (
  input  logic       clk,
  input  logic       en,
  input  logic [1:0] target,
  input  real        inp,
  input  real        inm,
  output logic       out
);
  import model_params::*;

  initial out = 1'b0;

  // Decide a fixed time after the clock, then hold until the next clock
  always @(posedge clk) begin
    #(DECISION_PS);
    out = en && (inp - inm + zq_offset[target] > 0.0);
  end

  always @(negedge en) out = 1'b0;
endmodule
