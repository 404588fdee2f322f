// Data slicers

`timescale 1ps/1fs

module slicer (
  input  logic       slicer_clk,
  input  logic       sampled,
  input  real        v_sample_h,
  input  real        v_sample,
  input  real        v_sample_l,
  input  real        vref_h,
  input  real        vref_m,
  input  real        vref_l,
  input  logic [4:0] ocode_rh,
  input  logic [4:0] ocode_rm,
  input  logic [4:0] ocode_rl,
  input  logic [4:0] ocode_fh,
  input  logic [4:0] ocode_fm,
  input  logic [4:0] ocode_fl,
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

  always @(ocode_rh) note(SLICER_RH, ocode_rh);
  always @(ocode_rm) note(SLICER_RM, ocode_rm);
  always @(ocode_rl) note(SLICER_RL, ocode_rl);
  always @(ocode_fh) note(SLICER_FH, ocode_fh);
  always @(ocode_fm) note(SLICER_FM, ocode_fm);
  always @(ocode_fl) note(SLICER_FL, ocode_fl);

  function automatic real offset(int slicer);
    return trimmed_offset(slicer, ($realtime - changed_ps[slicer] < TRIM_SETTLE_PS) ? code_before[slicer]
                                                                                  : live_code(slicer));
  endfunction

  // Wake the channel at the latest of the three decision instants; it reads each slicer's own
  always @(slicer_clk) sample_clk <= #(slicer_latest_ps()) slicer_clk;

  // The edge's own three slicers decide on the channel's value, each at its trim code
  always @(sampled) begin
    if (sample_clk) begin
      q_h = v_sample_h > vref_h + offset(SLICER_RH);
      q_m = v_sample > vref_m + offset(SLICER_RM);
      q_l = v_sample_l > vref_l + offset(SLICER_RL);
    end else begin
      q_h = v_sample_h > vref_h + offset(SLICER_FH);
      q_m = v_sample > vref_m + offset(SLICER_FM);
      q_l = v_sample_l > vref_l + offset(SLICER_FL);
    end
    decided = ~decided;
  end
endmodule
