// PRBS-7 generator and checker

module prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        advance,
    output logic [31:0] word,
    input  logic        check_restart,
    input  logic        check_valid,
    input  logic [15:0] check_bits,
    output logic [4:0]  check_errors
);

    localparam logic [6:0] SEED = 7'h7F;

    logic [6:0]  state;
    logic [6:0]  state_next;
    logic [31:0] bits;
    logic [38:0] sequence_bits;
    logic [6:0]  history;
    logic [2:0]  seen;
    logic [22:0] received;

    // Run the register 32 steps
    // Index n of the sequence runs oldest first, so the seed enters reversed: state[0] is the
    // newest bit of the Fibonacci register.
    function automatic logic [38:0] run(input logic [6:0] start);
        logic [38:0] sequence_out;
        sequence_out = 39'd0;
        for (int i = 0; i < 7; i++)
            sequence_out[i] = start[6 - i];
        for (int n = 0; n < 32; n++)
            sequence_out[7 + n] = sequence_out[n + 1] ^ sequence_out[n];
        return sequence_out;
    endfunction

    assign sequence_bits = run(state);
    assign bits = sequence_bits[38:7];
    always_comb begin
        for (int i = 0; i < 7; i++)
            state_next[i] = sequence_bits[38 - i];
    end

    // Pair bits into Gray symbols, first bit g1
    always_comb begin
        for (int k = 0; k < 16; k++)
            word[2 * k +: 2] = {bits[2 * k], bits[2 * k + 1]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else if (load)
            state <= SEED;
        else if (advance)
            state <= state_next;
    end

    // Predict each received bit from the seven before it
    // history[0] is the newest bit. A restart leaves the first seven bits of the burst unchecked.
    assign received = {check_bits, history[0], history[1], history[2], history[3],
                       history[4], history[5], history[6]};

    always_comb begin
        check_errors = 5'd0;
        for (int k = 0; k < 16; k++) begin
            if ((k + int'(seen)) >= 7 && (received[7 + k] != (received[k + 1] ^ received[k])))
                check_errors = check_errors + 5'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= 7'd0;
            seen <= 3'd0;
        end else if (check_restart) begin
            history <= 7'd0;
            seen <= 3'd0;
        end else if (check_valid) begin
            for (int i = 0; i < 7; i++)
                history[i] <= check_bits[15 - i];
            seen <= 3'd7;
        end
    end

endmodule
