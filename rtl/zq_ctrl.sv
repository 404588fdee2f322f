// ZQCL and ZQCS

module zq_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       zqcl_start,
    input  logic       zqcs_start,
    input  logic       cancel,
    input  logic [3:0] pcode,
    input  logic [3:0] ncode,

    output logic       search_start,
    output logic       search_single,
    output logic [4:0] search_single_code,
    output logic [1:0] search_single_target,
    output logic       search_sense,
    output logic       search_plus_one,
    output logic       search_abort,
    input  logic [3:0] search_code,
    input  logic       search_done,
    input  logic       search_above,
    input  logic [3:0] search_result,
    input  logic       search_at_end,
    input  logic       search_fail,

    output logic       busy,
    output logic       done,
    output logic [1:0] mux_node,
    output logic [3:0] rep_pcode,
    output logic [3:0] rep_ncode,
    output logic       load,
    output logic [3:0] pcode_new,
    output logic [3:0] ncode_new,
    output logic       set_timeout,
    output logic       set_range
);

    localparam logic [3:0] IDLE = 4'd0, CL_PULL_UP = 4'd1, CL_PULL_DOWN = 4'd2,
                           CS_UP_CODE = 4'd3, CS_UP_NEXT = 4'd4, CS_DOWN_BELOW = 4'd5,
                           CS_DOWN_CODE = 4'd6, CS_WINDOW = 4'd7, FINISH = 4'd8;
    localparam logic [1:0] T40 = 2'd0, T50 = 2'd1, T60 = 2'd2;
    localparam logic [1:0] NODE_ZQ = 2'd0, NODE_NCAL = 2'd1, NODE_NONE = 2'd3;

    // The ZQCL budget ends in abort four clocks early so that the flag and the finish state
    // still land inside 256 clocks.
    localparam logic [7:0] BUDGET_ABORT = 8'd251;

    logic [3:0] state;
    logic       issued;
    logic [7:0] budget;
    logic       zqcl_run;
    logic [3:0] pull_up_code;
    logic       pull_up_end;
    logic       weak_up_code, weak_up_next, weak_down_below;
    logic       up_step, up_raise, down_step, down_raise;
    logic [3:0] up_next, down_below;

    assign busy = (state != IDLE);
    assign up_next = (pcode == 4'd15) ? 4'd15 : pcode + 4'd1;
    assign down_below = (ncode == 4'd0) ? 4'd0 : ncode - 4'd1;

    // Search request for each state
    always_comb begin
        search_start = busy && state != FINISH && !issued && !cancel;
        search_single = 1'b1;
        search_single_code = {1'b0, pcode};
        search_single_target = T50;
        search_sense = 1'b0;
        search_plus_one = 1'b0;
        search_abort = cancel || (zqcl_run && budget >= BUDGET_ABORT);
        mux_node = NODE_NONE;
        rep_pcode = pcode;
        rep_ncode = ncode;
        case (state)
            CL_PULL_UP: begin
                search_single = 1'b0;
                mux_node = NODE_ZQ;
                rep_pcode = search_code;
            end
            CL_PULL_DOWN: begin
                search_single = 1'b0;
                search_sense = 1'b1;
                search_plus_one = 1'b1;
                mux_node = NODE_NCAL;
                rep_pcode = pull_up_code;
                rep_ncode = search_code;
            end
            CS_UP_CODE, CS_UP_NEXT: begin
                search_single_code = {1'b0, (state == CS_UP_NEXT) ? up_next : pcode};
                mux_node = NODE_ZQ;
                rep_pcode = search_code;
            end
            CS_DOWN_BELOW, CS_DOWN_CODE: begin
                search_single_code = {1'b0, (state == CS_DOWN_BELOW) ? down_below : ncode};
                search_sense = 1'b1;
                mux_node = NODE_NCAL;
                rep_ncode = search_code;
            end
            CS_WINDOW: begin
                search_single_target = weak_up_code ? T40 : T60;
                mux_node = NODE_ZQ;
            end
            default: ;
        endcase
    end

    // Steps from the bracket compares
    assign up_step = (weak_up_code == weak_up_next);
    assign up_raise = weak_up_code;
    assign down_step = (weak_down_below == search_above);
    assign down_raise = weak_down_below;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            issued <= 1'b0;
            budget <= 8'd0;
            zqcl_run <= 1'b0;
            pull_up_code <= 4'd0;
            pull_up_end <= 1'b0;
            weak_up_code <= 1'b0;
            weak_up_next <= 1'b0;
            weak_down_below <= 1'b0;
            done <= 1'b0;
            load <= 1'b0;
            pcode_new <= 4'd0;
            ncode_new <= 4'd0;
            set_timeout <= 1'b0;
            set_range <= 1'b0;
        end else begin
            done <= 1'b0;
            load <= 1'b0;
            set_timeout <= 1'b0;
            set_range <= 1'b0;

            if (busy && budget != 8'hFF)
                budget <= budget + 8'd1;

            if (search_start)
                issued <= 1'b1;

            if (cancel && busy) begin
                state <= FINISH;
                issued <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        budget <= 8'd0;
                        issued <= 1'b0;
                        if (zqcl_start) begin
                            state <= CL_PULL_UP;
                            zqcl_run <= 1'b1;
                        end else if (zqcs_start) begin
                            state <= CS_UP_CODE;
                            zqcl_run <= 1'b0;
                        end
                    end

                    // ZQCL pull-up against the external resistor
                    CL_PULL_UP: begin
                        if (search_done) begin
                            issued <= 1'b0;
                            if (search_fail) begin
                                set_timeout <= 1'b1;
                                state <= FINISH;
                            end else begin
                                pull_up_code <= search_result;
                                pull_up_end <= search_at_end;
                                state <= CL_PULL_DOWN;
                            end
                        end
                    end

                    // ZQCL pull-down against the calibrated pull-up
                    CL_PULL_DOWN: begin
                        if (search_done) begin
                            issued <= 1'b0;
                            state <= FINISH;
                            if (search_fail) begin
                                set_timeout <= 1'b1;
                            end else begin
                                load <= 1'b1;
                                pcode_new <= pull_up_code;
                                ncode_new <= search_result;
                                set_range <= pull_up_end || search_at_end;
                            end
                        end
                    end

                    // ZQCS bracket compares, weak meaning below t50 for the pin
                    CS_UP_CODE: begin
                        if (search_done) begin
                            issued <= 1'b0;
                            weak_up_code <= !search_above;
                            state <= CS_UP_NEXT;
                        end
                    end

                    CS_UP_NEXT: begin
                        if (search_done) begin
                            issued <= 1'b0;
                            weak_up_next <= !search_above;
                            state <= CS_DOWN_BELOW;
                        end
                    end

                    // Weak for ncal means above t50
                    CS_DOWN_BELOW: begin
                        if (search_done) begin
                            issued <= 1'b0;
                            weak_down_below <= search_above;
                            state <= CS_DOWN_CODE;
                        end
                    end

                    CS_DOWN_CODE: begin
                        if (search_done) begin
                            issued <= 1'b0;
                            pcode_new <= pcode;
                            ncode_new <= ncode;
                            if (up_step) begin
                                if (up_raise)
                                    pcode_new <= up_next;
                                else
                                    pcode_new <= (pcode == 4'd0) ? 4'd0 : pcode - 4'd1;
                            end
                            if (down_step) begin
                                if (down_raise)
                                    ncode_new <= (ncode == 4'd15) ? 4'd15 : ncode + 4'd1;
                                else
                                    ncode_new <= down_below;
                            end
                            state <= (up_step || down_step) ? CS_WINDOW : FINISH;
                        end
                    end

                    // Pin window before any step
                    CS_WINDOW: begin
                        if (search_done) begin
                            issued <= 1'b0;
                            state <= FINISH;
                            if (weak_up_code ? search_above : !search_above)
                                load <= 1'b1;
                            else
                                set_timeout <= 1'b1;
                        end
                    end

                    default: begin
                        state <= IDLE;
                        done <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
