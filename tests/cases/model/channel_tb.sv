// Channel superposition check

`timescale 1ps/1fs

module channel_tb;
  import model_params::*;

  logic clk2 = 1'b0, sample_clk = 1'b0, drv_en = 1'b1, oe = 1'b1;
  real v_released = -1.0;
  logic [7:0] plane_msb = 8'hFF, plane_lsb = 8'hFF;
  real v_sample_h, v_sample, v_sample_l;
  int level_sample;
  logic sampled;

  channel line (
    .clk2, .plane_msb, .plane_lsb, .drv_en, .oe, .v_released, .v_level0(0.4), .v_level1(0.7), .v_level2(0.95), .v_level3(1.2),
    .sample_clk, .probe_ps(0.0), .probe(1'b0), .v_probe(), .probed(), .v_sample_h, .v_sample, .v_sample_l, .level_sample,
    .sampled
  );

  // Beat at 10 ns carries levels 0 3 2 1 3 2 0 3, idle level 3 around it
  // With +released=V the legs are off from the start and the pin is held at V (floating below 0).
  initial begin
    load_from_plusarg(1'b1);
    if ($value$plusargs("released=%f", v_released)) oe = 1'b0;
    #10000 clk2 = 1'b1;
    plane_msb = 8'b10110110;
    plane_lsb = 8'b10011010;
    #2500 clk2 = 1'b0;
    #2500 clk2 = 1'b1;
    plane_msb = 8'hFF;
    plane_lsb = 8'hFF;
    #2500 clk2 = 1'b0;
  end

  // Sample at fixed instants
  initial begin
    real instants [0:5];
    instants = '{11000.0, 11700.0, 12300.0, 13100.0, 14900.0, 19000.0};
    for (int k = 0; k < 6; k++) begin
      #(instants[k] - $realtime);
      sample_clk = ~sample_clk;
      #1;
      $display("v_%0d = %0.9f", k, v_sample);
      $display("v_h_%0d = %0.9f", k, v_sample_h);
      $display("v_l_%0d = %0.9f", k, v_sample_l);
    end
    $finish;
  end
endmodule
