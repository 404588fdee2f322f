// DC solver check

`timescale 1ps/1fs

module dc_tb;
  import model_params::*;

  initial begin
    load_from_plusarg(1'b0);
    for (int level = 0; level < 4; level++)
      $display("level%0d = %0.9f", level, pad_dc::lane_level(level, 3, 12, 5, 20, 1'b1));
    $display("far0 = %0.9f", pad_dc::lane_far_level(0, 3, 12, 5, 20, 1'b1));
    $display("zq_pin = %0.9f", pad_dc::zq_pin(9, rext_ohm));
    $display("ncal = %0.9f", pad_dc::ncal_node(9, 2));
    $finish;
  end
endmodule
