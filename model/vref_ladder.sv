// Vref ladder

`timescale 1ps/1fs

module vref_ladder (
  input  logic       en,
  input  logic [3:0] code_h,
  input  logic [3:0] code_m,
  input  logic [3:0] code_l,
  output real        vref_h,
  output real        vref_m,
  output real        vref_l
);
  import model_params::*;

  always_comb begin
    if (loaded && en && ((^{code_h, code_m, code_l}) !== 1'bx)) begin
      vref_h = vref[SLICER_H][code_h];
      vref_m = vref[SLICER_M][code_m];
      vref_l = vref[SLICER_L][code_l];
    end else begin
      vref_h = 0.0;
      vref_m = 0.0;
      vref_l = 0.0;
    end
  end
endmodule
