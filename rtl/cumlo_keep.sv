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

  // the search's reset, released on the second edge after en rises: by then vddl_sw is up
  logic clear_n;
  logic [1:0] release_q;

  assign clear_n = rst_n & en;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) release_q <= '0;
    else          release_q <= {release_q[0], 1'b1};

  assign srst_n = release_q[1];

  // isolation: without a flop on en, so that en falling clamps at once. Everything from the search
  // is undefined while vddl_sw is off or ramping, so none of it is used before the release.
  logic       iso;
  logic       store_iso;
  logic [3:0] target_iso;
  logic [4:0] seg_iso;

  assign iso        = en & release_q[1];
  assign store_iso  = store & iso;
  assign target_iso = target & {4{iso}};
  assign seg_iso    = seg_in & {5{iso}};

  // pins, clamped low on vddl
  assign seg    = seg_iso;
  assign ready  = ready_in & iso;
  assign amp_ok = amp_ok_in & iso;

  // kept code, cleared by reset only
  always_ff @(posedge clk or negedge rst_n)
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
