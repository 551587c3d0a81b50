// cumlo_search and cumlo_keep wired as on the chip, with the search's supply emulated; the bench that
// includes this drives clk through clock_on, rst_n, en, req, band and cmp

  localparam realtime PERIOD = 125.0;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic en;
  logic req = 1'b0;
  logic [3:0] band = '0;

  // pins, through cumlo_keep's isolation
  logic [4:0] seg;
  logic ready, amp_ok;

  // the search on vddl_sw, as it drives its outputs
  logic [4:0] search_seg;
  logic [3:0] target;
  logic search_ready, search_amp_ok, det_rst, prech, thr, store;

  // cumlo_keep on vddl
  logic srst_n, kept_valid;
  logic [4:0] kept_code;
  logic [3:0] kept_tag;

  int failures = 0;
  int reset_unknowns = 0;

  // vddl_sw: on; off, where every search output is unknown and the search is held in reset; or
  // ramping, where those outputs read as a store of other values than the kept ones. Keep and the
  // analog block's shifter inputs see the same outputs.
  typedef enum {ON, OFF, RAMP} supply_t;
  supply_t supply = OFF;

  logic [4:0] code_before;
  logic [3:0] tag_before;
  logic valid_before;

  logic search_rst_n, out_store, out_ready, out_amp_ok, out_det_rst, out_thr;
  logic [4:0] out_seg;
  logic [3:0] out_target;

  assign search_rst_n = supply == ON ? srst_n : 1'b0;
  assign out_store    = supply == ON ? store : supply == OFF ? 1'bx : 1'b1;
  assign out_target   = supply == ON ? target : supply == OFF ? 4'bx : ~tag_before;
  assign out_seg      = supply == ON ? search_seg : supply == OFF ? 5'bx : ~code_before;
  assign out_ready    = supply == ON ? search_ready : supply == OFF ? 1'bx : 1'b1;
  assign out_amp_ok   = supply == ON ? search_amp_ok : supply == OFF ? 1'bx : 1'b1;
  assign out_det_rst  = supply == ON ? det_rst : supply == OFF ? 1'bx : 1'b1;
  assign out_thr      = supply == ON ? thr : supply == OFF ? 1'bx : 1'b1;

  cumlo_search search (
    .clk        (clk),
    .rst_n      (search_rst_n),
    .req        (req),
    .band       (band),
    .cmp        (cmp),
    .kept_code  (kept_code),
    .kept_tag   (kept_tag),
    .kept_valid (kept_valid),
    .seg        (search_seg),
    .ready      (search_ready),
    .det_rst    (det_rst),
    .prech      (prech),
    .amp_ok     (search_amp_ok),
    .thr        (thr),
    .store      (store),
    .target     (target)
  );

  cumlo_keep keep (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .store      (out_store),
    .target     (out_target),
    .seg_in     (out_seg),
    .ready_in   (out_ready),
    .amp_ok_in  (out_amp_ok),
    .srst_n     (srst_n),
    .kept_code  (kept_code),
    .kept_tag   (kept_tag),
    .kept_valid (kept_valid),
    .seg        (seg),
    .ready      (ready),
    .amp_ok     (amp_ok)
  );

  always begin
    #(PERIOD / 2);
    clk = clock_on ? ~clk : 1'b0;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // pins clamped low unless en and the release are both high, else the search's own. Every
  // stimulus and clock edge falls on a whole half nanosecond; the check falls between them.
  initial begin
    #0.25;
    forever begin
      #7;
      if (!(en === 1'b1 && srst_n === 1'b1))
        check(seg === '0 && ready === 1'b0 && amp_ok === 1'b0,
              $sformatf("pins seg %b ready %b amp_ok %b not clamped", seg, ready, amp_ok));
      else if (supply == ON)
        check(seg === search_seg && ready === search_ready && amp_ok === search_amp_ok,
              "pins differ from the search's outputs");
    end
  end

  // from en falling until the search's reset is released, the kept bits never move
  bit frozen = 1'b0;

  always @(kept_code or kept_tag or kept_valid)
    if (frozen) check(1'b0, $sformatf("kept bits moved in sleep: code %b tag %b valid %b",
                                      kept_code, kept_tag, kept_valid));

  task automatic freeze;
    code_before  = kept_code;
    tag_before   = kept_tag;
    valid_before = kept_valid;
    frozen = 1'b1;
  endtask

  // every output of both blocks; the search's as it drives them, whatever vddl_sw does
  task automatic count_unknowns(input string where);
    logic [32:0] outputs;
    int n = 0;
    outputs = {seg, ready, amp_ok, srst_n, kept_code, kept_tag, kept_valid,
               search_seg, search_ready, search_amp_ok, det_rst, prech, thr, store, target};
    foreach (outputs[i]) if ($isunknown(outputs[i])) n++;
    if (n != 0) $display("UNKNOWN %s: %0d output bits", where, n);
    reset_unknowns += n;
  endtask

  // en falls; the search clears, then vddl_sw goes off for the whole sleep
  task automatic sleep_now(input bit clock_running = 1'b0);
    if (!clock_running) clock_on = 1'b0;
    en = 1'b0;
    #1;
    check(ready === 1'b0 && amp_ok === 1'b0, "ready or amp_ok held after en fell");
    check(seg === 5'd0, "seg pins not clamped after en fell");
    check(search_seg === 5'd31, "search's seg not 31 after en fell");
    check(det_rst === 1'b0, "det_rst held after en fell");
    check(thr === 1'b0, "thr held after en fell");
    check(srst_n === 1'b0, "search's reset not asserted after en fell");
    freeze();
    #1 supply = OFF;
  endtask

  // raise en en_phase after a falling edge (while clk is high where en_phase exceeds half a period),
  // or with the clock stopped for `stopped` and started then; vddl_sw stays off, or ramping, until the
  // release. keep's clock is clk AND en, so en rising while clk is high makes a first edge at once,
  // which may be a runt: the release is on the third full edge after en, or on the second where that
  // first edge counted, never earlier. t_en is when the logic can first see en, t_release the release.
  task automatic wake_edges(output realtime t_en, output realtime t_release, input bit clock_late,
                            input bit ramp, input realtime en_phase, input realtime stopped);
    bit runt;
    if (ramp) supply = RAMP;
    if (clock_late) begin
      #10 en = 1'b1;
      #(stopped);
      check(srst_n === 1'b0, "search out of reset with the clock stopped");
      clock_on = 1'b1;
    end else begin
      clock_on = 1'b1;
      @(negedge clk);
      #(en_phase) en = 1'b1;
    end
    t_en = $realtime;
    runt = clk === 1'b1;
    @(posedge clk);
    #1 check(srst_n === 1'b0, "search out of reset on the first full edge after en");
    // vddl_sw comes up after every flop has sampled the edge before the release (#0) and before the
    // release takes effect, so the ramp's values reach keep at every edge before it; after a runt
    // first edge the ramp is over by the second full edge
    @(posedge clk);
    if (runt) #0 supply = ON;
    #1 if (srst_n === 1'b1) begin
      check(runt, "search out of reset on the second full edge after en, with no runt first edge");
      supply = ON;
    end else begin
      check(srst_n === 1'b0, "search's reset unknown after the second full edge after en");
      @(posedge clk);
      #0 supply = ON;
      #1 check(srst_n === 1'b1, "search still in reset after the third full edge after en");
    end
    t_release = $realtime - 1.0;
    check(kept_code === code_before && kept_tag === tag_before && kept_valid === valid_before &&
          (^{kept_code, kept_tag, kept_valid}) !== 1'bx,
          $sformatf("kept bits changed over sleep and wake: code %0d tag %0d valid %b, were %0d %0d %b",
                    kept_code, kept_tag, kept_valid, code_before, tag_before, valid_before));
    frozen = 1'b0;
  endtask
