// Unit leg

`timescale 1ps/1fs

package leg_model;
  import model_params::*;

  localparam int LANE_QUAD = 0;
  localparam int REPLICA_ZQ1 = 1;
  localparam int REPLICA_ZQ2 = 2;
  localparam int LANE_PAIR = 3;

  // Current into the pad from one leg, pull-up minus pull-down
  function automatic real leg_current(int replica, bit pull_up, bit pull_down, int pcode, int ncode, real v);
    real current;
    int up_kind, down_kind;
    case (replica)
      LANE_QUAD: begin up_kind = QUAD_PU; down_kind = QUAD_PD; end
      LANE_PAIR: begin up_kind = PAIR_PU; down_kind = PAIR_PD; end
      REPLICA_ZQ1: begin up_kind = ZQ1_PU; down_kind = -1; end
      default: begin up_kind = ZQ2_PU; down_kind = ZQ2_PD; end
    endcase
    if (replica == REPLICA_ZQ1 && pull_down) $fatal(1, "leg: the ZQ pin replica has no pull-down table");
    current = 0.0;
    if (pull_up) current += iv_current(up_kind, pcode, v);
    if (pull_down) current -= iv_current(down_kind, ncode, v);
    return current;
  endfunction
endpackage

module leg #(parameter int REPLICA = leg_model::LANE_QUAD) (
  input  logic       pull_up,
  input  logic       pull_down,
  input  logic [3:0] pcode,
  input  logic [3:0] ncode,
  input  real        v_pad,
  output real        i_pad
);
  always @*
    i_pad = model_params::loaded ? leg_model::leg_current(REPLICA, pull_up, pull_down, pcode, ncode, v_pad) : 0.0;
endmodule
