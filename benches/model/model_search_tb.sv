`timescale 1ns / 1ps

// the search and keep around the model: every band at vtune 3.0 V (band changes from 0 up), then at
// 0.3 V (req in band 15, band changes down); each searched code's settled amplitude is printed
module model_search_tb;

  localparam realtime PERIOD = 125.0;
  localparam realtime LIMIT = 15000.0;
  localparam realtime SETTLE = 2000.0;

  logic clk = 1'b0;
  // reset and en driven low after time 0, so that the flops' asynchronous resets see their edges:
  // keep's clock is gated by en, so no clock edge applies them while en is low
  logic rst_n;
  initial #1 rst_n = 1'b0;
  logic en;
  initial #1 en = 1'b0;
  logic req = 1'b0;
  logic [3:0] band = '0;
  real vtune = 3.0;

  logic [4:0] sseg, seg, kept_code;
  logic [3:0] target, kept_tag;
  logic srst_n, kept_valid, store, sready, samp_ok, det_rst, prech, thr, ready, amp_ok, cmp;
  real freq, vpp, i_core;

  always #(PERIOD / 2) clk = ~clk;

  cumlo_search search (
    .clk(clk), .rst_n(srst_n), .req(req), .band(band), .cmp(cmp), .kept_code(kept_code),
    .kept_tag(kept_tag), .kept_valid(kept_valid), .seg(sseg), .ready(sready), .det_rst(det_rst),
    .prech(prech), .amp_ok(samp_ok), .thr(thr), .store(store), .target(target)
  );

  cumlo_keep keep (
    .clk(clk), .rst_n(rst_n), .en(en), .store(store), .target(target), .seg_in(sseg),
    .ready_in(sready), .amp_ok_in(samp_ok), .srst_n(srst_n), .kept_code(kept_code),
    .kept_tag(kept_tag), .kept_valid(kept_valid), .seg(seg), .ready(ready), .amp_ok(amp_ok)
  );

  cumlo vco (
    .band(band), .seg(sseg), .en(en), .det_rst(det_rst), .thr(thr), .vtune(vtune), .cmp(cmp), .freq(freq),
    .vpp(vpp), .i_core(i_core)
  );

  int timeouts = 0;

  task automatic measure(input realtime t_start);
    realtime t_end = $realtime + LIMIT;
    while (ready !== 1'b1 && $realtime < t_end) #1;
    if (ready !== 1'b1) timeouts++;
    #(SETTLE);
    $display("band %0d vtune %0.1f code %0d vpp %0.4f f_mhz %0.3f ready %0b amp_ok %0b i_core_ua %0.2f",
             band, vtune, seg, vpp, freq / 1e6, ready, amp_ok, i_core * 1e6);
  endtask

  realtime t_ready;
  always @(posedge ready) t_ready = $realtime;

  task automatic search_band(input int b, input bit by_req);
    realtime t0;
    @(negedge clk);
    t0 = $realtime;
    if (by_req) begin
      req = 1'b1;
      #(3 * PERIOD) req = 1'b0;
    end else begin
      band = b;
    end
    while (ready === 1'b1 && $realtime < t0 + 6 * PERIOD) #1;
    measure(t0);
    $display("lock band %0d vtune %0.1f %0.3f us", band, vtune, ready === 1'b1 ? (t_ready - t0) / 1000.0 : -1.0);
  endtask

  initial begin
    #(3 * PERIOD) rst_n = 1'b1;
    #(2 * PERIOD + 10.0) en = 1'b1;
    measure($realtime);
    for (int b = 1; b < 16; b++) search_band(b, 1'b0);

    @(negedge clk) vtune = 0.3;
    #(2000.0);
    search_band(15, 1'b1);
    for (int b = 14; b >= 0; b--) search_band(b, 1'b0);

    $display("timeouts %0d", timeouts);
    $finish;
  end

endmodule
