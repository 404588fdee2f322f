// Register block

module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    input  logic       zq_load,
    input  logic [3:0] pcode_new,
    input  logic [3:0] ncode_new,
    input  logic       tcode_load,
    input  logic [4:0] tcode_new,
    input  logic       quad_load,
    input  logic [3:0] quad_new,
    input  logic       pair_load,
    input  logic [3:0] pair_new,
    input  logic       vref_h_load,
    input  logic       vref_m_load,
    input  logic       vref_l_load,
    input  logic [3:0] vref_new,
    input  logic       dly_load,
    input  logic [6:0] dly_new,
    input  logic       slip_load,
    input  logic [3:0] slip_new,
    input  logic       ocode_h_load,
    input  logic       ocode_m_load,
    input  logic       ocode_l_load,
    input  logic [4:0] ocode_rise_new,
    input  logic [4:0] ocode_fall_new,

    input  logic       clear_status,
    input  logic       set_cal_done,
    input  logic       set_train_done,
    input  logic       set_timeout,
    input  logic       set_range,
    input  logic       set_train_flag,
    input  logic       set_offset_range,

    output logic [3:0] pcode,
    output logic [3:0] ncode,
    output logic [3:0] quad_offset,
    output logic [3:0] pair_offset,
    output logic [4:0] tcode,
    output logic [3:0] vref_h,
    output logic [3:0] vref_m,
    output logic [3:0] vref_l,
    output logic [6:0] dly_code,
    output logic [3:0] slip,
    output logic [7:0] settle,
    output logic [4:0] ocode_rh,
    output logic [4:0] ocode_rm,
    output logic [4:0] ocode_rl,
    output logic [4:0] ocode_fh,
    output logic [4:0] ocode_fm,
    output logic [4:0] ocode_fl,
    output logic       cal_done,
    output logic       train_done,
    output logic       timeout_flag,
    output logic       range_flag,
    output logic       train_flag,
    output logic       offset_range_flag,
    output logic       run_cal,
    output logic       run_zqcs
);

    localparam logic [7:0] STATUS = 8'h00, ZQ = 8'h01, OFFSETS = 8'h02, TERM = 8'h03,
                           VREF_HM = 8'h04, VREF_L_SLIP = 8'h05, DELAY = 8'h06,
                           SETTLE = 8'h07, CONTROL = 8'h08, OCODE_RH = 8'h09, OCODE_RM = 8'h0A,
                           OCODE_RL = 8'h0B, OCODE_FH = 8'h0C, OCODE_FM = 8'h0D, OCODE_FL = 8'h0E;
    localparam logic [4:0] OCODE_MIDDLE = 5'd16;

    logic write_status, write_zq, write_offsets, write_term, write_vref_hm;
    logic write_vref_l, write_delay, write_settle, write_control;
    logic write_ocode_rh, write_ocode_rm, write_ocode_rl, write_ocode_fh, write_ocode_fm, write_ocode_fl;

    assign write_status = reg_we && reg_addr == STATUS;
    assign write_zq = reg_we && reg_addr == ZQ;
    assign write_offsets = reg_we && reg_addr == OFFSETS;
    assign write_term = reg_we && reg_addr == TERM;
    assign write_vref_hm = reg_we && reg_addr == VREF_HM;
    assign write_vref_l = reg_we && reg_addr == VREF_L_SLIP;
    assign write_delay = reg_we && reg_addr == DELAY;
    assign write_settle = reg_we && reg_addr == SETTLE;
    assign write_control = reg_we && reg_addr == CONTROL;
    assign write_ocode_rh = reg_we && reg_addr == OCODE_RH;
    assign write_ocode_rm = reg_we && reg_addr == OCODE_RM;
    assign write_ocode_rl = reg_we && reg_addr == OCODE_RL;
    assign write_ocode_fh = reg_we && reg_addr == OCODE_FH;
    assign write_ocode_fm = reg_we && reg_addr == OCODE_FM;
    assign write_ocode_fl = reg_we && reg_addr == OCODE_FL;

    // Codes, host writes first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pcode <= 4'd8;
            ncode <= 4'd8;
            quad_offset <= 4'd0;
            pair_offset <= 4'd0;
            tcode <= 5'd16;
            vref_h <= 4'd8;
            vref_m <= 4'd8;
            vref_l <= 4'd8;
            dly_code <= 7'd64;
            slip <= 4'd0;
            settle <= 8'd6;
        end else begin
            if (write_zq) begin
                pcode <= reg_wdata[3:0];
                ncode <= reg_wdata[7:4];
            end else if (zq_load) begin
                pcode <= pcode_new;
                ncode <= ncode_new;
            end

            if (write_offsets) begin
                quad_offset <= reg_wdata[3:0];
                pair_offset <= reg_wdata[7:4];
            end else begin
                if (quad_load)
                    quad_offset <= quad_new;
                if (pair_load)
                    pair_offset <= pair_new;
            end

            if (write_term)
                tcode <= reg_wdata[4:0];
            else if (tcode_load)
                tcode <= tcode_new;

            if (write_vref_hm) begin
                vref_h <= reg_wdata[3:0];
                vref_m <= reg_wdata[7:4];
            end else begin
                if (vref_h_load)
                    vref_h <= vref_new;
                if (vref_m_load)
                    vref_m <= vref_new;
            end

            if (write_vref_l) begin
                vref_l <= reg_wdata[3:0];
                slip <= reg_wdata[7:4];
            end else begin
                if (vref_l_load)
                    vref_l <= vref_new;
                if (slip_load)
                    slip <= slip_new;
            end

            if (write_delay)
                dly_code <= reg_wdata[6:0];
            else if (dly_load)
                dly_code <= dly_new;

            if (write_settle)
                settle <= reg_wdata;
        end
    end

    // Slicer offset trim codes, host writes first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ocode_rh <= OCODE_MIDDLE;
            ocode_rm <= OCODE_MIDDLE;
            ocode_rl <= OCODE_MIDDLE;
            ocode_fh <= OCODE_MIDDLE;
            ocode_fm <= OCODE_MIDDLE;
            ocode_fl <= OCODE_MIDDLE;
        end else begin
            if (write_ocode_rh)
                ocode_rh <= reg_wdata[4:0];
            else if (ocode_h_load)
                ocode_rh <= ocode_rise_new;

            if (write_ocode_fh)
                ocode_fh <= reg_wdata[4:0];
            else if (ocode_h_load)
                ocode_fh <= ocode_fall_new;

            if (write_ocode_rm)
                ocode_rm <= reg_wdata[4:0];
            else if (ocode_m_load)
                ocode_rm <= ocode_rise_new;

            if (write_ocode_fm)
                ocode_fm <= reg_wdata[4:0];
            else if (ocode_m_load)
                ocode_fm <= ocode_fall_new;

            if (write_ocode_rl)
                ocode_rl <= reg_wdata[4:0];
            else if (ocode_l_load)
                ocode_rl <= ocode_rise_new;

            if (write_ocode_fl)
                ocode_fl <= reg_wdata[4:0];
            else if (ocode_l_load)
                ocode_fl <= ocode_fall_new;
        end
    end

    // Status, flags cleared by writing 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_done <= 1'b0;
            train_done <= 1'b0;
            timeout_flag <= 1'b0;
            range_flag <= 1'b0;
            train_flag <= 1'b0;
            offset_range_flag <= 1'b0;
        end else if (clear_status) begin
            cal_done <= 1'b0;
            train_done <= 1'b0;
            timeout_flag <= 1'b0;
            range_flag <= 1'b0;
            train_flag <= 1'b0;
            offset_range_flag <= 1'b0;
        end else begin
            if (set_cal_done)
                cal_done <= 1'b1;
            if (set_train_done)
                train_done <= 1'b1;

            if (set_timeout)
                timeout_flag <= 1'b1;
            else if (write_status && reg_wdata[2])
                timeout_flag <= 1'b0;

            if (set_range)
                range_flag <= 1'b1;
            else if (write_status && reg_wdata[3])
                range_flag <= 1'b0;

            if (set_train_flag)
                train_flag <= 1'b1;
            else if (write_status && reg_wdata[4])
                train_flag <= 1'b0;

            if (set_offset_range)
                offset_range_flag <= 1'b1;
            else if (write_status && reg_wdata[5])
                offset_range_flag <= 1'b0;
        end
    end

    // Control pulses
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_cal <= 1'b0;
            run_zqcs <= 1'b0;
        end else begin
            run_cal <= write_control && reg_wdata[0];
            run_zqcs <= write_control && reg_wdata[1];
        end
    end

    // Read back
    always_comb begin
        case (reg_addr)
            STATUS:      reg_rdata = {2'd0, offset_range_flag, train_flag, range_flag, timeout_flag, train_done,
                                      cal_done};
            ZQ:          reg_rdata = {ncode, pcode};
            OFFSETS:     reg_rdata = {pair_offset, quad_offset};
            TERM:        reg_rdata = {3'd0, tcode};
            VREF_HM:     reg_rdata = {vref_m, vref_h};
            VREF_L_SLIP: reg_rdata = {slip, vref_l};
            DELAY:       reg_rdata = {1'b0, dly_code};
            SETTLE:      reg_rdata = settle;
            OCODE_RH:    reg_rdata = {3'd0, ocode_rh};
            OCODE_RM:    reg_rdata = {3'd0, ocode_rm};
            OCODE_RL:    reg_rdata = {3'd0, ocode_rl};
            OCODE_FH:    reg_rdata = {3'd0, ocode_fh};
            OCODE_FM:    reg_rdata = {3'd0, ocode_fm};
            OCODE_FL:    reg_rdata = {3'd0, ocode_fl};
            default:     reg_rdata = 8'd0;
        endcase
    end

endmodule
