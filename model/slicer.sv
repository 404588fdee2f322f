// Data slicers

`timescale 1ps/1fs

module slicer (
  input  logic slicer_clk,
  input  logic sampled,
  input  real  v_sample_h,
  input  real  v_sample,
  input  real  v_sample_l,
  input  real  vref_h,
  input  real  vref_m,
  input  real  vref_l,
  output logic sample_clk = 1'b0,
  output logic q_h,
  output logic q_m,
  output logic q_l,
  output logic decided = 1'b0
);
  import model_params::*;

  initial begin
    q_h = 1'b0;
    q_m = 1'b0;
    q_l = 1'b0;
  end

  // Wake the channel at the latest of the three decision instants; it reads each slicer's own
  always @(slicer_clk) sample_clk <= #(slicer_latest_ps()) slicer_clk;

  // Each slicer decides on the channel's value at its own decision instant
  always @(sampled) begin
    q_h = v_sample_h > vref_h + slicer_offset[SLICER_H];
    q_m = v_sample > vref_m + slicer_offset[SLICER_M];
    q_l = v_sample_l > vref_l + slicer_offset[SLICER_L];
    decided = ~decided;
  end
endmodule
