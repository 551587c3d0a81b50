`timescale 1ns / 1ps

// one vector each way, whose first node in the deck is its msb
module cumlo_search_cosim (
  input  logic [17:0] inputs,
  output logic [13:0] outputs
);

  logic clk, rst_n, req, cmp, kept_valid;
  logic [3:0] band, kept_tag;
  logic [4:0] kept_code;

  logic [4:0] seg;
  logic [3:0] target;
  logic       ready, det_rst, prech, amp_ok, store;

  assign {clk, rst_n, req, band[0], band[1], band[2], band[3], cmp,
          kept_code[0], kept_code[1], kept_code[2], kept_code[3], kept_code[4],
          kept_tag[0], kept_tag[1], kept_tag[2], kept_tag[3], kept_valid} = inputs;

  cumlo_search search (
    .clk        (clk),
    .rst_n      (rst_n),
    .req        (req),
    .band       (band),
    .cmp        (cmp),
    .kept_code  (kept_code),
    .kept_tag   (kept_tag),
    .kept_valid (kept_valid),
    .seg        (seg),
    .ready      (ready),
    .det_rst    (det_rst),
    .prech      (prech),
    .amp_ok     (amp_ok),
    .store      (store),
    .target     (target)
  );

  assign outputs = {seg[0], seg[1], seg[2], seg[3], seg[4], ready, det_rst, prech, amp_ok, store,
                    target[0], target[1], target[2], target[3]};

endmodule
