// Far termination

`timescale 1ps/1fs

package termination_model;
  import model_params::*;

  // Current from VDDQ through the termination into the pad
  function automatic real term_current(bit enable, int tcode, real v);
    return enable ? iv_current(TERM, tcode, v) : 0.0;
  endfunction
endpackage

module termination (
  input  logic       en,
  input  logic [4:0] tcode,
  input  real        v_pad,
  output real        i_pad
);
  always @*
    i_pad = model_params::loaded ? termination_model::term_current(en, tcode, v_pad) : 0.0;
endmodule
