`timescale 1ns / 1ps

module cumlo_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       req,
  input  logic [3:0] band,
  input  logic       cmp,
  output logic [4:0] seg,
  output logic       ready,
  output logic       det_rst,
  output logic       prech,
  output logic       amp_ok
);

  localparam int BOOST = 4;
  localparam int RESTORE = 4;
  localparam int PRECHARGE = 2;
  localparam int W = 14;
  localparam int HOLD = 12;
  localparam logic [4:0] BOOST_CODE = 5'd31;

  typedef enum logic [2:0] {
    BOOSTING,
    RESTORING,
    PRECHARGING,
    TRYING,
    HOLDING,
    LOCKED
  } state_t;

  // en low clears everything but the kept code, without a clock edge
  logic clear_n;
  assign clear_n = rst_n & en;

  logic [1:0] en_sync;
  logic [1:0] cmp_sync;
  logic [2:0] req_sync;
  logic [3:0] band_q;
  logic [3:0] band_sync;

  state_t     state;
  logic [3:0] timer;
  logic [4:0] probe;
  logic [3:0] target;
  logic       pending;

  logic [3:0] tag;
  logic [4:0] code;
  logic       valid;

  // synchronisers
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      en_sync  <= '0;
      cmp_sync <= '0;
    end else begin
      en_sync  <= {en_sync[0], 1'b1};
      cmp_sync <= {cmp_sync[0], cmp};
    end

  // cleared high, so a req held through sleep is no edge on wake
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) req_sync <= '1;
    else          req_sync <= {req_sync[1:0], req};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_q    <= '0;
      band_sync <= '0;
    end else begin
      band_q    <= band;
      band_sync <= band_q;
    end

  logic awake, request, cmp_high, boost_done, can_restore, last_trial, start, store;
  logic [4:0] kept_bits, result;

  assign awake    = en_sync[1];
  assign request  = req_sync[1] & ~req_sync[2];
  assign cmp_high = cmp_sync[1];

  assign boost_done  = state == BOOSTING && timer == BOOST - 1;
  assign last_trial  = probe[0];
  assign can_restore = valid && tag == band_sync && !pending;

  always_comb begin
    start = 1'b0;
    case (state)
      BOOSTING:                      start = boost_done && !can_restore;
      RESTORING, LOCKED:             start = band_sync != tag || pending;
      PRECHARGING, TRYING, HOLDING:  start = band_sync != target;
      default:                       start = 1'b0;
    endcase
    start = start && awake;
  end

  assign store = awake && !start && state == HOLDING && (cmp_high || timer == HOLD - 1);

  // a trial that reads low keeps its bit
  assign kept_bits = cmp_high ? seg & ~probe : seg;
  assign result    = kept_bits == 5'd31 ? 5'd31 : kept_bits + 5'd1;

  state_t     state_next;
  logic [3:0] timer_next, target_next;
  logic [4:0] probe_next, seg_next;
  logic       pending_next, ready_next, det_rst_next, prech_next;

  // search sequence
  always_comb begin
    state_next   = state;
    timer_next   = timer + 4'd1;
    probe_next   = probe;
    target_next  = target;
    pending_next = request | (pending & ~start);
    seg_next     = seg;
    ready_next   = ready;
    det_rst_next = 1'b0;
    prech_next   = 1'b0;

    if (start) begin
      state_next   = PRECHARGING;
      timer_next   = '0;
      target_next  = band_sync;
      ready_next   = 1'b0;
      det_rst_next = 1'b1;
      prech_next   = 1'b1;
    end else begin
      case (state)
        BOOSTING:
          if (boost_done) begin
            state_next = RESTORING;
            timer_next = '0;
            seg_next   = code;
          end

        // ready at a fixed count, the comparator is not awaited
        RESTORING:
          if (timer == RESTORE - 1) begin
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

        TRYING:
          if (timer == W - 1) begin
            timer_next = '0;
            if (last_trial) begin
              state_next = HOLDING;
              seg_next   = result;
            end else begin
              probe_next   = probe >> 1;
              seg_next     = kept_bits | (probe >> 1);
              det_rst_next = 1'b1;
            end
          end

        HOLDING:
          if (store) begin
            state_next = LOCKED;
            ready_next = 1'b1;
          end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      state   <= BOOSTING;
      timer   <= '0;
      probe   <= '0;
      target  <= '0;
      pending <= 1'b0;
      seg     <= BOOST_CODE;
      ready   <= 1'b0;
      det_rst <= 1'b0;
      prech   <= 1'b0;
    end else if (awake) begin
      state   <= state_next;
      timer   <= timer_next;
      probe   <= probe_next;
      target  <= target_next;
      pending <= pending_next;
      seg     <= seg_next;
      ready   <= ready_next;
      det_rst <= det_rst_next;
      prech   <= prech_next;
    end

  // kept code, cleared by reset only
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tag   <= '0;
      code  <= '0;
      valid <= 1'b0;
    end else if (store) begin
      tag   <= target;
      code  <= seg;
      valid <= 1'b1;
    end

  assign amp_ok = cmp_high;

endmodule
