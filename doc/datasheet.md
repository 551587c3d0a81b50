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
found at either tuning end lies in 13 to 24 in every band (model, make model at three corners, nominal).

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
- At a fixed code, a change of iref moves the tail current and the threshold together, so a kept
  code keeps its relation to the threshold. The search bench at slow with iref +5% and at fast with
  iref −5% (extracted core, design runs of the search bench's iscale) kept 0.644 / 0.630 Vpp and
  0.510 / 0.544 Vpp (lowest / highest band), amp_ok high at ready, in 10.89 and 11.01 us.
- The searched amplitudes span 0.505 to 0.664 Vpp over every band, both tuning ends, three corners
  and their mismatch samples (model bench) and 0.524 to 0.663 Vpp in the two bands on transistors
  (search bench; clean-clone run of 455f2a1).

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
coverage is met. The varactors' gates are the tank nodes and vtune drives their sources and drains.

The inversion-mode varactor turns over in a narrow range: nearly all the tuning lies between 1.1 and
1.6 V. Kvco in every band, vtune's loading and the coil's range are under "Integration data".

## Coil and board

The figures assume the bench coil: 726 nH centre-tapped, modelled as two 191 nH halves with coupling
k = 0.9, the tap grounded on the board, Q = 30 at 40 and at 100 MHz (series and parallel loss fitted at
both), and 1 pF of pad and board on each of va and vb. The tank rows (tank bench) hold the coil's Q
within ±3% and its frequency within ±0.3% under each bench's settings (Q +2.27% at most, f −0.25% at
most). The coil's inductance and Q over which the rows hold (722 to 762 nH, Q 25 to 40) are under
"Integration data".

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

## Integration data

This section gives what a chip integrating cumlo needs at its pins: each supply's current, the outputs'
levels and impedance, the digital inputs' thresholds and loading, the reference pin's voltage, the
tuning pin's loading and gain, and the coil tolerance over which the specification's rows still hold.
Conditions are those of the characteristics (the bench coil, 1 pF on each output, iref 10 uA, the three
corners) unless a table says otherwise. Each figure names the run that made it and its source:

- **extracted core**: the whole circuit, or the tank with its blocks, with the drawn core as Magic
  extracts it and every other block from its schematic, in the named bench of the sign-off
  (signoff/cumlo.toml) or design bench (benches/design.toml);
- **schematic**: a block alone from its schematic, and kit cells from the kit's SPICE netlists;
- **model**: the real-number model from its committed tables.

All runs were made on the circuit as it stands at commit 18cc526 (detector threshold string units
0.5/6.55 um, the tail reference leg on vddc); no netlist changed between the runs and that commit.

### Supply current

The lowest band (band 15) is searched and measured at vtune 3.0 V, the highest (band 0) at 0.3 V, each
at the code that the search finds: 20 / 22 / 18 and 13 / 14 / 13 (typical / slow / fast). iref's 10 uA
flows from vdd through the reference diode and out of the iref pin, and is part of the vdd current.

| supply | condition | typical | slow | fast | unit | run, source |
|---|---|---|---|---|---|---|
| vdd | active, lowest band | 457.5 | 448.0 | 466.5 | uA | active deck (band 15, vtune 3.0 V), extracted core |
| vdd | active, highest band | 457.3 | 447.0 | 465.9 | uA | active deck (band 0, vtune 0.3 V), extracted core |
| vddc | active, lowest band | 147.3 | 155.0 | 139.2 | uA | search bench (i_core_low), extracted core |
| vddc | active, highest band | 40.8 | 42.0 | 41.6 | uA | search bench (i_core_high), extracted core |
| vddl | active, both bands, shifters and header | 0.017 | 0.013 to 0.014 | 0.15 to 0.16 | uA | active deck, extracted core (logic in co-simulation, below) |
| vddl | active, the logic once locked | 11.47 | no figure | failed | uA | logic_idd deck, schematic (kit cells) |
| vddl | the logic while searching (mean, enable to ready) | 11.89 | no figure | failed | uA | logic_idd deck, schematic (kit cells) |
| all | active power, lowest band | 2.00 | 1.81 | 2.18 | mW | search bench (p_low_mw), extracted core |
| all | active power, highest band | 1.64 | 1.47 | 1.83 | mW | active deck, extracted core |
| vdd | power-down, band 0 / band 15 | 0.00030 / 0.00030 | not run (below) | 0.0127 / 0.0129 | uA | sleep bench, extracted core |
| vddc | power-down, band 0 / band 15 | 0.00007 / 0.00008 | not run (below) | 0.0035 / 0.0035 | uA | sleep bench, extracted core |
| vddl | power-down, band 0 / band 15 | 0.0086 / 0.0086 | not run (below) | 0.439 / 0.439 | uA | sleep bench, extracted core (kit cells) |

The active deck's vddc current and power agree with the search bench's to within 0.01% (147.35 against
147.34 uA, 1.9962 against 1.9961 mW at typical), and it finds the same codes. The whole-circuit benches
run the search logic as RTL in co-simulation, which draws no current from vddl, so their vddl figure
holds only the level shifters' input stages, the header and the kit output buffers of the co-simulation
wrapper, and their power figures leave the logic out. The logic's own share comes from the logic_idd
deck: cumlo_search and cumlo_keep as kit cells behind the header, a search from enable with the
comparator held high, then eight clock cycles locked and 0.4 us with the clock stopped. Once locked it
draws 11.16 uA through the clock (locked less stopped) and 0.31 uA with the clock stopped at typical;
the latter is mostly the deck's 10 Gohm shunts, 0.12 nA for each node at vddl (the sleep bench puts
cumlo_keep's own leakage at 0.009 uA at typical). The clock part is that of the 54 flip-flops that the
8 MHz clock reaches with en high (41 in cumlo_search, which has no clock gate, and 13 in cumlo_keep):
the kit's typical Liberty gives 0.032 pJ a cycle for each flip-flop's clock pin, 11.6 uA at 8 MHz. The
active vddl current is therefore about 11.5 uA at typical, and adds 0.014 mW to the power. At slow and
fast the deck gave no figure (below); the kit's slow and fast Liberty (1.08 V at 125 C, 1.32 V at
−40 C) give 12.0 and 12.7 uA for the same 54 clock pins, an estimate that no run here checks.

At slow the sleep bench stops at the reset edge (0.30 us) with "timestep too small" on va, so it gives
no slow figure (listed below).

### Outputs outp and outn

Each output is a pMOS source follower into its 1 pF load. Swing and common mode are the last 0.9 us of
the locked oscillator at the searched code.

| parameter | condition | typical | slow | fast | unit | run, source |
|---|---|---|---|---|---|---|
| swing at outp / outn | lowest band, code found | 0.286 / 0.286 | 0.303 / 0.303 | 0.267 / 0.267 | Vpp | active deck, extracted core |
| swing at outp / outn | highest band, code found | 0.277 / 0.277 | 0.309 / 0.309 | 0.269 / 0.269 | Vpp | active deck, extracted core |
| outp − outn | lowest / highest band | 0.572 / 0.553 | 0.606 / 0.615 | 0.534 / 0.536 | Vpp diff | active deck, extracted core |
| tank amplitude, for reference | lowest / highest band | 0.578 / 0.591 | 0.613 / 0.655 | 0.541 / 0.578 | Vpp diff | active deck, extracted core |
| common mode, outp / outn | lowest band | 1.580 / 1.582 | 1.806 / 1.806 | 1.353 / 1.353 | V | active deck, extracted core |
| common mode, outp / outn | highest band | 1.572 / 1.572 | 1.795 / 1.795 | 1.344 / 1.344 | V | active deck, extracted core |
| outp's range | either band | 1.438 to 1.725 | 1.647 to 1.959 | 1.214 to 1.488 | V | active deck, extracted core |
| output impedance, outp | 1 MHz | 693 | 651 | 732 | ohm | buf_zout deck, schematic |
| output impedance, outp | 40 MHz | 703 + j66 | 659 + j55 | 745 + j76 | ohm | buf_zout deck, schematic |
| output impedance, outp | 100 MHz | 762 + j152 | 706 + j130 | 816 + j175 | ohm | buf_zout deck, schematic |

The buffer passes 0.93 to 0.99 of the tank's swing to the differential output, least in the highest
band. Its output impedance is about 1/gm of the output follower, 650 to 835 ohm, with an inductive part
that grows with frequency; with the 1 pF load it sets a pole near 210 MHz (typical), so a larger
receiver load lowers the swing in the highest band in proportion. The impedance is that of cumlo_buf
biased from cumlo_bias with the tank sides held at 0 V, without the 1 pF load.

### Digital inputs

en and band[3:0] each drive a 1.2 V to 3.3 V up-shifter (cumlo_lsup) and kit cells of the logic; req,
clk and rst_n drive kit cells only. The up-shifter is a ratioed latch with hysteresis: its input must
rise above the upper threshold to switch high and fall below the lower one to switch low.

| parameter | condition | typical | slow | fast | unit | run, source |
|---|---|---|---|---|---|---|
| cumlo_lsup threshold, rising input | corner's vddl and vdd | 0.875 | 0.928 | 0.822 | V | pins_in deck, schematic |
| cumlo_lsup threshold, falling input | corner's vddl and vdd | 0.568 | 0.351 | 0.632 | V | pins_in deck, schematic |
| cumlo_lsup input capacitance | rise / fall, 50 fF on each output | 22.3 / 22.2 | 20.2 / 20.1 | 24.3 / 24.3 | fF | pins_in deck, schematic |
| pin band0 to band3 | shifter and one flip-flop's D | 23.2 to 23.3 | 21.0 to 21.2 | 25.2 to 25.4 | fF | pins_in deck, schematic |
| pin en | shifter, header's inverter, five keep gates | 36.4 / 36.0 | 33.6 / 33.1 | 39.3 / 38.8 | fF | pins_in deck, schematic |
| pin clk | 41 search flip-flops and keep's clock gate | 156.0 / 155.9 | 148.2 / 148.1 | 163.7 / 163.5 | fF | pins_in deck, schematic |
| pin rst_n | ten keep flip-flops and one gate | 41.2 / 40.8 | 38.5 / 37.7 | 44.3 / 44.2 | fF | pins_in deck, schematic |
| pin req | one inverter | 3.70 / 3.71 | 3.53 / 3.53 | 3.94 / 3.98 | fF | pins_in deck, schematic |

Pin capacitance is the charge that each pin's source delivers over a 1 ns edge through 1 kohm, over the
swing (rise / fall where two are given), with the clock stopped and cumlo_keep holding the search in
reset; the shifters' outputs carry 50 fF each. The kit's Liberty gives 116 fF for clk (41 D flip-flops'
clock pins and an AND input), 53 fF for rst_n, 12.9 fF for en's logic share and 2.9 fF for req at
typical; the simulated charge includes the cells' internal Miller charge.

The kit cells' input levels, as the unity-gain points of sg13g2_inv_1 standing for the cells' CMOS
input stages, at each supply (pins_in deck, schematic):

| vddl | typical VIL / VIH | slow VIL / VIH | fast VIL / VIH | unit |
|---|---|---|---|---|
| 1.08 V | 0.483 / 0.610 | 0.500 / 0.586 | 0.468 / 0.627 | V |
| 1.20 V | 0.529 / 0.678 | 0.548 / 0.658 | 0.512 / 0.695 | V |
| 1.32 V | 0.572 / 0.745 | 0.595 / 0.730 | 0.554 / 0.763 | V |

So req, clk and rst_n need at most 0.47 V low and at least 0.76 V high over vddl 1.08 to 1.32 V and the
corners. en and band[3:0] need the shifter's levels as well: at most 0.35 V low and at least 0.93 V
high (slow, vddl 1.08 V). A 1.2 V input driven rail to rail from vddl meets both; a driver on another
1.2 V supply must stay within 0.15 V of vddl when high.

### iref

The pin is the drain of the enable switch in series with a diode-connected pMOS (2 × 10/2 um) from vdd,
so the chip sets the pin's voltage and the generator only sets its current. DC runs of cumlo_bias
alone, enabled, band bits low (iref_pin deck, schematic):

| parameter | vdd | typical | slow | fast | unit |
|---|---|---|---|---|---|
| pin voltage at 10 uA | 3.0 / 3.3 / 3.6 V | 2.068 / 2.372 / 2.675 | 1.967 / 2.273 / 2.576 | 2.170 / 2.473 / 2.776 | V |
| pin voltage at 9.5 uA | 3.0 / 3.3 / 3.6 V | 2.076 / 2.380 / 2.683 | 1.975 / 2.281 / 2.583 | 2.179 / 2.482 / 2.785 | V |
| pin voltage at 10.5 uA | 3.0 / 3.3 / 3.6 V | 2.059 / 2.364 / 2.667 | 1.959 / 2.265 / 2.568 | 2.161 / 2.465 / 2.767 | V |
| incremental resistance at 10 uA | 3.0 / 3.3 / 3.6 V | 17.3 / 16.7 / 16.3 | 16.2 / 15.3 / 14.9 | 18.4 / 17.9 / 17.6 | kohm |
| bias legs from vdd (vn, vbc, vbp), at 10 uA | 3.3 V | 25.55 | 25.51 | 25.61 | uA |
| tail reference leg from vddc, at 10 uA | 3.3 V | 15.22 | 15.21 | 15.23 | uA |

The generator must therefore sink its current with its output at 1.96 to 2.79 V, that is vdd − 1.04 V
to vdd − 0.82 V, over the three corners, vdd 3.0 to 3.6 V and iref ±5% (the tolerance that the iref
section asks). With the generator as an ideal 10 uA sink behind a series voltage source swept so that
the sink's own terminal runs from vdd down to 0 V, the pin stayed at its voltage to within 1e-9 V and
every bias leg to within 4e-7% (iref_pin deck, nine runs): the chip adds no limit of its own, and the
bias follows iref within 1% wherever the generator still delivers its current within 1%, so the
generator's own headroom at the pin voltage above is the compliance to design for. Because the pin is a
diode of about 16 kohm, it must be fed from a current source: a voltage source would have to hold the
pin within 1.7 mV to keep the bias within 1%.

### vtune

vtune drives the sources and drains of the varactor pair, whose wells sit on vddc and whose gates are
the tank nodes. DC and small-signal runs of the tank (extracted core at the searched codes 20 and 13,
bank, bias, detector and buffer, the bench coil), vtune straight on the pin with the top level's 100 fF
wire estimate (vtune_load deck, extracted core):

| parameter | condition | typical | slow | fast | unit |
|---|---|---|---|---|---|
| DC current into vtune | 0.3 V | −0.005 | < 0.01 | −2.34 | nA |
| DC current into vtune | 3.0 V | −0.001 | < 0.01 | −0.63 | nA |
| capacitance at 1 MHz | 0.3 V | 2.52 | 2.62 | 2.42 | pF |
| capacitance at 1 MHz | 1.2 V | 2.74 | 2.77 | 3.15 | pF |
| capacitance at 1 MHz | 1.4 V | 15.9 | 12.2 | 16.9 | pF |
| capacitance at 1 MHz | 3.0 V | 24.9 | 25.3 | 24.8 | pF |

The current flows out of the pin: the varactors' source and drain junctions to their well leak from
vddc, most at fast and 85 C and at the lowest vtune, where their reverse bias is greatest. At typical
and slow the figure is of the order of the simulator's gmin (1 pS a junction, 3 pA at 3 V) and only
bounds the leakage. The capacitance is the same at 100 kHz to four digits. The lowest and the highest
band give the same current and the same capacitance to four digits, because the coil holds both tank
nodes at ground below the tank's resonance. The capacitance is the varactor channel's: about 2.5 pF
below 1.2 V, where the channel is off, rising through 1.3 to 1.5 V to 20 pF and 25 pF at 3.0 V. The
loop filter sees it as a shunt capacitor that moves with vtune. These are small-signal figures at rest;
with the tank oscillating the varactor's mean capacitance is taken over the swing, which was not run.

### Kvco

Kvco is negative in every band (frequency falls as vtune rises). From the model's tables at code 20
over vtune 0.3 to 3.0 V on a 0.05 V grid (scripts/model_curves.py; typical / slow / fast tables):

| band | greatest \|Kvco\|, MHz/V | at vtune, V | \|Kvco\| ≥ 10% of greatest, V | least \|Kvco\| 0.3 to 1.0 V, MHz/V | \|Kvco\| 2.5 to 3.0 V, MHz/V | f at 0.3 / 3.0 V, MHz (typical) |
|---|---|---|---|---|---|---|
| 0 | 183 / 234 / 155 | 1.33 / 1.33 / 1.23 | 1.20–1.50 / 1.20–1.50 / 1.10–1.50 | <0.01 / <0.01 / 0.04 | 0.28 / 0.20 / 0.33 | 108.42 / 76.36 |
| 1 | 123 / 146 / 102 | 1.33 / 1.33 / 1.23 | 1.20–1.50 / 1.30–1.50 / 1.10–1.50 | <0.01 / <0.01 / 0.02 | 0.21 / 0.15 / 0.26 | 91.74 / 69.80 |
| 2 | 89 / 102 / 73 | 1.33 / 1.33 / 1.23 | 1.20–1.50 / 1.30–1.50 / 1.10–1.60 | <0.01 / <0.01 / 0.02 | 0.17 / 0.12 / 0.21 | 80.94 / 64.67 |
| 3 | 69 / 76 / 56 | 1.33 / 1.33 / 1.23 | 1.20–1.50 / 1.30–1.50 / 1.10–1.60 | <0.01 / <0.01 / 0.01 | 0.14 / 0.10 / 0.18 | 73.25 / 60.54 |
| 4 | 55 / 60 / 45 | 1.33 / 1.33 / 1.23 | 1.20–1.50 / 1.30–1.50 / 1.10–1.60 | <0.01 / <0.01 / 0.01 | 0.12 / 0.08 / 0.15 | 67.37 / 57.09 |
| 5 | 45 / 49 / 37 | 1.33 / 1.33 / 1.23 | 1.20–1.60 / 1.30–1.50 / 1.10–1.60 | <0.01 / <0.01 / <0.01 | 0.10 / 0.07 / 0.13 | 62.74 / 54.19 |
| 6 | 38 / 41 / 31 | 1.33 / 1.33 / 1.33 | 1.20–1.60 / 1.30–1.50 / 1.10–1.60 | <0.01 / <0.01 / <0.01 | 0.09 / 0.06 / 0.11 | 58.93 / 51.68 |
| 7 | 33 / 34 / 27 | 1.33 / 1.33 / 1.33 | 1.20–1.60 / 1.30–1.50 / 1.20–1.60 | <0.01 / <0.01 / <0.01 | 0.08 / 0.05 / 0.10 | 55.76 / 49.50 |
| 8 | 29 / 30 / 24 | 1.33 / 1.33 / 1.33 | 1.20–1.60 / 1.30–1.50 / 1.20–1.60 | <0.01 / <0.01 / <0.01 | 0.07 / 0.04 / 0.09 | 53.02 / 47.56 |
| 9 | 25 / 26 / 21 | 1.33 / 1.33 / 1.33 | 1.20–1.60 / 1.30–1.50 / 1.20–1.60 | <0.01 / <0.01 / <0.01 | 0.06 / 0.04 / 0.08 | 50.67 / 45.84 |
| 10 | 22 / 23 / 19 | 1.33 / 1.33 / 1.33 | 1.20–1.60 / 1.30–1.50 / 1.20–1.60 | <0.01 / <0.01 / <0.01 | 0.05 / 0.04 / 0.07 | 48.60 / 44.29 |
| 11 | 20 / 21 / 17 | 1.33 / 1.33 / 1.33 | 1.20–1.60 / 1.30–1.50 / 1.20–1.60 | <0.01 / <0.01 / <0.01 | 0.05 / 0.03 / 0.07 | 46.78 / 42.89 |
| 12 | 18 / 18 / 15 | 1.33 / 1.33 / 1.33 | 1.20–1.60 / 1.30–1.50 / 1.20–1.60 | <0.01 / <0.01 / <0.01 | 0.04 / 0.03 / 0.06 | 45.13 / 41.62 |
| 13 | 16 / 17 / 14 | 1.33 / 1.33 / 1.33 | 1.20–1.60 / 1.30–1.50 / 1.20–1.60 | <0.01 / <0.01 / <0.01 | 0.04 / 0.03 / 0.06 | 43.65 / 40.45 |
| 14 | 15 / 15 / 13 | 1.33 / 1.33 / 1.33 | 1.20–1.60 / 1.30–1.55 / 1.20–1.60 | <0.01 / <0.01 / <0.01 | 0.04 / 0.03 / 0.05 | 42.31 / 39.37 |
| 15 | 14 / 14 / 12 | 1.33 / 1.33 / 1.33 | 1.20–1.60 / 1.30–1.60 / 1.20–1.60 | <0.01 / <0.01 / <0.01 | 0.04 / 0.02 / 0.05 | 41.09 / 38.38 |

The tuning lies between 1.1 and 1.6 V: below 1.0 V the model's frequency moves by less than 0.01 MHz/V
and above 2.5 V by less than 0.35 MHz/V, so a loop must settle inside that window, and Kvco varies by
more than 100 to 1 over 0.3 to 3.0 V. At code 13 instead of 20 the greatest Kvco moves by at most 0.5%.
The tables are those committed now, re-recorded at the three corners with both detector thresholds; the
slow and fast tables before that gave the same Kvco to the digits shown, since only the detector's
scalars changed. The model's varactor table has a 0.1 V step and the model interpolates linearly, so
the greatest Kvco is that of the steepest 0.1 V step, and the flat ends are the table's: the transistor
figures over vtune are the sweep's (vtune section of this datasheet), whose 0.3 V grid gives at most 89
/ 91 / 85 MHz/V in band 0 (make sweep, extracted core), the mean over its coarser step.

### Coil

The tune deck (every band at both tuning ends) was run with copies of the bench coil whose two halves
are scaled by 0.95 and 1.05 (series and parallel loss scaled with them, so Q stays 30), and with the
nominal inductance and both losses scaled for Q 25 and Q 40; each deck is benches/tune.sp with only its
coil include changed (tune deck, extracted core):

| coil | lowest frequency, MHz (at most 40) | highest frequency, MHz (at least 100) | least overlap, % (at least 3) |
|---|---|---|---|
| 726 nH, Q 30 (the bench coil) | 38.47 / 37.19 / 39.88 | 109.12 / 108.99 / 109.10 | 4.38 / 3.49 / 5.45 |
| 690 nH (−5%), Q 30 | 39.46 / 38.15 / **40.91** | 111.91 / 111.79 / 111.92 | 4.38 / 3.49 / 5.45 |
| 762 nH (+5%), Q 30 | 37.54 / 36.29 / 38.92 | 106.52 / 106.39 / 106.48 | 4.38 / 3.49 / 5.46 |
| 726 nH, Q 25 | 38.44 / 37.17 / 39.86 | 109.07 / 109.00 / 109.12 | 4.38 / 3.49 / 5.45 |
| 726 nH, Q 40 | 38.49 / 37.21 / 39.90 | 109.11 / 108.97 / 108.74 | 4.38 / 3.49 / 5.45 |

Figures are typical / slow / fast; the one in bold misses its row (coverage_low).

The amplitude rows need the whole circuit's search. It was run with the same coil copies at the corner
where each change comes closest to a limit, and at typical (search deck, nominal, without the rows'
five mismatch samples; extracted core):

| coil | corner | codes found, lowest / highest band | amplitude, lowest / highest band, Vpp diff (0.45 to 0.75) | search time, us (at most 12) | amp_ok at ready |
|---|---|---|---|---|---|
| 726 nH, Q 30 | typical / slow / fast | 20 / 13, 22 / 14, 18 / 13 | 0.579 / 0.592, 0.613 / 0.655, 0.541 / 0.578 | 11.01, 11.01, 11.01 | high |
| 726 nH, Q 25 | typical / slow | 24 / 16, 26 / 16 | 0.593 / 0.606, 0.618 / 0.612 | 11.01, 11.01 | high |
| 726 nH, Q 40 | typical / fast | 17 / 10, 14 / 10 | 0.636 / 0.620, 0.540 / 0.607 | 10.50, 10.89 | high |
| 690 nH (−5%), Q 30 | typical | 21 / 14 | 0.602 / 0.622 | 10.50 | high |
| 762 nH (+5%), Q 30 | typical | 20 / 13 | 0.590 / 0.618 | 11.01 | high |

Band overlap is a ratio of frequencies and does not move with the coil, and Q between 25 and 40 moves
no frequency by more than 0.33% (fast, highest band, Q 40), so the tune rows set only the inductance's
range. coverage_low sets its lower end at the fast corner: the lowest frequency, 39.88 MHz on the bench
coil, rises as L^−1/2 (40.91 MHz at −5%), so the row holds down to 721.5 nH, −0.6% (interpolated
between the two runs). coverage_high sets the upper end at slow: 108.99 MHz on the bench coil and
106.39 MHz at +5%, which extrapolates to about +19%. The bench coil thus sits 0.6% above the lower end:
a coil specified as 726 nH ±5% does not meet coverage_low at fast, and the board's coil must be at
least 722 nH (with its pad and board capacitance at 1 pF a side); a −5% tolerance would need 4.6% more
capacitance in the lowest band at fast, (40.91 / 40)².

Over Q 25 to 40 the search absorbs the change in the tank's loss with its code: Q 25 raises the codes
found to 26 of 31 at slow, which leaves five codes of the tails' reserve, and Q 40 lowers the highest
band's to 10, where one code step is 12.5% and the amplitude still lands at 0.607 to 0.620 Vpp. Every
searched amplitude stays inside 0.45 to 0.75 Vpp, with amp_ok high at ready and the search done within
12 us. So every row that was run holds for 722 nH ≤ L ≤ 762 nH (the range run; coverage alone allows
about 860 nH) and 25 ≤ Q ≤ 40. The amplitude rows were run without their mismatch samples and at one or
two corners a case; the other rows (start-up, wake, power-down, phase noise) were not run with another
coil.

### Not measured

- Sleep current at slow: the sleep bench stopped at the reset edge, 0.30 us, with "timestep too
  small" on va; the power_down row is the fast corner's, and typical and fast are from the same bench
  (listed in the pending list).
- The logic's active vddl current at slow and fast. At fast the logic_idd deck stopped at 2.45 us
  with "timestep too small" on clk (the kit cells needed the 0.2 ns ceiling to pass the first clock
  edges at typical; a finer one was not tried, each corner taking about an hour). The slow run ended
  within 35 minutes with no message from ngspice or signoff, its process gone; it was not repeated.
- vtune's mean capacitance while oscillating, and the varactor's large-signal current into vtune.
- The outputs' impedance with the tank oscillating (the deck holds the tank sides at 0 V).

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
