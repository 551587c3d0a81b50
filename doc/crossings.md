# Corner crossings

The locked corners put the ends of every range together: slow is ss at 3.0 and 1.08 V and −40 C
with resistors and capacitors at wcs, fast is ff at 3.6 and 1.32 V and 85 C at bcs. The
specification's ranges also allow the crossings below, so each block's shortest bench was run once at
each of them, outside CI. benches/crossings.toml adds the six corners to the design configuration
(hbt follows the resistors).

| crossing | process | vdd / vddl | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_hi | ss | 3.6 / 1.32 V | −40 C | wcs |
| ff_hot_lo | ff | 3.0 / 1.08 V | 85 C | bcs |
| ss_hot | ss | 3.0 / 1.08 V | 85 C | wcs |
| ff_cold | ff | 3.6 / 1.32 V | −40 C | bcs |
| ss_bcs | ss | 3.0 / 1.08 V | −40 C | bcs |
| ff_wcs | ff | 3.6 / 1.32 V | 85 C | wcs |

Every figure is from the schematic: leaf cells netlisted from xschem with estimated wire loads, no
mismatch, and in the search bench the search and keep logic as RTL in co-simulation (first pass:
Icarus and Verilator through d_cosim; the ss_bcs rerun: one Icarus co-simulation of both). Each comes from one run of

    signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out RUN/CROSSING_BENCH

with the bench named in the table. The tune and sleep runs were made at commit 5c84632, the others at
5575337, whose netlists, logic and decks for those benches are the same as at 5c84632. "Plan" marks a
block budget of the architecture rather than a locked row. A figure without a limit is printed for
comparison with the locked corners. The shifter states with vddl absent are judged against 10% of vdd,
the margin of the supply-order row.

## Results

| figure | bench | limit | ss_cold_hi | ff_hot_lo | ss_hot | ff_cold | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| lowest frequency (coverage_low) | tune | at most 40 MHz | 36.93 met | 39.50 met | 36.91 met | 39.52 met | 39.84 met | 36.66 met |
| highest frequency (coverage_high) | tune | at least 100 MHz | 109.56 met | 107.23 met | 108.06 met | 108.81 met | 108.62 met | 108.16 met |
| least band overlap (band_overlap) | tune | at least 3 % | 4.31 met | 6.24 met | 4.10 met | 6.50 met | 5.61 met | 4.86 met |
| search time (function) | search | at most 12 us | 9.64 met | 10.89 met | 11.00 met | 10.77 met | 9.64 met | 11.14 met |
| amplitude, lowest band (amplitude_low_band) | search | 0.45 to 0.75 Vpp | 0.606 met | 0.509 met | 0.625 met | 0.531 met | 0.529 met | 0.653 met |
| amplitude, highest band (amplitude_high_band) | search | 0.45 to 0.75 Vpp | 0.627 met | 0.544 met | 0.598 met | 0.515 met | 0.481 met | 0.635 met |
| code found, lowest band | search | 12 to 28 (plan) | 21 met | 18 met | 25 met | 16 met | 17 met | 24 met |
| code found, highest band | search | 12 to 28 (plan) | 13 met | 13 met | 14 met | 11 **missed** | 11 **missed** | 14 met |
| power, lowest band (active_power, a typical row) | search | at most 8 mW | 2.23 met | 1.77 met | 1.85 met | 2.17 met | 1.73 met | 2.30 met |
| core current, highest over lowest band (stretch) | search | at most 40 % | 22.9 met | 26.7 met | 20.7 met | 25.5 met | 23.9 met | 21.6 met |
| detector trip, 40 MHz | det_transfer | 0.524 to 0.556 Vpp (plan, 0.54 ±3 %) | 0.600 **missed** | 0.476 **missed** | 0.586 **missed** | 0.506 **missed** | 0.479 **missed** | 0.616 **missed** |
| detector trip, 105 MHz | det_transfer | 0.524 to 0.556 Vpp (plan, 0.54 ±3 %) | 0.600 **missed** | 0.476 **missed** | 0.586 **missed** | 0.506 **missed** | 0.479 **missed** | 0.616 **missed** |
| detector trip against the amplitude rows | det_transfer | 0.45 to 0.75 Vpp | 0.600 met | 0.476 met | 0.586 met | 0.506 met | 0.479 met | 0.616 met |
| threshold I0·R (mV) | det_transfer | | 105.5 | 86.6 | 103.7 | 88.5 | 84.2 | 108.2 |
| buffer Re(Yin) at 105 MHz, a side | buf_yin | at least −10 uS | −4.58 met | −6.54 met | −6.44 met | −4.60 met | −4.75 met | −6.35 met |
| buffer current | buf_yin | at most 400 uA (plan) | 382 met | 375 met | 370 met | 388 met | 371 met | 384 met |
| bank Q at 40 MHz, least of codes 1 to 15 | bank_cq | at least 100 (plan) | 145 met | 122 met | 87 **missed** | 201 met | 166 met | 111 met |
| bank off capacitance, code 0, a side | bank_cq | at most 0.6 pF (plan) | 0.542 met | 0.538 met | 0.551 met | 0.528 met | 0.553 met | 0.528 met |
| bank LSB, a side (pF) | bank_cq | | 2.597 | 2.121 | 2.598 | 2.121 | 2.119 | 2.599 |
| up-shifter delay, rising (ns) | shifters | | 6.17 | 9.47 | 11.72 | 5.07 | 8.01 | 7.60 |
| up-shifter delay, falling (ns) | shifters | | 1.50 | 1.72 | 2.89 | 1.01 | 2.87 | 1.17 |
| down-shifter delay, rising (ns) | shifters | | 0.25 | 0.27 | 0.36 | 0.18 | 0.32 | 0.21 |
| down-shifter delay, falling (ns) | shifters | | 0.36 | 0.34 | 0.54 | 0.25 | 0.66 | 0.25 |
| up-shifter static current (nA) | shifters | | 4.2e−05 | 5.2 | 0.30 | 0.0037 | 3.2e−05 | 5.1 |
| down-shifter static current (nA) | shifters | | 0.0094 | 4.4 | 0.074 | 0.15 | 0.0031 | 5.5 |
| up-shifter out, vddl absent (V) | shifters | below 10 % of vdd | 9e−12 met | 7e−09 met | 7e−10 met | 1e−09 met | 8e−12 met | 1e−08 met |
| up-shifter out_b, vddl absent (V) | shifters | above 90 % of vdd | 3.600 met | 3.000 met | 3.000 met | 3.600 met | 3.000 met | 3.600 met |
| clamped shifter's out (V) | shifters | below 10 % of vdd | 3e−12 met | 2e−09 met | 3e−10 met | 3e−10 met | 3e−12 met | 4e−09 met |
| power-down current, worse of bands 0 and 15 (power_down) | sleep | at most 1 uA | not run | 0.342 met | not run | not run | not run | 0.426 met |

At ss_bcs the first pass misreported the code at the seg pins (see below); the codes in the table
are from the rerun after the mend, which read 17 and 11 at the pins, the amplitudes 0.529 and 0.481
Vpp and the search time 9.64 us as before. The model's agreement row is not measured at any
crossing, because the model does not exist yet and the tune bench prints no model error.

For comparison, the bank, buffer and shifter benches run the same way at the locked corners (typical,
slow, fast) gave a bank Q of 130, 136 and 135, a buffer Re(Yin) of −5.51, −4.75 and −6.35 uS (378,
371 and 384 uA) and a rising up-shifter delay of 7.73, 8.01 and 7.60 ns. The buffer's figures are
from buf_yin with its bias from cumlo_bias (10 uA on iref), rerun after the first pass had used a
stand-in mirror in the deck. The detector deck records a trip of 0.545, 0.579
and 0.496 Vpp there (not rerun here).

## Misses

Run folders are named CROSSING_BENCH under the `--out` root of the command above.

- **Coverage low at ss_bcs fails on the current circuit**: band 15 at vtune 3.0 V does not reach 40 MHz
  there. The 39.84 MHz in the table is the circuit of commit 5c84632.
- **Bank Q at ss_hot: 87 at 40 MHz** against 100 (ss_hot_bank_cq). Every code from 2 up is below 100
  (95 at code 2, 87 at code 15), against 136 at slow and 111 at ff_wcs. The likely cause is the
  on-resistance of the bank's hv nMOS switches, slow devices at 85 C with a 3.0 V gate. The lowest
  band still covers (36.91 MHz) and searches at ss_hot, at code 25 (0.625 Vpp), the highest code of
  the six crossings and three below the top of the plan's window.
- **Detector trip outside 0.54 Vpp ±3 % at every crossing**, 0.476 to 0.616 Vpp (NAME_det_transfer
  for each crossing). The trip is about 5.7 times I0·R at every crossing but ff_hot_lo (5.5), and I0·R
  follows the rppd corner: 103.7 to 108.2 mV at wcs, 84.2 to 88.5 mV at bcs. Slow (+7.2 %) and fast
  (−8.2 %) miss the same budget. The trip stays inside the amplitude rows: the comparator reads low at 0.45 Vpp and high at
  0.75 Vpp at every crossing. The margin is least at ff_hot_lo (0.476) and ss_bcs (0.479). The
  highest band at ss_bcs gave 0.481 Vpp without mismatch, 7 % above the row's floor, so the mismatch
  samples of the amplitude rows may miss there.
- **Code 11 in the highest band at ff_cold and ss_bcs**, below the plan's window of 12 to 28
  (ff_cold_search, ss_bcs_search). The amplitude rows are met (0.515 and 0.481 Vpp), but one code step
  is larger below 12 than the window's budget assumes.
- **seg pins misreported the code at ss_bcs** (ss_bcs_search, first pass): code_low 16 and code_high
  1, where the search's outputs and the core's 3.3 V gates followed the successive approximation (24,
  20, 18, 17) and cumlo_keep stored 17 (a rerun of the deck with the logic's nodes saved, stopped at
  11 us). keep then ran in Verilator through d_cosim, and its seg outputs dropped each bit that rose
  on the same clock edge as another fell: a fault of the co-simulation, not of the circuit. Mended:
  the search and keep now run in one Icarus co-simulation (design notes, "Two co-simulations in one
  deck"); the rerun at ss_bcs reads 17 and 11 at the pins.

## Not run

The header design bench was left out (a long run of kit cells, run at slow). The sleep bench ran only at
ff_hot_lo and ff_wcs. The wake, supply, retune, midtune and pnoise benches were not run at the
crossings, nor were mismatch samples, so the amplitude figures above carry no detector offset.
