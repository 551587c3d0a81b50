`timescale 1ns / 1ps

// one vector each way, whose first node in the deck is its msb
module cumlo_search_cosim (
  input  logic [8:0] inputs,
  output logic [8:0] outputs
);

  logic [4:0] seg;
  logic       ready, det_rst, prech, amp_ok;

  logic clk, rst_n, en, req, cmp;
  logic [3:0] band;

  assign {clk, rst_n, en, req, band[0], band[1], band[2], band[3], cmp} = inputs;

  cumlo_search search (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .req     (req),
    .band    (band),
    .cmp     (cmp),
    .seg     (seg),
    .ready   (ready),
    .det_rst (det_rst),
    .prech   (prech),
    .amp_ok  (amp_ok)
  );

  assign outputs = {seg[0], seg[1], seg[2], seg[3], seg[4], ready, det_rst, prech, amp_ok};

endmodule
