`timescale 1ns / 1ps

// cumlo_search and cumlo_keep in one Icarus co-simulation: ngspice hosts one Icarus engine a process.
// One vector each way, whose first node in the deck is its msb. The search's outputs reach keep here
// directly; keep holds the search in reset while en is low, so they are its reset values, as the
// kit buffers on vddl_sw bring them low in the deck.
module cumlo_logic_cosim (
  input  logic [8:0]  inputs,
  output logic [14:0] outputs
);

  logic clk, rst_n, en, req, cmp;
  logic [3:0] band;

  logic [4:0] sseg, seg, kept_code;
  logic [3:0] target, kept_tag;
  logic       srst_n, kept_valid, store, sready, samp_ok, det_rst, prech, thr, ready, amp_ok;

  assign {clk, rst_n, en, req, band[0], band[1], band[2], band[3], cmp} = inputs;

  cumlo_search search (
    .clk        (clk),
    .rst_n      (srst_n),
    .req        (req),
    .band       (band),
    .cmp        (cmp),
    .kept_code  (kept_code),
    .kept_tag   (kept_tag),
    .kept_valid (kept_valid),
    .seg        (sseg),
    .ready      (sready),
    .det_rst    (det_rst),
    .prech      (prech),
    .amp_ok     (samp_ok),
    .thr        (thr),
    .store      (store),
    .target     (target)
  );

  cumlo_keep keep (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .store      (store),
    .target     (target),
    .seg_in     (sseg),
    .ready_in   (sready),
    .amp_ok_in  (samp_ok),
    .srst_n     (srst_n),
    .kept_code  (kept_code),
    .kept_tag   (kept_tag),
    .kept_valid (kept_valid),
    .seg        (seg),
    .ready      (ready),
    .amp_ok     (amp_ok)
  );

  assign outputs = {sseg[0], sseg[1], sseg[2], sseg[3], sseg[4], det_rst, prech, thr,
                    seg[0], seg[1], seg[2], seg[3], seg[4], ready, amp_ok};

endmodule
