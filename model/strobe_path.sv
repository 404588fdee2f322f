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

  // Edges on their way to the slicers
  // Each edge waits out its delay in a slot process of its own, because Verilator 5 drops or misplaces the
  // nonblocking writes with an intra-assignment delay that a loop makes. The slots hold eight beats of edges,
  // and the slowest corner's edges land within three.
  localparam int SLOTS = 64;

  real slot_delay [0:SLOTS-1];
  bit slot_level [0:SLOTS-1];
  bit slot_busy [0:SLOTS-1];
  logic [SLOTS-1:0] slot_start = '0;
  int next_slot = 0;

  for (genvar slot = 0; slot < SLOTS; slot++) begin : slots
    always @(edge slot_start[slot]) begin
      #(slot_delay[slot]);
      slicer_clk <= slot_level[slot];
      slot_busy[slot] = 1'b0;
    end
  end

  task automatic send_edge(real delay, bit level);
    if (slot_busy[next_slot]) $fatal(1, "strobe_path: every edge slot is still waiting at %0.1f ps", $realtime);
    slot_delay[next_slot] = delay;
    slot_level[next_slot] = level;
    slot_busy[next_slot] = 1'b1;
    slot_start[next_slot] = ~slot_start[next_slot];
    next_slot = (next_slot + 1) % SLOTS;
  endtask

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
          send_edge(crossing - $realtime, m % 2 == 0);
      end
    end
  end
endmodule
