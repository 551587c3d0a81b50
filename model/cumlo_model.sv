`timescale 1ns / 1ps

// the tables of one corner; the committed ones are found with -I model
`ifndef CUMLO_TABLES
`define CUMLO_TABLES "cumlo_tables_typical.svh"
`endif

module cumlo (
  input  logic [3:0] band,
  input  logic [4:0] seg,
  input  logic       en,
  input  logic       det_rst,
  input  logic       thr,          // the detector's threshold: high, the search's; low, the monitor's
  input  real        vtune,
  output logic       cmp,
  output real        freq,         // Hz
  output real        vpp,          // tank, differential peak to peak
  output real        i_core        // the tails' current
);

`include `CUMLO_TABLES

  localparam real PI = 3.141592653589793;
  localparam real STEP = 1.0;      // ns
  localparam real KICK = 1.0e-3;   // differential imbalance at each start

  // grid positions
  function automatic int freq_index(input real f);
    int k;
    for (k = 0; k < $size(freq_grid) - 2 && f >= freq_grid[k + 1]; k++);
    return k;
  endfunction

  function automatic int vtune_index(input real v);
    int k;
    for (k = 0; k < $size(vtune_grid) - 2 && v >= vtune_grid[k + 1]; k++);
    return k;
  endfunction

  function automatic int vpp_index(input real v);
    int k;
    for (k = 0; k < $size(vpp_grid) - 2 && v >= vpp_grid[k + 1]; k++);
    return k;
  endfunction

  // the segments in use and the tail unit of the band pair
  function automatic real tail_current(input logic [4:0] code, input logic [3:0] b);
    real i = 0.0;
    for (int s = 0; s < 5; s++) if (code[s]) i += i_seg[s];
    return i * i_unit[b >> 1] / i_unit[0];
  endfunction

  // linear interpolation, the weight clamped to the grid step
  function automatic real weight(input real x, input real x0, input real x1);
    real w = (x - x0) / (x1 - x0);
    return w < 0.0 ? 0.0 : w > 1.0 ? 1.0 : w;
  endfunction

  function automatic real lerp(input real y0, input real y1, input real w);
    return y0 + w * (y1 - y0);
  endfunction

  // C = C_bank + C_var(vtune) + C_seg(code) + C_load + C_board, differential
  function automatic real tank_c(input real f, input logic [3:0] b, input logic [4:0] code, input real v);
    int kf = freq_index(f);
    int kv = vtune_index(v);
    real wf = weight(f, freq_grid[kf], freq_grid[kf + 1]);
    real c = lerp(lerp(c_var[kv][kf], c_var[kv][kf + 1], wf), lerp(c_var[kv + 1][kf], c_var[kv + 1][kf + 1], wf),
                  weight(v, vtune_grid[kv], vtune_grid[kv + 1]));
    c += lerp(c_bank[b][kf], c_bank[b][kf + 1], wf) + lerp(c_load[kf], c_load[kf + 1], wf) + c_board;
    for (int s = 0; s < 5; s++) if (code[s]) c += lerp(c_seg[s][kf], c_seg[s][kf + 1], wf);
    return c;
  endfunction

  // G = G_coil + G_bank + G_var(vtune) + G_load; the segments' own loss is in k_sw
  function automatic real tank_g(input real f, input logic [3:0] b, input real v);
    int kf = freq_index(f);
    int kv = vtune_index(v);
    real wf = weight(f, freq_grid[kf], freq_grid[kf + 1]);
    real g = lerp(lerp(g_var[kv][kf], g_var[kv][kf + 1], wf), lerp(g_var[kv + 1][kf], g_var[kv + 1][kf + 1], wf),
                  weight(v, vtune_grid[kv], vtune_grid[kv + 1]));
    return g + lerp(g_coil[kf], g_coil[kf + 1], wf) + lerp(g_bank[b][kf], g_bank[b][kf + 1], wf)
             + lerp(g_load[kf], g_load[kf + 1], wf);
  endfunction

  // the pair's switching factor at amplitude v and frequency f: its fundamental over (2/pi) I_tail,
  // between the two ends of the band pair's frequency range; above the grid the pair is switched
  // hard and its fundamental holds
  function automatic real switching(input logic [3:0] b, input real v, input real f);
    int k = vpp_index(v);
    int p = b >> 1;
    real w = weight(v, vpp_grid[k], vpp_grid[k + 1]);
    real u = weight(f, f_drive[p][0], f_drive[p][1]);
    if (v > vpp_grid[k + 1]) return lerp(k_sw[p][0][k + 1], k_sw[p][1][k + 1], u) * vpp_grid[k + 1] / v;
    return lerp(lerp(k_sw[p][0][k], k_sw[p][0][k + 1], w), lerp(k_sw[p][1][k], k_sw[p][1][k + 1], w), u);
  endfunction

  // f = 1 / (2 pi sqrt(L C(f))), from the previous frequency
  function automatic real resonance(input real f0, input logic [3:0] b, input logic [4:0] code, input real v);
    real f = f0;
    repeat (3) f = 1.0 / (2.0 * PI * $sqrt(l_coil * tank_c(f, b, code, v)));
    return f;
  endfunction

  real amplitude;                  // differential peak, V
  logic [3:0] band_now;
  logic [4:0] code_now;
  real vtune_now;
  real reading;                    // the detector's hold, as the amplitude it reads (Vpp)
  real c_tank, g_tank, i_tail, i_fund;
  real tau_start;                  // small-signal growth time constant at the code in use, s
  logic [4:0] code;

  initial begin
    load_tables();
    amplitude = 0.0;
    reading = 0.0;
    freq = 70.0e6;
    cmp = 1'b0;
    vtune_now = -1.0;
    forever begin
      #(STEP);
      code = $isunknown(seg) ? 5'd0 : seg;
      if (code !== code_now || band !== band_now || vtune != vtune_now) begin
        code_now  = code;
        band_now  = band;
        vtune_now = vtune;
        freq      = resonance(freq, band, code, vtune);
        c_tank    = tank_c(freq, band, code, vtune);
        g_tank    = tank_g(freq, band, vtune);
      end
      i_tail = en === 1'b1 ? tail_current(code, band) : 0.0;

      // I1 = (2/pi) I_tail k_sw(Vpp); dA/dt = (I1 - G A) / 2C
      i_fund = 2.0 / PI * i_tail * switching(band, 2.0 * amplitude, freq);
      amplitude += STEP * 1.0e-9 * (i_fund - g_tank * amplitude) / (2.0 * c_tank);
      if (amplitude < 0.0) amplitude = 0.0;
      tau_start = i_tail > 0.0 ? 2.0 * c_tank / (gm_unit[band >> 1] * i_tail - g_tank) : 0.0;

      // the hold follows the amplitude from a reset; an amplitude at the trip reads it t_char later
      if (en !== 1'b1 || det_rst !== 1'b0) reading = 0.0;
      else reading += (2.0 * amplitude - reading) * STEP * 1.0e-9 / tau_det;
      cmp    = en === 1'b1 && det_rst === 1'b0 && reading >= (thr === 1'b1 ? vth : vthm) * (1.0 - $exp(-t_char / tau_det));
      vpp    = 2.0 * amplitude;
      i_core = i_tail;
    end
  end

  // every start from the same imbalance
  always @(posedge en) if (amplitude < KICK) amplitude = KICK;

endmodule
