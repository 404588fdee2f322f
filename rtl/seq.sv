// Lane sequencer

module seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake_req,
    input  logic       zqcs_req,
    input  logic       run_cal,
    input  logic [7:0] settle,
    input  logic       tx_valid,
    input  logic       zq_busy,
    input  logic       zq_done,
    input  logic       trim_done,
    input  logic       train_done,

    output logic [3:0] state,
    output logic       zqcl_start,
    output logic       zqcs_start,
    output logic       trim_start,
    output logic       train_start,
    output logic       cancel,
    output logic       drv_en,
    output logic       rx_en,
    output logic       vref_en,
    output logic [1:0] lane_source,
    output logic       tx_ready,
    output logic [1:0] dqs_word,
    output logic       gate_word,
    output logic       clear_status,
    output logic       set_cal_done,
    output logic       set_train_done,
    output logic       set_timeout
);

    localparam logic [3:0] RESET = 4'd0, ZQCL = 4'd1, TRIM = 4'd2, TRAIN = 4'd3, IDLE = 4'd4,
                           WAKE = 4'd5, PREAMBLE = 4'd6, MISSION = 4'd7, DRAIN = 4'd8;
    localparam logic [1:0] SOURCE_IDLE = 2'd0, SOURCE_HOST = 2'd1, SOURCE_TRIM = 2'd2,
                           SOURCE_TRAIN = 2'd3;
    localparam logic [1:0] STROBE_IDLE = 2'd0, STROBE_PREAMBLE = 2'd1, STROBE_TOGGLE = 2'd2;

    // Time-outs in word clocks
    // ZQCL ends on its own 256-clock budget, so its limit only catches a stuck engine. Training
    // with no decision word back waits out every collect and takes about 19000 clocks, so its
    // limit lies above that. Mission mode counts from the fall of wake_req and drains at its limit
    // even while words keep coming.
    localparam logic [15:0] ZQCL_LIMIT = 16'd320;
    localparam logic [15:0] TRIM_LIMIT = 16'd1024;
    localparam logic [15:0] TRAIN_LIMIT = 16'd24576;
    localparam logic [15:0] MISSION_LIMIT = 16'd256;
    localparam logic [15:0] DRAIN_CLOCKS = 16'd3;
    localparam logic [15:0] RESET_CLOCKS = 16'd2;

    logic [15:0] count;
    logic        started;
    logic        limit_hit;
    logic [15:0] limit;

    always_comb begin
        case (state)
            RESET:   limit = RESET_CLOCKS - 16'd1;
            ZQCL:    limit = ZQCL_LIMIT - 16'd1;
            TRIM:    limit = TRIM_LIMIT - 16'd1;
            TRAIN:   limit = TRAIN_LIMIT - 16'd1;
            WAKE:    limit = {8'd0, settle} - 16'd1;
            MISSION: limit = MISSION_LIMIT - 16'd1;
            DRAIN:   limit = DRAIN_CLOCKS - 16'd1;
            default: limit = 16'hFFFF;
        endcase
    end
    assign limit_hit = (count == limit);

    // Lane source and strobe by state
    assign tx_ready = (state == PREAMBLE || state == MISSION);
    assign gate_word = (state == PREAMBLE || state == MISSION || state == DRAIN);

    always_comb begin
        case (state)
            TRIM:     lane_source = SOURCE_TRIM;
            TRAIN:    lane_source = SOURCE_TRAIN;
            PREAMBLE: lane_source = SOURCE_HOST;
            MISSION:  lane_source = SOURCE_HOST;
            default:  lane_source = SOURCE_IDLE;
        endcase

        case (state)
            PREAMBLE:         dqs_word = STROBE_PREAMBLE;
            MISSION, DRAIN:   dqs_word = STROBE_TOGGLE;
            default:          dqs_word = STROBE_IDLE;
        endcase
    end

    // Status pulses on the edge that changes state
    assign set_cal_done = (state == TRIM) && trim_done;
    assign set_train_done = (state == TRAIN) && train_done;
    assign clear_status = (state == IDLE || state == WAKE || state == MISSION) && run_cal;
    assign cancel = (state == ZQCL || state == TRIM || state == TRAIN) && limit_hit
                    && !(state == ZQCL && zq_done && started)
                    && !(state == TRIM && trim_done) && !(state == TRAIN && train_done);
    assign set_timeout = cancel || (state == MISSION && !wake_req && tx_valid && limit_hit);

    // Start pulses once per state
    assign zqcl_start = (state == ZQCL) && !started && !zq_busy;
    assign trim_start = (state == TRIM) && !started;
    assign train_start = (state == TRAIN) && !started;
    assign zqcs_start = (state == IDLE || state == MISSION) && zqcs_req && !zq_busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            count <= 16'd0;
            started <= 1'b0;
            vref_en <= 1'b0;
            drv_en <= 1'b0;
            rx_en <= 1'b0;
        end else begin
            vref_en <= 1'b1;

            if (count != 16'hFFFF)
                count <= count + 16'd1;
            if (zqcl_start || trim_start || train_start)
                started <= 1'b1;

            case (state)
                RESET: begin
                    if (limit_hit)
                        go(ZQCL);
                end

                // Calibration and training run to their end even if wake_req rises meanwhile,
                // and the lane then wakes, so a wake never leaves training half done.
                ZQCL: begin
                    if ((zq_done && started) || limit_hit)
                        go(TRIM);
                end

                TRIM: begin
                    if (trim_done || limit_hit)
                        go(TRAIN);
                end

                TRAIN: begin
                    if (train_done || limit_hit)
                        go(wake_req ? WAKE : IDLE);
                end

                IDLE: begin
                    if (run_cal)
                        go(ZQCL);
                    else if (wake_req)
                        go(settle == 8'd0 ? PREAMBLE : WAKE);
                end

                WAKE: begin
                    if (run_cal)
                        go(ZQCL);
                    else if (limit_hit)
                        go(PREAMBLE);
                end

                PREAMBLE: go(MISSION);

                // Stay while wake_req holds, leave between bursts
                MISSION: begin
                    if (wake_req)
                        count <= 16'd0;
                    if (run_cal)
                        go(ZQCL);
                    else if (!wake_req && (!tx_valid || limit_hit))
                        go(DRAIN);
                end

                DRAIN: begin
                    if (limit_hit)
                        go(IDLE);
                end

                default: go(IDLE);
            endcase
        end
    end

    // Enter a state, with the pre-driver and receiver enables registered for it
    task automatic go(input logic [3:0] next);
        state <= next;
        count <= 16'd0;
        started <= 1'b0;
        drv_en <= (next != RESET && next != ZQCL && next != IDLE);
        rx_en <= (next != RESET && next != ZQCL && next != IDLE);
    endtask

endmodule
