`timescale 1ns / 1ps

module cumlo_keep (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       store,
  input  logic [3:0] target,
  input  logic [4:0] seg_in,
  input  logic       ready_in,
  input  logic       amp_ok_in,
  output logic       srst_n,
  output logic [4:0] kept_code,
  output logic [3:0] kept_tag,
  output logic       kept_valid,
  output logic [4:0] seg,
  output logic       ready,
  output logic       amp_ok
);

  // keep's clock, gated by en, so that the clock may run in sleep: with en low the gated clock holds
  // low and no flop here switches (R4-3: ungated, an 8 MHz clock drew 6.45 uA from vddl at fast). An
  // AND and not the kit's clock-gating cell, whose two clock inverters switch at every edge whatever
  // the enable, 0.25 to 0.41 uA at 8 MHz at fast (R4-10). en is a pin, asynchronous to clk: en falling
  // while clk is high only ends a high phase early, after the rising edge that every flop here takes,
  // and clears the release at once; en rising while clk is high makes a rising edge at once, which
  // may be a runt.
  logic gclk;

  assign gclk = clk & en;

  // the search's reset, released on the third edge of the gated clock after en rises: by then
  // vddl_sw is up. A runt first edge, with the reset's removal at the same instant, may or may not
  // set the first flop; either way the release comes no earlier than the second full edge after en,
  // the two full edges that the header's ramp is given (R4-10).
  logic clear_n;
  logic [2:0] release_q;

  assign clear_n = rst_n & en;

  always_ff @(posedge gclk or negedge clear_n)
    if (!clear_n) release_q <= '0;
    else          release_q <= {release_q[1:0], 1'b1};

  assign srst_n = release_q[2];

  // isolation: without a flop on en, so that en falling clamps at once. Everything from the search
  // is undefined while vddl_sw is off or ramping, so none of it is used before the release.
  logic       iso;
  logic       store_iso;
  logic [3:0] target_iso;
  logic [4:0] seg_iso;

  assign iso        = en & release_q[2];
  assign store_iso  = store & iso;
  assign target_iso = target & {4{iso}};
  assign seg_iso    = seg_in & {5{iso}};

  // pins, clamped low on vddl
  assign seg    = seg_iso;
  assign ready  = ready_in & iso;
  assign amp_ok = amp_ok_in & iso;

  // kept code, cleared by reset only; on the gated clock, so that it cannot store in sleep whatever
  // its inputs do, and its clock pins stay still there
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      kept_tag   <= '0;
      kept_code  <= '0;
      kept_valid <= 1'b0;
    end else if (store_iso) begin
      kept_tag   <= target_iso;
      kept_code  <= seg_iso;
      kept_valid <= 1'b1;
    end

endmodule
