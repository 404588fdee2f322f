// Channel to the far pad

`timescale 1ps/1fs

module channel #(parameter real SAMPLE_PS = 1.0) (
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
  input  logic       sample_clk,
  output real        v_sample_h,
  output real        v_sample,
  output real        v_sample_l,
  output int         level_sample,
  output logic       sampled = 1'b0
);
  import model_params::*;

  real launch_time [$];
  int launch_level [$];
  int base_level;
  real half_delay = -1.0;
  real drive_time [$];
  bit drive_value [$];
  real release_time [$];
  bit release_value [$];

  initial begin
    base_level = 3;
    v_sample_h = 0.0;
    v_sample = 0.0;
    v_sample_l = 0.0;
    level_sample = 3;
  end

  function automatic real level_voltage(int level);
    case (level)
      0: return v_level0;
      1: return v_level1;
      2: return v_level2;
      default: return v_level3;
    endcase
  endfunction

  // Pre-drivers hold every leg up until drv_en has been high for settle_ns
  function automatic bit driving_at(real t);
    for (int k = drive_time.size() - 1; k >= 0; k--)
      if (drive_time[k] <= t) return drive_value[k] && (t - drive_time[k] >= settle_ns * 1000.0);
    return 1'b0;
  endfunction

  // Legs off from the beat on which oe fell, until the beat on which it rose
  function automatic bit released_at(real t);
    for (int k = release_time.size() - 1; k >= 0; k--)
      if (release_time[k] <= t) return release_value[k];
    return 1'b0;
  endfunction

  // With the legs off the far pad sits where a tie or the termination holds it
  function automatic real pin_at(real t);
    if (!released_at(t)) return v_at(t);
    if (v_released < 0.0) $fatal(1, "channel: a slicer decided on the floating pin at %0.1f ps", t);
    return v_released;
  endfunction

  // Stop when an unknown plane bit reaches a driving leg
  function automatic int launched_level(int k);
    if (!driving_at(launch_time[k])) return 3;
    if (launch_level[k] < 0) $fatal(1, "channel: unknown plane bit launched at %0.1f ps", launch_time[k]);
    return launch_level[k];
  endfunction

  // Fold symbols whose steps have long settled into the base level
  function automatic void fold(real t);
    real span;
    span = step_ps * (step_points - 1) + 10.0 * ui_ps;
    while (launch_time.size() > 0 && launch_time[0] + span < t) begin
      base_level = launched_level(0);
      void'(launch_time.pop_front());
      void'(launch_level.pop_front());
    end
    while (drive_time.size() > 2 && drive_time[1] + span + settle_ns * 1000.0 < t) begin
      void'(drive_time.pop_front());
      void'(drive_value.pop_front());
    end
    while (release_time.size() > 2 && release_time[1] + span < t) begin
      void'(release_time.pop_front());
      void'(release_value.pop_front());
    end
  endfunction

  // Far pad by superposition of level steps
  function automatic real v_at(real t);
    real v;
    int previous, level;
    v = level_voltage(base_level);
    previous = base_level;
    for (int k = 0; k < launch_time.size() && launch_time[k] <= t; k++) begin
      level = launched_level(k);
      v += (level_voltage(level) - level_voltage(previous)) * step_at(t - launch_time[k]);
      previous = level;
    end
    return v;
  endfunction

  // Symbol whose step has passed half way at time t
  function automatic int symbol_at(real t);
    int level;
    if (half_delay < 0.0) half_delay = step_half_ps();
    level = base_level;
    for (int k = 0; k < launch_time.size() && launch_time[k] + half_delay <= t; k++)
      level = launched_level(k);
    return level;
  endfunction

  // Launch the eight symbols of each beat
  always @(posedge clk2) begin
    real beat_time;
    beat_time = $realtime;
    #(SAMPLE_PS);

    // Record drv_en as it settled on the beat, so zero-width glitches are ignored
    if (drive_value.size() == 0 || drive_value[drive_value.size() - 1] != (drv_en === 1'b1)) begin
      drive_time.push_back(beat_time);
      drive_value.push_back(drv_en === 1'b1);
    end
    if (release_value.size() == 0 || release_value[release_value.size() - 1] != (oe !== 1'b1)) begin
      release_time.push_back(beat_time);
      release_value.push_back(oe !== 1'b1);
    end
    for (int i = 0; i < 8; i++) begin
      launch_time.push_back(beat_time + data_lat_ps + i * ui_ps);
      launch_level.push_back(((^{plane_msb[i], plane_lsb[i]}) === 1'bx) ? -1 : 2 * plane_msb[i] + plane_lsb[i]);
    end
    fold($realtime);
  end

  // Sample at each slicer's decision instant; sample_clk comes at the latest of them
  always @(sample_clk) begin
    real crossing;
    crossing = $realtime - slicer_latest_ps();
    v_sample_h = pin_at(crossing + slicer_delay_h_ps);
    v_sample = pin_at(crossing + slicer_delay_ps);
    v_sample_l = pin_at(crossing + slicer_delay_l_ps);
    level_sample = symbol_at(crossing + slicer_delay_ps);
    sampled = ~sampled;
  end
endmodule
