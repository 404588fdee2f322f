// Reference divider

`timescale 1ps/1fs

module ref_div (
  input  logic en,
  output real  t80,
  output real  t60,
  output real  t50,
  output real  t40
);
  import model_params::*;

  // Powered down, every tap falls to VSS
  always_comb begin
    t40 = (loaded && en) ? ref_tap[T40] : 0.0;
    t50 = (loaded && en) ? ref_tap[T50] : 0.0;
    t60 = (loaded && en) ? ref_tap[T60] : 0.0;
    t80 = (loaded && en) ? ref_tap[T80] : 0.0;
  end
endmodule
