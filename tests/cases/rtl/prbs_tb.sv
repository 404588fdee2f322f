// PRBS generator and checker testbench

`timescale 1ns/1ps

module prbs_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic        advance = 1'b0;
    logic [31:0] word;
    logic        check_restart = 1'b0;
    logic        check_valid = 1'b0;
    logic [15:0] check_bits = 16'd0;
    logic [4:0]  check_errors;

    prbs dut (.*);

    always #5 clk = ~clk;

    // Middle-slicer stream of 24 words, g1 of each symbol
    logic [15:0] middle [0:23];

    task automatic feed(input string name, input int first, input int words, input int flip_bit);
        int total;
        logic [15:0] bits;
        total = 0;
        @(negedge clk);
        check_restart = 1'b1;
        @(negedge clk);
        check_restart = 1'b0;
        for (int w = first; w < first + words; w++) begin
            bits = middle[w];
            if (flip_bit >= 0 && flip_bit / 16 == w - first)
                bits[flip_bit % 16] = ~bits[flip_bit % 16];
            check_bits = bits;
            check_valid = 1'b1;
            #1 total += check_errors;
            @(negedge clk);
        end
        check_valid = 1'b0;
        $display("%s: errors=%0d", name, total);
    endtask

    initial begin
        #22 rst_n = 1'b1;
        @(negedge clk);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;

        // First 32 symbols as Gray bit pairs, symbol 0 first
        for (int w = 0; w < 24; w++) begin
            if (w < 2)
                for (int k = 0; k < 16; k++)
                    $display("symbol %0d: %0d%0d", 16 * w + k, word[2 * k + 1], word[2 * k]);
            for (int k = 0; k < 16; k++)
                middle[w][k] = word[2 * k + 1];
            advance = 1'b1;
            @(negedge clk);
            advance = 1'b0;
        end

        // Reload gives symbol 0 again
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        $display("reload symbol 0: %0d%0d", word[1], word[0]);

        feed("clean", 0, 8, -1);
        feed("clean_late_start", 5, 8, -1);
        feed("flip_40", 0, 8, 40);
        feed("flip_3", 0, 8, 3);
        feed("flip_last", 0, 8, 127);
        $display("prbs_tb done");
        $finish;
    end

endmodule
