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
    input  logic       cmp_out,
    output logic [4:0] code,
    output logic [1:0] mux_target,
    output logic       cmp_clk,
    output logic       busy,
    output logic       done,
    output logic       above,
    output logic [4:0] result,
    output logic       at_end,
    output logic       fail
);

    localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, PULSE = 2'd2;
    localparam logic [1:0] TRIAL = 2'd0, WINDOW = 2'd1, SINGLE = 2'd2;
    localparam logic [1:0] T40 = 2'd0, T60 = 2'd2;

    logic [1:0] state;
    logic [1:0] kind;
    logic [2:0] count;
    logic [2:0] bit_index;
    logic [4:0] kept;
    logic [4:0] top_code;
    logic [4:0] kept_next;
    logic       wide_q, sense_q, plus_one_q, window_q, retry_q, swap_q;
    logic [1:0] target_q;
    logic       still_weak;
    logic       range_end;
    logic       below_side;
    logic       in_window;
    logic       sampling;
    logic       again;

    assign busy = (state != IDLE);
    assign top_code = wide_q ? 5'd31 : 5'd15;
    assign sampling = (state == PULSE);

    // Decide from the comparator
    // still_weak: the node still lies on the far side of the target in the sense of the search
    assign above = cmp_out ^ swap_q;
    assign still_weak = above ^ ~sense_q;
    assign kept_next = still_weak ? code : kept;
    assign range_end = (kept_next == 5'd0) || (kept_next == top_code);

    // Window side at a range end
    assign below_side = (kept == top_code) ^ sense_q;
    assign in_window = below_side ? above : ~above;
    assign again = sampling && kind == WINDOW && !in_window && retry_q && !abort;

    // Report in the sampling cycle
    always_comb begin
        done = 1'b0;
        fail = 1'b0;
        at_end = 1'b0;
        result = kept_next;
        if (busy && abort) begin
            done = 1'b1;
            fail = 1'b1;
        end else if (sampling) begin
            case (kind)
                SINGLE: done = 1'b1;
                TRIAL: begin
                    if (bit_index == 3'd0 && !(range_end && window_q)) begin
                        done = 1'b1;
                        at_end = range_end;
                        if (plus_one_q && !range_end)
                            result = kept_next + 5'd1;
                    end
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
            code <= 5'd0;
            mux_target <= 2'd1;
            cmp_clk <= 1'b0;
            wide_q <= 1'b0;
            sense_q <= 1'b0;
            plus_one_q <= 1'b0;
            window_q <= 1'b0;
            retry_q <= 1'b0;
            swap_q <= 1'b0;
            target_q <= 2'd1;
        end else if (busy && abort) begin
            state <= IDLE;
            cmp_clk <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        wide_q <= wide;
                        sense_q <= sense;
                        plus_one_q <= plus_one;
                        window_q <= window;
                        retry_q <= retry;
                        swap_q <= swap;
                        target_q <= target;
                        count <= 3'd0;
                        state <= SETTLE;
                        if (single) begin
                            kind <= SINGLE;
                            code <= single_code;
                            mux_target <= single_target;
                        end else begin
                            kind <= TRIAL;
                            kept <= 5'd0;
                            bit_index <= wide ? 3'd4 : 3'd3;
                            code <= wide ? 5'd16 : 5'd8;
                            mux_target <= target;
                        end
                    end
                end

                SETTLE: begin
                    if (count == 3'd7) begin
                        cmp_clk <= 1'b1;
                        state <= PULSE;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                default: begin
                    cmp_clk <= 1'b0;
                    count <= 3'd0;
                    state <= IDLE;
                    if (kind == TRIAL) begin
                        kept <= kept_next;
                        if (bit_index != 3'd0) begin
                            code <= kept_next | (5'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                            state <= SETTLE;
                        end else if (range_end && window_q) begin
                            kind <= WINDOW;
                            code <= kept_next;
                            mux_target <= ((kept_next == top_code) ^ sense_q) ? T40 : T60;
                            state <= SETTLE;
                        end
                    end else if (again) begin
                        kind <= TRIAL;
                        kept <= 5'd0;
                        bit_index <= wide_q ? 3'd4 : 3'd3;
                        code <= wide_q ? 5'd16 : 5'd8;
                        mux_target <= target_q;
                        state <= SETTLE;
                    end
                end
            endcase
        end
    end

endmodule
