`timescale 1ns / 1ps

// one vector each way, whose first node in the deck is its msb
module cumlo_keep_cosim (
  input  logic [14:0] inputs,
  output logic [17:0] outputs
);

  logic clk, rst_n, en, store, ready_in, amp_ok_in;
  logic [3:0] target;
  logic [4:0] seg_in;

  logic [4:0] kept_code, seg;
  logic [3:0] kept_tag;
  logic       srst_n, kept_valid, ready, amp_ok;

  assign {clk, rst_n, en, store, target[0], target[1], target[2], target[3],
          seg_in[0], seg_in[1], seg_in[2], seg_in[3], seg_in[4], ready_in, amp_ok_in} = inputs;

  cumlo_keep keep (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .store      (store),
    .target     (target),
    .seg_in     (seg_in),
    .ready_in   (ready_in),
    .amp_ok_in  (amp_ok_in),
    .srst_n     (srst_n),
    .kept_code  (kept_code),
    .kept_tag   (kept_tag),
    .kept_valid (kept_valid),
    .seg        (seg),
    .ready      (ready),
    .amp_ok     (amp_ok)
  );

  assign outputs = {srst_n, kept_code[0], kept_code[1], kept_code[2], kept_code[3], kept_code[4],
                    kept_tag[0], kept_tag[1], kept_tag[2], kept_tag[3], kept_valid,
                    seg[0], seg[1], seg[2], seg[3], seg[4], ready, amp_ok};

endmodule
