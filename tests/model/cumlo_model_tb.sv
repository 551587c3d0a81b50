`timescale 1ns / 1ps

// the model held at one band, code and vtune from en rising; prints where it settles
module cumlo_model_tb;

  logic [3:0] band;
  logic [4:0] seg;
  logic en = 1'b0;
  logic det_rst = 1'b1;
  real vtune;
  logic cmp;
  real freq, vpp, i_core;
  int value;
  real hold_us;

  cumlo vco (
    .band(band), .seg(seg), .en(en), .det_rst(det_rst), .thr(1'b1), .vtune(vtune), .cmp(cmp), .freq(freq),
    .vpp(vpp), .i_core(i_core)
  );

  initial begin
    if (!$value$plusargs("band=%d", value)) $fatal(1, "no +band");
    band = value;
    if (!$value$plusargs("code=%d", value)) $fatal(1, "no +code");
    seg = value;
    if (!$value$plusargs("vtune=%f", vtune)) $fatal(1, "no +vtune");
    if (!$value$plusargs("hold_us=%f", hold_us)) hold_us = 20.0;
    #100 en = 1'b1;
    #1000 det_rst = 1'b0;
    #(hold_us * 1000.0 - 1000.0);
    $display("f_hz %0.6e vpp %0.6e cmp %0b i_core %0.6e tau_start %0.6e", freq, vpp, cmp, i_core, vco.tau_start);
    $finish;
  end

endmodule
