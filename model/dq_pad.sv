// Near DQ pad at DC

`timescale 1ps/1fs

// The comparator senses the pad only during level trim, when the gear sends
// one constant level, so the pad is taken as the DC level of the last symbol
// of the current beat rather than a transient. With oe low the legs are off
// and the pad is whatever holds it, or -1 V when nothing does.
module dq_pad #(parameter real SAMPLE_PS = 1.0) (
  input  logic       clk2,
  input  logic [7:0] plane_msb,
  input  logic [7:0] plane_lsb,
  input  logic       drv_en,
  input  logic       oe,
  input  real        v_released,
  input  real        v_level0,
  input  real        v_level1,
  input  real        v_level2,
  input  real        v_level3,
  output real        v_pad
);
  int level = 3;

  // Take the level of each beat
  always @(posedge clk2) begin
    #(SAMPLE_PS);
    if (oe !== 1'b1) level = 4;
    else if (drv_en !== 1'b1) level = 3;
    else if ((^{plane_msb[7], plane_lsb[7]}) === 1'bx) level = -1;
    else level = 2 * plane_msb[7] + plane_lsb[7];
  end

  always @* begin
    case (level)
      0: v_pad = v_level0;
      1: v_pad = v_level1;
      2: v_pad = v_level2;
      3: v_pad = v_level3;
      4: v_pad = v_released;
      default: v_pad = -1.0;
    endcase
  end
endmodule
