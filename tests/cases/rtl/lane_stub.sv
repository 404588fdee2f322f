// Behavioural lane for controller tests

`timescale 1ps/1ps

module lane_stub (
    input  logic        clk,
    input  logic        clk2,
    input  logic        cmp_clk,
    input  logic        zq_en,
    input  logic [1:0]  mux_node,
    input  logic [1:0]  mux_target,
    input  logic        mux_swap,
    input  logic [3:0]  rep_pcode,
    input  logic [3:0]  rep_ncode,
    input  logic [3:0]  pcode_quad,
    input  logic [3:0]  pcode_pair,
    input  logic [4:0]  tcode,
    input  logic [3:0]  vref_h,
    input  logic [3:0]  vref_m,
    input  logic [3:0]  vref_l,
    input  logic [6:0]  dly_code,
    input  logic [1:0]  dqs_mode,
    input  logic        oe,
    input  logic        tie_h,
    input  logic        tie_m,
    input  logic        tie_l,
    input  logic [4:0]  ocode_rh,
    input  logic [4:0]  ocode_rm,
    input  logic [4:0]  ocode_rl,
    input  logic [4:0]  ocode_fh,
    input  logic [4:0]  ocode_fm,
    input  logic [4:0]  ocode_fl,
    input  logic [7:0]  plane_msb,
    input  logic [7:0]  plane_lsb,
    output logic        cmp_out,
    output logic        rx_valid,
    output logic [15:0] rx_h,
    output logic [15:0] rx_m,
    output logic [15:0] rx_l
);

    // Nodes in mV at VDDQ 1200 mV, crossings in codes
    real zq_cross_p = 6.5;
    real zq_cross_n = 9.5;
    bit  open_ref = 1'b0;
    bit  short_ref = 1'b0;
    real term_cross = 13.4;
    real quad_cross = 5.3;
    real pair_cross = 9.6;
    real offset_mv [4] = '{5.0, 0.0, 0.0, -6.0};

    // Strobe timing in symbols, eye and Vref windows in codes
    real strobe_offset = 2.3;
    real delay_step = 1.85 / 128.0;
    real eye_open = 0.25;
    real eye_close = 0.75;
    int  window_low [3] = '{5, 3, 6};
    int  window_high [3] = '{12, 11, 14};

    // Level 0 right after four idle symbols reads high on the low slicer below this Vref code
    int  first_low_limit = 0;

    // Slicer trips in trim codes, rh rm rl fh fm fl: a slicer on its tied pin reads ones below its trip.
    // offset_mute drops every decision word while the legs are off, and mute drops every one.
    real trip [6] = '{11.8, 18.5, 14.5, 22.4, 13.1, 16.9};
    bit  offset_mute = 1'b0;
    bit  mute = 1'b0;

    function automatic real tap(input logic [1:0] select);
        case (select)
            2'd0: return 480.0;
            2'd1: return 600.0;
            2'd2: return 720.0;
            default: return 960.0;
        endcase
    endfunction

    function automatic real node();
        case (mux_node)
            2'd0: begin
                if (open_ref)
                    return 1200.0;
                if (short_ref)
                    return 0.0;
                return 600.0 + 24.0 * (rep_pcode - zq_cross_p);
            end
            2'd1: return 600.0 - 24.0 * (rep_ncode - zq_cross_n);
            2'd2: begin
                case ({plane_msb[0], plane_lsb[0]})
                    2'b00: return 480.0 + 8.0 * (tcode - term_cross);
                    2'b10: return 960.0 + 4.0 * (pcode_quad - quad_cross);
                    2'b01: return 720.0 + 4.0 * (pcode_pair - pair_cross);
                    default: return 1200.0;
                endcase
            end
            default: return 0.0;
        endcase
    endfunction

    // ZQ comparator
    always @(posedge cmp_clk) begin
        if (!zq_en)
            cmp_out <= 1'b0;
        else if (mux_swap)
            cmp_out <= (tap(mux_target) - node() + offset_mv[mux_target]) > 0.0;
        else
            cmp_out <= (node() - tap(mux_target) + offset_mv[mux_target]) > 0.0;
    end
    initial cmp_out = 1'b0;

    // Pin symbols by beat
    // Data reach the pin two beats after the strobe mode of the same beat.
    int  beat = 0;
    int  edge_count = 0;
    bit  toggling = 1'b0;
    logic [1:0] pin [0:4095];
    logic [15:0] word_h, word_m, word_l;
    logic [47:0] queue [$];

    function automatic logic [2:0] decide(input logic [1:0] level);
        logic [3:0] code;
        logic [2:0] result;
        for (int s = 0; s < 3; s++) begin
            code = (s == 0) ? vref_h : (s == 1) ? vref_m : vref_l;
            // slicer s reads level >= 3 - s, one level off outside its window
            if (code < window_low[s])
                result[2 - s] = (level >= 2 - s);
            else if (code > window_high[s])
                result[2 - s] = (level >= 4 - s);
            else
                result[2 - s] = (level >= 3 - s);
        end
        return result;
    endfunction

    always @(negedge clk2) begin
        real position;
        int  index;
        real fraction;
        logic [1:0] level;
        logic [2:0] decision;
        for (int i = 0; i < 8; i++)
            pin[(8 * beat + i) % 4096] = {plane_msb[i], plane_lsb[i]};
        if (dqs_mode == 2'd2) begin
            if (!toggling)
                edge_count = 0;
            toggling = 1'b1;
            for (int i = 0; i < 8; i++) begin
                position = 8 * beat + i - 16 + strobe_offset + delay_step * dly_code;
                index = $floor(position);
                fraction = position - index;
                if (fraction >= eye_open && fraction <= eye_close)
                    level = pin[index % 4096];
                else if (((index * 37 + edge_count) >> 1) % 2 == 1)
                    level = pin[(index + 1) % 4096];
                else
                    level = pin[index % 4096];
                decision = decide(level);
                if (tie_h)
                    decision[2] = (edge_count % 2 == 0) ? (ocode_rh < trip[0]) : (ocode_fh < trip[3]);
                if (tie_m)
                    decision[1] = (edge_count % 2 == 0) ? (ocode_rm < trip[1]) : (ocode_fm < trip[4]);
                if (tie_l)
                    decision[0] = (edge_count % 2 == 0) ? (ocode_rl < trip[2]) : (ocode_fl < trip[5]);
                if (level == 2'd0 && vref_l < first_low_limit && pin[(index + 4095) % 4096] == 2'd3
                    && pin[(index + 4094) % 4096] == 2'd3 && pin[(index + 4093) % 4096] == 2'd3
                    && pin[(index + 4092) % 4096] == 2'd3)
                    decision[0] = 1'b1;
                word_h[edge_count % 16] = decision[2];
                word_m[edge_count % 16] = decision[1];
                word_l[edge_count % 16] = decision[0];
                edge_count++;
                if (edge_count % 16 == 0 && !(offset_mute && !oe) && !mute)
                    queue.push_back({word_h, word_m, word_l});
            end
        end else begin
            toggling = 1'b0;
        end
        beat++;
    end

    // Decision words back on the word clock
    always @(posedge clk) begin
        if (queue.size() > 0) begin
            {rx_h, rx_m, rx_l} <= queue.pop_front();
            rx_valid <= 1'b1;
        end else begin
            rx_valid <= 1'b0;
        end
    end
    initial begin
        rx_valid = 1'b0;
        rx_h = 16'd0;
        rx_m = 16'd0;
        rx_l = 16'd0;
    end

endmodule
