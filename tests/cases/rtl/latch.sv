// Deliberate latch and unreset flop for the synthesis check

module plaq_ctrl (
    input  logic clk,
    input  logic a,
    input  logic b,
    output logic q,
    output logic r
);

    always_latch
        if (a)
            q = b;

    always_ff @(posedge clk)
        r <= b;

endmodule
