// Strobe path to the slicer clock

`timescale 1ps/1fs

module strobe_path #(parameter real SAMPLE_PS = 1.0) (
  input  logic       clk2,
  input  logic [1:0] dqs_mode,
  input  logic       clk_gate,
  input  logic [6:0] dly_code,
  input  logic       drv_en,
  input  logic       rx_en,
  output logic       slicer_clk = 1'b0
);
  import model_params::*;

  localparam logic [1:0] TOGGLE = 2'd2;

  real drive_rise = 0.0;
  real receive_rise = 0.0;
  bit driving = 0, receiving = 0;

  // Schedule the beat's eight edges, DQS rise on even m, at their clock crossings
  always @(posedge clk2) begin
    real beat_time, launch, crossing;
    beat_time = $realtime;
    #(SAMPLE_PS);

    // Take enable rises as they settled on the beat, so zero-width glitches are ignored
    if (!driving && drv_en === 1'b1) drive_rise = beat_time;
    if (!receiving && rx_en === 1'b1) receive_rise = beat_time;
    driving = (drv_en === 1'b1);
    receiving = (rx_en === 1'b1);

    // Take the enables and clk_gate per beat, because the logic holds them through a burst
    if (timing_loaded && dqs_mode === TOGGLE && clk_gate === 1'b1 && drv_en === 1'b1 && rx_en === 1'b1) begin
      if ($isunknown(dly_code)) $fatal(1, "strobe_path: unknown dly_code during a toggle");
      for (int m = 0; m < 8; m++) begin
        launch = beat_time + strobe_lat_ps + m * ui_ps;
        crossing = launch + ((m % 2 == 0) ? strobe_rise_ps[dly_code] : strobe_fall_ps[dly_code]);
        if (crossing <= $realtime) $fatal(1, "strobe_path: crossing %0.1f ps lies before its beat was seen", crossing);

        // Drop edges that the pre-drivers or dqs_rx are not settled for
        if (launch - drive_rise >= settle_ns * 1000.0 && crossing - receive_rise >= settle_ns * 1000.0)
          slicer_clk <= #(crossing - $realtime) (m % 2 == 0);
      end
    end
  end
endmodule
