`timescale 1ns / 1ps

// scalar pins and supplies for the kit-cell netlist
module cumlo_search_pins (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic req,
  input  logic band0,
  input  logic band1,
  input  logic band2,
  input  logic band3,
  input  logic cmp,
  output logic seg0,
  output logic seg1,
  output logic seg2,
  output logic seg3,
  output logic seg4,
  output logic ready,
  output logic det_rst,
  output logic prech,
  output logic amp_ok,
  inout  wire  vddl,
  inout  wire  vss
);

  cumlo_search search (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .req     (req),
    .band    ({band3, band2, band1, band0}),
    .cmp     (cmp),
    .seg     ({seg4, seg3, seg2, seg1, seg0}),
    .ready   (ready),
    .det_rst (det_rst),
    .prech   (prech),
    .amp_ok  (amp_ok)
  );

endmodule
