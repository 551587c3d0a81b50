`timescale 1ns / 1ps

module cumlo_logic_tb;

  localparam int NEVER = 32;
  localparam realtime FAST = 200.0;
  // the latest rise a trial still reads: det_rst falls RST clocks in, the read is 7 clocks later
  localparam realtime SLOW = 800.0;
  // a restore's start slower than a trial's window, still inside the restore's time-out; off the clock edges
  localparam realtime LATE = 2050.0;

  // the sequence's counts, in clocks, as cumlo_search.sv sets them
  localparam int BOOST = 4;
  localparam int TRIAL = 14;
  localparam int RST = 5;
  localparam int LAND = 2;
  localparam int HOLD = 14;
  localparam int RESTORE = 26;

  logic cmp = 1'b0;

`include "cumlo_logic_harness.svh"

  // comparator model: high once the code has reached the threshold for rise_delay
  int threshold = NEVER;
  realtime rise_delay = FAST;
  realtime since = 0.0;
  wire working = en && !det_rst && search_seg >= threshold;

  always @(working) since = $realtime;

  always begin
    #5;
    cmp = working && ($realtime - since >= rise_delay);
  end

  realtime t_cmp_rise = -1.0;
  always @(posedge cmp) t_cmp_rise = $realtime;

  // the bank's precharge only inside a detector reset, never on its own
  always @(posedge clk) if (prech === 1'b1 && det_rst !== 1'b1) check(1'b0, "prech outside det_rst");

  // ready never rises before amp_ok, except at a time-out the test expects
  logic amp_ok_before = 1'b0;
  bit timeout_expected = 1'b0;
  int timeouts = 0;
  realtime t_ready_rise = -1.0;

  always @(negedge clk) amp_ok_before = amp_ok;

  always @(posedge ready) begin
    t_ready_rise = $realtime;
    if (amp_ok_before !== 1'b1) begin
      timeouts++;
      check(timeout_expected, "ready rose before amp_ok");
    end
  end

  // the search's start: prech rises
  realtime t_start = -1.0;
  always @(posedge prech) t_start = $realtime;

  // trial log: each trial's code and threshold where det_rst falls
  int trial_code[$];
  bit trial_thr[$];
  realtime trial_time[$];

  always @(negedge det_rst) begin
    trial_code.push_back(seg);
    trial_thr.push_back(thr);
    trial_time.push_back($realtime);
  end

  // ready and amp_ok read the monitor's threshold
  always @(posedge ready) #1 check(thr === 1'b0, "ready with the search's threshold selected");

  // code log: every change of seg
  int seg_value[$];
  realtime seg_time[$];

  always @(seg) begin
    seg_value.push_back(seg);
    seg_time.push_back($realtime);
  end

  function automatic int seg_at(input realtime t);
    int v = -1;
    foreach (seg_time[i]) if (seg_time[i] <= t) v = seg_value[i];
    return v;
  endfunction

  function automatic int seg_changes(input realtime t0, input realtime t1);
    int n = 0;
    foreach (seg_time[i]) if (seg_time[i] > t0 && seg_time[i] <= t1) n++;
    return n;
  endfunction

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
    trial_thr.delete();
    trial_time.delete();
    seg_value.delete();
    seg_time.delete();
    seg_value.push_back(seg);
    seg_time.push_back($realtime);
  endtask

  // raise en between edges, or with the clock stopped and the clock started later (the harness's
  // wake_edges). Returns the edge where the search leaves reset: the third full edge after en rises,
  // or the second where en rose while clk was high and that runt first edge counted.
  realtime t_en, t_release_seen;

  task automatic wake(output realtime t_release, input bit clock_late = 1'b0, input bit ramp = 1'b0,
                      input realtime en_phase = 10.0);
    wake_edges(t_en, t_release, clock_late, ramp, en_phase, 4 * PERIOD + 20.0);
    t_release_seen = t_release;
  endtask

  task automatic pulse_req;
    @(negedge clk);
    #20 req = 1'b1;
    #300 req = 1'b0;
  endtask

  // after the trigger: five SAR trials against the search's threshold; a last trial that read high
  // gives ready at once, one that read low code 31 for two clocks, then the result with a detector
  // reset against the monitor's threshold (the search's where no trial read high), and ready once
  // amp_ok is high. Only a code read high is stored.
  task automatic finish_search(input int limit, input string what, input realtime t_from = -1.0,
                               input realtime budget = 0.0);
    int r = 0;
    int probe;
    bit last_low;
    realtime t_end, t_ready;
    logic [4:0] code_before_search = kept_code;
    logic [3:0] tag_before_search = kept_tag;
    logic valid_before_search = kept_valid;

    timeout_expected = limit > 31;
    wait_ready(1'b1, 15000.0, what);
    t_ready = t_ready_rise;
    timeout_expected = 1'b0;
    check(amp_ok === (limit <= 31), $sformatf("%s: amp_ok %0b at ready", what, amp_ok));
    check(seg === expected_code(limit), $sformatf("%s: code %0d, not %0d", what, seg, expected_code(limit)));

    check(trial_code.size() >= 5, $sformatf("%s: %0d trials, not 5", what, trial_code.size()));
    if (trial_code.size() >= 5) begin
      for (int k = 4; k >= 0; k--) begin
        probe = r | (1 << k);
        check(trial_code[4 - k] == probe,
              $sformatf("%s: trial %0d code %0d, not %0d", what, 4 - k, trial_code[4 - k], probe));
        check(trial_thr[4 - k] === 1'b1, $sformatf("%s: trial %0d on the monitor's threshold", what, 4 - k));
        if (probe < limit) r = probe;
      end
      for (int k = 1; k < 5; k++)
        check(trial_time[k] - trial_time[k - 1] == TRIAL * PERIOD,
              $sformatf("%s: trial %0d lasts %0.1f ns", what, k - 1, trial_time[k] - trial_time[k - 1]));

      // the last trial's code came RST clocks before its det_rst fell; it is read at the trial's end
      t_end = trial_time[4] + (TRIAL - RST) * PERIOD;
      last_low = trial_code[4] < limit;

      if (!last_low) begin
        check(trial_code.size() == 5, $sformatf("%s: %0d detector resets, not 5", what, trial_code.size()));
        check(t_ready == t_end, $sformatf("%s: ready %0.1f ns after a last trial that read high",
                                          what, t_ready - t_end));
        check(seg_changes(t_end - PERIOD, t_ready) == 0, $sformatf("%s: code moved after the last trial", what));
      end else begin
        check(seg_at(t_end + 0.5 * PERIOD) == 31 && seg_at(t_end + (LAND - 0.5) * PERIOD) == 31,
              $sformatf("%s: code %0d, %0d in the landing, not 31", what,
                        seg_at(t_end + 0.5 * PERIOD), seg_at(t_end + (LAND - 0.5) * PERIOD)));
        check(seg_at(t_end + (LAND + 0.5) * PERIOD) == expected_code(limit),
              $sformatf("%s: code %0d after the landing", what, seg_at(t_end + (LAND + 0.5) * PERIOD)));
        check(seg_changes(t_end + (LAND + 0.5) * PERIOD, t_ready) == 0,
              $sformatf("%s: code moved after the result", what));
        // one more detector reset, ending a clock into the result
        check(trial_code.size() == 6 && trial_code[5] == expected_code(limit) &&
              trial_time[5] == t_end + (LAND + 1) * PERIOD,
              $sformatf("%s: no detector reset ending one clock into the result", what));
        if (trial_thr.size() == 6)
          check(trial_thr[5] === (limit > 31), $sformatf("%s: the landing on the wrong threshold", what));
        if (limit > 31)
          check(t_ready == t_end + (LAND + HOLD) * PERIOD,
                $sformatf("%s: time-out %0.1f ns after the result", what, t_ready - t_end - LAND * PERIOD));
        else
          check(t_cmp_rise > t_end && t_ready - t_cmp_rise > 2 * PERIOD && t_ready - t_cmp_rise <= 3 * PERIOD,
                $sformatf("%s: ready %0.1f ns after cmp rose", what, t_ready - t_cmp_rise));
      end
    end

    if (limit <= 31)
      #1 check(kept_valid === 1'b1 && kept_code === seg && kept_tag === band,
               $sformatf("%s: kept code %0d tag %0d valid %b", what, kept_code, kept_tag, kept_valid));
    else
      #1 check(kept_valid === valid_before_search && kept_code === code_before_search &&
               kept_tag === tag_before_search,
               $sformatf("%s: a code never read high was stored: code %0d tag %0d valid %b", what,
                         kept_code, kept_tag, kept_valid));

    $display("%s: code %0d, lock %0.0f clocks from the search's start", what, seg, (t_ready - t_start) / PERIOD);
    if (t_from >= 0.0) begin
      $display("%s: lock %0.3f us from the release", what, (t_ready - t_from) / 1000.0);
      check(t_ready - t_from <= budget, $sformatf("%s: lock took %0.1f ns", what, t_ready - t_from));
      check(trial_time.size() > 0 && trial_time[0] - t_from == (BOOST + 2 + RST) * PERIOD,
            $sformatf("%s: first trial's reset not ending 4 + 2 + RST clocks after the release", what));
    end
  endtask

  // restore: the kept code after the boost, the detector reset until a clock into it, and ready once
  // the comparator reads high, or at the time-out with amp_ok low
  task automatic check_restore(input int code, input string what, input bit clock_late = 1'b0,
                               input bit ramp = 1'b0, input realtime en_phase = 10.0);
    realtime t_release, t_code, t_ready;
    bit never = threshold > code;

    clear_log();
    timeout_expected = never;
    wake(t_release, clock_late, ramp, en_phase);
    t_code = t_release + BOOST * PERIOD;
    #(1.5 * PERIOD) check(det_rst === 1'b1, $sformatf("%s: detector not reset in the boost", what));
    #(2.0 * PERIOD) check(seg === 5'd31, $sformatf("%s: seg %0d in the boost", what, seg));
    #(1.0 * PERIOD) check(seg === code, $sformatf("%s: seg %0d after the boost, not %0d", what, seg, code));
    wait_ready(1'b1, (RESTORE + 2) * PERIOD, what);
    t_ready = t_ready_rise;
    timeout_expected = 1'b0;

    check(trial_code.size() == 1 && trial_code[0] == code && trial_time[0] == t_code + PERIOD,
          $sformatf("%s: detector reset not ending one clock into the kept code", what));
    check(trial_thr.size() == 1 && trial_thr[0] === 1'b0, $sformatf("%s: restore not on the monitor's threshold", what));
    if (never) begin
      check(t_ready == t_code + RESTORE * PERIOD,
            $sformatf("%s: time-out %0.1f ns after the kept code", what, t_ready - t_code));
      check(amp_ok === 1'b0, $sformatf("%s: amp_ok high at the time-out", what));
    end else begin
      check(t_cmp_rise - (t_code + PERIOD) >= rise_delay && t_cmp_rise - (t_code + PERIOD) <= rise_delay + 5.0,
            $sformatf("%s: cmp rose %0.1f ns after the reset", what, t_cmp_rise - t_code - PERIOD));
      check(t_ready - t_cmp_rise > 2 * PERIOD && t_ready - t_cmp_rise <= 3 * PERIOD,
            $sformatf("%s: ready %0.1f ns after cmp rose", what, t_ready - t_cmp_rise));
      check(amp_ok === 1'b1, $sformatf("%s: amp_ok low at ready", what));
    end
    $display("%s: ready %0.0f clocks after the release", what, (t_ready - t_release) / PERIOD);

    #(20.0 * PERIOD);
    check(ready === 1'b1 && seg === code, $sformatf("%s: restore not held", what));
    check(trial_code.size() == 1, $sformatf("%s: %0d detector resets in a restore", what, trial_code.size()));
    check(kept_valid === 1'b1 && kept_code === code, $sformatf("%s: kept code %0d", what, kept_code));
  endtask

  int band_list[2] = '{0, 15};
  int limits[6] = '{9, 10, 17, 22, 31, NEVER};
  realtime t_release;

  initial begin
    #1;
    rst_n = 1'b0;
    en = 1'b0;
    #10 count_unknowns("in reset, clock stopped");
    check(seg === 5'd0 && ready === 1'b0 && amp_ok === 1'b0 && search_seg === 5'd31 && det_rst === 1'b0,
          "reset values");
    check(kept_valid === 1'b0 && kept_code === 5'd0 && kept_tag === 4'd0 && srst_n === 1'b0, "keep's reset values");
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #1 count_unknowns("in reset, clocked");
    rst_n = 1'b1;
    freeze();
    repeat (3) @(posedge clk);
    #1 count_unknowns("after reset, en low");

    // band 0 and band 15, every threshold, fast and slow comparator; limits 10 and 22 end on a
    // trial that reads low, NEVER on the time-out
    foreach (band_list[b]) begin
      for (int i = 0; i < 6; i++) begin
        threshold = limits[i];
        rise_delay = i % 2 ? SLOW : FAST;
        clear_log();
        if (b == 0 && i == 0) begin
          band = band_list[b];
          wake(t_release);
          finish_search(threshold, "first wake, band 0", t_release, 12000.0);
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

    // band change in power-down, clock stopped: search within 12 us of the release
    threshold = 22;
    rise_delay = SLOW;
    sleep_now();
    #2000 band = 4'd0;
    #2000 clear_log();
    wake(t_release);
    finish_search(threshold, "band change in power-down", t_release, 12000.0);

    // restore with the comparator kept low: ready at the time-out, amp_ok low
    threshold = NEVER;
    sleep_now();
    #3000 check_restore(22, "restore, cmp never");

    // restore with the comparator rising after a trial's window: ready waits for it
    threshold = 22;
    rise_delay = LATE;
    sleep_now();
    #3000 check_restore(22, "restore, cmp late");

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

    // sleep with the clock running; en rises just before an edge
    rise_delay = FAST;
    sleep_now(1'b1);
    #2000 check_restore(17, "restore, clock running in sleep", 1'b0, 1'b0, 0.5 * PERIOD - 2.5);

    // en rises while clk is high, 2.5 ns before it falls, with vddl_sw ramping: keep's gated clock
    // makes a runt first edge at once. The release comes on the second full edge after en at the
    // earliest, and nothing is stored before it (R4-10)
    sleep_now(1'b1);
    #2000 check_restore(17, "restore, en rising 2.5 ns before clk falls, vddl_sw ramping", 1'b0, 1'b1,
                        PERIOD - 2.5);
    $display("en rising 2.5 ns before clk falls: the release on full edge %0d after en",
             $rtoi((t_release_seen - t_en) / PERIOD) + 1);

    // en rises with the clock stopped and vddl_sw ramping; the clock starts later
    sleep_now();
    #2000 check_restore(17, "restore, clock started after en, vddl_sw ramping", 1'b1, 1'b1);

    // band change in sleep with the clock running: a search, not the kept code of the old band
    threshold = 9;
    rise_delay = SLOW;
    sleep_now(1'b1);
    #1000 band = 4'd0;
    #1000 clear_log();
    wake(t_release, 1'b0, 1'b1);
    finish_search(threshold, "band change in sleep, clock running", t_release, 12000.0);

    // reset clears the kept code; limit 10 with the fast comparator ends on a trial that reads low
    sleep_now();
    frozen = 1'b0;
    rst_n = 1'b0;
    #100 count_unknowns("second reset");
    check(kept_valid === 1'b0 && kept_code === 5'd0 && kept_tag === 4'd0, "kept code not cleared by reset");
    rst_n = 1'b1;
    freeze();
    threshold = 10;
    clear_log();
    wake(t_release);
    finish_search(threshold, "wake after reset", t_release, 12000.0);

    // limit NEVER in both bands and the restore with cmp never
    check(timeouts == 3, $sformatf("%0d time-outs, not 3", timeouts));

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
