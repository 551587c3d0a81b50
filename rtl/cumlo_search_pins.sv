`timescale 1ns / 1ps

// scalar pins and supplies for the kit-cell netlist
module cumlo_search_pins (
  input  logic clk,
  input  logic rst_n,
  input  logic req,
  input  logic band0,
  input  logic band1,
  input  logic band2,
  input  logic band3,
  input  logic cmp,
  input  logic kcode0,
  input  logic kcode1,
  input  logic kcode2,
  input  logic kcode3,
  input  logic kcode4,
  input  logic ktag0,
  input  logic ktag1,
  input  logic ktag2,
  input  logic ktag3,
  input  logic kvalid,
  output logic seg0,
  output logic seg1,
  output logic seg2,
  output logic seg3,
  output logic seg4,
  output logic ready,
  output logic det_rst,
  output logic prech,
  output logic amp_ok,
  output logic thr,
  output logic store,
  output logic target0,
  output logic target1,
  output logic target2,
  output logic target3,
  inout  wire  vddl_sw,
  inout  wire  vss
);

  cumlo_search search (
    .clk        (clk),
    .rst_n      (rst_n),
    .req        (req),
    .band       ({band3, band2, band1, band0}),
    .cmp        (cmp),
    .kept_code  ({kcode4, kcode3, kcode2, kcode1, kcode0}),
    .kept_tag   ({ktag3, ktag2, ktag1, ktag0}),
    .kept_valid (kvalid),
    .seg        ({seg4, seg3, seg2, seg1, seg0}),
    .ready      (ready),
    .det_rst    (det_rst),
    .prech      (prech),
    .amp_ok     (amp_ok),
    .thr        (thr),
    .store      (store),
    .target     ({target3, target2, target1, target0})
  );

endmodule
