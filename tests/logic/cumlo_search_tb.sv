`timescale 1ns / 1ps

module cumlo_search_tb;

  localparam realtime PERIOD = 125.0;
  localparam int NEVER = 32;
  localparam realtime FAST = 200.0;
  // the latest rise a trial still reads: det_rst falls one clock in, the read is 11 clocks later
  localparam realtime SLOW = 1300.0;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic en;
  logic req = 1'b0;
  logic [3:0] band = '0;
  logic cmp = 1'b0;
  logic [4:0] seg;
  logic ready, det_rst, prech, amp_ok;

  int failures = 0;
  int reset_unknowns = 0;

  cumlo_search dut (.*);

  always begin
    #(PERIOD / 2);
    clk = clock_on ? ~clk : 1'b0;
  end

  // comparator model: high once the code has reached the threshold for rise_delay
  int threshold = NEVER;
  realtime rise_delay = FAST;
  realtime since = 0.0;
  wire working = en && !det_rst && seg >= threshold;

  always @(working) since = $realtime;

  always begin
    #5;
    cmp = working && ($realtime - since >= rise_delay);
  end

  // the bank's precharge only inside a detector reset, never on its own
  always @(posedge clk) if (prech === 1'b1 && det_rst !== 1'b1) check(1'b0, "prech outside det_rst");

  // trial log: each trial's code where det_rst falls
  int trial_code[$];
  realtime trial_time[$];

  always @(negedge det_rst) begin
    trial_code.push_back(seg);
    trial_time.push_back($realtime);
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic count_unknowns(input string where);
    int n = 0;
    for (int i = 0; i < 5; i++) if ($isunknown(seg[i])) n++;
    if ($isunknown(ready)) n++;
    if ($isunknown(det_rst)) n++;
    if ($isunknown(prech)) n++;
    if ($isunknown(amp_ok)) n++;
    if (n != 0) $display("UNKNOWN %s: %0d output bits", where, n);
    reset_unknowns += n;
  endtask

  function automatic int expected_code(input int limit);
    if (limit > 31) return 31;
    if (limit < 1) return 1;
    return limit;
  endfunction

  task automatic wait_ready(input logic level, input realtime limit, input string what);
    realtime t_end = $realtime + limit;
    while (ready !== level && $realtime < t_end) #1;
    check(ready === level, $sformatf("%s: ready never went %0b", what, level));
  endtask

  task automatic wait_trials(input int count);
    while (trial_code.size() < count) @(posedge clk);
  endtask

  task automatic clear_log;
    trial_code.delete();
    trial_time.delete();
  endtask

  // raise en between edges; returns the edge where the synchronised en rises
  task automatic wake(output realtime t_sync);
    clock_on = 1'b1;
    @(negedge clk);
    #10 en = 1'b1;
    @(posedge clk);
    @(posedge clk);
    t_sync = $realtime;
  endtask

  task automatic sleep_now;
    clock_on = 1'b0;
    en = 1'b0;
    #1;
    check(ready === 1'b0, "ready held after en fell");
    check(seg === 5'd31, "seg not 31 after en fell");
    check(det_rst === 1'b0, "det_rst held after en fell");
  endtask

  task automatic pulse_req;
    @(negedge clk);
    #20 req = 1'b1;
    #300 req = 1'b0;
  endtask

  // after the trigger: five SAR trials, then the code and ready
  task automatic finish_search(input int limit, input string what, input realtime t_from = -1.0,
                               input realtime budget = 0.0);
    int r = 0;
    int probe;
    realtime t_result, t_ready;

    wait_ready(1'b1, 15000.0, what);
    t_ready = $realtime;

    check(trial_code.size() == 5, $sformatf("%s: %0d trials, not 5", what, trial_code.size()));
    if (trial_code.size() == 5) begin
      for (int k = 4; k >= 0; k--) begin
        probe = r | (1 << k);
        check(trial_code[4 - k] == probe,
              $sformatf("%s: trial %0d code %0d, not %0d", what, 4 - k, trial_code[4 - k], probe));
        if (probe < limit) r = probe;
      end
      for (int k = 1; k < 5; k++)
        check(trial_time[k] - trial_time[k - 1] == 14 * PERIOD,
              $sformatf("%s: trial %0d lasts %0.1f ns", what, k - 1, trial_time[k] - trial_time[k - 1]));

      t_result = trial_time[4] + 13 * PERIOD;
      check(t_ready - t_result <= 12 * PERIOD + 1,
            $sformatf("%s: ready %0.1f ns after the result", what, t_ready - t_result));
      if (limit > 31)
        check(t_ready - t_result > 12 * PERIOD - 1,
              $sformatf("%s: ready %0.1f ns after a result that never reads high", what, t_ready - t_result));
      else if (rise_delay == FAST)
        check(t_ready - t_result <= 5 * PERIOD + 1,
              $sformatf("%s: ready %0.1f ns after the result, cmp not seen", what, t_ready - t_result));
    end

    check(seg === expected_code(limit), $sformatf("%s: code %0d, not %0d", what, seg, expected_code(limit)));

    if (t_from >= 0.0) begin
      $display("%s: lock %0.3f us from the synchronised en", what, (t_ready - t_from) / 1000.0);
      check(t_ready - t_from <= budget, $sformatf("%s: lock took %0.1f ns", what, t_ready - t_from));
      check(trial_time.size() > 0 && trial_time[0] - t_from == 7 * PERIOD,
            $sformatf("%s: first trial not 4 + 2 clocks after the synchronised en", what));
    end
  endtask

  // restore: the kept code after the boost, ready at a fixed count
  task automatic check_restore(input int code, input string what);
    realtime t_sync;
    clear_log();
    wake(t_sync);
    #(3.5 * PERIOD) check(seg === 5'd31, $sformatf("%s: seg %0d in the boost", what, seg));
    #(1.0 * PERIOD) check(seg === code, $sformatf("%s: seg %0d after the boost, not %0d", what, seg, code));
    #(3.0 * PERIOD) check(ready === 1'b0, $sformatf("%s: ready early", what));
    #(1.0 * PERIOD) check(ready === 1'b1, $sformatf("%s: ready not at boost + 4", what));
    #(20.0 * PERIOD);
    check(ready === 1'b1 && seg === code, $sformatf("%s: restore not held", what));
    check(trial_code.size() == 0, $sformatf("%s: %0d trials in a restore", what, trial_code.size()));
  endtask

  int band_list[2] = '{0, 15};
  int limits[6] = '{9, 10, 17, 22, 31, NEVER};
  realtime t_sync;

  initial begin
    #1;
    rst_n = 1'b0;
    en = 1'b0;
    #10 count_unknowns("in reset, clock stopped");
    check(seg === 5'd31 && ready === 1'b0 && det_rst === 1'b0 && amp_ok === 1'b0, "reset values");
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #1 count_unknowns("in reset, clocked");
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 count_unknowns("after reset, en low");

    // band 0 and band 15, every threshold, fast and slow comparator
    foreach (band_list[b]) begin
      for (int i = 0; i < 6; i++) begin
        threshold = limits[i];
        rise_delay = i % 2 ? SLOW : FAST;
        clear_log();
        if (b == 0 && i == 0) begin
          band = band_list[b];
          wake(t_sync);
          finish_search(threshold, "first wake, band 0", t_sync, 12000.0);
        end else if (i == 0) begin
          #333 band = band_list[b];
          wait_ready(1'b0, 5 * PERIOD, "band change");
          finish_search(threshold, $sformatf("band change to %0d, limit %0d", band, threshold));
        end else begin
          pulse_req();
          wait_ready(1'b0, 5 * PERIOD, "req");
          finish_search(threshold, $sformatf("req in band %0d, limit %0d", band, threshold));
        end
        #(10 * PERIOD);
        check(amp_ok === (threshold <= 31), $sformatf("amp_ok %0b at limit %0d", amp_ok, threshold));
      end
    end

    // band change in power-down, clock stopped: search within 12 us of the synchronised en
    threshold = 22;
    rise_delay = SLOW;
    sleep_now();
    #2000 band = 4'd0;
    #2000 clear_log();
    wake(t_sync);
    finish_search(threshold, "band change in power-down", t_sync, 12000.0);

    // restore with the comparator kept low
    threshold = NEVER;
    sleep_now();
    #3000 check_restore(22, "restore, cmp low");
    check(amp_ok === 1'b0, "amp_ok high in a restore with cmp low");

    // en falls mid-search with the clock stopped: the kept code survives, no stale trial
    threshold = 9;
    rise_delay = FAST;
    clear_log();
    pulse_req();
    wait_trials(3);
    #(4 * PERIOD) sleep_now();
    #1000 threshold = 22;
    check_restore(22, "wake after a broken search");

    // a req held through power-down is no request
    sleep_now();
    req = 1'b1;
    #1000 check_restore(22, "req held through sleep");
    req = 1'b0;
    #(3 * PERIOD);

    // band change mid-search restarts it
    threshold = 17;
    clear_log();
    pulse_req();
    wait_trials(2);
    #(3 * PERIOD) band = 4'd15;
    @(posedge det_rst);
    clear_log();
    finish_search(threshold, "band change mid-search");
    sleep_now();
    #1000 check_restore(17, "restore after a restarted search");

    // reset clears the kept code
    sleep_now();
    rst_n = 1'b0;
    #100 count_unknowns("second reset");
    rst_n = 1'b1;
    threshold = 10;
    clear_log();
    wake(t_sync);
    finish_search(threshold, "wake after reset", t_sync, 12000.0);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
