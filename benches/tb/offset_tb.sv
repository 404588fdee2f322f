// Slicer offset search on the model

`timescale 1ps/1fs

module offset_tb;
  import model_params::*;

  localparam int TRAIN_START_LIMIT = 3000;
  localparam int RELEASE_LIMIT = 20;
  localparam int SEARCH_LIMIT = 1000;

  plaq_harness h ();

  initial begin
    bit reached;
    int length;

    load_from_plusarg(1'b1);
    h.rext_ohm = rext_ohm;

    // Reset, ZQCL and level trim, up to training
    h.clocks(4);
    h.rst_n = 1'b1;
    h.wait_state(4'd3, TRAIN_START_LIMIT, reached);
    if (!reached) $fatal(1, "offset_tb: training did not start");

    // Count from training's first clock until the legs drive the pin again
    length = 0;
    while (h.oe === 1'b1) begin
      h.clocks(1);
      if (++length > RELEASE_LIMIT) $fatal(1, "offset_tb: training never released the pin");
    end
    while (h.oe !== 1'b1) begin
      h.clocks(1);
      if (++length > SEARCH_LIMIT) $fatal(1, "offset_tb: the offset search did not end");
    end
    if (h.state != 4'd3) $fatal(1, "offset_tb: state %0d after the offset search, not training", h.state);

    $display("slicer_search_clocks = %0d", length);
    $display("train_flag = %0d", h.train_flag);
    h.print_offsets("");
    h.flush_segment();
    $finish;
  end
endmodule
