# cumlo datasheet

cumlo is an LC VCO hard block for 40 to 100 MHz on IHP SG13G2, with an off-chip 726 nH centre-tapped
coil whose tap is grounded on the board. Five binary-weighted pMOS cross-coupled segments, each with
its own tail switched off through its gate, set the negative resistance; a 4-bit MIM bank picks one of
16 bands, a pMOS inversion-mode varactor pair tunes within the band, and a successive-approximation
search (cumlo_search) picks the smallest segment code whose settled amplitude crosses a peak
detector's search threshold, 5% above the monitor threshold that amp_ok and a restore read;
cumlo_keep holds that code through power-down.

## Where the figures come from

Each figure names its run and its source:

- **extracted core**: the drawn core (layout/cumlo_core.tcl) as Magic extracts it, with the bank,
  bias, detector, buffer, level shifters and header from their xschem schematics (kit models,
  junction areas, estimated wire loads) and the logic in Icarus, simulated in ngspice by the named
  bench of the sign-off (signoff/cumlo.toml). Every whole-circuit bench runs this way.
- **schematic**: the same with the core from its schematic, or a block alone on a design bench
  (benches/design); these runs predate the drawn core or do not use the core.
- **model**: model/cumlo_model.sv, a real-number model whose tables come from block simulations of
  the netlists above (model bench, tune bench, `make model`).

The sign-off figures are from the whole `.ci/run` on a clean clone on 26 December 2026 (commit
455f2a1, 8 cores). Corners: typical (tt, 3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, −40 C,
resistors and capacitors wcs), fast (ff, 3.6 V, 1.32 V, 85 C, bcs). Rows with mismatch run the
nominal corner and five fixed-seed mismatch samples at each corner; the worst sample is named.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| va, vb | analog | 0 V DC, ±0.19 V | coil ends, tank nodes |
| vtune | analog in | 0.3 to 3.0 V, and never above vddc + 0.3 V | varactor control; frequency falls as vtune rises |
| iref | analog | 10 uA drawn out of the pin | reference current, off in power-down (see "iref") |
| outp, outn | analog out | about 1.6 V common mode | buffered tank, 1 pF load each |
| en | in, 1.2 V | | high: active; low: power-down, the kept code stays |
| band[3:0] | in, 1.2 V | | bank code: 0 the highest band, 15 the lowest |
| clk, rst_n | in, 1.2 V | 8 MHz | search clock (may run or stop while en is low); rst_n low clears the kept code |
| req | in, 1.2 V | at least two clock periods high | a rising edge starts a new search in the present band |
| seg[4:0] | out, 1.2 V | | segment code in use |
| ready | out, 1.2 V | | the code is searched, or restored after a wake |
| amp_ok | out, 1.2 V | | the synchronised comparator: amplitude above the monitor threshold |
| vdd, vddc | supply | 3.0 to 3.6 V | vddc feeds only the core and the varactors' well (joined to vdd on the board; its own pin so that the core's current can be measured) |
| vddl, vss | supply | 1.08 to 1.32 V, 0 V | vddl: the logic (the search through an internal switch) and the level shifters' inputs |

## Modes

| mode | entered by | what runs | outputs | current (typical) |
|---|---|---|---|---|
| power-down | en low | cumlo_keep on vddl only; bias, core, detector, buffer off through their gates; the search's supply switched off | seg, ready, amp_ok 0; outp, outn at rest | 0.008 uA (0.425 uA at fast, 85 C) |
| search | en rising with no valid kept code for the band, a band change, or req | code 31 for 4 clocks, 250 ns bank precharge, five trials of 14 clocks MSB first against the search threshold, landing on the result | ready and amp_ok high at the end, within 12 us | core 25 to 105 uA from vddc; 2.00 mW in all at the lowest band |
| restore | en rising with a valid kept code for the present band and no req | code 31 for 4 clocks, then the kept code | ready when amp_ok reads high, or after 26 clocks with amp_ok low | as active |
| active | after ready | the kept code; the detector and comparator keep reading, amp_ok follows | seg, ready, amp_ok | as search |
| req | a rising edge of req while en is high | a new search in the present band, at the vtune of the moment | ready low until the new code is found | as search |

## Operation

At each rise of en the search logic applies code 31 for 4 clocks (0.5 us) with the detector held in
reset, so the oscillator starts fast from the 1 mV left by noise. If the kept code was found in the
present band and no request is pending, the logic restores it and raises ready once the synchronised
comparator reads the amplitude above the monitor threshold, or after 26 clocks with amp_ok low, so
that the receiver can pulse req (vtune may have moved since the search). Otherwise it searches: a 250
ns precharge of the bank's off drains, then five trials of 14 clocks, MSB first. In each trial the
detector stays in reset for five clocks while the tank settles on the trial's code, and the
synchronised comparator is read at the trial's end against the search threshold, 5% above the
monitor's. A last trial that reads high is the result, and ready rises at once; after a last trial
that reads low, the result is the code an earlier trial read high: code 31 is applied for two clocks,
then the result, so that the amplitude falls onto it from above, and ready rises when amp_ok does (the
monitor threshold) or after 14 clocks. Only a code read high against the search threshold is kept, so
the kept code's settled amplitude stands at least the 5% margin over the monitor threshold, and
amp_ok stays high through a restore or a drift of a few percent. A band change or a rising req while en
is high starts a search too. en low clears ready and the search at once, with no clock edge needed.

The amplitude at a kept code moves with vtune (the tank's Rp grows with frequency), so the receiver
searches at the vtune where it will run and pulses req once its loop has settled after a large move:
the retune bench searches band 0 at 3.0 V, moves vtune to 0.3 V and pulses req (0.592 / 0.599 /
0.512 Vpp after the new search, extracted core).

The tail current of every segment unit is stepped by the band: 1.75 uA in bands 0 and 1, and each
band bit adds its binary weight (0.44 uA a band pair, 4.8 uA in bands 14 and 15), so that the code
found at either tuning end lies in 13 to 23 in every band (model bench, three corners, nominal).

## Sleep and wake protocol

en low is power-down. The bias, core, detector and buffer turn off through their gates; cumlo_search
loses its supply vddl_sw, which an hv pMOS header switches from vddl, so its flops' leakage is gone;
cumlo_keep stays on vddl and keeps the searched code, its band and a valid bit.

1. Sleep: en falls. cumlo_keep isolates the search's outputs at once (seg, ready and amp_ok read 0)
   and holds the search in reset; the eight level shifters fed from the search clamp their inputs
   low; the header opens. The detector's hold, replica and comparator nodes are held at vdd, so that
   it wakes reading zero after a sleep of any length. No clock edge is needed: the clock may stop or
   keep running (keep's clock is clk AND en, so nothing in keep switches while en is low).
2. Wake: en rises and the header closes. cumlo_keep releases the search's reset on the third edge of
   its gated clock after en (never before the second full clock edge, if en rose while clk was high),
   by when vddl_sw is up, and lifts the isolation. The search boosts (code 31, 4 clocks, the detector
   in reset), then restores the kept code or searches.
3. The tank reaches 10% of its amplitude and 0.5% of its frequency 2.21 / 2.07 / 2.59 us after en
   (50 us sleep) and 2.24 / 2.07 / 2.56 us (2 us sleep), typical / slow / fast (wake, extracted core).
   ready follows at 3.14 us (typical) and 3.64 us (slow) with amp_ok high; at fast the restore may
   time out with amp_ok low (below), and the receiver then pulses req.
4. rst_n low clears the kept code; the next wake searches.

## Supply order

vdd, vddc and vddl may come up in any order with en low: the level shifters take a state of their own
while vddl is absent (every output low, every complement at its supply), with no current through
them, and vdd and vddc meet only at nMOS drains and gates (the tail reference leg and the segment
shifters sit on vddc, the core's own supply), so that no supply feeds another. Raise en only once all
three are up. The supply bench brings the supplies up in all six orders in 0.5 us ramps with en low,
then raises en, and prints each supply's current apart: no shifter output leaves a rail, no supply
sinks more than 0.024 uA once the supplies are up (row supply_order_sink), and the peak from all
supplies is given under Characteristics. Two brief negative currents show at a supply pin with no DC
path behind them: about 54 uA out of vddc for some 10 ns at the end of its own ramp (vtune's source
impedance lagging into the varactors' well capacitance, 0.73 pC) and 26 to 57 uA out of vddl at the
search's first trial edge (gate charge of two shifters' input stages, about 1.4 fC); a regulator with
a few nF at the pin takes them. vtune must not exceed vddc by more than 0.3 V while vddc is absent or
low (below).

## iref

iref is 10 uA drawn out of the pin, off in power-down with en (the chip's bias generator shares en).
It sets both the tails and the detector's threshold: the tail units are mirrored from it, and the
threshold is I0·R, I0 copied from iref, R an rppd string. So:

- With the search running, the searched amplitude follows the threshold, and so follows iref in
  proportion: iref +x% moves every searched amplitude by about +x%.
- At a fixed code, iref ±10% moves the amplitude by −11.2% / +10.7% (band 0, vtune 0.3 V, code 13:
  0.525 and 0.655 against 0.592 Vpp; make sweep at typical, results/sweep_typical.csv, extracted
  core; −10.5% / +10.3% at slow, −12.1% / +11.3% at fast), and the threshold moves with it, so a kept
  code keeps its relation to the threshold.
- The searched amplitudes span 0.485 to 0.641 Vpp over every band, both tuning ends, three corners
  and their mismatch samples (model bench) and 0.499 to 0.617 Vpp in the two bands on transistors
  (search bench). Against 0.45 and 0.75 Vpp this leaves iref −7.2% / +17% on the model's figures and
  −9.8% / +21% on the transistors' (scaled from those runs, not simulated at those currents).

**How iref must be made.** The threshold is I0·R with R an rppd string, so an ideal 10 uA leaves the
trip on the resistor's corner: 0.471 to 0.622 Vpp (monitor trip) over the three corners and the six
crossings of the specification's ranges, too wide for the 0.45 to 0.75 Vpp window once the
detector's offset and one code step are added (design notes, 'Amplitude window budget'; det_budget,
schematic detector and bias). iref must be a current V/R made on the same rppd type (a reference
voltage across an rppd resistor, mirrored out of the pin), which cancels R's corner: with 1.2 V across
a 0.5/236 um rppd (10.0 uA at typical) the monitor trip lies between 0.522 and 0.570 Vpp at every
corner and crossing (det_budget, ivr = 1). Its tolerance, V's error and the resistor's mismatch
together, is ±5% of that V/R: the kept amplitude then stays between 0.48 and 0.74 Vpp over the
corners, crossings and the detector's offset at 3 sigma.

## vtune

vtune drives the varactors' source and drain; their well sits on vddc. Absolute limits: 0 V to
vddc + 0.3 V (the well's diode); with vddc absent, vtune must stay under 0.3 V, which the receiver's
loop filter on the same 3.3 V supply does. Operating range 0.3 to 3.0 V, over which the specification's
coverage is met. The varactors' gates are the tank nodes and vtune drives their sources and drains;
vtune's loading has not been characterised yet (the amplitude control's issue).

The inversion-mode varactor turns over in a narrow range: nearly all the tuning lies between 1.1 and
1.6 V, and below 1.0 V and above 2.0 V the frequency moves by less than 1.3 MHz/V. Kvco is negative
(frequency falls as vtune rises). Its largest magnitude in each band, from the model at code 20
(`make plots` grid of 0.05 V, scripts/model_curves.py; typical / slow / fast tables):

| band | 0 | 1 | 2 | 3 | 4 | 7 | 8 | 11 | 15 |
|---|---|---|---|---|---|---|---|---|---|
| largest \|Kvco\|, MHz/V | 183 / 234 / 155 | 123 / 146 / 102 | 89 / 102 / 73 | 69 / 77 / 56 | 55 / 60 / 45 | 33 / 35 / 27 | 29 / 30 / 24 | 20 / 21 / 17 | 14 / 14 / 12 |
| at vtune, V | 1.33 / 1.33 / 1.23 | | | | | | | | 1.33 / 1.33 / 1.33 |

On transistors, the sweep on a 0.3 V grid gives at most 89 / 91 / 85 MHz/V in band 0 and 7.4 / 6.5 /
8.4 MHz/V in band 15 (make sweep, results/sweep_*.csv, extracted core): the coarser grid averages the
peak. A loop filter's resistor adds its noise through Kvco: at mid-tuning the pnoise bench's 1 kohm
on vtune sets −105.4 dBc/Hz at 100 kHz in band 0 (estimate).

## Coil and board

The figures assume the bench coil: 726 nH centre-tapped, modelled as two 191 nH halves with coupling
k = 0.9, the tap grounded on the board, Q = 30 at 40 and at 100 MHz (series and parallel loss fitted at
both), and 1 pF of pad and board on each of va and vb. The tank rows (tank bench) hold the coil's Q
within ±3% and its frequency within ±0.3% under each bench's settings (Q +2.27% at most, f −0.25% at
most). A lower Q needs a larger code: the highest code found is 23 of 31 (model, slow tables), so
the tails keep about a third of their current in reserve; no run at another Q has been made, and the
range of Q over which every row holds is still to be stated (the amplitude control's issue).

## Characteristics

Conditions: the coil and board above, 1 pF on each buffer output, iref 10 uA, the three corners.

| parameter | condition | typical | slow | fast | worst mismatch sample | unit | run, source |
|---|---|---|---|---|---|---|---|
| lowest frequency | band 15, vtune 3.0 V | 38.47 | 37.19 | 39.88 | | MHz | tune, extracted core |
| highest frequency | band 0, vtune 0.3 V | 109.12 | 108.99 | 109.10 | | MHz | tune, extracted core |
| least band overlap | adjacent bands | 4.38 | 3.49 | 5.45 | | % | tune, extracted core |
| amplitude, lowest band | searched at vtune 3.0 V | 0.579 | 0.613 | 0.541 | 0.539 (fast, sample 4) to 0.646 (slow, sample 2) | Vpp diff | search, extracted core |
| amplitude, highest band | searched at vtune 0.3 V | 0.592 | 0.655 | 0.578 | 0.524 (fast, sample 3) to 0.663 (slow, sample 5) | Vpp diff | search, extracted core |
| code found | lowest / highest band | 20 / 13 | 22 / 14 | 18 / 13 | | | search, extracted core |
| search time | enable or band change to ready, amplitude above threshold | 11.01 | 11.01 | 11.01 | | us | search, extracted core |
| amp_ok at ready | after every search | high | high | high | high in every sample | | search, extracted core |
| amplitude at mid-tuning | band 0, vtune 1.36 V, channel loss simulated | 0.620 | 0.631 | 0.543 | | Vpp diff | midtune, extracted core |
| amplitude after a retune | band 0, searched at 3.0 V, moved to 0.3 V, req | 0.592 | 0.655 | 0.578 | | Vpp diff | retune, extracted core |
| wake-up | within 10% and 0.5% of final, 10 / 2 us sleep | 2.08 / 2.08 | 1.94 / 1.94 | 2.23 / 2.21 | | us | wake, extracted core |
| wake-up after any sleep | from the operating point with en low | 2.10 | 1.99 | 2.03 | | us | wake_long, extracted core |
| ready after a wake | from en, amp_ok high at ready: 10 us sleep / long sleep | 2.89 / 2.76 | 2.76 / 3.01 | 2.89 / 2.51 | long sleep: amp_ok held in five samples at fast | us | wake, wake_long, extracted core |
| active power | lowest band | 2.00 | 1.81 | 2.18 | | mW | search, extracted core |
| current from vddc | lowest / highest band (the tails and the tail reference leg) | 147 / 40.8 | 155 / 42.0 | 139 / 41.6 | | uA | search, extracted core |
| power-down current | bands 0 and 15, all supplies, clock at 8 MHz | | | 0.456 | | uA | sleep, extracted core |
| power-down current by supply | vdd / vddc / vddl (keep), band 15 | | | 0.013 / 0.004 / 0.439 (0.436) | | uA | sleep, extracted core |
| peak supply current, any order | 0.5 us ramps, en low, then en | 1.215 | 0.951 | 1.471 | | mA | supply, extracted core |
| least settled supply current | each supply, each order, en low | 0 to −0.024 | 0 to −0.031 | 0 to −0.028 | | uA | supply, extracted core |
| vddl_sw droop at a clock edge | 21 edges of a search | | 17 to 54 | | | mV | header (design bench), schematic |
| phase noise (estimate) | 100 kHz, band 0, vtune 0.3 V, at the code the deck's own search finds (13 / 14 / 13) | −115.8 | −117.1 | −115.2 | | dBc/Hz | pnoise, extracted core |
| phase noise (estimate) | 100 kHz, band 0, mid-tuning, 1 kohm on vtune | −105.4 | −105.5 | −105.4 | | dBc/Hz | pnoise, extracted core |
| noise factor | band 0, vtune 0.3 V | 2.76 | 3.22 | 2.58 | | | pnoise, extracted core |
| detector monitor trip | 40 MHz sine, read 0.875 us after a reset | 0.541 | 0.572 | 0.495 | 3 sigma 0.045 (fast, 30 samples) | Vpp diff | det_budget (design bench), schematic |
| detector search trip | likewise, thr high | 0.568 | 0.598 | 0.524 | | Vpp diff | det_budget (design bench), schematic |
| start-up of the core alone | bench coil, code 31, vtune 0.3 V, from 1 mV | 0.210 | 0.219 | 0.245 | | us | core (signoff/cumlo_core.toml), extracted core |

Model rows (the model bench runs the model with the search logic in Icarus in all 16 bands at both
tuning ends, on tables it makes at the corner and sample being judged; the tune bench holds the
model's frequency against its own transistor runs):

| parameter | condition | typical | slow | fast | worst mismatch sample | unit | run, source |
|---|---|---|---|---|---|---|---|
| model agreement | frequency, 16 bands at both tuning ends, against the transistors | 0.60 | 0.81 | 0.48 | | % | tune, model against extracted core |
| least amplitude | at the searched code, 16 bands, both ends | 0.571 | 0.599 | 0.525 | 0.505 (fast, sample 3) | Vpp diff | model |
| greatest amplitude | likewise | 0.607 | 0.633 | 0.568 | 0.664 (slow, sample 4) | Vpp diff | model |
| codes found | likewise | 13 to 22 | 14 to 24 | 13 to 20 | | | model (`make model`) |
| least margin over the monitor trip | the searched codes' settled amplitude | 5.5 | 4.8 | 5.7 | 4.5 (slow, sample 1) | % | model |
| detector trips | search / monitor, bisected at the search's reading time | 0.569 / 0.542 | 0.599 / 0.572 | 0.525 / 0.496 | | Vpp diff | model bench's detector deck, schematic |

The model's amplitude at the transistors' own codes (typical): band 15 at code 20, 0.555 Vpp against
0.579 (−4.1%); band 0 at code 13, 0.572 Vpp against 0.592 (−3.4%) (model against the search bench,
extracted core). The model sits low by a few percent, so its amplitude rows are the stricter.

Logic and flow (no corners in the logic bench; the flow at the slow and fast corners):

| row | figure | result | run |
|---|---|---|---|
| logic_bench | failures of the search and keep around the model: every band at both ends, band change and en mid-search, req, sleep and wake with the clock running and stopped | 0 | logic (Icarus) |
| logic_reset | unknown outputs after reset | 0 | logic (Icarus) |
| logic_smallest_code | searches whose code is not the smallest settled crossing of the search's trip | 0 of 34 (typical tables; one each with the slow and fast tables, 0.02% and 0.1% under the trip, outside CI) | logic |
| flow_routing | routing and antenna violations, cumlo_search and cumlo_keep | 0 | flow (`make pnr`) |
| flow_setup, flow_hold | worst slack, slow and fast, 5% derate | 73.27 ns, 0.109 ns | flow |

Notes on the tables:

- Power-down: nearly all the current is on vddl, in cumlo_keep's thirteen kit flops, its clock AND
  and isolation gates: 0.436 uA of the 0.456 at fast, 85 C, with the clock running at 8 MHz (0.434
  uA with it stopped). The sign-off judges the row at fast only, as the specification does.
- The phase noise is a Leeson estimate from .noise at a fresh DC operating point, not a periodic noise
  analysis (ngspice has none); at mid-tuning it is set by the 1 kohm source the bench puts on vtune
  through Kvco.
- The varactor's channel loss near the inversion edge is simulated in the midtune bench with the kit's
  non-quasi-static model; every other bench uses the quasi-static model.

## The model

model/cumlo_model.sv, module `cumlo`, is the block for receiver simulations: band, seg, en, det_rst
and thr in, a real vtune, and cmp, freq, vpp and i_core out (ports and use in the README). Its
frequency is 1/(2π sqrt(L·C)) with C the bank's, varactor's (over vtune), segments', detector's and
buffer's and board capacitance; its amplitude grows as dA/dt = (I1(A) − G·A)/2C with I1 = (2/π)·I_tail·
k_sw(Vpp, f), settling at Vpp = (4/π)·I_tail·Rp·k_sw; its detector reading follows the amplitude after
each reset and trips at the bisected threshold, the search's or the monitor's as thr selects, when a
trial reads it. Tables for the three corners
are committed (model/cumlo_tables_*.svh, written by `make model`).

## The drawn core

The core (cross-coupled segments, tails and cascodes, switches, varactor pair) is drawn by
layout/cumlo_core.tcl: 86.0 × 337.7 um, 29,044 um², pins va and vb at the top of their trunks, the
controls (s0-s4, s0_b-s4_b, vbt) on the right edge, vtune, vbc and vddc at the bottom, vss on the
outer p+ ring. Its extracted wiring capacitance is 3,133 fF: 1,150 fF on va and 1,136 fF on vb, 98
fF between them (Magic, make extract). Its own sign-off (signoff/cumlo_core.toml): zero DRC errors in
the kit's deck and an LVS match.

## Plots

![Tuning curves of the 16 bands at code 20; model, typical tables; make plots](model_tuning_typical.png)

![Kvco over vtune in every band at code 20; model, typical tables; make plots](model_kvco_typical.png)

![Amplitude at the searched code in every band at both tuning ends; model, model bench at typical; make plots](model_amplitude_typical.png)

![Wake with the kept code after a 2 us sleep; extracted core, wake bench at typical; make startup](wake_typical.png)

![Phase-noise estimate of band 0 over offset; extracted core, pnoise bench at typical (Leeson from .noise); make plots](pnoise_typical.png)

![The drawn core, from the built GDS; make record-layout-png](cumlo_core_layout.png)
