# cumlo

cumlo is a wideband VHF LC VCO hard block for a duty-cycled FM and VHF broadcast receiver on IHP
SG13G2. It covers 40 to 100 MHz in 16 bands on an off-chip 726 nH centre-tapped coil whose tap is
grounded on the board, from 3.3 V. The negative resistance is split into five binary-weighted pMOS
cross-coupled cells, each with its own scaled tail that is switched off through its gate, so the
core's size follows the sixfold change of the tank capacitance (the switchable cross-coupled pair of
Ning, Wang and Chen, "An Ultra Wideband VHF CMOS LC VCO", Chinese Journal of Semiconductors, 2006,
section 3). A 4-bit MIM bank sets the band, a pMOS inversion-mode varactor pair tunes within it, and a
successive-approximation search in SystemVerilog picks the smallest segment code whose settled
amplitude crosses a peak detector's search threshold, 5% above the monitor threshold that amp_ok and
a restore read.

```
 iref ─► cumlo_bias ─ vbt (tail unit stepped by band[3:1]), vbc ─► cumlo_core: 5 pMOS cross-coupled
           │                                                       segments, tails, varactor pair ─┐
           ├─ vbp, vbc ─► cumlo_det: followers, replica, rppd threshold, comparator ─► cmp (3.3 V) │
           └─ vbp, vbc ─► cumlo_buf: two pMOS followers a side ─► outp, outn (1 pF each)           │
 va, vb ◄── tank: coil (off chip), cumlo_core (on vddc), cumlo_bank (4-bit cap_cmim) ◄─────────────┘
 band[3:0], seg[4:0], en, det_rst, prech (1.2 V) ─► cumlo_lsup ×12 ─► 3.3 V gates and their complements
 cmp ─► cumlo_lsdn ─► cumlo_search (clk 8 MHz, req; on vddl_sw) ─► seg[4:0], det_rst, prech ─► shifters
 en ─► cumlo_header (vddl to vddl_sw)      cumlo_keep (on vddl): kept code, release, isolation ─► seg[4:0],
                                                                                       ready, amp_ok
```

## Results

Every row below that involves the core simulates the **extracted core**: the drawn core
(layout/cumlo_core.tcl) as Magic extracts it, with its parallel fingers on one line a device; the
bank, bias, detector, buffer, level shifters and header are schematic (xschem leaf cells with
estimated wire loads, kit models), and the logic runs in Icarus. The model rows judge the
SystemVerilog model (model/cumlo_model.sv), whose tables the model and tune benches make from block
simulations of the same netlists at the corner being judged. Figures from the whole `.ci/run` on a
clean clone on 26 December 2026 (commit 455f2a1; `signoff run`, benches named); the CI's time is in
the design notes. "typ / slow / fast" are the three corners of the sign-off; rows with mismatch
samples (five at each corner) give the nominal corner from the same bench run alone (search) or from
`make model` (model) and the range over the samples. The specification's crossings, run once outside
CI on the schematic core before the second review's fixes, are in doc/crossings.md. The tank rows are
passive.

| row | figure | limit | typ / slow / fast | worst, run |
|---|---|---|---|---|
| coverage_low | lowest frequency, band 15 at vtune 3.0 V | ≤ 40 MHz | 38.47 / 37.19 / 39.88 MHz | 39.88 fast, tune |
| coverage_high | highest frequency, band 0 at vtune 0.3 V | ≥ 100 MHz | 109.12 / 108.99 / 109.10 MHz | 108.99 slow, tune |
| band_overlap | least overlap of adjacent bands | ≥ 3% | 4.38 / 3.49 / 5.45% | 3.49 slow, tune |
| model_agreement | the model's frequency against the transistors', 16 bands at both tuning ends | ≤ 2% | 0.60 / 0.80 / 0.48% | 0.80 slow, tune (model against extracted core) |
| amplitude_low_band | lowest band at the searched code, vtune 3.0 V | 0.45 to 0.75 Vpp | 0.579 / 0.613 / 0.541 Vpp | 0.539 (fast, sample 4) to 0.646 (slow, sample 2), search |
| amplitude_high_band | highest band at the searched code, vtune 0.3 V | 0.45 to 0.75 Vpp | 0.592 / 0.655 / 0.578 Vpp | 0.524 (fast, sample 3) to 0.663 (slow, sample 5), search |
| amplitude_model_min | model: least amplitude at the searched code, 16 bands at both tuning ends | ≥ 0.45 Vpp | 0.571 / 0.599 / 0.525 Vpp | 0.505 fast sample 3, model |
| amplitude_model_max | model: greatest amplitude at the searched code, likewise | ≤ 0.75 Vpp | 0.607 / 0.633 / 0.568 Vpp | 0.664 slow sample 4, model |
| function_typical, function | band change, or enable, to ready with amplitude above threshold | ≤ 12 us | 11.01 / 11.01 / 11.01 us | 11.01, search |
| startup | wake with the kept code after a 10 us sleep: within 10% and 0.5% of final | ≤ 4 us | 2.08 / 1.94 / 2.23 us | 2.23 fast, wake |
| wake_short_sleep | the same after a 2 us sleep | ≤ 4 us | 2.08 / 1.94 / 2.21 us | 2.21 fast, wake |
| startup_long_sleep | the same from the operating point with en low (a sleep of any length) | ≤ 4 us | 2.10 / 1.99 / 2.03 us | 2.10 typical, wake_long |
| active_power | lowest band at the searched code | ≤ 8 mW | 2.00 mW (typical only) | search |
| power_down | vdd, vddc and vddl, enable low, bands 0 and 15, clock running at 8 MHz | ≤ 1 uA | 0.456 uA (fast only; 0.436 of it in cumlo_keep) | sleep |
| logic_bench | self-checking Icarus bench of the search and keep around the model | 0 failures | 0 | logic |
| logic_reset | unknown outputs after reset | 0 | 0 | logic |
| logic_smallest_code | searches around the model whose code is not the smallest whose settled amplitude reaches the search's trip | 0 | 0 of 34 (typical tables) | logic |
| flow_routing | routing and antenna violations, cumlo_search and cumlo_keep | 0 | 0 | flow |
| flow_setup, flow_hold | worst slack over both blocks at the slow and fast corners, 5% derate | ≥ 0 ns | 73.27 ns setup, 0.109 ns hold | flow |
| flow_derate | derate in the flow's timing | ≥ 5% | 5% | flow |
| retune_search | band 0 searched at 3.0 V, vtune moved to 0.3 V, req | 0.45 to 0.75 Vpp | 0.592 / 0.655 / 0.578 Vpp | retune |
| midtune_amplitude | band 0 at vtune 1.36 V, varactor channel loss simulated | 0.45 to 0.75 Vpp | 0.620 / 0.631 / 0.543 Vpp | midtune |
| search_amp_ok_low, _high | amp_ok high at ready after each search, both bands | 1 | 1 in every corner and sample | search |
| wake_amp_ok, wake_amp_ok_short_sleep | amp_ok high at ready after a wake, 10 and 2 us sleep | 1 | 1 / 1 / 1 (ready 2.89 / 2.76 / 2.89 us after en) | wake |
| wake_long_ready, _mismatch | from the long-sleep state, amp_ok high at ready and after | 1 | 1 / 1 / 1, and in five samples at fast (ready 2.76 / 3.01 / 2.51 us after en) | wake_long |
| supply_order_peak | peak from all supplies, each supply first, en low, then en | ≤ 5 mA | 1.215 / 0.951 / 1.471 mA | 1.471 fast, supply |
| supply_order_rails | level-shifter outputs off a rail after each supply comes up | 0 | 0 / 0 / 0 in every order | supply |
| supply_order_sink, _others | the most current any supply sinks once the supplies are up, each order | ≤ 10 uA | 0.012 / 0.008 / 0.019 uA (orders 0-2); 0.024 uA typical (orders 3-5) | supply |
| tank_q_tune, tank_f_tune, tank_q_whole, tank_q_pnoise | the bench coil's Q and frequency under each bench's settings | ±3%, ±0.3% | Q +2.27% at most, f −0.25% at most | tank |
| current_scaling (stretch) | core current from vddc, highest band against lowest (the tail reference leg included) | ≤ 40% | 27.7 / 27.1 / 29.9% | search |
| phase_noise (stretch) | labelled Leeson estimate at 100 kHz, highest band, vtune 0.3 V, at the code the deck's own search finds | ≤ −115 dBc/Hz | −115.8 / −117.1 / −115.2 dBc/Hz | pnoise (estimate) |
| core_startup (cumlo_core) | extracted core alone on the bench coil, code 31, vtune 0.3 V, from 1 mV | ≤ 4 us | 0.210 / 0.219 / 0.245 us | core (signoff/cumlo_core.toml) |
| core DRC, LVS (cumlo_core) | the kit's KLayout deck; Magic and netgen against the schematic | 0, match | 0 errors, match | drc, lvs |

The drawn core: 86.0 × 337.7 um, 29,044 um² (signoff's area); 3,133 fF of extracted wiring
capacitance, 1,150 fF on va and 1,136 fF on vb (98 fF of it between them); picture in
doc/cumlo_core_layout.png. The project's own measurement of two kit rules on it (make kit-rules, in
CI): no N+ outside a well (LU.b), least space beside a wide line 0.300 um on Metal3 and 0.600 um on
Metal4, no breach.

Planted faults, each caught in the same run: pair_interleave_slip (the pair's gates AABB under ABBA
drains) fails the core's LVS; bank_bits_swapped (bank bits 1 and 2 crossed) fails band_overlap
(−6.55% at slow); bias_step_on_band2 (the tail reference's band[3] leg switched by band2, so bands 8
to 11 lose their tail step) fails amplitude_model_min (0.041 Vpp at fast sample 3, all 15 samples
out), a slip that the transistor benches' two bands cannot see; search_result_off_by_one fails
logic_bench (17 failures).

The last line of the whole circuit's run was `SIGNOFF PASS`, and the core's own configuration ended
`SIGNOFF PASS`. Only `SIGNOFF PASS` is signed off. signoff/pending lists what is still unmet
though no row: the specification's crossings (run outside CI), the detector's offset against the
plan's budget, the sweep tables not re-recorded, the sleep bench at slow, and the CI's time (33.0
minutes on a clean clone of ac1b992, over the 30 minutes aimed at).

## Set-up and use

The project needs the EDA tools of this machine kind (ngspice 45, xschem, Icarus Verilog, Yosys,
Magic, OpenROAD with the stock flow under `FLOW_HOME`, KLayout), jq (installed by .ci/run when
missing), the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, pytest and the klayout module
(installed by `make test` when missing), and `signoff`, the sign-off command
that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Two commands set up and run everything on a fresh machine:

```
make tb                 # builds the netlists and the logic, then runs the whole circuit (CORNER, TEMP, BAND, VTUNE)
make test               # the project's tests: pytest and the logic's Icarus bench
```

`make tb CORNER=slow TEMP=-40 BAND=3 VTUNE=1.2` wakes the whole circuit in one band and prints the
frequency, amplitude, supply currents and the code that the search found. Other targets:

| target | does |
|---|---|
| `make help` | every target, what it does and about how long it takes |
| `make netlist` | netlists the xschem leaf cells into build/spice |
| `make logic` | cumlo_search and cumlo_keep for ngspice (one Icarus co-simulation of both through d_cosim) and each as kit cells (Yosys) |
| `make sweep` | frequency, amplitude, current from vddc and the detector's own decision for every band, every segment code and vtune 0.3, 1.35 and 3.0 V at one CORNER, JOBS runs at once with a progress line, into build/ (about 45 minutes on 8 free cores at typical); `make record-sweep` runs the three corners and copies the tables to results/ (the tables there are still those of the circuit before the second review's fixes: see signoff/pending) |
| `make startup EN_EDGE=1ns SLEEP=2u` | the wake bench: a search, a power-down of SLEEP, then a wake with the kept code; en, the tank, ready and amp_ok plotted into build/plots |
| `make cal` | the search bench |
| `make pnr` | cumlo_search and cumlo_keep through the kit's stock OpenROAD flow at the slow and fast corners with a 5% derate, into build/flow (about 1.5 minutes); prints violations and slack |
| `make model` | the model's tables at the typical, slow and fast corners from the model bench's block simulations, into build/model; `make record-model` copies them to model/ |
| `make logic-bench` | the search and keep around the model in Icarus (the sign-off's logic bench) |
| `make plots` | the datasheet's plots into build/plots: the model's tuning curves, Kvco and searched amplitude, the phase-noise estimate; `make record-plots` copies them and the wake plot to doc/ |
| `make layout` | draws the core with layout/cumlo_core.tcl in Magic into build/layout/cumlo_core.gds |
| `make extract` | the drawn core extracted by Magic (through `signoff extract`, which also matches it to the schematic) and its parallel fingers merged into one line a device (scripts/merge_parallel.py), the netlist every bench simulates |
| `make layout-png` | the drawn core's picture from the built GDS, into build/plots; `make record-layout-png` copies it to doc/ |
| `make kit-rules` | the project's own measurement of LU.b and the spaces beside wide lines on the drawn core |
| `make check` | the tests, then `signoff run` on every configuration in signoff/ |

The leaf cells are xschem schematics in xschem/. The bias, detector, buffer, level shifters and the
search's supply header are drawn by hand, the .sch being the source, with the reason for each size beside its device. Only the
regular core (five binary-weighted segments and the varactor pair) and bank (four binary-weighted
units) are typed out, by cumlo_core.py and cumlo_bank.py from their device lists through the one
helper module segments.py; edit the script and rerun it with python3. The top levels cumlo_vco and
cumlo are hand-written SPICE in spice/; the core's layout is the hand-written Magic script
layout/cumlo_core.tcl, which places the kit's device generator and paints the wiring (pair rows ABBA
with end dummies, one well a segment; tails and cascodes common-centroid with a dummy ring; varactor
rows of va and vb alternating, a tap ring on each; p+ rings to vss), shown in doc/cumlo_core_layout.png;
the logic is SystemVerilog in rtl/ (cumlo_search on the
switched supply, cumlo_keep always on), and its stock-flow configuration is in flow/. The benches in
benches/ are plain ngspice decks that signoff
runs at each corner; benches/design/ holds the design benches (varactor C-V, bank C and Q, detector
transfer and offset, buffer input admittance, level shifters, the header's droop, the sweep), and
benches/crossings.toml adds the specification's crossings as corners for them.

## The model

model/cumlo_model.sv is a SystemVerilog real-number model of the analog block, module `cumlo`, for
receiver simulations. It takes the segment code and the detector reset from cumlo_search, and gives
the search its comparator:

| port | direction | type | meaning |
|---|---|---|---|
| band[3:0] | in | logic | bank code, 0 the highest band |
| seg[4:0] | in | logic | segment code, the search's seg |
| en | in | logic | high: the tails on; each rise starts the tank from a 1 mV imbalance |
| det_rst | in | logic | the search's detector reset |
| thr | in | logic | the search's threshold select: high, the search's trip (vth); low, the monitor's (vthm) |
| vtune | in | real | tuning voltage, V |
| cmp | out | logic | the detector's comparator, to the search's cmp |
| freq | out | real | oscillation frequency, Hz |
| vpp | out | real | tank amplitude, V peak to peak differential |
| i_core | out | real | the tails' current, A |

```
iverilog -g2012 -I model model/cumlo_model.sv rtl/cumlo_search.sv rtl/cumlo_keep.sv receiver.sv
iverilog -g2012 -I model -DCUMLO_TABLES='"cumlo_tables_slow.svh"' ...      # another corner
```

In simulation, drive en and rst_n high at time 0 and low after it: the RTL's asynchronous clears act
on a falling edge, the kit cells' by level, and without that edge the first enable gives unknown
outputs and no ready.

It reads like its equations: f = 1/(2π sqrt(L·C)), with C the sum of the bank, varactor (over
vtune), segments, detector and buffer, and board capacitances; the amplitude A grows as dA/dt =
(I1(A) − G·A)/2C, where I1 = (2/π)·I_tail·k_sw(Vpp, f) is the pair's fundamental, so that it settles at
Vpp = (4/π)·I_tail·Rp·k_sw; the detector's reading follows the amplitude after each reset and trips
at vth (thr high) or vthm (thr low) when a trial of the search reads it. The committed tables (model/cumlo_tables_typical.svh,
_slow, _fast) are written by `make model` (scripts/cumlo_char.py from the decks in benches/model);
the model and tune benches make their own at each corner and sample. benches/logic holds the logic
bench around the model and the wiring of search and keep that both logic benches include.

