// Reset test of plaq_ctrl

`timescale 1ps/1ps

module reset_tb;

    localparam int CLOCKS = 600;
    localparam int WAKE_CLOCK = 200;

    logic        clk = 1'b0;
    logic        clk2 = 1'b0;
    logic        rst_n = 1'b1;
    logic        wake_req = 1'b0;
    logic        zqcs_req = 1'b0;
    logic [31:0] tx_word = 32'h1234_5678;
    logic        tx_valid = 1'b0;
    logic [7:0]  reg_addr = 8'h00;
    logic [7:0]  reg_wdata = 8'h00;
    logic        reg_we = 1'b0;
    logic        cmp_out = 1'b0;
    logic        rx_valid = 1'b0;
    logic [15:0] rx_h = 16'h0000;
    logic [15:0] rx_m = 16'h0000;
    logic [15:0] rx_l = 16'h0000;

    logic        tx_ready;
    logic [7:0]  reg_rdata;
    logic        cmp_clk, zq_en, mux_swap;
    logic [1:0]  mux_node, mux_target;
    logic [3:0]  rep_pcode, rep_ncode, pcode, pcode_quad, pcode_pair, ncode;
    logic [4:0]  tcode;
    logic [3:0]  vref_h, vref_m, vref_l, slip;
    logic [6:0]  dly_code;
    logic        drv_en, oe, rx_en, dq_term_en, vref_en, clk_gate, tie_h, tie_m, tie_l;
    logic [4:0]  ocode_rh, ocode_rm, ocode_rl, ocode_fh, ocode_fm, ocode_fl;
    logic [1:0]  dqs_mode;
    logic [7:0]  plane_msb, plane_lsb;
    logic [3:0]  state;
    logic        timeout_flag, range_flag, train_flag, cal_done, train_done;

    plaq_ctrl dut (.*);

    // Clocks with coinciding rising edges
    always begin
        clk = 1'b1;
        clk2 = 1'b1;
        #2500 clk2 = 1'b0;
        #2500 clk = 1'b0;
        clk2 = 1'b1;
        #2500 clk2 = 1'b0;
        #2500;
    end

    // Outputs checked for X or Z
    localparam int OUTPUTS = 43;
    string names [OUTPUTS] = '{
        "tx_ready", "reg_rdata", "cmp_clk", "zq_en", "mux_node", "mux_target", "mux_swap",
        "rep_pcode", "rep_ncode", "pcode", "pcode_quad", "pcode_pair", "ncode", "tcode",
        "vref_h", "vref_m", "vref_l", "dly_code", "slip", "drv_en", "rx_en", "vref_en",
        "dqs_mode", "clk_gate", "plane_msb", "plane_lsb", "state", "timeout_flag",
        "range_flag", "train_flag", "cal_done", "train_done", "oe", "dq_term_en", "tie_h",
        "tie_m", "tie_l", "ocode_rh", "ocode_rm", "ocode_rl", "ocode_fh", "ocode_fm", "ocode_fl"};
    bit unknown [OUTPUTS];
    logic [OUTPUTS-1:0] bad;

    always_comb begin
        bad[0] = $isunknown(tx_ready);
        bad[1] = $isunknown(reg_rdata);
        bad[2] = $isunknown(cmp_clk);
        bad[3] = $isunknown(zq_en);
        bad[4] = $isunknown(mux_node);
        bad[5] = $isunknown(mux_target);
        bad[6] = $isunknown(mux_swap);
        bad[7] = $isunknown(rep_pcode);
        bad[8] = $isunknown(rep_ncode);
        bad[9] = $isunknown(pcode);
        bad[10] = $isunknown(pcode_quad);
        bad[11] = $isunknown(pcode_pair);
        bad[12] = $isunknown(ncode);
        bad[13] = $isunknown(tcode);
        bad[14] = $isunknown(vref_h);
        bad[15] = $isunknown(vref_m);
        bad[16] = $isunknown(vref_l);
        bad[17] = $isunknown(dly_code);
        bad[18] = $isunknown(slip);
        bad[19] = $isunknown(drv_en);
        bad[20] = $isunknown(rx_en);
        bad[21] = $isunknown(vref_en);
        bad[22] = $isunknown(dqs_mode);
        bad[23] = $isunknown(clk_gate);
        bad[24] = $isunknown(plane_msb);
        bad[25] = $isunknown(plane_lsb);
        bad[26] = $isunknown(state);
        bad[27] = $isunknown(timeout_flag);
        bad[28] = $isunknown(range_flag);
        bad[29] = $isunknown(train_flag);
        bad[30] = $isunknown(cal_done);
        bad[31] = $isunknown(train_done);
        bad[32] = $isunknown(oe);
        bad[33] = $isunknown(dq_term_en);
        bad[34] = $isunknown(tie_h);
        bad[35] = $isunknown(tie_m);
        bad[36] = $isunknown(tie_l);
        bad[37] = $isunknown(ocode_rh);
        bad[38] = $isunknown(ocode_rm);
        bad[39] = $isunknown(ocode_rl);
        bad[40] = $isunknown(ocode_fh);
        bad[41] = $isunknown(ocode_fm);
        bad[42] = $isunknown(ocode_fl);
    end

    // Sample every 500 ps from 1 ps after the assertion of reset
    // The 1 ps keeps the first sample out of the time step in which reset falls.
    initial begin
        #1000 rst_n = 1'b0;
        #1;
        forever begin
            for (int i = 0; i < OUTPUTS; i++)
                if (bad[i])
                    unknown[i] = 1'b1;
            #500;
        end
    end

    // Every register address read back once per clock
    always @(posedge clk)
        reg_addr <= (reg_addr == 8'h0E) ? 8'h00 : reg_addr + 8'h01;

    // Comparator and decision words from a fixed LFSR, never unknown
    logic [15:0] lfsr = 16'hACE1;
    always @(posedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cmp_out <= lfsr[0];
        rx_valid <= lfsr[3] & lfsr[5];
        rx_h <= lfsr;
        rx_m <= {lfsr[7:0], lfsr[15:8]};
        rx_l <= ~lfsr;
    end

    initial begin
        int count;
        $display("reset_tb: reset asserted at 1 ns, released after 10 clocks");
        repeat (11) @(posedge clk);
        #1000 rst_n = 1'b1;
        $display("reset_tb: running %0d clocks, wake_req rises at clock %0d", CLOCKS, WAKE_CLOCK);
        repeat (WAKE_CLOCK) @(posedge clk);
        wake_req = 1'b1;
        tx_valid = 1'b1;
        repeat (CLOCKS - WAKE_CLOCK) @(posedge clk);
        count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i]) begin
                count++;
                $display("unknown output: %s", names[i]);
            end
        $display("final state = %0d", state);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
