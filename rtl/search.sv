// Shared binary search

module search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       single,
    input  logic [4:0] single_code,
    input  logic [1:0] single_target,
    input  logic       wide,
    input  logic       sense,
    input  logic       plus_one,
    input  logic       window,
    input  logic       retry,
    input  logic       abort,
    input  logic [1:0] target,
    input  logic       swap,
    input  logic       external,
    input  logic       bottom_check,
    input  logic       ready,
    input  logic       cmp_out,
    input  logic       cmp_out_b,
    output logic [4:0] code,
    output logic [4:0] code_b,
    output logic [1:0] mux_target,
    output logic       cmp_clk,
    output logic       busy,
    output logic       compare_start,
    output logic       done,
    output logic       above,
    output logic [4:0] result,
    output logic [4:0] result_b,
    output logic       at_end,
    output logic       at_end_b,
    output logic       fail
);

    localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, PULSE = 2'd2;
    localparam logic [1:0] TRIAL = 2'd0, WINDOW = 2'd1, SINGLE = 2'd2, BOTTOM = 2'd3;
    localparam logic [1:0] T40 = 2'd0, T60 = 2'd2;

    logic [1:0] state;
    logic [1:0] kind;
    logic [2:0] count;
    logic [2:0] bit_index;
    logic [4:0] kept, kept_b;
    logic [4:0] top_code;
    logic [4:0] kept_next, kept_next_b;
    logic       wide_q, sense_q, plus_one_q, window_q, retry_q, swap_q, external_q, bottom_check_q;
    logic [1:0] target_q;
    logic       still_weak, still_weak_b;
    logic       range_end, range_end_b;
    logic       bottom_next;
    logic       below_side;
    logic       in_window;
    logic       sampling;
    logic       again;

    assign busy = (state != IDLE);
    assign top_code = wide_q ? 5'd31 : 5'd15;

    // A compare is timed by the settle counter and cmp_clk, or by its requester's ready
    assign sampling = (state == PULSE) || (state == SETTLE && external_q && ready);

    // Decide from the comparator
    // still_weak: the node still lies on the far side of the target in the sense of the search
    assign above = cmp_out ^ swap_q;
    assign still_weak = above ^ ~sense_q;
    assign still_weak_b = (cmp_out_b ^ swap_q) ^ ~sense_q;
    assign kept_next = still_weak ? code : kept;
    assign kept_next_b = still_weak_b ? code_b : kept_b;
    assign range_end = (kept_next == 5'd0) || (kept_next == top_code);
    assign range_end_b = (kept_next_b == 5'd0) || (kept_next_b == top_code);

    // The trials never try code 0, so a search ending there compares it once
    assign bottom_next = bottom_check_q && (kept_next == 5'd0 || kept_next_b == 5'd0);

    // Window side at a range end
    assign below_side = (kept == top_code) ^ sense_q;
    assign in_window = below_side ? above : ~above;
    assign again = sampling && kind == WINDOW && !in_window && retry_q && !abort;

    // Report in the sampling cycle
    always_comb begin
        done = 1'b0;
        fail = 1'b0;
        at_end = 1'b0;
        at_end_b = 1'b0;
        result = kept_next;
        result_b = kept_next_b;
        if (busy && abort) begin
            done = 1'b1;
            fail = 1'b1;
        end else if (sampling) begin
            case (kind)
                SINGLE: done = 1'b1;
                TRIAL: begin
                    if (bit_index == 3'd0 && !(range_end && window_q) && !bottom_next) begin
                        done = 1'b1;
                        at_end = range_end;
                        at_end_b = range_end_b;
                        if (plus_one_q && !range_end)
                            result = kept_next + 5'd1;
                    end
                end
                BOTTOM: begin
                    done = 1'b1;
                    result = kept;
                    result_b = kept_b;
                    at_end = (kept == 5'd0) ? !still_weak : (kept == top_code);
                    at_end_b = (kept_b == 5'd0) ? !still_weak_b : (kept_b == top_code);
                end
                default: begin
                    result = kept;
                    at_end = 1'b1;
                    if (in_window || !retry_q) begin
                        done = 1'b1;
                        fail = !in_window;
                    end
                end
            endcase
        end
    end

    // Sequence the compares
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            kind <= TRIAL;
            count <= 3'd0;
            bit_index <= 3'd0;
            kept <= 5'd0;
            kept_b <= 5'd0;
            code <= 5'd0;
            code_b <= 5'd0;
            mux_target <= 2'd1;
            cmp_clk <= 1'b0;
            compare_start <= 1'b0;
            wide_q <= 1'b0;
            sense_q <= 1'b0;
            plus_one_q <= 1'b0;
            window_q <= 1'b0;
            retry_q <= 1'b0;
            swap_q <= 1'b0;
            external_q <= 1'b0;
            bottom_check_q <= 1'b0;
            target_q <= 2'd1;
        end else if (busy && abort) begin
            state <= IDLE;
            cmp_clk <= 1'b0;
            compare_start <= 1'b0;
        end else if (sampling) begin
            cmp_clk <= 1'b0;
            count <= 3'd0;
            compare_start <= 1'b0;
            state <= IDLE;
            if (kind == TRIAL) begin
                kept <= kept_next;
                kept_b <= kept_next_b;
                if (bit_index != 3'd0) begin
                    code <= kept_next | (5'd1 << (bit_index - 3'd1));
                    code_b <= kept_next_b | (5'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                    compare_start <= 1'b1;
                    state <= SETTLE;
                end else if (range_end && window_q) begin
                    kind <= WINDOW;
                    code <= kept_next;
                    mux_target <= ((kept_next == top_code) ^ sense_q) ? T40 : T60;
                    compare_start <= 1'b1;
                    state <= SETTLE;
                end else if (bottom_next) begin
                    kind <= BOTTOM;
                    code <= kept_next;
                    code_b <= kept_next_b;
                    compare_start <= 1'b1;
                    state <= SETTLE;
                end
            end else if (again) begin
                kind <= TRIAL;
                kept <= 5'd0;
                kept_b <= 5'd0;
                bit_index <= wide_q ? 3'd4 : 3'd3;
                code <= wide_q ? 5'd16 : 5'd8;
                code_b <= wide_q ? 5'd16 : 5'd8;
                mux_target <= target_q;
                compare_start <= 1'b1;
                state <= SETTLE;
            end
        end else begin
            compare_start <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        wide_q <= wide;
                        sense_q <= sense;
                        plus_one_q <= plus_one;
                        window_q <= window;
                        retry_q <= retry;
                        swap_q <= swap;
                        external_q <= external;
                        bottom_check_q <= bottom_check;
                        target_q <= target;
                        count <= 3'd0;
                        compare_start <= 1'b1;
                        state <= SETTLE;
                        if (single) begin
                            kind <= SINGLE;
                            code <= single_code;
                            mux_target <= single_target;
                        end else begin
                            kind <= TRIAL;
                            kept <= 5'd0;
                            kept_b <= 5'd0;
                            bit_index <= wide ? 3'd4 : 3'd3;
                            code <= wide ? 5'd16 : 5'd8;
                            code_b <= wide ? 5'd16 : 5'd8;
                            mux_target <= target;
                        end
                    end
                end

                SETTLE: begin
                    if (!external_q) begin
                        if (count == 3'd7) begin
                            cmp_clk <= 1'b1;
                            state <= PULSE;
                        end else begin
                            count <= count + 3'd1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
