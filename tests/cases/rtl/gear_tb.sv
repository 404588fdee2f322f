// Gear testbench

`timescale 1ps/1ps

module gear_tb;

    logic        clk = 1'b0;
    logic        clk2 = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] word = 32'hAAAA_AAAA;
    logic [3:0]  slip = 4'd0;
    logic [1:0]  dqs_word = 2'd0;
    logic        gate_word = 1'b0;
    logic [7:0]  plane_msb, plane_lsb;
    logic [1:0]  dqs_mode;
    logic        clk_gate;

    gear dut (.*);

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

    // Beats as they leave the clk2 register
    int beat = 0;
    always @(negedge clk2) begin
        if (rst_n) begin
            $display("beat %0d: msb=%02x lsb=%02x dqs=%0d gate=%0d", beat, plane_msb, plane_lsb,
                     dqs_mode, clk_gate);
            beat++;
        end
    end

    // Words driven after each clk edge
    int sent = 0;
    logic [31:0] pattern = 32'h1F2E_3D4C;
    int SLIPS [5] = '{0, 1, 5, 15, 0};

    initial begin
        #12000 rst_n = 1'b1;
        @(posedge clk);
        for (int block = 0; block < 5; block++) begin
            slip = 4'(SLIPS[block]);
            $display("slip %0d from word %0d", slip, sent);
            for (int n = 0; n < 12; n++) begin
                #100;
                pattern = pattern * 32'd1664525 + 32'd1013904223;
                word = (block == 0 && n < 4) ? {8{4'b1001 ^ 4'(n)}} : pattern;
                dqs_word = 2'(n % 3);
                gate_word = n[0];
                $display("word %0d: %08x dqs=%0d gate=%0d", sent, word, dqs_word, gate_word);
                sent++;
                @(posedge clk);
            end
        end
        #100;
        word = 32'hAAAA_AAAA;
        repeat (3) @(posedge clk);
        $display("gear_tb done");
        $finish;
    end

endmodule
