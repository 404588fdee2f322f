// Controller testbench on the behavioural lane

`timescale 1ps/1ps

module ctrl_tb;

    logic        clk = 1'b0;
    logic        clk2 = 1'b0;
    logic        rst_n = 1'b1;
    logic        wake_req = 1'b0;
    logic        zqcs_req = 1'b0;
    logic [31:0] tx_word = 32'hAAAA_AAAA;
    logic        tx_valid = 1'b0;
    logic [7:0]  reg_addr = 8'h00;
    logic [7:0]  reg_wdata = 8'h00;
    logic        reg_we = 1'b0;
    logic        cmp_out;
    logic        rx_valid;
    logic [15:0] rx_h, rx_m, rx_l;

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

    lane_stub lane (
        .clk(clk), .clk2(clk2), .cmp_clk(cmp_clk), .zq_en(zq_en), .mux_node(mux_node),
        .mux_target(mux_target), .mux_swap(mux_swap), .rep_pcode(rep_pcode),
        .rep_ncode(rep_ncode), .pcode_quad(pcode_quad), .pcode_pair(pcode_pair), .tcode(tcode),
        .vref_h(vref_h), .vref_m(vref_m), .vref_l(vref_l), .dly_code(dly_code),
        .dqs_mode(dqs_mode), .oe(oe), .tie_h(tie_h), .tie_m(tie_m), .tie_l(tie_l),
        .ocode_rh(ocode_rh), .ocode_rm(ocode_rm), .ocode_rl(ocode_rl), .ocode_fh(ocode_fh),
        .ocode_fm(ocode_fm), .ocode_fl(ocode_fl),
        .plane_msb(plane_msb), .plane_lsb(plane_lsb), .cmp_out(cmp_out),
        .rx_valid(rx_valid), .rx_h(rx_h), .rx_m(rx_m), .rx_l(rx_l)
    );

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

    int clock = 0;
    always @(posedge clk)
        clock <= clock + 1;

    // Clocks spent in each sequencer state and with zq_en high
    int state_start;
    int zq_start;
    int last_zq_clocks;
    logic [3:0] state_seen = 4'd0;
    logic zq_seen = 1'b0;

    always @(posedge clk) begin
        if (state !== state_seen) begin
            $display("clock %0d: state %0d -> %0d after %0d clocks", clock, state_seen, state,
                     clock - state_start);
            state_seen <= state;
            state_start <= clock;
        end
        if (zq_en && !zq_seen)
            zq_start <= clock;
        if (!zq_en && zq_seen) begin
            last_zq_clocks <= clock - zq_start;
            $display("clock %0d: zq_en high for %0d clocks", clock, clock - zq_start);
        end
        zq_seen <= zq_en;
    end

    function automatic int signed_offset(input logic [3:0] value);
        return value[3] ? int'(value) - 16 : int'(value);
    endfunction

    task automatic show(input string name);
        $display("%s: pcode=%0d ncode=%0d tcode=%0d quad_offset=%0d pair_offset=%0d pcode_quad=%0d pcode_pair=%0d vref_h=%0d vref_m=%0d vref_l=%0d dly_code=%0d slip=%0d timeout=%0d range=%0d train_flag=%0d cal_done=%0d train_done=%0d state=%0d ocode_rh=%0d ocode_rm=%0d ocode_rl=%0d ocode_fh=%0d ocode_fm=%0d ocode_fl=%0d offset_range=%0d",
                 name, pcode, ncode, tcode, signed_offset(dut.quad_offset),
                 signed_offset(dut.pair_offset), pcode_quad, pcode_pair, vref_h, vref_m, vref_l,
                 dly_code, slip, timeout_flag, range_flag, train_flag, cal_done, train_done,
                 state, ocode_rh, ocode_rm, ocode_rl, ocode_fh, ocode_fm, ocode_fl,
                 dut.offset_range_flag);
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit);
        int begin_clock;
        begin_clock = clock;
        while (state !== wanted) begin
            @(posedge clk);
            if (clock - begin_clock > limit) begin
                $display("time-out waiting for state %0d", wanted);
                $finish;
            end
        end
        #1;
    endtask

    task automatic rerun(input string name);
        write_register(8'h08, 8'h01);
        wait (state !== 4'd4);
        wait_state(4'd4, 20000);
        show(name);
    endtask

    task automatic write_register(input logic [7:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk);
        reg_we = 1'b0;
    endtask

    // Count clocks from a ZQCS request to zq_en falling
    task automatic zqcs(input string name);
        int begin_clock;
        @(negedge clk);
        zqcs_req = 1'b1;
        begin_clock = clock;
        @(posedge clk);
        #1 zqcs_req = 1'b0;
        wait (zq_en === 1'b0);
        #1;
        $display("%s_clocks = %0d", name, clock - begin_clock);
        show(name);
    endtask

    // Words checked at the DRAM side
    logic [31:0] sent [$];
    int words_right = 0;
    int words_wrong = 0;
    int first_right_clock = -1;
    bit checking = 1'b0;

    function automatic logic [31:0] levels_to_gray(input logic [15:0] h, input logic [15:0] m,
                                                   input logic [15:0] l);
        logic [31:0] gray;
        for (int k = 0; k < 16; k++) begin
            case ({h[k], m[k], l[k]})
                3'b000: gray[2 * k +: 2] = 2'b00;
                3'b001: gray[2 * k +: 2] = 2'b01;
                3'b011: gray[2 * k +: 2] = 2'b11;
                3'b111: gray[2 * k +: 2] = 2'b10;
                default: gray[2 * k +: 2] = 2'bxx;
            endcase
        end
        return gray;
    endfunction

    always @(posedge clk) begin
        if (checking && rx_valid && sent.size() > 0) begin
            if (levels_to_gray(rx_h, rx_m, rx_l) === sent[0]) begin
                words_right++;
                if (first_right_clock < 0)
                    first_right_clock = clock;
            end else begin
                words_wrong++;
            end
            void'(sent.pop_front());
        end
    end

    initial begin
        int wake_clock;
        int begin_clock;
        logic [31:0] pattern;

        #1000 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #1000 rst_n = 1'b1;
        $display("ctrl_tb: reset released at clock %0d", clock);

        // Sequence after reset
        wait_state(4'd4, 20000);
        show("startup");

        // Register read-back and a code override
        for (int address = 0; address < 15; address++) begin
            @(negedge clk);
            reg_addr = 8'(address);
            #1 $display("register_%0d = %0d", address, reg_rdata);
        end
        write_register(8'h06, 8'h40);
        $display("override_dly_code = %0d", dly_code);
        write_register(8'h06, 8'd83);
        write_register(8'h0D, 8'd7);
        $display("override_ocode_fm = %0d", ocode_fm);
        write_register(8'h0D, 8'd13);

        // ZQCS with nothing drifted, then with the pull-up weaker by one code
        zqcs("zqcs_hold");
        lane.zq_cross_p = 7.5;
        zqcs("zqcs_step");
        lane.zq_cross_p = 6.5;
        zqcs("zqcs_back");

        // Wake from idle and write 40 words
        repeat (5) @(posedge clk);
        @(negedge clk);
        wake_req = 1'b1;
        wake_clock = clock;
        checking = 1'b1;
        pattern = 32'h600D_CAFE;
        while (sent.size() + words_right + words_wrong < 40) begin
            @(negedge clk);
            tx_valid = 1'b1;
            pattern = pattern * 32'd1664525 + 32'd1013904223;
            tx_word = pattern;
            @(posedge clk);
            if (tx_ready)
                sent.push_back(tx_word);
        end
        @(negedge clk);
        tx_valid = 1'b0;
        wake_req = 1'b0;
        repeat (20) @(posedge clk);
        checking = 1'b0;
        $display("wake_clocks = %0d", first_right_clock - wake_clock);
        $display("mission_words_right = %0d", words_right);
        $display("mission_words_wrong = %0d", words_wrong + sent.size());
        sent.delete();
        wait_state(4'd4, 100);

        // Open reference after ZQCL, then ZQCS
        lane.open_ref = 1'b1;
        zqcs("zqcs_open");
        lane.open_ref = 1'b0;
        write_register(8'h00, 8'h04);

        // Wake requested during a second training run
        write_register(8'h08, 8'h01);
        wait_state(4'd3, 2000);
        repeat (300) @(posedge clk);
        wake_req = 1'b1;
        wait_state(4'd7, 20000);
        show("wake_in_training");
        wake_req = 1'b0;
        wait_state(4'd4, 400);

        // ZQCL with the reference open, then shorted
        lane.open_ref = 1'b1;
        write_register(8'h08, 8'h01);
        wait_state(4'd1, 20);
        begin_clock = clock;
        wait_state(4'd2, 2000);
        $display("zqcl_open_clocks = %0d", clock - begin_clock);
        wait_state(4'd4, 20000);
        show("open");
        lane.open_ref = 1'b0;
        lane.short_ref = 1'b1;
        rerun("short");
        lane.short_ref = 1'b0;

        // Pull-up crossing past the weak end, inside the window
        lane.zq_cross_p = -1.0;
        write_register(8'h08, 8'h01);
        wait_state(4'd1, 20);
        begin_clock = clock;
        wait_state(4'd2, 2000);
        $display("zqcl_end_clocks = %0d", clock - begin_clock);
        wait_state(4'd4, 20000);
        show("past_end");
        lane.zq_cross_p = 6.5;

        // Comparator offset at t80 reversed, so the two quad searches come in the other order
        lane.offset_mv[3] = 6.0;
        rerun("trim_reverse");
        lane.offset_mv[3] = -6.0;

        // Termination swaps on codes 13 and 14, so L0 lies half a step low
        lane.term_cross = 13.9;
        rerun("trim_term_half");
        lane.term_cross = 13.4;

        // Low slicer misreading the first symbol after idle at its starting code
        lane.first_low_limit = 11;
        rerun("idle_isi");
        lane.first_low_limit = 0;

        // Middle-slicer window opening just before code 0, and two complete runs
        lane.strobe_offset = 2.26;
        rerun("early_window");
        lane.strobe_offset = 2.8;
        rerun("late_window");
        lane.strobe_offset = 2.3;
        lane.delay_step = 1.0 / 128.0;
        rerun("short_line");
        lane.delay_step = 1.85 / 128.0;

        // No eye at any delay code
        lane.eye_open = 0.9;
        lane.eye_close = 0.1;
        rerun("closed_eye");
        lane.eye_open = 0.25;
        lane.eye_close = 0.75;

        // Slicer offsets past the top and the bottom, and between codes 0 and 1
        lane.trip = '{40.0, 0.5, 14.5, -1.0, 13.1, 30.5};
        rerun("offset_ends");
        write_register(8'h00, 8'h20);
        show("offset_flag_cleared");

        // No decision words while the pin is released: flag, trim codes kept
        lane.trip = '{11.8, 18.5, 14.5, 22.4, 13.1, 16.9};
        lane.offset_mute = 1'b1;
        rerun("offset_mute");
        lane.offset_mute = 1'b0;

        // No decision words at all: training runs every sweep to its end within the sequencer's limit
        lane.mute = 1'b1;
        write_register(8'h08, 8'h01);
        wait_state(4'd3, 2000);
        begin_clock = clock;
        wait_state(4'd4, 30000);
        $display("mute_train_clocks = %0d", clock - begin_clock);
        show("mute");
        lane.mute = 1'b0;
        $display("ctrl_tb done");
        $finish;
    end

    // Clocks of the startup sequence
    initial begin
        int begin_clock;
        wait (rst_n == 1'b0);
        wait (rst_n == 1'b1);
        wait (state == 4'd1);
        begin_clock = clock;
        wait (state == 4'd2);
        $display("zqcl_clocks = %0d", clock - begin_clock);
        begin_clock = clock;
        wait (state == 4'd3);
        $display("trim_clocks = %0d", clock - begin_clock);
        begin_clock = clock;
        wait (state == 4'd4);
        $display("train_clocks = %0d", clock - begin_clock);
    end

    // Clocks of the first slicer offset search, from the start of training until the legs drive again
    initial begin
        int begin_clock;
        wait (state == 4'd3);
        begin_clock = clock;
        wait (oe === 1'b0);
        wait (oe === 1'b1);
        $display("offset_clocks = %0d", clock - begin_clock);
    end

    // A Vref tie beside the legs or the termination, or two ties at once
    int tie_faults = 0;
    always @(negedge clk2) begin
        if ((tie_h || tie_m || tie_l) && (oe !== 1'b0 || dq_term_en !== 1'b0))
            tie_faults++;
        if ((tie_h && tie_m) || (tie_h && tie_l) || (tie_m && tie_l))
            tie_faults++;
    end
    final $display("tie_faults = %0d", tie_faults);

endmodule
