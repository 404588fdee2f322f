// Slicer offset, strobe delay, slip and Vref training

module train (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [6:0]  dly_code,
    input  logic [3:0]  slip,
    input  logic [3:0]  vref_h,
    input  logic [3:0]  vref_m,
    input  logic [3:0]  vref_l,
    input  logic        rx_valid,
    input  logic [15:0] rx_h,
    input  logic [15:0] rx_m,
    input  logic [15:0] rx_l,
    input  logic [4:0]  ocode_rh,
    input  logic [4:0]  ocode_rm,
    input  logic [4:0]  ocode_rl,
    input  logic [4:0]  ocode_fh,
    input  logic [4:0]  ocode_fm,
    input  logic [4:0]  ocode_fl,

    output logic        search_start,
    output logic        search_abort,
    output logic        search_ready,
    output logic        search_rise_ones,
    output logic        search_fall_ones,
    input  logic        search_compare_start,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [4:0]  search_code,
    input  logic [4:0]  search_code_b,
    input  logic [4:0]  search_result,
    input  logic [4:0]  search_result_b,
    input  logic        search_at_end,
    input  logic        search_at_end_b,

    output logic        busy,
    output logic        offset_searching,
    output logic        release_pin,
    output logic        tie_h,
    output logic        tie_m,
    output logic        tie_l,
    output logic        done,
    output logic [31:0] word,
    output logic [1:0]  dqs_word,
    output logic        gate_word,
    output logic [6:0]  dly_live,
    output logic [3:0]  slip_live,
    output logic [3:0]  vref_h_live,
    output logic [3:0]  vref_m_live,
    output logic [3:0]  vref_l_live,
    output logic [4:0]  ocode_rh_live,
    output logic [4:0]  ocode_rm_live,
    output logic [4:0]  ocode_rl_live,
    output logic [4:0]  ocode_fh_live,
    output logic [4:0]  ocode_fm_live,
    output logic [4:0]  ocode_fl_live,
    output logic        dly_load,
    output logic [6:0]  dly_new,
    output logic        slip_load,
    output logic [3:0]  slip_new,
    output logic        vref_h_load,
    output logic        vref_m_load,
    output logic        vref_l_load,
    output logic [3:0]  vref_new,
    output logic        ocode_h_load,
    output logic        ocode_m_load,
    output logic        ocode_l_load,
    output logic [4:0]  ocode_rise_new,
    output logic [4:0]  ocode_fall_new,
    output logic        set_offset_range,
    output logic        set_flag
);

    localparam logic [3:0] IDLE = 4'd0, GAP = 4'd1, PREAMBLE = 4'd2, TOGGLE = 4'd3,
                           COLLECT = 4'd4, EVALUATE = 4'd5, CLOSE = 4'd6, MATCH = 4'd7,
                           DECIDE = 4'd8, FINISH = 4'd9, OFFSET_PREAMBLE = 4'd10, OFFSET_TIE = 4'd11,
                           OFFSET_SEARCH = 4'd12, OFFSET_DRAIN = 4'd13;
    localparam logic [2:0] DELAY = 3'd0, SLIP = 3'd1, VREF_H = 3'd2, VREF_M = 3'd3, VREF_L = 3'd4,
                           DELAY_ALL = 3'd5;
    localparam logic [1:0] STROBE_IDLE = 2'd0, STROBE_PREAMBLE = 2'd1, STROBE_TOGGLE = 2'd2;
    localparam logic [31:0] IDLE_WORD = 32'hAAAA_AAAA;

    // Known word of 32 Gray symbols in which every 4-symbol window is unique
    // Levels 0 1 2 0 0 0 1 3 3 2 3 3 2 2 1 1 1 0 2 3 2 3 2 0 0 3 1 2 1 3 3 0, symbol 0 first.
    localparam logic [63:0] KNOWN = 64'h29D8_3BB1_5FAE_9034;

    localparam logic [3:0] SWEEP_WORDS = 4'd8;
    localparam logic [3:0] SLIP_WORDS = 4'd2;
    localparam logic [2:0] GAP_CLOCKS = 3'd4;
    localparam logic [5:0] COLLECT_CLOCKS = 6'd48;
    localparam logic [1:0] LEVEL_H = 2'd0, LEVEL_M = 2'd1, LEVEL_L = 2'd2;

    // Slicer offset search
    // The pin settles to each Vref for TIE_CLOCKS before the search starts. The channel and the driver's
    // pad stay behind the tied pin, about 9 pF, whose charge pulls the Vref tap by up to 200 mV, and the
    // ladder takes over 10 word clocks to bring the tap back within a few mV. After every code change
    // the first decision word back was decided before it and the second straddles it, and the third
    // gives the trim its word clock to settle, so three words are dropped and the next two counted.
    // The counts are registered before the search takes them, to keep the decision words off the
    // search's own logic in one clock. Even bits of a word are DQS-rise decisions, because every
    // burst opens on a rising edge.
    localparam logic [4:0] TIE_CLOCKS = 5'd16;
    localparam logic [2:0] DRAIN_CLOCKS = 3'd4;
    localparam logic [2:0] DROPPED_WORDS = 3'd3;
    localparam logic [2:0] COUNTED_WORDS = 3'd2;
    localparam logic [4:0] MOSTLY_ONES = 5'd9;
    localparam logic [4:0] COMPARE_CLOCKS = 5'd16;
    localparam logic [15:0] RISE_BITS = 16'h5555;

    // A slip is kept when its candidate has the fewest contradicted symbols, alone, and no more
    // than this many. A wrong candidate contradicts about 12 of the 16, because every 4-symbol
    // window of the known word is unique, while decision errors at untrained Vref codes
    // contradict one or two.
    localparam logic [4:0] SLIP_ERRORS = 5'd3;

    logic [3:0]  state;
    logic [2:0]  phase;
    logic [6:0]  code;
    logic [3:0]  words_sent;
    logic [3:0]  words_seen;
    logic [3:0]  burst_words;
    logic [5:0]  count;
    logic        errors_seen;
    logic        pass;

    logic        previous_pass;
    logic        rise_seen;
    logic [6:0]  rise_code;
    logic        run_found;
    logic [6:0]  run_centre;

    logic        window_open;
    logic        window_closed;
    logic [3:0]  window_first;
    logic [3:0]  window_last;

    logic [15:0] capture_h, capture_m, capture_l;
    logic [31:0] candidate_word;
    logic [4:0]  candidate_errors;
    logic [4:0]  best_errors;
    logic [3:0]  best_slip;
    logic        best_shared;

    logic        prbs_load;
    logic        transmit_advance;
    logic [31:0] transmit_word;
    logic        rx_take;
    logic [31:0] expected_word;
    logic [4:0]  check_errors;
    logic [15:0] expect_h, expect_m, expect_l;
    logic        rx_mismatch;
    logic        in_burst;
    logic        delay_phase;

    logic [1:0]  offset_level;
    logic        issued;
    logic [2:0]  offset_words;
    logic [2:0]  word_index;
    logic [4:0]  compare_count;
    logic [4:0]  rise_kept, fall_kept;
    logic [4:0]  rise_count, fall_count;
    logic        votes_ready;
    logic [15:0] offset_word;
    logic        counted;
    logic        offset_strobe;

    assign busy = (state != IDLE);
    assign offset_searching = (state == OFFSET_SEARCH);
    assign offset_strobe = (state == OFFSET_TIE || state == OFFSET_SEARCH);
    assign burst_words = (phase == SLIP) ? SLIP_WORDS : SWEEP_WORDS;
    assign delay_phase = (phase == DELAY || phase == DELAY_ALL);
    assign in_burst = (state == PREAMBLE || state == TOGGLE || state == COLLECT);
    assign rx_take = in_burst && rx_valid && words_seen < burst_words;

    // Pattern generators
    // The reference generator steps with each received word, so it holds the symbols that the
    // strobe edges of that word should have captured once slip is trained.
    assign prbs_load = (state == GAP);
    assign transmit_advance = (state == PREAMBLE || state == TOGGLE);

    prbs transmit (
        .clk(clk), .rst_n(rst_n), .load(prbs_load), .advance(transmit_advance),
        .word(transmit_word), .check_restart(1'b0), .check_valid(1'b0),
        .check_bits(16'd0), .check_errors()
    );

    prbs reference (
        .clk(clk), .rst_n(rst_n), .load(prbs_load), .advance(rx_take),
        .word(expected_word), .check_restart(prbs_load), .check_valid(rx_take),
        .check_bits(rx_m), .check_errors(check_errors)
    );

    // Expected slicer decisions
    always_comb begin
        for (int k = 0; k < 16; k++) begin
            expect_h[k] = expected_word[2 * k + 1] & ~expected_word[2 * k];
            expect_m[k] = expected_word[2 * k + 1];
            expect_l[k] = expected_word[2 * k + 1] | expected_word[2 * k];
        end
    end

    // Middle slicer in the first delay sweep, the swept slicer in a Vref sweep, all three in the last
    // A Vref sweep judges its own slicer alone. Comparing all three let one slicer at a poor
    // starting code (the first symbol after idle is the worst ISI case) fail every code of the
    // other sweeps. The last delay sweep runs at the centred Vrefs and the kept slip, so every
    // symbol of the burst is judged at all three slicers, the level 0 right after idle included.
    always_comb begin
        case (phase)
            DELAY:   rx_mismatch = (check_errors != 5'd0);
            VREF_H:  rx_mismatch = (rx_h != expect_h);
            VREF_M:  rx_mismatch = (rx_m != expect_m);
            VREF_L:  rx_mismatch = (rx_l != expect_l);
            default: rx_mismatch = (rx_h != expect_h) || (rx_m != expect_m) || (rx_l != expect_l);
        endcase
    end

    // Symbols of a slip candidate that the first word contradicts
    assign candidate_word = 32'(KNOWN >> {code[3:0], 1'b0});
    always_comb begin
        candidate_errors = 5'd0;
        for (int k = 0; k < 16; k++) begin
            if (capture_h[k] != (candidate_word[2 * k + 1] & ~candidate_word[2 * k])
                || capture_m[k] != candidate_word[2 * k + 1]
                || capture_l[k] != (candidate_word[2 * k + 1] | candidate_word[2 * k]))
                candidate_errors = candidate_errors + 5'd1;
        end
    end

    // Decisions of the tied level, counted after the dropped words
    always_comb begin
        case (offset_level)
            LEVEL_H: offset_word = rx_h;
            LEVEL_M: offset_word = rx_m;
            default: offset_word = rx_l;
        endcase
    end

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] total;
        total = 5'd0;
        for (int k = 0; k < 16; k++)
            total = total + {4'd0, bits[k]};
        return total;
    endfunction

    assign word_index = search_compare_start ? 3'd0 : offset_words;
    assign counted = offset_searching && rx_valid && word_index >= DROPPED_WORDS
                     && word_index < DROPPED_WORDS + COUNTED_WORDS;
    assign rise_count = rise_kept + ones(offset_word & RISE_BITS);
    assign fall_count = fall_kept + ones(offset_word & ~RISE_BITS);

    // Compare requests to the search engine
    assign search_start = offset_searching && !issued && !cancel;
    assign search_ready = votes_ready;
    assign search_rise_ones = rise_kept >= MOSTLY_ONES;
    assign search_fall_ones = fall_kept >= MOSTLY_ONES;
    assign search_abort = cancel || (offset_searching && issued && compare_count == COMPARE_CLOCKS);

    // Burst words to the gear
    always_comb begin
        word = IDLE_WORD;
        dqs_word = STROBE_IDLE;
        gate_word = 1'b0;
        if (state == OFFSET_PREAMBLE) begin
            dqs_word = STROBE_PREAMBLE;
            gate_word = 1'b1;
        end else if (offset_strobe) begin
            dqs_word = STROBE_TOGGLE;
            gate_word = 1'b1;
        end else if (state == PREAMBLE) begin
            dqs_word = STROBE_PREAMBLE;
            gate_word = 1'b1;
            word = (phase == SLIP) ? KNOWN[31:0] : transmit_word;
        end else if (state == TOGGLE) begin
            dqs_word = STROBE_TOGGLE;
            gate_word = 1'b1;
            if (phase != SLIP)
                word = transmit_word;
            else if (words_sent == 4'd0)
                word = KNOWN[63:32];
        end
    end

    // Codes under test
    assign dly_live = (busy && delay_phase) ? code : dly_code;
    assign slip_live = (busy && (phase == DELAY || phase == SLIP)) ? 4'd0 : slip;
    assign vref_h_live = (busy && phase == VREF_H) ? code[3:0] : vref_h;
    assign vref_m_live = (busy && phase == VREF_M) ? code[3:0] : vref_m;
    assign vref_l_live = (busy && phase == VREF_L) ? code[3:0] : vref_l;
    assign ocode_rh_live = (offset_searching && offset_level == LEVEL_H) ? search_code : ocode_rh;
    assign ocode_rm_live = (offset_searching && offset_level == LEVEL_M) ? search_code : ocode_rm;
    assign ocode_rl_live = (offset_searching && offset_level == LEVEL_L) ? search_code : ocode_rl;
    assign ocode_fh_live = (offset_searching && offset_level == LEVEL_H) ? search_code_b : ocode_fh;
    assign ocode_fm_live = (offset_searching && offset_level == LEVEL_M) ? search_code_b : ocode_fm;
    assign ocode_fl_live = (offset_searching && offset_level == LEVEL_L) ? search_code_b : ocode_fl;

    assign pass = !errors_seen && words_seen == burst_words;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            phase <= DELAY;
            code <= 7'd0;
            words_sent <= 4'd0;
            words_seen <= 4'd0;
            count <= 6'd0;
            errors_seen <= 1'b0;
            previous_pass <= 1'b0;
            rise_seen <= 1'b0;
            rise_code <= 7'd0;
            run_found <= 1'b0;
            run_centre <= 7'd0;
            window_open <= 1'b0;
            window_closed <= 1'b0;
            window_first <= 4'd0;
            window_last <= 4'd0;
            capture_h <= 16'd0;
            capture_m <= 16'd0;
            capture_l <= 16'd0;
            best_errors <= 5'd0;
            best_slip <= 4'd0;
            best_shared <= 1'b0;
            done <= 1'b0;
            dly_load <= 1'b0;
            dly_new <= 7'd0;
            slip_load <= 1'b0;
            slip_new <= 4'd0;
            vref_h_load <= 1'b0;
            vref_m_load <= 1'b0;
            vref_l_load <= 1'b0;
            vref_new <= 4'd0;
            set_flag <= 1'b0;
            offset_level <= LEVEL_H;
            issued <= 1'b0;
            offset_words <= 3'd0;
            compare_count <= 5'd0;
            rise_kept <= 5'd0;
            fall_kept <= 5'd0;
            votes_ready <= 1'b0;
            release_pin <= 1'b0;
            tie_h <= 1'b0;
            tie_m <= 1'b0;
            tie_l <= 1'b0;
            ocode_h_load <= 1'b0;
            ocode_m_load <= 1'b0;
            ocode_l_load <= 1'b0;
            ocode_rise_new <= 5'd0;
            ocode_fall_new <= 5'd0;
            set_offset_range <= 1'b0;
        end else begin
            done <= 1'b0;
            dly_load <= 1'b0;
            slip_load <= 1'b0;
            vref_h_load <= 1'b0;
            vref_m_load <= 1'b0;
            vref_l_load <= 1'b0;
            set_flag <= 1'b0;
            ocode_h_load <= 1'b0;
            ocode_m_load <= 1'b0;
            ocode_l_load <= 1'b0;
            set_offset_range <= 1'b0;

            if (search_start)
                issued <= 1'b1;

            // Decision words of the current compare
            if (offset_searching) begin
                if (search_compare_start) begin
                    offset_words <= {2'd0, rx_valid};
                    compare_count <= 5'd0;
                    rise_kept <= 5'd0;
                    fall_kept <= 5'd0;
                end else begin
                    if (rx_valid && offset_words != 3'd7)
                        offset_words <= offset_words + 3'd1;
                    if (issued && compare_count != COMPARE_CLOCKS)
                        compare_count <= compare_count + 5'd1;
                    if (counted) begin
                        rise_kept <= rise_count;
                        fall_kept <= fall_count;
                    end
                end
                votes_ready <= counted && word_index == DROPPED_WORDS + COUNTED_WORDS - 3'd1;
            end else begin
                offset_words <= 3'd0;
                compare_count <= 5'd0;
                votes_ready <= 1'b0;
            end

            // Received words of this burst
            if (rx_take) begin
                words_seen <= words_seen + 4'd1;
                if (phase == SLIP) begin
                    if (words_seen == 4'd0) begin
                        capture_h <= rx_h;
                        capture_m <= rx_m;
                        capture_l <= rx_l;
                    end
                end else if (rx_mismatch) begin
                    errors_seen <= 1'b1;
                end
            end

            if (cancel && busy) begin
                state <= FINISH;
                issued <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        issued <= 1'b0;
                        if (start) begin
                            phase <= DELAY;
                            code <= 7'd0;
                            count <= 6'd0;
                            previous_pass <= 1'b0;
                            rise_seen <= 1'b0;
                            run_found <= 1'b0;
                            offset_level <= LEVEL_H;
                            release_pin <= 1'b1;
                            tie_h <= 1'b1;
                            state <= OFFSET_PREAMBLE;
                        end
                    end

                    // Legs and termination off, the pin tied to one Vref while the strobe toggles
                    OFFSET_PREAMBLE: state <= OFFSET_TIE;

                    OFFSET_TIE: begin
                        if (count == {1'b0, TIE_CLOCKS} - 6'd1) begin
                            count <= 6'd0;
                            state <= OFFSET_SEARCH;
                        end else begin
                            count <= count + 6'd1;
                        end
                    end

                    // Keep both edges' codes of the level, then tie the next level
                    OFFSET_SEARCH: begin
                        if (search_done) begin
                            issued <= 1'b0;
                            if (search_fail) begin
                                set_flag <= 1'b1;
                                state <= OFFSET_DRAIN;
                            end else begin
                                ocode_rise_new <= search_result;
                                ocode_fall_new <= search_result_b;
                                ocode_h_load <= (offset_level == LEVEL_H);
                                ocode_m_load <= (offset_level == LEVEL_M);
                                ocode_l_load <= (offset_level == LEVEL_L);
                                set_offset_range <= search_at_end || search_at_end_b;
                                if (offset_level == LEVEL_L) begin
                                    state <= OFFSET_DRAIN;
                                end else begin
                                    offset_level <= offset_level + 2'd1;
                                    tie_h <= 1'b0;
                                    tie_m <= (offset_level == LEVEL_H);
                                    tie_l <= (offset_level == LEVEL_M);
                                    state <= OFFSET_TIE;
                                end
                            end
                        end
                    end

                    // Let the last decisions land on the tied pin, then drive it again
                    OFFSET_DRAIN: begin
                        if (count == {3'd0, DRAIN_CLOCKS} - 6'd1) begin
                            count <= 6'd0;
                            release_pin <= 1'b0;
                            tie_h <= 1'b0;
                            tie_m <= 1'b0;
                            tie_l <= 1'b0;
                            state <= GAP;
                        end else begin
                            count <= count + 6'd1;
                        end
                    end

                    // Idle strobe while the new code settles
                    GAP: begin
                        words_sent <= 4'd0;
                        words_seen <= 4'd0;
                        errors_seen <= 1'b0;
                        if (count == {3'd0, GAP_CLOCKS} - 6'd1) begin
                            count <= 6'd0;
                            state <= PREAMBLE;
                        end else begin
                            count <= count + 6'd1;
                        end
                    end

                    PREAMBLE: state <= TOGGLE;

                    TOGGLE: begin
                        words_sent <= words_sent + 4'd1;
                        if (words_sent == burst_words - 4'd1) begin
                            count <= 6'd0;
                            state <= COLLECT;
                        end
                    end

                    // Wait for the decision words, a missing word fails the code
                    COLLECT: begin
                        count <= count + 6'd1;
                        if (words_seen == burst_words || count == COLLECT_CLOCKS - 6'd1) begin
                            count <= 6'd0;
                            state <= EVALUATE;
                        end
                    end

                    EVALUATE: begin
                        case (phase)
                            DELAY, DELAY_ALL: begin
                                if (!run_found) begin
                                    if (pass && !previous_pass && code != 7'd0) begin
                                        rise_seen <= 1'b1;
                                        rise_code <= code;
                                    end
                                    if (!pass && previous_pass && rise_seen) begin
                                        run_found <= 1'b1;
                                        run_centre <= 7'(({1'b0, rise_code} + {1'b0, code} - 8'd1) >> 1);
                                    end
                                end
                                previous_pass <= pass;
                                if (code == 7'd127)
                                    state <= CLOSE;
                                else begin
                                    code <= code + 7'd1;
                                    state <= GAP;
                                end
                            end

                            SLIP: begin
                                code <= 7'd0;
                                if (words_seen == 4'd0) begin
                                    set_flag <= 1'b1;
                                    state <= CLOSE;
                                end else begin
                                    state <= MATCH;
                                end
                            end

                            default: begin
                                if (pass && !window_open && !window_closed) begin
                                    window_open <= 1'b1;
                                    window_first <= code[3:0];
                                    window_last <= code[3:0];
                                end else if (pass && window_open) begin
                                    window_last <= code[3:0];
                                end else if (!pass && window_open) begin
                                    window_open <= 1'b0;
                                    window_closed <= 1'b1;
                                end
                                if (code == 7'd15)
                                    state <= CLOSE;
                                else begin
                                    code <= code + 7'd1;
                                    state <= GAP;
                                end
                            end
                        endcase
                    end

                    // Slip by the best candidate
                    MATCH: begin
                        if (code == 7'd0 || candidate_errors < best_errors) begin
                            best_errors <= candidate_errors;
                            best_slip <= code[3:0];
                            best_shared <= 1'b0;
                        end else if (candidate_errors == best_errors) begin
                            best_shared <= 1'b1;
                        end
                        if (code == 7'd15)
                            state <= DECIDE;
                        else
                            code <= code + 7'd1;
                    end

                    DECIDE: begin
                        if (best_errors <= SLIP_ERRORS && !best_shared) begin
                            slip_load <= 1'b1;
                            slip_new <= best_slip;
                        end else begin
                            set_flag <= 1'b1;
                        end
                        state <= CLOSE;
                    end

                    // Keep the result of the phase and start the next
                    CLOSE: begin
                        code <= 7'd0;
                        count <= 6'd0;
                        window_open <= 1'b0;
                        window_closed <= 1'b0;
                        state <= GAP;
                        case (phase)
                            DELAY: begin
                                if (run_found) begin
                                    dly_load <= 1'b1;
                                    dly_new <= run_centre;
                                end else begin
                                    set_flag <= 1'b1;
                                end
                                previous_pass <= 1'b0;
                                rise_seen <= 1'b0;
                                run_found <= 1'b0;
                                phase <= SLIP;
                            end
                            SLIP: phase <= VREF_H;

                            // Keep the first sweep's delay unless the last sweep found a complete run
                            // The slip is not measured again: every symbol was judged at the kept slip,
                            // so a passing code lies in the eye that the slip was measured in.
                            DELAY_ALL: begin
                                if (run_found) begin
                                    dly_load <= 1'b1;
                                    dly_new <= run_centre;
                                end else begin
                                    set_flag <= 1'b1;
                                end
                                state <= FINISH;
                            end

                            default: begin
                                if (window_open || window_closed) begin
                                    vref_new <= 4'((5'(window_first) + 5'(window_last)) >> 1);
                                    vref_h_load <= (phase == VREF_H);
                                    vref_m_load <= (phase == VREF_M);
                                    vref_l_load <= (phase == VREF_L);
                                    if (window_first == 4'd0 || window_last == 4'd15)
                                        set_flag <= 1'b1;
                                end else begin
                                    set_flag <= 1'b1;
                                end
                                phase <= phase + 3'd1;
                            end
                        endcase
                    end

                    default: begin
                        state <= IDLE;
                        phase <= DELAY;
                        release_pin <= 1'b0;
                        tie_h <= 1'b0;
                        tie_m <= 1'b0;
                        tie_l <= 1'b0;
                        done <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
