// Model eye check on planted samples

`timescale 1ps/1fs

module eye_tb;
  plaq_harness h ();

  // Fill levels 0 1 2 3 in turn, with one outlier a level, alike at the three slicers' instants
  initial begin
    for (int e = 0; e < 3; e++) begin
      for (int k = 0; k < 128; k++) begin
        h.sent_level[k] = k % 4;
        h.burst_v[e][k] = 0.5 + 0.2 * (k % 4);
      end
      h.burst_v[e][6] = 0.92;
      h.burst_v[e][9] = 0.74;
      h.burst_v[e][123] = 1.05;
      h.burst_v[e][0] = 0.53;
    end
    // A level-2 symbol read high at the high slicer's instant only closes the high eye alone
    h.burst_v[2][10] = 0.97;
    #1;
    $display("eye_l_mv = %0.3f", h.eye_mv(0));
    $display("eye_m_mv = %0.3f", h.eye_mv(1));
    $display("eye_h_mv = %0.3f", h.eye_mv(2));
    $finish;
  end
endmodule
