`timescale 1ns / 1ps

// scalar pins and supplies for the kit-cell netlist
module cumlo_keep_pins (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic store,
  input  logic target0,
  input  logic target1,
  input  logic target2,
  input  logic target3,
  input  logic sseg0,
  input  logic sseg1,
  input  logic sseg2,
  input  logic sseg3,
  input  logic sseg4,
  input  logic sready,
  input  logic samp_ok,
  output logic srst_n,
  output logic kcode0,
  output logic kcode1,
  output logic kcode2,
  output logic kcode3,
  output logic kcode4,
  output logic ktag0,
  output logic ktag1,
  output logic ktag2,
  output logic ktag3,
  output logic kvalid,
  output logic seg0,
  output logic seg1,
  output logic seg2,
  output logic seg3,
  output logic seg4,
  output logic ready,
  output logic amp_ok,
  inout  wire  vddl,
  inout  wire  vss
);

  cumlo_keep keep (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .store      (store),
    .target     ({target3, target2, target1, target0}),
    .seg_in     ({sseg4, sseg3, sseg2, sseg1, sseg0}),
    .ready_in   (sready),
    .amp_ok_in  (samp_ok),
    .srst_n     (srst_n),
    .kept_code  ({kcode4, kcode3, kcode2, kcode1, kcode0}),
    .kept_tag   ({ktag3, ktag2, ktag1, ktag0}),
    .kept_valid (kvalid),
    .seg        ({seg4, seg3, seg2, seg1, seg0}),
    .ready      (ready),
    .amp_ok     (amp_ok)
  );

endmodule
