// DC pad solver

`timescale 1ps/1fs

package pad_dc;
  import model_params::*;
  import leg_model::*;
  import termination_model::*;

  localparam int NODE_LANE = 0;
  localparam int NODE_ZQ = 1;
  localparam int NODE_NCAL = 2;
  localparam int BISECTIONS = 48;
  localparam int CHANNEL_ITERATIONS = 12;

  // Far pad for a near pad voltage: the termination current drops across the channel
  function automatic real far_voltage(real v_near, int tcode, bit term_on);
    real v_far;
    v_far = v_near;
    for (int k = 0; k < CHANNEL_ITERATIONS; k++)
      v_far = v_near + channel_ohm * term_current(term_on, tcode, v_far);
    return v_far;
  endfunction

  // Net current into the node at voltage v
  function automatic real net_current(int node, real v, int level, int pcode_quad, int pcode_pair,
                                      int ncode, int tcode, bit term_on, real rext);
    bit quad_up, pair_up;
    case (node)
      NODE_LANE: begin
        quad_up = level[1];
        pair_up = level[0];
        return 4.0 * leg_current(LANE_QUAD, quad_up, !quad_up, pcode_quad, ncode, v)
             + 2.0 * leg_current(LANE_PAIR, pair_up, !pair_up, pcode_pair, ncode, v)
             + term_current(term_on, tcode, far_voltage(v, tcode, term_on));
      end
      NODE_ZQ: return leg_current(REPLICA_ZQ1, 1'b1, 1'b0, pcode_quad, 0, v) - v / rext;
      NODE_NCAL: return leg_current(REPLICA_ZQ2, 1'b1, 1'b1, pcode_quad, ncode, v);
      default: $fatal(1, "pad_dc: no node %0d", node);
    endcase
    return 0.0;
  endfunction

  // Bisect over 0..VDDQ for the voltage where the currents balance
  function automatic real balance(int node, int level, int pcode_quad, int pcode_pair,
                                  int ncode, int tcode, bit term_on, real rext);
    real low, high, middle;
    low = 0.0;
    high = vddq;
    for (int k = 0; k < BISECTIONS; k++) begin
      middle = 0.5 * (low + high);
      if (net_current(node, middle, level, pcode_quad, pcode_pair, ncode, tcode, term_on, rext) > 0.0)
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Near lane pad at level L: quad up for MSB 1, pair up for LSB 1, the rest down at ncode
  function automatic real lane_level(int level, int pcode_quad, int pcode_pair, int ncode, int tcode, bit term_on);
    return balance(NODE_LANE, level, pcode_quad, pcode_pair, ncode, tcode, term_on, 0.0);
  endfunction

  function automatic real lane_far_level(int level, int pcode_quad, int pcode_pair, int ncode, int tcode, bit term_on);
    return far_voltage(lane_level(level, pcode_quad, pcode_pair, ncode, tcode, term_on), tcode, term_on);
  endfunction

  // ZQ pin: replica 1 pull-up against the external resistor to VSS
  function automatic real zq_pin(int rep_pcode, real rext);
    return balance(NODE_ZQ, 0, rep_pcode, 0, 0, 0, 1'b0, rext);
  endfunction

  // ncal: replica 2 pull-up against its own pull-down
  function automatic real ncal_node(int rep_pcode, int rep_ncode);
    return balance(NODE_NCAL, 0, rep_pcode, 0, rep_ncode, 0, 1'b0, 0.0);
  endfunction
endpackage

module pad_solver (
  input  logic [3:0] pcode_quad,
  input  logic [3:0] pcode_pair,
  input  logic [3:0] ncode,
  input  logic [4:0] tcode,
  input  logic       term_en,
  input  logic [3:0] rep_pcode,
  input  logic [3:0] rep_ncode,
  input  real        rext_ohm,
  output real        v_level0,
  output real        v_level1,
  output real        v_level2,
  output real        v_level3,
  output real        v_far0,
  output real        v_far1,
  output real        v_far2,
  output real        v_far3,
  output real        v_zq,
  output real        v_ncal
);
  import pad_dc::*;

  real near [0:3];
  real far [0:3];

  // Solve the lane levels at both pads
  // The solvers name their inputs, because Verilator evaluates an always @* on every pass of its scheduler.
  // One call site for the four levels keeps Verilator's inlined copies of the solver few and its build short.
  always @(model_params::loaded, pcode_quad, pcode_pair, ncode, tcode, term_en) begin
    for (int level = 0; level < 4; level++) begin
      if (model_params::loaded && ((^{pcode_quad, pcode_pair, ncode, tcode, term_en}) !== 1'bx)) begin
        near[level] = lane_level(level, pcode_quad, pcode_pair, ncode, tcode, term_en);
        far[level] = far_voltage(near[level], tcode, term_en);
      end else begin
        near[level] = 0.0;
        far[level] = 0.0;
      end
    end
    v_level0 = near[0];
    v_level1 = near[1];
    v_level2 = near[2];
    v_level3 = near[3];
    v_far0 = far[0];
    v_far1 = far[1];
    v_far2 = far[2];
    v_far3 = far[3];
  end

  // Solve the ZQ nodes
  always @(model_params::loaded, rep_pcode, rep_ncode, rext_ohm) begin
    if (model_params::loaded && ((^{rep_pcode, rep_ncode}) !== 1'bx)) begin
      v_zq = zq_pin(rep_pcode, rext_ohm);
      v_ncal = ncal_node(rep_pcode, rep_ncode);
    end else begin
      v_zq = 0.0;
      v_ncal = 0.0;
    end
  end
endmodule
