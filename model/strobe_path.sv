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

  localparam logic [1:0] PREAMBLE = 2'd1;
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

  // Differential strobe at the far pads
  // The delay tables hold each edge's whole path on a settled toggle. After idle or the preamble the
  // channel's slow tail still carries the earlier pattern, so each edge is moved by the distance of its
  // zero crossing from the settled toggle's. The pins are the data step superposed on the pattern, in
  // units of the settled swing: 0 in idle (both pins high), -1 in the preamble, +1 and -1 in a toggle.
  localparam int PIN_SLOTS = 256;
  localparam int SCAN_POINTS = 32;
  localparam int BISECTIONS = 10;

  real pin_time [0:PIN_SLOTS-1];
  int pin_value [0:PIN_SLOTS-1];
  int pin_count = 0;
  bit pins_toggling = 0;
  real toggle_since = 0.0;
  real settled_ps = 0.0;
  bit settled_found = 0;

  // Pin value and launch of slot j: a stored slot, or one past the last that keeps a toggle going
  function automatic int slot_value(int j);
    int last;
    if (j < 0) return 0;
    if (j < pin_count) return pin_value[j % PIN_SLOTS];
    last = pin_value[(pin_count - 1) % PIN_SLOTS];
    if (!pins_toggling) return last;
    return ((j - pin_count) % 2 == 0) ? -last : last;
  endfunction

  function automatic real slot_time(int j);
    if (j < pin_count) return pin_time[j % PIN_SLOTS];
    return pin_time[(pin_count - 1) % PIN_SLOTS] + (j - pin_count + 1) * ui_ps;
  endfunction

  // Differential at time t: the value before the step table's span plus each later slot's change
  function automatic real pin_difference(real t);
    real span, v;
    int first, last;
    span = step_ps * (step_points - 1);
    last = pin_count - 1;
    while (slot_time(last + 1) <= t) last++;
    first = last;
    while (first > 0 && first > pin_count - PIN_SLOTS + 1 && slot_time(first - 1) > t - span) first--;
    v = slot_value(first - 1);
    for (int j = first; j <= last; j++)
      v += (slot_value(j) - slot_value(j - 1)) * step_at(t - slot_time(j));
    return v;
  endfunction

  // Differential of a toggle that has run forever, its rising slot launched at 0
  function automatic real toggle_difference(real t);
    real v;
    v = -1.0;
    for (int j = -2 * (floor_int(step_ps * (step_points - 1) / ui_ps / 2.0) + 1); j * ui_ps <= t; j++)
      v += ((j % 2 == 0) ? 2.0 : -2.0) * step_at(t - j * ui_ps);
    return v;
  endfunction

  function automatic real difference(real t, bit settled);
    return settled ? toggle_difference(t) : pin_difference(t);
  endfunction

  // Crossing of sign times the differential through zero nearest around, within a UI either side
  // The bracket is halved, then the crossing is taken on the straight line between its ends.
  function automatic bit crossing_near(real around, real sign, bit settled, output real found);
    real low, high, middle, here, next, width, below, above, value;
    bit seen;
    seen = 0;
    found = around;
    width = 2.0 * ui_ps / SCAN_POINTS;
    here = sign * difference(around - ui_ps, settled);
    for (int k = 0; k < SCAN_POINTS; k++) begin
      low = around - ui_ps + k * width;
      high = low + width;
      next = sign * difference(high, settled);
      if (here <= 0.0 && next > 0.0) begin
        below = here;
        above = next;
        for (int b = 0; b < BISECTIONS; b++) begin
          middle = 0.5 * (low + high);
          value = sign * difference(middle, settled);
          if (value > 0.0) begin
            high = middle;
            above = value;
          end else begin
            low = middle;
            below = value;
          end
        end
        middle = low - below * (high - low) / (above - below);
        if (!seen || (middle - around) * (middle - around) < (found - around) * (found - around)) found = middle;
        seen = 1;
      end
      here = next;
    end
    return seen;
  endfunction

  // Move of edge m, launched at launch, from its settled crossing; none once a toggle outlasts the table
  function automatic real edge_shift(real launch, int m);
    real found;
    if (!settled_found) begin
      if (!crossing_near(step_half_ps(), 1.0, 1'b1, settled_ps)) $fatal(1, "strobe_path: a settled toggle never crosses");
      settled_found = 1;
    end
    if (launch - toggle_since > step_ps * (step_points - 1) + 2.0 * ui_ps) return 0.0;
    if (!crossing_near(launch + settled_ps, (m % 2 == 0) ? 1.0 : -1.0, 1'b0, found))
      $fatal(1, "strobe_path: the strobe edge launched at %0.1f ps never crosses", launch);
    return found - launch - settled_ps;
  endfunction

  // Record the beat's eight slots at the pins
  task automatic record_slots(real beat_time, bit toggling, bit preamble);
    if (toggling && !pins_toggling) toggle_since = beat_time + strobe_lat_ps;
    pins_toggling = toggling;
    for (int m = 0; m < 8; m++) begin
      pin_time[pin_count % PIN_SLOTS] = beat_time + strobe_lat_ps + m * ui_ps;
      pin_value[pin_count % PIN_SLOTS] = toggling ? ((m % 2 == 0) ? 1 : -1) : (preamble ? -1 : 0);
      pin_count++;
    end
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

    // Record the pins, legs up in idle and until the pre-drivers are enabled
    record_slots(beat_time, dqs_mode === TOGGLE && drv_en === 1'b1, dqs_mode === PREAMBLE && drv_en === 1'b1);

    // Take the enables and clk_gate per beat, because the logic holds them through a burst
    if (timing_loaded && dqs_mode === TOGGLE && clk_gate === 1'b1 && drv_en === 1'b1 && rx_en === 1'b1) begin
      if ($isunknown(dly_code)) $fatal(1, "strobe_path: unknown dly_code during a toggle");
      for (int m = 0; m < 8; m++) begin
        launch = beat_time + strobe_lat_ps + m * ui_ps;
        crossing = launch + ((m % 2 == 0) ? strobe_rise_ps[dly_code] : strobe_fall_ps[dly_code]) + edge_shift(launch, m);
        if (crossing <= $realtime) $fatal(1, "strobe_path: crossing %0.1f ps lies before its beat was seen", crossing);

        // Drop edges that the pre-drivers or dqs_rx are not settled for
        if (launch - drive_rise >= settle_ns * 1000.0 && crossing - receive_rise >= settle_ns * 1000.0)
          send_edge(crossing - $realtime, m % 2 == 0);
      end
    end
  end
endmodule
