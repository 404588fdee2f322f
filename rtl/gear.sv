// Word to plane gear

module gear (
    input  logic        clk,
    input  logic        clk2,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic [3:0]  slip,
    input  logic [1:0]  dqs_word,
    input  logic        gate_word,
    output logic [7:0]  plane_msb,
    output logic [7:0]  plane_lsb,
    output logic [1:0]  dqs_mode,
    output logic        clk_gate
);

    logic [31:0] levels;
    logic [31:0] current;
    logic [63:0] stream;
    logic [31:0] slipped;
    logic [31:0] slipped_q;
    logic [1:0]  dqs_q;
    logic        gate_q;
    logic        toggle;
    logic        toggle_seen;
    logic [7:0]  beat_msb;
    logic [7:0]  beat_lsb;

    // Gray to binary levels
    always_comb begin
        for (int k = 0; k < 16; k++)
            levels[2 * k +: 2] = {word[2 * k + 1], word[2 * k + 1] ^ word[2 * k]};
    end

    // Delay the stream by slip symbols
    // The shift is taken from the incoming word and the one before it and registered on clk, so
    // the clk2 flops see only a 2:1 beat select with half a word clock to settle.
    assign stream = {levels, current};
    assign slipped = 32'(stream >> (6'd32 - {slip, 1'b0}));

    // Word registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current <= '1;
            slipped_q <= '1;
            dqs_q <= 2'd0;
            gate_q <= 1'b0;
            toggle <= 1'b0;
        end else begin
            current <= levels;
            slipped_q <= slipped;
            dqs_q <= dqs_word;
            gate_q <= gate_word;
            toggle <= ~toggle;
        end
    end

    // Pick the beat
    // The clk2 edge that finds toggle changed since its own last edge lies halfway through the
    // word, so it presents beat 0. Both clocks rise together, so clk2 flops take the word
    // register's value from before the shared edge.
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            if (toggle != toggle_seen) begin
                beat_msb[i] = slipped_q[2 * i + 1];
                beat_lsb[i] = slipped_q[2 * i];
            end else begin
                beat_msb[i] = slipped_q[2 * (8 + i) + 1];
                beat_lsb[i] = slipped_q[2 * (8 + i)];
            end
        end
    end

    // Output register on clk2
    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            plane_msb <= 8'hFF;
            plane_lsb <= 8'hFF;
            dqs_mode <= 2'd0;
            clk_gate <= 1'b0;
            toggle_seen <= 1'b0;
        end else begin
            plane_msb <= beat_msb;
            plane_lsb <= beat_lsb;
            dqs_mode <= dqs_q;
            clk_gate <= gate_q;
            toggle_seen <= toggle;
        end
    end

endmodule
