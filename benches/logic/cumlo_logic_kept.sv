`timescale 1ns / 1ps

// The logic's co-simulation for a wake from the state that a long sleep leaves (benches/wake_long.sp):
// cumlo_logic_cosim with a kept code already in cumlo_keep, as a search before the sleep would have
// stored it. The bench drives the code on five more inputs; at 1 ns, once ngspice's operating point
// has set them, keep's kept bits take that code, the present band as the tag and valid, and are
// released 1 ns later to hold them as flops do. A bench part, not the product's: the chip's keep
// gets its code only from a search.
module cumlo_logic_kept (
  input  logic [13:0] inputs,
  output logic [14:0] outputs
);

  logic [4:0] code;

  assign code = inputs[4:0];

  cumlo_logic_cosim logic_rtl (
    .inputs  (inputs[13:5]),
    .outputs (outputs)
  );

  initial begin
    #1;
    force logic_rtl.keep.kept_code  = code;
    force logic_rtl.keep.kept_tag   = logic_rtl.band;
    force logic_rtl.keep.kept_valid = 1'b1;
    #1;
    release logic_rtl.keep.kept_code;
    release logic_rtl.keep.kept_tag;
    release logic_rtl.keep.kept_valid;
  end

endmodule
