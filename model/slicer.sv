// Data slicers

`timescale 1ps/1fs

module slicer (
  input  logic       slicer_clk,
  input  logic       sampled,
  input  real        v_probe,
  input  logic       probed,
  input  real        vref_h,
  input  real        vref_m,
  input  real        vref_l,
  input  logic [4:0] ocode_rh,
  input  logic [4:0] ocode_rm,
  input  logic [4:0] ocode_rl,
  input  logic [4:0] ocode_fh,
  input  logic [4:0] ocode_fm,
  input  logic [4:0] ocode_fl,
  output real        probe_ps = 0.0,
  output logic       probe = 1'b0,
  output logic       sample_clk = 1'b0,
  output logic       q_h,
  output logic       q_m,
  output logic       q_l,
  output logic       decided = 1'b0
);
  import model_params::*;

  // A decision within one word clock of a trim code change still takes the code before it, because the
  // logic's offset search allows the trim that long to settle and the model holds it to that.
  localparam real TRIM_SETTLE_PS = 10000.0;

  logic [4:0] code_now [0:TRIMMED_SLICERS-1];
  logic [4:0] code_before [0:TRIMMED_SLICERS-1];
  real changed_ps [0:TRIMMED_SLICERS-1];

  function automatic logic [4:0] live_code(int slicer);
    case (slicer)
      SLICER_RH: return ocode_rh;
      SLICER_RM: return ocode_rm;
      SLICER_RL: return ocode_rl;
      SLICER_FH: return ocode_fh;
      SLICER_FM: return ocode_fm;
      default:   return ocode_fl;
    endcase
  endfunction

  initial begin
    q_h = 1'b0;
    q_m = 1'b0;
    q_l = 1'b0;
    for (int slicer = 0; slicer < TRIMMED_SLICERS; slicer++) begin
      changed_ps[slicer] = -1.0e12;
      code_now[slicer] = live_code(slicer);
    end
  end

  // Note each code change; a code that replaces an unknown one counts as settled
  task automatic note(int slicer, logic [4:0] code);
    code_before[slicer] = $isunknown(code_now[slicer]) ? code : code_now[slicer];
    code_now[slicer] = code;
    changed_ps[slicer] = $realtime;
  endtask

  // Each process waits inside its body, because Verilator runs a plain always @(code) once at time 0 as well,
  // and that would note a change that never came.
  always begin @(ocode_rh); note(SLICER_RH, ocode_rh); end
  always begin @(ocode_rm); note(SLICER_RM, ocode_rm); end
  always begin @(ocode_rl); note(SLICER_RL, ocode_rl); end
  always begin @(ocode_fh); note(SLICER_FH, ocode_fh); end
  always begin @(ocode_fm); note(SLICER_FM, ocode_fm); end
  always begin @(ocode_fl); note(SLICER_FL, ocode_fl); end

  function automatic real offset(int slicer);
    return trimmed_offset(slicer, ($realtime - changed_ps[slicer] < TRIM_SETTLE_PS) ? code_before[slicer]
                                                                                  : live_code(slicer));
  endfunction

  // First stages
  // A level's first stage output y follows the pin's difference x from its Vref through one time constant and
  // saturates at its clamp, tau dy/dt = x - y with |y| <= clamp. Each slicer's latch reads y at the level's read
  // instant and decides high where y exceeds the slicer's trimmed offset. After a long full-swing symbol y sits at
  // the clamp, so a small step that follows crosses late. The two slicers of a level share one state, because
  // their offsets of a few mV barely move a clamp of some hundred mV.
  // The pin is probed on the stage grid and taken as linear between probes, where the update is exact.

  // A stage idle for this many time constants has forgotten its history and starts settled on the pin
  localparam real MEMORY_TAUS = 10.0;

  real stage_y [0:2];
  real stage_vref [0:2];
  real grid_decay [0:2];
  real stage_ps, stage_pin, memory_ps;
  bit stage_started = 1'b0;

  function automatic real vref_of(int level);
    case (level)
      SLICER_H: return vref_h;
      SLICER_M: return vref_m;
      default:  return vref_l;
    endcase
  endfunction

  // Ask the channel for the pin at time t
  task automatic probe_pin(real t, output real pin);
    probe_ps = t;
    probe = ~probe;
    @(probed);
    pin = v_probe;
  endtask

  // Output of one level's stage at time t, the pin linear from stage_pin at stage_ps to pin at t
  function automatic real settled(int level, real t, real pin, real decay);
    real drift, y;
    drift = (pin - stage_pin) / (t - stage_ps) * stage_tau_ps[level];
    y = pin - stage_vref[level] - drift + (stage_y[level] - stage_pin + stage_vref[level] + drift) * decay;
    if (y > stage_clamp_v[level]) return stage_clamp_v[level];
    if (y < -stage_clamp_v[level]) return -stage_clamp_v[level];
    return y;
  endfunction

  // Start every stage settled on the pin at time t
  task automatic restart(real t);
    memory_ps = 0.0;
    for (int level = 0; level < 3; level++) begin
      grid_decay[level] = $exp(-STAGE_GRID_PS / stage_tau_ps[level]);
      if (MEMORY_TAUS * stage_tau_ps[level] > memory_ps) memory_ps = MEMORY_TAUS * stage_tau_ps[level];
    end
    stage_ps = STAGE_GRID_PS * $floor((t - memory_ps) / STAGE_GRID_PS);
    if (stage_ps < 0.0) stage_ps = 0.0;
    probe_pin(stage_ps, stage_pin);
    for (int level = 0; level < 3; level++) begin
      stage_y[level] = stage_pin - stage_vref[level];
      if (stage_y[level] > stage_clamp_v[level]) stage_y[level] = stage_clamp_v[level];
      if (stage_y[level] < -stage_clamp_v[level]) stage_y[level] = -stage_clamp_v[level];
    end
    stage_started = 1'b1;
  endtask

  // Output of one level's stage at time t, with every stage advanced along the grid to its last point before t
  task automatic read_stage(int level, real t, output real y);
    real pin;
    if (stage_started && t < stage_ps) $fatal(1, "slicer: read at %0.1f ps before the stages' %0.1f ps", t, stage_ps);
    if (!stage_started || t - stage_ps > memory_ps) restart(t);
    while (stage_ps + STAGE_GRID_PS <= t) begin
      probe_pin(stage_ps + STAGE_GRID_PS, pin);
      for (int k = 0; k < 3; k++) stage_y[k] = settled(k, stage_ps + STAGE_GRID_PS, pin, grid_decay[k]);
      stage_ps += STAGE_GRID_PS;
      stage_pin = pin;
    end
    y = stage_y[level];
    if (t > stage_ps) begin
      probe_pin(t, pin);
      y = settled(level, t, pin, $exp(-(t - stage_ps) / stage_tau_ps[level]));
    end
  endtask

  // Wake the channel at the latest of the decision and read instants
  // Each edge has a process of its own, so that a rise still waits while the fall before it lands.
  always @(posedge slicer_clk) begin
    #(slicer_latest_ps());
    sample_clk <= 1'b1;
  end

  always @(negedge slicer_clk) begin
    #(slicer_latest_ps());
    sample_clk <= 1'b0;
  end

  // The edge's own three slicers read their stages at their read instants, earliest first
  always @(edge sampled) begin
    real crossing, y;
    int order [0:2];
    int bank, swap;
    crossing = $realtime - slicer_latest_ps();
    bank = sample_clk ? SLICER_RH : SLICER_FH;
    for (int level = 0; level < 3; level++) begin
      stage_vref[level] = vref_of(level);
      order[level] = level;
    end
    for (int i = 0; i < 2; i++)
      for (int j = 0; j < 2 - i; j++)
        if (stage_read_ps[order[j]] > stage_read_ps[order[j + 1]]) begin
          swap = order[j];
          order[j] = order[j + 1];
          order[j + 1] = swap;
        end
    for (int k = 0; k < 3; k++) begin
      read_stage(order[k], crossing + stage_read_ps[order[k]], y);
      case (order[k])
        SLICER_H: q_h = y > offset(bank + SLICER_H);
        SLICER_M: q_m = y > offset(bank + SLICER_M);
        default:  q_l = y > offset(bank + SLICER_L);
      endcase
    end
    decided = ~decided;
  end
endmodule
