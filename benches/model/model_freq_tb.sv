`timescale 1ns / 1ps

// the model's frequency at each point of a list (band, vtune, code a line), the code held, enabled
module model_freq_tb;

  logic [3:0] band = '0;
  logic [4:0] seg = '0;
  logic en = 1'b1;
  real vtune = 0.3;
  logic cmp;
  real freq, vpp, i_core;

  cumlo vco (
    .band(band), .seg(seg), .en(en), .det_rst(1'b1), .thr(1'b0), .vtune(vtune), .cmp(cmp), .freq(freq),
    .vpp(vpp), .i_core(i_core)
  );

  string points;
  int file, b, code, count;
  real v;

  initial begin
    if (!$value$plusargs("points=%s", points)) $fatal(1, "no +points=FILE");
    file = $fopen(points, "r");
    if (file == 0) $fatal(1, "cannot read %s", points);
    while ($fscanf(file, "%d %f %d", b, v, code) == 3) begin
      band = b;
      vtune = v;
      seg = code;
      #10;
      $display("band %0d vtune %0.1f code %0d f_mhz %0.4f", band, vtune, seg, freq / 1e6);
      count++;
    end
    $fclose(file);
    $display("points %0d", count);
    $finish;
  end

endmodule
