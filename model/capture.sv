// DRAM-side capture

`timescale 1ps/1fs

// Words are framed from the first slicer decision after a strobe gap of more
// than two UI (the preamble or idle). A word is returned with rx_valid for one
// clock at the first clk rising edge after its sixteenth decision.
module capture (
  input  logic        clk,
  input  logic        decided,
  input  logic        q_h,
  input  logic        q_m,
  input  logic        q_l,
  output logic        rx_valid,
  output logic [15:0] rx_h,
  output logic [15:0] rx_m,
  output logic [15:0] rx_l,
  output int          burst_index,
  output int          edge_index,
  output logic        captured = 1'b0
);
  import model_params::*;

  logic [15:0] word_h, word_m, word_l;
  logic [15:0] queue_h [$];
  logic [15:0] queue_m [$];
  logic [15:0] queue_l [$];
  real queue_time [$];
  real last_decision = -1.0e12;

  initial begin
    rx_valid = 1'b0;
    rx_h = '0;
    rx_m = '0;
    rx_l = '0;
    burst_index = -1;
    edge_index = 0;
  end

  // Collect each decision into the current word
  always @(edge decided) begin
    if ($realtime - last_decision > 2.0 * ui_ps) begin
      burst_index++;
      edge_index = 0;
    end else begin
      edge_index++;
    end
    last_decision = $realtime;
    word_h[edge_index % 16] = q_h;
    word_m[edge_index % 16] = q_m;
    word_l[edge_index % 16] = q_l;
    if (edge_index % 16 == 15) begin
      queue_h.push_back(word_h);
      queue_m.push_back(word_m);
      queue_l.push_back(word_l);
      queue_time.push_back($realtime);
    end
    captured = ~captured;
  end

  // Return finished words on the word clock
  always @(posedge clk) begin
    if (queue_time.size() > 0 && queue_time[0] < $realtime) begin
      rx_valid <= 1'b1;
      rx_h <= queue_h.pop_front();
      rx_m <= queue_m.pop_front();
      rx_l <= queue_l.pop_front();
      void'(queue_time.pop_front());
    end else begin
      rx_valid <= 1'b0;
    end
  end
endmodule
