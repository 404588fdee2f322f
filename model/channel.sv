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
  input  real        probe_ps,
  input  logic       probe,
  output real        v_probe = 0.0,
  output logic       probed = 1'b0,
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

  // The queues' lengths, kept beside them, because Icarus calls a system function for every size() in a loop
  int launch_count = 0, drive_count = 0, release_count = 0;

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
    for (int k = drive_count - 1; k >= 0; k--)
      if (drive_time[k] <= t) return drive_value[k] && (t - drive_time[k] >= settle_ns * 1000.0);
    return 1'b0;
  endfunction

  // Legs off from the beat on which oe fell, until the beat on which it rose
  function automatic bit released_at(real t);
    for (int k = release_count - 1; k >= 0; k--)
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

  // Each launch's level as the drive records give it, -1 for an unknown plane bit on driving legs
  // The records change only on a beat, so the levels are taken once a beat, not at every sample.
  int launch_driven [$];

  task automatic count_queues();
    launch_count = launch_time.size();
    drive_count = drive_time.size();
    release_count = release_time.size();
  endtask

  task automatic take_levels();
    launch_driven.delete();
    for (int k = 0; k < launch_count; k++)
      launch_driven.push_back(driving_at(launch_time[k]) ? launch_level[k] : 3);
  endtask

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
    for (int k = 0; k < launch_count && launch_time[k] <= t; k++) begin
      level = launched_level(k);
      v += (level_voltage(level) - level_voltage(previous)) * step_at(t - launch_time[k]);
      previous = level;
    end
    return v;
  endfunction

  // Symbol whose step has passed half way at time t
  // The launches lie in time order, so it is the last one whose step has, found from the end.
  function automatic int symbol_at(real t);
    if (half_delay < 0.0) half_delay = step_half_ps();
    for (int k = launch_count - 1; k >= 0; k--)
      if (launch_time[k] + half_delay <= t) return launched_level(k);
    return base_level;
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
    count_queues();
    fold($realtime);
    count_queues();
    take_levels();
  end

  // Pin at chosen instants and on the stage grid
  // One pass over the launches finds the pin at the instants in exact_t and on the grid points first to last
  // (each at index * STAGE_GRID_PS), which go into a ring that the slicers' first stages read. On a stretch of
  // up to OLD_SPAN_PS, launches older than OLD_UI sit in the step's slow tail, where their sum is taken at the
  // stretch's two ends and is linear between them (under 1 mV off on random data at typical).
  localparam int RING = 4096;
  localparam int WARM = 64;
  localparam real OLD_UI = 5.0;
  localparam real OLD_SPAN_PS = 700.0;

  real ring_v [0:RING-1];
  int ring_first = 0, ring_last = -1;
  real exact_t [0:3];
  real exact_v [0:3];
  real now_v;

  // The loops below write launched_level, driving_at, step_at and floor_int out in place, because Icarus
  // runs every function call as a new thread, and these calls cost the model most of its run time.
  function automatic void superpose(int first, int last, int exacts);
    real levels [0:3];
    real old_first, old_last, start, span, step, age, position, fraction, shape, launched, table_ps;
    real old_age;
    int previous, level, k, count, slot, table_last;
    bit linear_old, released;
    real earliest, latest;

    count = last - first + 1;
    start = first * STAGE_GRID_PS;
    span = (count - 1) * STAGE_GRID_PS;
    linear_old = count > 1 && span <= OLD_SPAN_PS;
    latest = start + span;
    earliest = start;
    table_ps = step_ps;
    table_last = step_points - 1;
    old_age = OLD_UI * ui_ps;
    for (int e = 0; e < exacts; e++) begin
      if (exact_t[e] > latest) latest = exact_t[e];
      if (exact_t[e] < earliest) earliest = exact_t[e];
    end
    for (int index = 0; index < 4; index++) levels[index] = level_voltage(index);
    for (int j = 0; j < count; j++) ring_v[(first + j) % RING] = levels[base_level];
    for (int e = 0; e < exacts; e++) exact_v[e] = levels[base_level];

    // Add each level step, the old ones on the grid at the stretch's ends only
    old_first = 0.0;
    old_last = 0.0;
    previous = base_level;
    for (int launch = 0; launch < launch_count && launch_time[launch] <= latest; launch++) begin
      // launched_level(launch), from the levels the last beat left
      launched = launch_time[launch];
      level = launch_driven[launch];
      if (level < 0) $fatal(1, "channel: unknown plane bit launched at %0.1f ps", launched);
      step = levels[level] - levels[previous];
      previous = level;
      if (step == 0.0) continue;

      // exact_v[e] += step * step_at(exact_t[e] - launched)
      for (int e = 0; e < exacts; e++) begin
        age = exact_t[e] - launched;
        if (age <= 0.0) shape = 0.0;
        else begin
          position = age / table_ps;
          if (position >= table_last) shape = 1.0;
          else begin
            k = int'(position);
            if (k > position) k--;
            fraction = position - k;
            shape = step_table[k] + fraction * (step_table[k + 1] - step_table[k]);
          end
        end
        exact_v[e] += step * shape;
      end
      age = start - launched;
      if (linear_old && age >= old_age) begin
        // old_first += step * step_at(age), and old_last at age + span
        for (int end_point = 0; end_point < 2; end_point++) begin
          position = (end_point ? age + span : age) / table_ps;
          if (position <= 0.0) shape = 0.0;
          else if (position >= table_last) shape = 1.0;
          else begin
            k = int'(position);
            if (k > position) k--;
            fraction = position - k;
            shape = step_table[k] + fraction * (step_table[k + 1] - step_table[k]);
          end
          if (end_point) old_last += step * shape;
          else old_first += step * shape;
        end
        continue;
      end
      for (int j = 0; j < count; j++) begin
        position = (age + j * STAGE_GRID_PS) / table_ps;
        if (position <= 0.0) continue;
        slot = (first + j) % RING;
        if (position >= table_last) ring_v[slot] += step;
        else begin
          k = int'(position);
          if (k > position) k--;
          ring_v[slot] += step * (step_table[k] + (position - k) * (step_table[k + 1] - step_table[k]));
        end
      end
    end
    if (linear_old)
      for (int j = 0; j < count; j++) ring_v[(first + j) % RING] += old_first + (old_last - old_first) * j / (count - 1);

    // Released stretches sit where the tie or the termination holds the pin
    released = released_at(earliest);
    for (int record = 0; record < release_count; record++)
      if (release_time[record] > earliest && release_time[record] <= latest) released = 1'b1;
    if (released) begin
      for (int j = 0; j < count; j++)
        if (released_at((first + j) * STAGE_GRID_PS)) ring_v[(first + j) % RING] = pin_at((first + j) * STAGE_GRID_PS);
      for (int e = 0; e < exacts; e++)
        if (released_at(exact_t[e])) exact_v[e] = pin_at(exact_t[e]);
    end
  endfunction

  // Sample at each slicer's decision instant and at now, and extend the grid to now
  // sample_clk comes at the latest decision or read instant, so every read lies between the grid and now.
  // The model's toggles are taken as edges, because Verilator runs a plain always @(x) once at time 0 as well.
  always @(edge sample_clk) begin
    real crossing;
    int first, last;
    crossing = $realtime - slicer_latest_ps();
    exact_t[0] = crossing + slicer_delay_h_ps;
    exact_t[1] = crossing + slicer_delay_ps;
    exact_t[2] = crossing + slicer_delay_l_ps;
    exact_t[3] = $realtime;
    last = floor_int($realtime / STAGE_GRID_PS);
    first = (ring_last >= ring_first && last - ring_last <= WARM) ? ring_last + 1 : last - WARM;
    superpose(first, last, 4);
    if (first != ring_last + 1) ring_first = first;
    ring_last = last;
    if (ring_last - ring_first >= RING) ring_first = ring_last - RING + 1;
    v_sample_h = exact_v[0];
    v_sample = exact_v[1];
    v_sample_l = exact_v[2];
    now_v = exact_v[3];
    level_sample = symbol_at(crossing + slicer_delay_ps);
    sampled = ~sampled;
  end

  // Answer the slicers' first stages with the pin at the time they ask for, linear between grid points and now
  // A probe before the ring first extends it back to there.
  always @(edge probe) begin
    real position;
    int k;
    position = probe_ps / STAGE_GRID_PS;
    k = floor_int(position);
    if (probe_ps > $realtime) $fatal(1, "channel: a first stage asked for the pin at %0.1f ps, after now", probe_ps);
    if (k < ring_first) begin
      if (ring_last - k >= RING) $fatal(1, "channel: a first stage asked for the pin %0.1f ps back", $realtime - probe_ps);
      superpose(k, ring_first - 1, 0);
      ring_first = k;
    end
    if (k >= ring_last) v_probe = ring_v[ring_last % RING] + (probe_ps - ring_last * STAGE_GRID_PS)
                                  / ($realtime - ring_last * STAGE_GRID_PS + 1.0e-9) * (now_v - ring_v[ring_last % RING]);
    else v_probe = ring_v[k % RING] + (position - k) * (ring_v[(k + 1) % RING] - ring_v[k % RING]);
    probed = ~probed;
  end
endmodule
