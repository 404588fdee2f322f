// Level trim

module level_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [3:0]  pcode,

    output logic        search_start,
    output logic        search_wide,
    output logic [1:0]  search_target,
    output logic        search_swap,
    output logic        search_abort,
    input  logic        search_done,
    input  logic [4:0]  search_result,
    input  logic        search_at_end,

    output logic        busy,
    output logic        done,
    output logic [1:0]  step,
    output logic        searching,
    output logic [31:0] word,
    output logic [1:0]  mux_node,
    output logic        tcode_load,
    output logic [4:0]  tcode_new,
    output logic        quad_load,
    output logic [3:0]  quad_new,
    output logic        pair_load,
    output logic [3:0]  pair_new,
    output logic        set_range
);

    localparam logic [2:0] IDLE = 3'd0, LEVEL = 3'd1, FIRST = 3'd2, SECOND = 3'd3,
                           STORE = 3'd4, FINISH = 3'd5;
    localparam logic [1:0] TERMINATION = 2'd0, QUAD = 2'd1, PAIR = 2'd2;
    localparam logic [1:0] T40 = 2'd0, T60 = 2'd2, T80 = 2'd3;
    localparam logic [2:0] LEVEL_CLOCKS = 3'd4;

    // Target shift per half termination step, in quarter codes
    // A termination step moves L0 about 1.6 p-code steps. L1's target sits two thirds of L0's error above
    // 0.6 VDDQ and L2's one third above 0.8 VDDQ, so half a termination step is worth about two quarter codes
    // at L1 and one at L2.
    localparam logic signed [7:0] PAIR_SHIFT = 8'sd2;
    localparam logic signed [7:0] QUAD_SHIFT = 8'sd1;

    logic [2:0] state;
    logic       issued;
    logic [2:0] count;
    logic [4:0] first_code;
    logic [4:0] second_code;
    logic       end_seen;
    logic [5:0] mean;
    logic signed [1:0] term_half;
    logic [5:0] sum;
    logic signed [7:0] target;
    logic [5:0] low_code;
    logic [1:0] quarter;
    logic [5:0] nearest;
    logic signed [5:0] offset;
    logic [3:0] offset_kept;
    logic [3:0] offset_low;
    logic       offset_clamped;

    assign busy = (state != IDLE);
    assign searching = (state == FIRST || state == SECOND);
    assign mux_node = busy ? 2'd2 : 2'd3;
    assign search_abort = cancel;

    // Constant level through the gear
    // Level 0 pulls all six legs down, level 2 the pair and level 1 the quad.
    always_comb begin
        case (step)
            TERMINATION: word = 32'h0000_0000;
            QUAD:        word = 32'hFFFF_FFFF;
            default:     word = 32'h5555_5555;
        endcase
    end

    // Search request
    assign search_start = searching && !issued && !cancel;
    assign search_wide = (step == TERMINATION);
    assign search_swap = (state == SECOND);
    always_comb begin
        case (step)
            TERMINATION: search_target = T40;
            QUAD:        search_target = T80;
            default:     search_target = T60;
        endcase
    end

    // Mean of both swaps, half rounded towards the first
    assign sum = {1'b0, first_code} + {1'b0, second_code};
    assign mean = (sum + {5'd0, first_code > second_code}) >> 1;

    // Level target in quarter codes, moved by L0's half-step residual
    // Where the termination's two swaps add up to an odd number, the kept code leaves L0 about half a step
    // above or below 0.4 VDDQ, and RLM wants L1 and L2 to follow L0.
    always_comb begin
        target = $signed({1'b0, sum, 1'b0}) + ((step == PAIR) ? PAIR_SHIFT : QUAD_SHIFT) * term_half;
        if (target < 8'sd0)
            target = 8'sd0;
    end

    // Nearest code, a tie kept on the ZQ side
    // A tie means that the searches cannot tell the two codes apart, and the ZQ code's level tracks the
    // termination as every other leg does.
    assign low_code = {1'b0, target[6:2]};
    assign quarter = target[1:0];
    always_comb begin
        case (quarter)
            2'd0, 2'd1: nearest = low_code;
            2'd3:       nearest = low_code + 6'd1;
            default:    nearest = ({2'b00, pcode} > low_code) ? low_code + 6'd1 : low_code;
        endcase
    end

    // Offset from pcode, held to -8..7
    assign offset = $signed(nearest) - $signed({2'b00, pcode});
    assign offset_low = offset[3:0];
    always_comb begin
        offset_clamped = 1'b0;
        offset_kept = offset_low;
        if (offset > 6'sd7) begin
            offset_kept = 4'd7;
            offset_clamped = 1'b1;
        end else if (offset < -6'sd8) begin
            offset_kept = 4'b1000;
            offset_clamped = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= TERMINATION;
            issued <= 1'b0;
            count <= 3'd0;
            first_code <= 5'd0;
            second_code <= 5'd0;
            term_half <= 2'sd0;
            end_seen <= 1'b0;
            done <= 1'b0;
            tcode_load <= 1'b0;
            tcode_new <= 5'd0;
            quad_load <= 1'b0;
            quad_new <= 4'd0;
            pair_load <= 1'b0;
            pair_new <= 4'd0;
            set_range <= 1'b0;
        end else begin
            done <= 1'b0;
            tcode_load <= 1'b0;
            quad_load <= 1'b0;
            pair_load <= 1'b0;
            set_range <= 1'b0;

            if (search_start)
                issued <= 1'b1;

            if (cancel && busy) begin
                state <= FINISH;
                issued <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        issued <= 1'b0;
                        if (start) begin
                            step <= TERMINATION;
                            count <= 3'd0;
                            state <= LEVEL;
                        end
                    end

                    // Let the level reach the pad
                    LEVEL: begin
                        if (count == LEVEL_CLOCKS - 3'd1) begin
                            end_seen <= 1'b0;
                            state <= FIRST;
                        end else begin
                            count <= count + 3'd1;
                        end
                    end

                    FIRST: begin
                        if (search_done) begin
                            issued <= 1'b0;
                            first_code <= search_result;
                            end_seen <= search_at_end;
                            state <= SECOND;
                        end
                    end

                    SECOND: begin
                        if (search_done) begin
                            issued <= 1'b0;
                            second_code <= search_result;
                            end_seen <= end_seen || search_at_end;
                            state <= STORE;
                        end
                    end

                    // Keep the mean, p-codes as offsets
                    STORE: begin
                        case (step)
                            TERMINATION: begin
                                tcode_load <= 1'b1;
                                tcode_new <= mean[4:0];
                                term_half <= !sum[0] ? 2'sd0 : (first_code > second_code) ? 2'sd1 : -2'sd1;
                                set_range <= end_seen;
                            end
                            QUAD: begin
                                quad_load <= 1'b1;
                                quad_new <= offset_kept;
                                set_range <= end_seen || offset_clamped;
                            end
                            default: begin
                                pair_load <= 1'b1;
                                pair_new <= offset_kept;
                                set_range <= end_seen || offset_clamped;
                            end
                        endcase
                        count <= 3'd0;
                        if (step == PAIR) begin
                            state <= FINISH;
                        end else begin
                            step <= step + 2'd1;
                            state <= LEVEL;
                        end
                    end

                    default: begin
                        state <= IDLE;
                        step <= TERMINATION;
                        done <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
