Design review
=============

The plan was reviewed before any circuit existed, and again later from the specification and the plan
alone. Each finding below was worked through on a concrete case. The table gives the failing case, its
severity, the fix (or the reason for none) and the run that covers it. Results are from the schematic
at the typical corner unless the line says otherwise; the runs are named by bench, and every bench is
run by ``signoff`` at the typical, slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR-1
     - A follower into a hold node reads about 75% of the per-side peak, so a threshold set from the peak lands the tank at 0.68 to 0.84 Vpp.
     - high
     - Threshold I0·R set from the detector's own transfer (0.1 V for 0.54 Vpp), wells on the sources, replica at the hold node's current.
     - det_transfer (design bench): the comparator trips at 0.534 Vpp at 40 and 105 MHz, typical. search: the searched codes give 0.666 Vpp (lowest band) and 0.706 Vpp (highest band) at typical, 0.669 and 0.704 at slow, 0.621 and 0.693 at fast (no mismatch).
   * - DR-2
     - The amplitude at a kept code moves with vtune by Rp ∝ ω, so a code found at one tuning end is wrong at the other.
     - medium
     - The search runs at the vtune of the moment: the lowest band at 3.0 V, the highest at 0.3 V; req starts a new search once the loop has settled.
     - search bench conditions as stated. The record of amplitude over vtune at the found code is make sweep, not yet run to the end (listed).
   * - DR-3
     - Source, drain and well all on vtune give Cmax/Cmin of 2.5 to 2.8, short of 2.9.
     - high
     - Inversion-mode connection: gate on the tank, source and drain on vtune, well on vdd through an RC filter.
     - varactor_cv (design bench), typical: ΔC 6.73 pF a side, ratio 2.66 with the core's own fixed capacitance. tune: coverage 38.0 to 108.3 MHz, overlap 5.29% at typical; 36.8 to 108.1 MHz and 4.32% slow; 39.3 to 107.6 MHz and 6.42% fast.
   * - DR-4
     - One follower into 1 pF feeds −28 to −44 uS a side into the tank at 105 MHz.
     - high
     - A small first follower isolates the tank from the 1 pF driver.
     - buf_yin (design bench), typical: Re(Yin) −0.50, −2.26 and −6.18 uS a side at 40, 73 and 105 MHz; input 11 to 13 fF.
   * - DR-5
     - At 85 C the kept code's loop gain is near 1, and after a 2 us sleep the tank holds only microvolts, so a noiseless restart never starts.
     - high
     - Code 31 for 4 clocks at each rise of en, then the kept code; the bench injects the 1 mV imbalance by a current pulse at the enable edge. The bias was also made to settle within about 0.5 us of a wake (design notes).
     - wake: settles in 1.76 us (typical), 1.74 us (slow), 1.86 us (fast) against 4 us.. The 50 us sleep case is not run yet (listed).
   * - DR-6
     - At gm/Id 15 the pair does not switch fully, the code step grows and the lowest band at MIM +10% needs more than code 31.
     - high
     - Pair units at gm/Id about 20 at typical (10 um/0.45 um a finger, 2 uA), unit tail 4 uA for bands 0-7 and 6 uA (measured 4.4 and 6.4) for 8-15.
     - search: codes found 19 (lowest band) and 8 (highest) at typical, 20 and 8 at slow, 17 and 8 at fast.. gm/Id 20 is met at typical only; at 85 C it is near 13, not yet fixed.
   * - DR-7
     - The final code was applied only after 11 us, so settling and the synchroniser took the search to 12.4 us.
     - high
     - Trials start right after a 0.25 us precharge; the result is held until the synchronised comparator reads high, at most 12 clocks, then ready. W is 14 clocks (second review, case 5).
     - search: each trial's code and comparator reading printed; lock in 10.26 us at typical and 10.14 us at fast, 12.01 us at slow against 12 us (missed, listed). Icarus bench: 11.00 us worst case from the synchronised en for a band changed in power-down.
   * - DR-8
     - Drains biased to vdd through resistors take over 10 us to charge, resistors to vdd draw current in sleep, and a large bit kicks the tank's common mode.
     - high
     - Holders returned to the bit's complement (a weak diode-connected pMOS), a 250 ns precharge of off drains at each band change, bit edges slowed to about 50 ns by rppd in the gates.
     - bank_prech (design bench), typical: MSB drain 3.25 V 250 ns after 15 → 0, common-mode kick 38 mV. search: the MSB drain reads 3.17 V at ready after the band change (typical).. sleep: band 0 and band 15 both run; see DR-9.
   * - DR-9
     - A code for each of 16 bands is about 130 flops, whose leakage at fast 85 C exceeds 1 uA.
     - high
     - Only the band in use keeps its code (52 flops). The leakage is still too high: see the sleep result.
     - sleep with the Yosys kit-cell netlist: 1.90 uA on vddl at fast 85 C, against 0.4 uA; the logic leaks 21 to 27 nA a flop there, so DR-9's fix is not enough. Not fixed yet: the logic must lose its supply in sleep.
   * - DR-10
     - Phase noise had no noise-factor budget.
     - low (stretch)
     - Budget F ≤ 2.2 with a filtered tail gate and long-L tails.
     - pnoise, typical: F 392, Psig 3.2 uW, Q 29.3, −94.6 dBc/Hz at 100 kHz (labelled Leeson estimate; −95.1 slow, −93.2 fast). The noise factor moved from 53 to 392 between runs at reltol 1e-4 and 1e-3, so the .noise figure is not yet trustworthy. The .noise at the operating point is dominated by the off segments' pair devices, whose sources float at 0 V; not yet resolved.
   * - R2-1
     - The varactor's 2 um channel is lossy near the inversion edge, so the highest band can stop near 95 MHz at mid-tuning vtune.
     - high
     - Channel shortened to 1 um (loss falls as L²), capacitance budget redone (Cmin 2.8 pF a side).
     - Not yet shown: the quasi-static model omits the channel loss, and the mid-tuning amplitude row with a channel-resistance model is listed as not built.
   * - R2-2
     - Amplitude leaves the window when vtune moves after the search.
     - medium
     - A req input: a rising edge starts a new search in the present band.
     - Icarus bench: req starts a search. The retune bench (search at one end, move, req, check the window) is listed as not built.
   * - R2-3
     - After a retune and a sleep, ready never rises, or rises falsely on the boost's reading.
     - high
     - A restored code raises ready a fixed 4 clocks after the boost without waiting for the comparator; amp_ok brings the comparator's state out.
     - Icarus bench: restore with the comparator held low, ready exactly 4 clocks after the boost.
   * - R2-4
     - If clk stops as en falls, the logic never sees the power-down.
     - high
     - en low asynchronously clears ready, the search and the boost; only a completed code is kept; en's release is synchronised.
     - Icarus bench: en falling with the clock stopped, from the locked state and mid-search.
   * - R2-5
     - A search right after a wake in a new band can take 12.5 us.
     - high
     - W cut to 14 clocks and the boost to 4: 0.5 + 0.25 + 5 × 1.75 + 1.5 us plus synchronisation.
     - Icarus bench: band change in power-down with the comparator's final high delayed to the end of its wait: 11.00 us from the synchronised en.
   * - R3-1
     - Gear with a 0.5 ns ceiling damps the bench coil's tank to Q 21.6 instead of 29.4 and runs it 3% low, so every highest-band code and amplitude came from a lossier tank than the coil.
     - high
     - Each transistor bench's method and ceiling from a tank-only bench with a 10 ps reference: trap at 0.25 ns for tune and pnoise, trap at 0.4 ns for the whole-circuit benches. Project rows tank_q_tune, tank_f_tune, tank_q_whole and tank_q_pnoise hold them.
     - @TANK@
   * - R3-2
     - det_transfer fed the detector from a stand-in bias, so the real trip was about 0.64 Vpp, not 0.534.
     - high
     - det_transfer takes its bias from cumlo_bias; the threshold resistors cut from 0.5/8 to 0.5/6.8 um each.
     - det_transfer (design bench): trip 0.545, 0.579 and 0.496 Vpp at typical, slow and fast, the same at 40 and 105 MHz. det_offset (design bench), typical, five mismatch samples: 0.533 to 0.561 Vpp. @CODES@
   * - R3-3
     - One code step spans the amplitude window in the highest band (codes 6 to 9).
     - high
     - The tail unit is stepped by every band bit with binary weights (14 uA base, +3.5, +7 and +14 uA for band[1], band[2] and band[3] into the tail reference), 1.75 uA a unit in bands 0 and 1, 0.44 uA more a band pair.
     - @SWEEP@
   * - R3-6
     - The search bench read the core's current by device name, which an extracted netlist renumbers.
     - high
     - The core on its own supply pin vddc; every bench reads i(vddc).
     - @VDDC@ The run with the extracted core comes with the drawn core (a later issue).
   * - R3-7
     - .noise ran on the operating point left by the transient (va = vb = 5.5 V).
     - high
     - A fresh operating point, checked (va, vb within 10 mV of 0); F as the noise current of every device into a noiseless differential short, over 4kT/Rp of the code-0 .ac of the same deck.
     - @PNOISE@
   * - R3-8
     - CI took 85 minutes, mostly whole-circuit searches at slow.
     - high
     - KLU (with rshunt, see the design notes) in every transient bench but pnoise; the search bench changes band once the lowest band is locked for 1 us and stops 1 us after the second lock; tune runs start near their final amplitude; the bank fault runs the tune bench only; a bench table in the design notes.
     - @CITIME@
   * - R3-9
     - After a last trial that read low, the result regrew from a decayed tank and the lock came at 12.01 us at slow.
     - high
     - Code 31 for two clocks after such a trial, then the result; a last trial that read high raises ready at once.
     - Icarus bench: both endings, 88 clocks at most from the search's start, 11.5 us from the synchronised en for a band changed in power-down. @FUNCTION@
   * - R3-10
     - After a restore, ready rose 1.1 us after en with the tank at 1 to 2% of its final amplitude.
     - high
     - ready waits for the synchronised comparator, with a time-out of 26 clocks that raises it with amp_ok low.
     - Icarus bench: restore with the comparator never high (ready 30 clocks after the synchronised en) and late (24 clocks). @WAKE@
   * - R3-11
     - The tuning curve is nearly a step; no row limits it.
     - medium
     - Kvco over vtune recorded in every swept band by make sweep and in the datasheet; spreading the varactor's transition over the tuning range is later work.
     - @KVCO@
   * - R3-12
     - The varactor's well through 26 kohm of rppd puts its noise on the capacitance, about −106 dBc/Hz at 100 kHz at mid-tuning.
     - medium
     - The well straight on vddc; pnoise adds an FM term from the noise on vtune and vddc times each node's Kvco, at vtune 0.3 V and at mid-tuning in the highest band.
     - @FM@
