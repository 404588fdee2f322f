// plaq lane controller

module plaq_ctrl (
    input  logic        clk,
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        wake_req,
    input  logic        zqcs_req,
    input  logic [31:0] tx_word,
    input  logic        tx_valid,
    output logic        tx_ready,
    input  logic [7:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    input  logic        cmp_out,
    output logic        cmp_clk,
    output logic        zq_en,
    output logic [1:0]  mux_node,
    output logic [1:0]  mux_target,
    output logic        mux_swap,
    output logic [3:0]  rep_pcode,
    output logic [3:0]  rep_ncode,
    output logic [3:0]  pcode,
    output logic [3:0]  pcode_quad,
    output logic [3:0]  pcode_pair,
    output logic [3:0]  ncode,
    output logic [4:0]  tcode,
    output logic [3:0]  vref_h,
    output logic [3:0]  vref_m,
    output logic [3:0]  vref_l,
    output logic [6:0]  dly_code,
    output logic [3:0]  slip,
    output logic        drv_en,
    output logic        oe,
    output logic        rx_en,
    output logic        dq_term_en,
    output logic        vref_en,
    output logic [1:0]  dqs_mode,
    output logic        clk_gate,
    output logic        tie_h,
    output logic        tie_m,
    output logic        tie_l,
    output logic [4:0]  ocode_rh,
    output logic [4:0]  ocode_rm,
    output logic [4:0]  ocode_rl,
    output logic [4:0]  ocode_fh,
    output logic [4:0]  ocode_fm,
    output logic [4:0]  ocode_fl,
    output logic [7:0]  plane_msb,
    output logic [7:0]  plane_lsb,
    input  logic        rx_valid,
    input  logic [15:0] rx_h,
    input  logic [15:0] rx_m,
    input  logic [15:0] rx_l,
    output logic [3:0]  state,
    output logic        timeout_flag,
    output logic        range_flag,
    output logic        train_flag,
    output logic        cal_done,
    output logic        train_done
);

    localparam logic [1:0] SOURCE_HOST = 2'd1, SOURCE_TRIM = 2'd2, SOURCE_TRAIN = 2'd3;
    localparam logic [1:0] TERMINATION = 2'd0, QUAD = 2'd1;
    localparam logic [31:0] IDLE_WORD = 32'hAAAA_AAAA;

    // Reset, asserted at once and released on clk
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_sync_n = reset_sync[1];

    // Stored codes and status
    logic [3:0] pcode_q, ncode_q, quad_offset, pair_offset;
    logic [4:0] tcode_q;
    logic [3:0] vref_h_q, vref_m_q, vref_l_q, slip_q;
    logic [6:0] dly_q;
    logic [4:0] ocode_rh_q, ocode_rm_q, ocode_rl_q, ocode_fh_q, ocode_fm_q, ocode_fl_q;
    logic [7:0] settle;
    logic       run_cal, run_zqcs;

    logic       zq_load, tcode_load, quad_load, pair_load;
    logic [3:0] pcode_new, ncode_new, quad_new, pair_new;
    logic [4:0] tcode_new;
    logic       vref_h_load, vref_m_load, vref_l_load, dly_load, slip_load;
    logic [3:0] vref_new, slip_new;
    logic [6:0] dly_new;
    logic       ocode_h_load, ocode_m_load, ocode_l_load;
    logic [4:0] ocode_rise_new, ocode_fall_new;
    logic       clear_status, set_cal_done, set_train_done;
    logic       seq_timeout, zq_timeout, zq_range, trim_range, train_flag_set, offset_range_set;
    logic       offset_range_flag;

    regs registers (
        .clk(clk), .rst_n(rst_sync_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .zq_load(zq_load), .pcode_new(pcode_new), .ncode_new(ncode_new),
        .tcode_load(tcode_load), .tcode_new(tcode_new),
        .quad_load(quad_load), .quad_new(quad_new), .pair_load(pair_load), .pair_new(pair_new),
        .vref_h_load(vref_h_load), .vref_m_load(vref_m_load), .vref_l_load(vref_l_load),
        .vref_new(vref_new), .dly_load(dly_load), .dly_new(dly_new),
        .slip_load(slip_load), .slip_new(slip_new),
        .ocode_h_load(ocode_h_load), .ocode_m_load(ocode_m_load), .ocode_l_load(ocode_l_load),
        .ocode_rise_new(ocode_rise_new), .ocode_fall_new(ocode_fall_new),
        .clear_status(clear_status), .set_cal_done(set_cal_done),
        .set_train_done(set_train_done), .set_timeout(seq_timeout || zq_timeout),
        .set_range(zq_range || trim_range), .set_train_flag(train_flag_set),
        .set_offset_range(offset_range_set),
        .pcode(pcode_q), .ncode(ncode_q), .quad_offset(quad_offset), .pair_offset(pair_offset),
        .tcode(tcode_q), .vref_h(vref_h_q), .vref_m(vref_m_q), .vref_l(vref_l_q),
        .dly_code(dly_q), .slip(slip_q), .settle(settle),
        .ocode_rh(ocode_rh_q), .ocode_rm(ocode_rm_q), .ocode_rl(ocode_rl_q),
        .ocode_fh(ocode_fh_q), .ocode_fm(ocode_fm_q), .ocode_fl(ocode_fl_q),
        .cal_done(cal_done), .train_done(train_done), .timeout_flag(timeout_flag),
        .range_flag(range_flag), .train_flag(train_flag), .offset_range_flag(offset_range_flag),
        .run_cal(run_cal), .run_zqcs(run_zqcs)
    );

    // Sequencer
    logic       zqcl_start, zqcs_start, trim_start, train_start, cancel;
    logic       zq_busy, zq_done, trim_done, train_done_pulse;
    logic [1:0] lane_source;
    logic [1:0] seq_dqs_word;
    logic       seq_gate_word;

    seq sequencer (
        .clk(clk), .rst_n(rst_sync_n),
        .wake_req(wake_req), .zqcs_req(zqcs_req || run_zqcs), .run_cal(run_cal),
        .settle(settle), .tx_valid(tx_valid),
        .zq_busy(zq_busy), .zq_done(zq_done), .trim_done(trim_done), .train_done(train_done_pulse),
        .state(state), .zqcl_start(zqcl_start), .zqcs_start(zqcs_start),
        .trim_start(trim_start), .train_start(train_start), .cancel(cancel),
        .drv_en(drv_en), .rx_en(rx_en), .vref_en(vref_en), .lane_source(lane_source),
        .tx_ready(tx_ready), .dqs_word(seq_dqs_word), .gate_word(seq_gate_word),
        .clear_status(clear_status), .set_cal_done(set_cal_done),
        .set_train_done(set_train_done), .set_timeout(seq_timeout)
    );

    // Shared search engine: ZQ first, then the slicer offset search, then level trim
    logic       search_start, search_single, search_wide, search_sense, search_plus_one;
    logic       search_window, search_retry, search_abort, search_swap;
    logic       search_external, search_bottom_check, search_ready, search_cmp, search_cmp_b;
    logic [4:0] search_single_code;
    logic [1:0] search_single_target, search_target;
    logic [4:0] search_code, search_code_b, search_result, search_result_b;
    logic       search_done, search_above, search_at_end, search_at_end_b, search_fail;
    logic       search_compare_start;

    logic       zq_search_start, zq_search_single, zq_search_sense, zq_search_plus_one;
    logic       zq_search_abort;
    logic [4:0] zq_search_single_code;
    logic [1:0] zq_search_single_target;
    logic [1:0] zq_mux_node;

    logic       trim_search_start, trim_search_wide, trim_search_swap, trim_search_abort;
    logic [1:0] trim_search_target;
    logic       trim_busy, trim_searching;
    logic [1:0] trim_step, trim_mux_node;
    logic [31:0] trim_word;

    logic       offset_searching, offset_search_start, offset_search_abort, offset_ready;
    logic       offset_rise_ones, offset_fall_ones;

    always_comb begin
        search_external = 1'b0;
        search_bottom_check = 1'b0;
        search_ready = 1'b0;
        search_cmp = cmp_out;
        search_cmp_b = 1'b0;
        if (zq_busy) begin
            search_start = zq_search_start;
            search_single = zq_search_single;
            search_single_code = zq_search_single_code;
            search_single_target = zq_search_single_target;
            search_wide = 1'b0;
            search_sense = zq_search_sense;
            search_plus_one = zq_search_plus_one;
            search_window = 1'b1;
            search_retry = 1'b1;
            search_abort = zq_search_abort;
            search_target = 2'd1;
            search_swap = 1'b0;
        end else if (offset_searching) begin
            search_start = offset_search_start;
            search_single = 1'b0;
            search_single_code = 5'd0;
            search_single_target = 2'd1;
            search_wide = 1'b1;
            search_sense = 1'b1;
            search_plus_one = 1'b0;
            search_window = 1'b0;
            search_retry = 1'b0;
            search_abort = offset_search_abort;
            search_target = 2'd1;
            search_swap = 1'b0;
            search_external = 1'b1;
            search_bottom_check = 1'b1;
            search_ready = offset_ready;
            search_cmp = offset_rise_ones;
            search_cmp_b = offset_fall_ones;
        end else begin
            search_start = trim_search_start;
            search_single = 1'b0;
            search_single_code = 5'd0;
            search_single_target = 2'd1;
            search_wide = trim_search_wide;
            search_sense = 1'b0;
            search_plus_one = 1'b0;
            search_window = 1'b0;
            search_retry = 1'b0;
            search_abort = trim_search_abort;
            search_target = trim_search_target;
            search_swap = trim_search_swap;
        end
    end

    search engine (
        .clk(clk), .rst_n(rst_sync_n),
        .start(search_start), .single(search_single), .single_code(search_single_code),
        .single_target(search_single_target), .wide(search_wide), .sense(search_sense),
        .plus_one(search_plus_one), .window(search_window), .retry(search_retry),
        .abort(search_abort), .target(search_target), .swap(search_swap),
        .external(search_external), .bottom_check(search_bottom_check), .ready(search_ready),
        .cmp_out(search_cmp), .cmp_out_b(search_cmp_b),
        .code(search_code), .code_b(search_code_b), .mux_target(mux_target), .cmp_clk(cmp_clk),
        .busy(), .compare_start(search_compare_start), .done(search_done), .above(search_above),
        .result(search_result), .result_b(search_result_b), .at_end(search_at_end),
        .at_end_b(search_at_end_b), .fail(search_fail)
    );

    // ZQCL and ZQCS
    zq_ctrl zq (
        .clk(clk), .rst_n(rst_sync_n),
        .zqcl_start(zqcl_start), .zqcs_start(zqcs_start), .cancel(cancel && state == 4'd1),
        .pcode(pcode_q), .ncode(ncode_q),
        .search_start(zq_search_start), .search_single(zq_search_single),
        .search_single_code(zq_search_single_code), .search_single_target(zq_search_single_target),
        .search_sense(zq_search_sense), .search_plus_one(zq_search_plus_one),
        .search_abort(zq_search_abort), .search_code(search_code[3:0]),
        .search_done(search_done), .search_above(search_above), .search_result(search_result[3:0]),
        .search_at_end(search_at_end), .search_fail(search_fail),
        .busy(zq_busy), .done(zq_done), .mux_node(zq_mux_node),
        .rep_pcode(rep_pcode), .rep_ncode(rep_ncode),
        .load(zq_load), .pcode_new(pcode_new), .ncode_new(ncode_new),
        .set_timeout(zq_timeout), .set_range(zq_range)
    );

    // Level trim
    level_trim trim (
        .clk(clk), .rst_n(rst_sync_n), .start(trim_start), .cancel(cancel && state == 4'd2),
        .pcode(pcode_q),
        .search_start(trim_search_start), .search_wide(trim_search_wide),
        .search_target(trim_search_target), .search_swap(trim_search_swap),
        .search_abort(trim_search_abort), .search_done(search_done && !zq_busy && !offset_searching),
        .search_result(search_result), .search_at_end(search_at_end),
        .busy(trim_busy), .done(trim_done), .step(trim_step), .searching(trim_searching),
        .word(trim_word), .mux_node(trim_mux_node),
        .tcode_load(tcode_load), .tcode_new(tcode_new),
        .quad_load(quad_load), .quad_new(quad_new), .pair_load(pair_load), .pair_new(pair_new),
        .set_range(trim_range)
    );

    // Slicer offset search and training
    logic [31:0] train_word;
    logic [1:0]  train_dqs_word;
    logic        train_gate_word;
    logic        release_pin;
    logic [6:0]  dly_live;
    logic [3:0]  slip_live, vref_h_live, vref_m_live, vref_l_live;

    train training (
        .clk(clk), .rst_n(rst_sync_n), .start(train_start), .cancel(cancel && state == 4'd3),
        .dly_code(dly_q), .slip(slip_q), .vref_h(vref_h_q), .vref_m(vref_m_q), .vref_l(vref_l_q),
        .rx_valid(rx_valid), .rx_h(rx_h), .rx_m(rx_m), .rx_l(rx_l),
        .ocode_rh(ocode_rh_q), .ocode_rm(ocode_rm_q), .ocode_rl(ocode_rl_q),
        .ocode_fh(ocode_fh_q), .ocode_fm(ocode_fm_q), .ocode_fl(ocode_fl_q),
        .search_start(offset_search_start), .search_abort(offset_search_abort),
        .search_ready(offset_ready), .search_rise_ones(offset_rise_ones),
        .search_fall_ones(offset_fall_ones), .search_compare_start(search_compare_start),
        .search_done(search_done && offset_searching), .search_fail(search_fail),
        .search_code(search_code), .search_code_b(search_code_b),
        .search_result(search_result), .search_result_b(search_result_b),
        .search_at_end(search_at_end), .search_at_end_b(search_at_end_b),
        .busy(), .offset_searching(offset_searching), .release_pin(release_pin),
        .tie_h(tie_h), .tie_m(tie_m), .tie_l(tie_l), .done(train_done_pulse),
        .word(train_word), .dqs_word(train_dqs_word), .gate_word(train_gate_word),
        .dly_live(dly_live), .slip_live(slip_live),
        .vref_h_live(vref_h_live), .vref_m_live(vref_m_live), .vref_l_live(vref_l_live),
        .ocode_rh_live(ocode_rh), .ocode_rm_live(ocode_rm), .ocode_rl_live(ocode_rl),
        .ocode_fh_live(ocode_fh), .ocode_fm_live(ocode_fm), .ocode_fl_live(ocode_fl),
        .dly_load(dly_load), .dly_new(dly_new), .slip_load(slip_load), .slip_new(slip_new),
        .vref_h_load(vref_h_load), .vref_m_load(vref_m_load), .vref_l_load(vref_l_load),
        .vref_new(vref_new), .ocode_h_load(ocode_h_load), .ocode_m_load(ocode_m_load),
        .ocode_l_load(ocode_l_load), .ocode_rise_new(ocode_rise_new),
        .ocode_fall_new(ocode_fall_new), .set_offset_range(offset_range_set),
        .set_flag(train_flag_set)
    );

    // Codes to the analog side, live during their own search
    function automatic logic [3:0] offset_code(input logic [3:0] base, input logic [3:0] offset);
        logic signed [5:0] sum;
        sum = $signed({2'b00, base}) + $signed({{2{offset[3]}}, offset});
        if (sum < 0)
            return 4'd0;
        else if (sum > 15)
            return 4'd15;
        else
            return sum[3:0];
    endfunction

    assign zq_en = zq_busy || trim_busy;
    assign oe = !release_pin;
    assign dq_term_en = rx_en && !release_pin;
    assign mux_node = zq_busy ? zq_mux_node : trim_mux_node;
    assign mux_swap = search_swap && !zq_busy && trim_busy;
    assign pcode = pcode_q;
    assign ncode = ncode_q;
    assign tcode = (trim_searching && trim_step == TERMINATION) ? search_code : tcode_q;
    assign pcode_quad = (trim_searching && trim_step == QUAD) ? search_code[3:0]
                      : offset_code(pcode_q, quad_offset);
    assign pcode_pair = (trim_searching && trim_step == 2'd2) ? search_code[3:0]
                      : offset_code(pcode_q, pair_offset);
    assign vref_h = vref_h_live;
    assign vref_m = vref_m_live;
    assign vref_l = vref_l_live;
    assign dly_code = dly_live;
    assign slip = slip_live;

    // Lane words into the gear
    logic [31:0] lane_word;
    logic [1:0]  dqs_word;
    logic        gate_word;

    always_comb begin
        case (lane_source)
            SOURCE_HOST:  lane_word = (tx_ready && tx_valid) ? tx_word : IDLE_WORD;
            SOURCE_TRIM:  lane_word = trim_word;
            SOURCE_TRAIN: lane_word = train_word;
            default:      lane_word = IDLE_WORD;
        endcase
        dqs_word = (lane_source == SOURCE_TRAIN) ? train_dqs_word : seq_dqs_word;
        gate_word = (lane_source == SOURCE_TRAIN) ? train_gate_word : seq_gate_word;
    end

    gear lane_gear (
        .clk(clk), .clk2(clk2), .rst_n(rst_sync_n),
        .word(lane_word), .slip(slip_live), .dqs_word(dqs_word), .gate_word(gate_word),
        .plane_msb(plane_msb), .plane_lsb(plane_lsb), .dqs_mode(dqs_mode), .clk_gate(clk_gate)
    );

endmodule
