// Search engine testbench

`timescale 1ns/1ps

module search_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       single = 1'b0;
    logic [4:0] single_code = 5'd0;
    logic [1:0] single_target = 2'd1;
    logic       wide = 1'b0;
    logic       sense = 1'b0;
    logic       plus_one = 1'b0;
    logic       window = 1'b1;
    logic       retry = 1'b0;
    logic       abort = 1'b0;
    logic [1:0] target = 2'd1;
    logic       swap = 1'b0;
    logic       external = 1'b0;
    logic       bottom_check = 1'b0;
    logic       ready;
    logic       cmp_out = 1'b0;
    logic       cmp_out_b;
    logic [4:0] code, code_b;
    logic [1:0] mux_target;
    logic       cmp_clk, busy, compare_start, done, above, at_end, at_end_b, fail;
    logic [4:0] result, result_b;

    search dut (.*);

    always #5 clk = ~clk;

    // Node against code, in mV
    real node_base;
    real node_slope;
    real offset_mv;
    real open_node;
    bit  open_ref;

    function automatic real tap(input logic [1:0] select);
        case (select)
            2'd0: return 480.0;
            2'd1: return 600.0;
            2'd2: return 720.0;
            default: return 960.0;
        endcase
    endfunction

    function automatic real node(input logic [4:0] value);
        if (open_ref)
            return open_node;
        return node_base + node_slope * value;
    endfunction

    // Two slicers on a tied pin: each reads ones below its trip code, decisions ready READY_AFTER
    // clocks after a compare starts, or never when ready_after is 0
    localparam int READY_AFTER = 4;
    real trip_a, trip_b;
    int  ready_after = READY_AFTER;
    int  ready_count = 0;
    int  code_moves = 0;
    logic [4:0] code_seen_a, code_seen_b;

    always @(posedge clk) begin
        if (compare_start)
            ready_count <= 1;
        else if (ready_count != 0)
            ready_count <= ready_count + 1;
        if (external && busy && !compare_start && (code !== code_seen_a || code_b !== code_seen_b))
            code_moves++;
        code_seen_a <= code;
        code_seen_b <= code_b;
    end
    assign ready = external && ready_after > 0 && ready_count == ready_after;
    assign cmp_out_b = external && (code_b < trip_b);

    // Comparator clocked by cmp_clk, output held, or the first slicer's decision
    always @(posedge cmp_clk or posedge ready) begin
        if (external)
            cmp_out = (code < trip_a);
        else
        if (swap)
            cmp_out <= (tap(mux_target) - node(code) + offset_mv) > 0.0;
        else
            cmp_out <= (node(code) - tap(mux_target) + offset_mv) > 0.0;
    end

    // Report taken on the edge that ends done
    int         clock_count;
    bit         finished;
    logic [4:0] result_taken, result_b_taken;
    logic       at_end_taken, at_end_b_taken, fail_taken, above_taken;
    int         finish_clock;

    always @(posedge clk) begin
        if (done) begin
            finished <= 1'b1;
            result_taken <= result;
            result_b_taken <= result_b;
            at_end_taken <= at_end;
            at_end_b_taken <= at_end_b;
            fail_taken <= fail;
            above_taken <= above;
            finish_clock <= clock_count;
        end
    end

    // Compare log
    int compares;
    int settle_bad;
    int last_change;
    logic [4:0] code_seen;
    logic [1:0] target_seen;

    always @(posedge clk) begin
        clock_count <= clock_count + 1;
        if (code !== code_seen || mux_target !== target_seen) begin
            last_change <= clock_count;
            code_seen <= code;
            target_seen <= mux_target;
        end
    end

    int cmp_clocks = 0;

    always @(posedge cmp_clk) begin
        compares++;
        cmp_clocks++;
        if (clock_count - last_change != 8)
            settle_bad++;
    end

    always @(posedge clk)
        if (ready)
            compares++;

    task automatic run(input string name, input real base, input real slope, input bit sense_in,
                       input bit plus_one_in, input bit wide_in, input bit swap_in,
                       input logic [1:0] target_in, input real offset_in, input bit retry_in,
                       input int abort_after);
        int begin_clock;
        int abort_clock;
        node_base = base;
        node_slope = slope;
        offset_mv = offset_in;
        sense = sense_in;
        plus_one = plus_one_in;
        wide = wide_in;
        swap = swap_in;
        target = target_in;
        retry = retry_in;
        single = 1'b0;
        compares = 0;
        settle_bad = 0;
        @(negedge clk);
        finished = 1'b0;
        start = 1'b1;
        begin_clock = clock_count;
        @(negedge clk);
        start = 1'b0;
        abort_clock = 0;
        while (!finished) begin
            if (abort_after > 0 && clock_count - begin_clock >= abort_after)
                abort = 1'b1;
            @(negedge clk);
            abort_clock++;
            if (abort_clock > 2000) begin
                $display("%s: no done", name);
                $finish;
            end
        end
        abort = 1'b0;
        $display("%s: result=%0d at_end=%0d fail=%0d compares=%0d clocks=%0d settle_bad=%0d",
                 name, result_taken, at_end_taken, fail_taken, compares,
                 finish_clock - begin_clock, settle_bad);
    endtask

    task automatic run_pair(input string name, input real trip_a_in, input real trip_b_in, input int ready_in,
                            input int abort_after);
        int begin_clock;
        int waited;
        trip_a = trip_a_in;
        trip_b = trip_b_in;
        ready_after = ready_in;
        external = 1'b1;
        bottom_check = 1'b1;
        wide = 1'b1;
        sense = 1'b1;
        plus_one = 1'b0;
        window = 1'b0;
        retry = 1'b0;
        swap = 1'b0;
        single = 1'b0;
        compares = 0;
        code_moves = 0;
        @(negedge clk);
        finished = 1'b0;
        start = 1'b1;
        begin_clock = clock_count;
        @(negedge clk);
        start = 1'b0;
        waited = 0;
        while (!finished) begin
            if (abort_after > 0 && clock_count - begin_clock >= abort_after)
                abort = 1'b1;
            @(negedge clk);
            if (++waited > 2000) begin
                $display("%s: no done", name);
                $finish;
            end
        end
        abort = 1'b0;
        $display("%s: result=%0d result_b=%0d at_end=%0d at_end_b=%0d fail=%0d compares=%0d clocks=%0d cmp_clk=%0d moves=%0d",
                 name, result_taken, result_b_taken, at_end_taken, at_end_b_taken, fail_taken, compares,
                 finish_clock - begin_clock, cmp_clocks, code_moves);
        external = 1'b0;
        bottom_check = 1'b0;
        ready_after = READY_AFTER;
    endtask

    task automatic compare_once(input string name, input logic [4:0] value, input logic [1:0] tgt);
        single = 1'b1;
        single_code = value;
        single_target = tgt;
        swap = 1'b0;
        compares = 0;
        @(negedge clk);
        finished = 1'b0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!finished)
            @(negedge clk);
        $display("%s: above=%0d code=%0d target=%0d compares=%0d", name, above_taken, code,
                 mux_target, compares);
        single = 1'b0;
    endtask

    initial begin
        open_ref = 1'b0;
        open_node = 1200.0;
        clock_count = 0;
        last_change = 0;
        code_seen = 5'd0;
        target_seen = 2'd1;
        #22 rst_n = 1'b1;

        // Pull-up: the node rises 24 mV a code and crosses t50 at code 6.5
        run("up_6", 600.0 - 24.0 * 6.5, 24.0, 0, 0, 0, 0, 2'd1, 0.0, 0, 0);
        // Same node with the comparator inputs swapped
        run("up_6_swapped", 600.0 - 24.0 * 6.5, 24.0, 0, 0, 0, 1, 2'd1, 0.0, 0, 0);
        // Crossing just below code 7
        run("up_below_7", 600.0 - 24.0 * 6.98, 24.0, 0, 0, 0, 0, 2'd1, 0.0, 0, 0);
        // Pull-down: the node falls 24 mV a code and crosses t50 at code 9.5
        run("down_10", 600.0 + 24.0 * 9.5, -24.0, 1, 1, 0, 0, 2'd1, 0.0, 0, 0);
        run("down_top", 600.0 + 24.0 * 14.5, -24.0, 1, 1, 0, 0, 2'd1, 0.0, 0, 0);
        // Pull-down still weak at code 15 but inside t60
        run("down_past_top", 600.0 + 24.0 * 16.0, -24.0, 1, 1, 0, 0, 2'd1, 0.0, 0, 0);
        // Pull-down strong from code 1 on, code 0 inside t40
        run("down_past_bottom", 600.0 - 24.0 * 0.5, -24.0, 1, 1, 0, 0, 2'd1, 0.0, 0, 0);
        // Pull-up still weak at 15 but above t40, and too strong at 0 but below t60
        run("up_past_top", 600.0 - 24.0 * 16.0, 24.0, 0, 0, 0, 0, 2'd1, 0.0, 0, 0);
        run("up_past_bottom", 600.0 + 24.0 * 1.0, 24.0, 0, 0, 0, 0, 2'd1, 0.0, 0, 0);
        // Pull-up still weak at 15 and below t40 (shorted resistor)
        run("up_short", 300.0, 0.0, 0, 0, 0, 0, 2'd1, 0.0, 0, 0);
        // Open resistor, no retry, then retries cut by abort after 120 clocks
        open_ref = 1'b1;
        run("up_open", 0.0, 0.0, 0, 0, 0, 0, 2'd1, 0.0, 0, 0);
        run("up_open_retry", 0.0, 0.0, 0, 0, 0, 0, 2'd1, 0.0, 1, 120);
        open_ref = 1'b0;
        // Termination: 5 bits against t40, crossing at 20.5
        run("wide_20", 480.0 - 8.0 * 20.5, 8.0, 0, 0, 1, 0, 2'd0, 0.0, 0, 0);
        // Comparator offset of +10 mV at t80, searched both ways
        run("offset_swap0", 960.0 - 4.0 * 8.5, 4.0, 0, 0, 0, 0, 2'd3, 10.0, 0, 0);
        run("offset_swap1", 960.0 - 4.0 * 8.5, 4.0, 0, 0, 0, 1, 2'd3, 10.0, 0, 0);
        // Single compares at a given code and target
        node_base = 600.0 - 24.0 * 6.5;
        node_slope = 24.0;
        offset_mv = 0.0;
        compare_once("single_7_t50", 5'd7, 2'd1);
        compare_once("single_6_t50", 5'd6, 2'd1);
        compare_once("single_15_t80", 5'd15, 2'd3);
        // Slicer pairs, timed by ready: inside the range, past both ends, and code 0 inside it
        cmp_clocks = 0;
        run_pair("pair_11_22", 11.8, 22.4, READY_AFTER, 0);
        run_pair("pair_past_ends", 40.0, -1.0, READY_AFTER, 0);
        run_pair("pair_zero_inside", 0.5, 15.5, READY_AFTER, 0);
        run_pair("pair_top", 30.5, 31.5, READY_AFTER, 0);
        run_pair("pair_no_ready", 11.8, 22.4, 0, 40);
        $display("search_tb done");
        $finish;
    end

endmodule
