`timescale 1ns / 1ps

module cumlo_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       req,
  input  logic [3:0] band,
  input  logic       cmp,
  input  logic [4:0] kept_code,
  input  logic [3:0] kept_tag,
  input  logic       kept_valid,
  output logic [4:0] seg,
  output logic       ready,
  output logic       det_rst,
  output logic       prech,
  output logic       amp_ok,
  output logic       thr,           // the detector's threshold: high, the search's; low, the monitor's
  output logic       store,
  output logic [3:0] target
);

  // clock 8 MHz, 125 ns
  localparam int BOOST = 4;       // code 31 at each wake, 0.5 us, with the detector held in reset
  localparam int PRECHARGE = 2;   // the bank's drains at a band change, 0.25 us
  localparam int W = 14;          // a trial: the code, RST clocks of detector reset while the tank
                                  // settles on it, then the reading, taken at the trial's end
  localparam int RST = 5;         // three envelope time constants at the lowest band (R4-1): the
                                  // reading starts only once the amplitude has left the previous code
  localparam int LAND = 2;        // code 31 after a last trial that read low, so the amplitude falls
                                  // onto the result from above (R3-9)
  localparam int HOLD = W;        // time-out after the landing: the result reads within a trial's window
  // time-out after a restore (R3-10): the first landing's tank settled 2.1 to 2.5 us after en and the
  // start-up row allows 4 us; 26 clocks after the kept code is 30 after the reset's release (3.75 us,
  // about 4 us after en), where ready rises with amp_ok low so that the receiver can pulse req
  localparam int RESTORE = 26;
  localparam logic [4:0] BOOST_CODE = 5'd31;

  // binary: seven states in three flops; one-hot would take seven
  typedef enum logic [2:0] {
    BOOSTING,
    RESTORING,
    PRECHARGING,
    TRYING,
    LANDING,
    HOLDING,
    LOCKED
  } state_t;

  // rst_n comes from cumlo_keep: released on the second clock after en rises, and low at once with en
  logic [1:0] cmp_sync;
  logic [2:0] req_sync;
  logic [3:0] band_q;
  logic [3:0] band_sync;

  (* fsm_encoding = "none" *)
  state_t     state;
  logic [4:0] timer;
  logic [4:0] probe;              // the trial's bit; in the landing, the result
  logic       pending;
  logic       found;              // a trial of this search read high: its result is a code read high

  // synchronisers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cmp_sync <= '0;
    else        cmp_sync <= {cmp_sync[0], cmp};

  // cleared high, so a req held through sleep is no edge on wake
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) req_sync <= '1;
    else        req_sync <= {req_sync[1:0], req};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_q    <= '0;
      band_sync <= '0;
    end else begin
      band_q    <= band;
      band_sync <= band_q;
    end

  logic request, cmp_high, seen, boost_done, can_restore, last_trial, trial_end;
  logic restored, held, start;
  logic [4:0] kept_bits, result;

  assign request  = req_sync[1] & ~req_sync[2];
  assign cmp_high = cmp_sync[1];
  // a reading taken with det_rst high for two clocks: no stale high from before the reset
  assign seen     = cmp_high && timer != '0;

  assign boost_done  = state == BOOSTING && timer == BOOST - 1;
  assign last_trial  = probe[0];
  // the trials read at their end only, RST clocks of reset and W - RST - 2 of hold before the
  // synchroniser's sample
  assign trial_end   = state == TRYING && timer == W - 1;
  assign can_restore = kept_valid && kept_tag == band_sync && !pending;
  assign restored    = state == RESTORING && (seen || timer == RESTORE - 1);
  assign held        = state == HOLDING && (seen || timer == HOLD - 1);

  always_comb begin
    start = 1'b0;
    case (state)
      BOOSTING:                               start = boost_done && !can_restore;
      RESTORING, LOCKED:                      start = band_sync != kept_tag || pending;
      PRECHARGING, TRYING, LANDING, HOLDING:  start = band_sync != target;
      default:                                start = 1'b0;
    endcase
  end

  // a search stores only a code read high against the search's threshold (R4-1): the last trial's
  // code where it read high, else the result after the landing, which a trial read high unless none
  // did (then the landing's own reading, still against the search's threshold, must be high); the
  // kept code takes seg and target on this edge
  assign store = !start && (trial_end && last_trial && cmp_high || held && (found || seen));

  // a trial that reads low keeps its bit; after a last trial that read low, the result is one code up
  assign kept_bits = cmp_high ? seg & ~probe : seg;
  assign result    = seg == 5'd31 ? 5'd31 : seg + 5'd1;

  state_t     state_next;
  logic [4:0] timer_next, probe_next, seg_next;
  logic [3:0] target_next;
  logic       pending_next, ready_next, det_rst_next, prech_next, found_next, thr_next;

  // search sequence
  always_comb begin
    state_next   = state;
    timer_next   = timer + 5'd1;
    probe_next   = probe;
    target_next  = target;
    pending_next = request | (pending & ~start);
    seg_next     = seg;
    ready_next   = ready;
    det_rst_next = 1'b0;
    prech_next   = 1'b0;
    found_next   = found;

    if (start) begin
      state_next   = PRECHARGING;
      timer_next   = '0;
      target_next  = band_sync;
      ready_next   = 1'b0;
      det_rst_next = 1'b1;
      prech_next   = 1'b1;
      found_next   = 1'b0;
    end else begin
      case (state)
        // the detector stays reset until one clock into the kept code
        BOOSTING: begin
          det_rst_next = 1'b1;
          if (boost_done) begin
            state_next = RESTORING;
            timer_next = '0;
            seg_next   = kept_code;
          end
        end

        // ready once the comparator reads the kept code's amplitude, or at the time-out
        RESTORING:
          if (restored) begin
            state_next = LOCKED;
            ready_next = 1'b1;
          end

        // the bank's drains only at a band change: a strobe at every trial kicks the tank
        PRECHARGING: begin
          det_rst_next = 1'b1;
          prech_next   = timer != PRECHARGE - 1;
          if (timer == PRECHARGE - 1) begin
            state_next = TRYING;
            timer_next = '0;
            probe_next = 5'b10000;
            seg_next   = 5'b10000;
          end
        end

        TRYING: begin
          det_rst_next = timer < RST - 1;
          if (trial_end) begin
            timer_next = '0;
            found_next = found | cmp_high;
            if (!last_trial) begin
              probe_next   = probe >> 1;
              seg_next     = kept_bits | (probe >> 1);
              det_rst_next = 1'b1;
            end else if (cmp_high) begin
              state_next = LOCKED;
              ready_next = 1'b1;
            end else begin
              state_next   = LANDING;
              probe_next   = result;
              seg_next     = BOOST_CODE;
              det_rst_next = 1'b1;
            end
          end
        end

        // det_rst through the landing and one clock into the result, as at a trial's start
        LANDING: begin
          det_rst_next = 1'b1;
          if (timer == LAND - 1) begin
            state_next = HOLDING;
            timer_next = '0;
            seg_next   = probe;
          end
        end

        HOLDING:
          if (held) begin
            state_next = LOCKED;
            ready_next = 1'b1;
          end

        default: ;
      endcase
    end
  end

  // the search's threshold through a search's trials, and through its landing where no trial read
  // high; the monitor's elsewhere: amp_ok, a restore's ready and a landing after a code read high
  always_comb
    case (state_next)
      PRECHARGING, TRYING: thr_next = 1'b1;
      LANDING, HOLDING:    thr_next = !found_next;
      default:             thr_next = 1'b0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= BOOSTING;
      timer   <= '0;
      probe   <= '0;
      target  <= '0;
      pending <= 1'b0;
      seg     <= BOOST_CODE;
      ready   <= 1'b0;
      det_rst <= 1'b0;
      prech   <= 1'b0;
      found   <= 1'b0;
      thr     <= 1'b0;
    end else begin
      state   <= state_next;
      timer   <= timer_next;
      probe   <= probe_next;
      target  <= target_next;
      pending <= pending_next;
      seg     <= seg_next;
      ready   <= ready_next;
      det_rst <= det_rst_next;
      prech   <= prech_next;
      found   <= found_next;
      thr     <= thr_next;
    end

  assign amp_ok = cmp_high;

endmodule
