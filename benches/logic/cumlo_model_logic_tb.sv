`timescale 1ns / 1ps

module cumlo_model_logic_tb;

  real vtune = 3.0;
  logic cmp;
  real freq, vpp, i_core;

`include "cumlo_logic_harness.svh"

  localparam realtime BUDGET = 12000.0;
  localparam realtime SETTLE = 2000.0;
  localparam realtime SLEEP = 3000.0;
  localparam real PI = 3.141592653589793;

  // the least margin of a kept code's settled amplitude over the monitor's trip
  real margin_min = 1.0;

  cumlo dut (
    .band    (band),
    .seg     (out_seg),
    .en      (en),
    .det_rst (out_det_rst),
    .thr     (out_thr),
    .vtune   (vtune),
    .cmp     (cmp),
    .freq    (freq),
    .vpp     (vpp),
    .i_core  (i_core)
  );

  // the model's settled amplitude at a code: the root of its amplitude equation,
  // (2/pi) I_tail k_sw(Vpp) = G Vpp / 2, by bisection through its own functions and tables
  function automatic real settled_vpp(input logic [3:0] b, input logic [4:0] code, input real v);
    real f = 70.0e6;
    real g, i_tail, low, high, peak;
    repeat (3) f = dut.resonance(f, b, code, v);
    g = dut.tank_g(f, b, v);
    i_tail = dut.tail_current(code, b);
    low = 0.0;
    high = 5.0;
    repeat (60) begin
      peak = (low + high) / 2.0;
      if (2.0 / PI * i_tail * dut.switching(b, 2.0 * peak, f) > g * peak) low = peak;
      else high = peak;
    end
    return 2.0 * low;
  endfunction

  // the smallest code whose settled amplitude reaches the search's trip; 32 where none does
  function automatic int expected_code(input logic [3:0] b, input real v);
    for (int k = 0; k < 32; k++) if (settled_vpp(b, k, v) >= dut.vth) return k;
    return 32;
  endfunction

  // ready never rises before amp_ok; no time-out is expected, as every kept code's settled amplitude
  // reaches the model's trip
  logic amp_ok_before = 1'b0;
  always @(negedge clk) amp_ok_before = amp_ok;
  always @(posedge ready) check(amp_ok_before === 1'b1, "ready rose before amp_ok");

  // detector resets ended, one for each trial and one in a restore
  int resets = 0;
  always @(negedge det_rst) resets++;

  // each trial's code and the synchronised reading it ended on, as the search takes them
  int trial_codes[$];
  bit trial_reads[$];
  always @(posedge clk)
    if (search_rst_n === 1'b1 && search.trial_end) begin
      trial_codes.push_back(search.seg);
      trial_reads.push_back(search.cmp_high);
    end

  // the search's result: the smallest code read high, 31 where none was
  function automatic int searched_code();
    int code = 31;
    foreach (trial_codes[k]) if (trial_reads[k] && trial_codes[k] < code) code = trial_codes[k];
    return code;
  endfunction

  task automatic new_search;
    resets = 0;
    trial_codes.delete();
    trial_reads.delete();
  endtask

  // stimulus between clock edges
  task automatic change_band(input logic [3:0] b, output realtime t0);
    @(negedge clk);
    #20 band = b;
    t0 = $realtime;
    new_search();
  endtask

  task automatic pulse_req(output realtime t0);
    @(negedge clk);
    #20 req = 1'b1;
    t0 = $realtime;
    new_search();
    #(3 * PERIOD) req = 1'b0;
  endtask

  // en rises between edges, or with the clock stopped and the clock started later (the harness's
  // wake_edges); t0 is when the logic can first see en
  task automatic wake(output realtime t0, input bit clock_late = 1'b0, input bit ramp = 1'b0);
    realtime t_release;
    new_search();
    wake_edges(t0, t_release, clock_late, ramp, 10.0, 4 * PERIOD);
  endtask

  // ready within the budget of t0 with amp_ok high and the code given (a search's own, where it is -1),
  // kept code and tag following, and the lock held with the model's amplitude settled on its equation's
  task automatic check_lock(input realtime t0, input int code, input string what);
    realtime t_ready;
    real settled, below;
    logic [4:0] found;

    while (ready !== 1'b1 && $realtime < t0 + BUDGET) #1;
    t_ready = $realtime - t0;
    found = seg;
    if (code < 0) code = searched_code();
    check(ready === 1'b1, $sformatf("%s: no ready within %0.0f us", what, BUDGET / 1000.0));
    check(amp_ok === 1'b1, $sformatf("%s: amp_ok %b at ready", what, amp_ok));
    check(found === code, $sformatf("%s: code %0d, not %0d (%0.4f Vpp settled at %0d, trip %0.4f)",
                                    what, found, code, settled_vpp(band, code, vtune), code, dut.vth));
    #1 check(kept_valid === 1'b1 && kept_code === found && kept_tag === band,
             $sformatf("%s: kept code %0d tag %0d valid %b", what, kept_code, kept_tag, kept_valid));

    #(SETTLE);
    settled = settled_vpp(band, found, vtune);
    below = found > 0 ? settled_vpp(band, found - 1, vtune) : 0.0;
    check(ready === 1'b1 && amp_ok === 1'b1 && seg === found, $sformatf("%s: lock not held", what));
    check(vpp > 0.99 * settled && vpp < 1.01 * settled,
          $sformatf("%s: model at %0.4f Vpp, its equation at %0.4f", what, vpp, settled));
    // the kept code's margin over the monitor's trip, which amp_ok and a restore read (R4-1)
    margin_min = settled / dut.vthm - 1.0 < margin_min ? settled / dut.vthm - 1.0 : margin_min;
    $display("%s: code %0d at %0.4f Vpp (%0.4f a code below, search trip %0.4f, %+0.1f%% over the monitor trip %0.4f), ready after %0.3f us",
             what, seg, vpp, below, dut.vth, 100.0 * (settled / dut.vthm - 1.0), dut.vthm, t_ready / 1000.0);
  endtask

  // a search after a band change, req or wake: the smallest code that its trials read high. Where
  // that is not the smallest code whose settled amplitude reaches the trip, the detector read a code
  // before the tank had settled on it; such a miss is counted apart, as code_misses.
  int code_misses = 0;

  task automatic check_search(input realtime t0, input string what);
    int ideal;
    while (ready === 1'b1 && $realtime < t0 + 6 * PERIOD) #1;
    check(ready !== 1'b1, $sformatf("%s: no search", what));
    check_lock(t0, -1, what);
    check(resets == 5 || resets == 6, $sformatf("%s: %0d detector resets, not 5 or 6", what, resets));
    check(trial_codes.size() == 5, $sformatf("%s: %0d trials, not 5", what, trial_codes.size()));
    ideal = expected_code(band, vtune);
    if (seg !== ideal) begin
      code_misses++;
      $display("MISS %s: code %0d, the smallest whose settled amplitude reaches the trip is %0d (%0.4f and %0.4f Vpp, trip %0.4f)",
               what, seg, ideal, settled_vpp(band, seg, vtune), settled_vpp(band, ideal, vtune), dut.vth);
    end
  endtask

  // a restore: the kept code after the boost and a single detector reset
  task automatic check_restore(input realtime t0, input string what);
    check_lock(t0, code_before, what);
    check(resets == 1, $sformatf("%s: %0d detector resets, not 1", what, resets));
  endtask

  realtime t0;

  initial begin
    // reset
    #1;
    rst_n = 1'b0;
    en = 1'b0;
    #10 count_unknowns("in reset, clock stopped");
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #1 count_unknowns("in reset, clocked");
    rst_n = 1'b1;
    freeze();
    repeat (3) @(posedge clk);
    #1 count_unknowns("after reset, en low");

    // every band at both tuning ends
    wake(t0);
    check_search(t0, "wake in band 0 at 3.0 V");
    for (int b = 1; b < 16; b++) begin
      change_band(b, t0);
      check_search(t0, $sformatf("band change to %0d at 3.0 V", b));
    end
    @(negedge clk) vtune = 0.3;
    #(SETTLE) pulse_req(t0);
    check_search(t0, "req in band 15 at 0.3 V");
    for (int b = 14; b >= 0; b--) begin
      change_band(b, t0);
      check_search(t0, $sformatf("band change to %0d at 0.3 V", b));
    end

    // band change mid-search
    change_band(4'd7, t0);
    wait (resets >= 2);
    #(3 * PERIOD) change_band(4'd8, t0);
    check_search(t0, "band change to 8 in the search of band 7");

    // en falls in a search by req, clock running: the code kept before it is restored
    pulse_req(t0);
    wait (resets >= 3);
    #(4 * PERIOD) sleep_now(1'b1);
    #(SLEEP) wake(t0);
    check_restore(t0, "wake after en fell in a search by req, clock running");

    // en falls in a search of a new band, clock stopped: the wake searches that band, whose code
    // differs from the kept one
    change_band(4'd0, t0);
    wait (resets >= 2);
    #(4 * PERIOD) sleep_now(1'b0);
    #(SLEEP) wake(t0, 1'b1);
    check_search(t0, "wake after en fell in the search of band 0, clock stopped");

    // sleep and wake
    sleep_now(1'b1);
    #(SLEEP) wake(t0);
    check_restore(t0, "wake, clock running in sleep");
    sleep_now(1'b0);
    #(SLEEP) wake(t0, 1'b1, 1'b1);
    check_restore(t0, "wake, clock stopped in sleep, vddl_sw ramping");

    // reset in sleep clears the kept code; the wake searches
    sleep_now(1'b0);
    frozen = 1'b0;
    rst_n = 1'b0;
    #100 count_unknowns("second reset");
    check(kept_valid === 1'b0 && kept_code === 5'd0 && kept_tag === 4'd0, "kept code not cleared by reset");
    rst_n = 1'b1;
    freeze();
    #(SLEEP) wake(t0);
    check_search(t0, "wake after reset in band 0");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("code_misses = %0d", code_misses);
    $display("monitor_margin_min_pct = %0.2f", 100.0 * margin_min);
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("code_misses = %0d", code_misses);
    $finish;
  end

endmodule
