* cumlo logic current: cumlo_search and cumlo_keep as kit cells behind the header, a search from enable with the comparator reading high, then locked; the current from vddl while searching and while locked
.include build/logic/cumlo_search_cells.spice
.include build/logic/cumlo_keep_cells.spice
.include spice/cumlo_logic_cells.spice

* vddl straight from its source, as in the header bench (with 0.2 ohm in series the run stopped at the
* first clock edge after the release with "timestep too small" on vddl). The whole-circuit benches run
* the logic in co-simulation, which draws nothing from vddl, so this is the logic's share of it
vddl vddl 0 {vddl}

* the pins as chip.inc drives them: 8 MHz clock with 2 ns edges, reset, enable, band 0, no request;
* the clock stops low at 13 us, for the static current once locked
vclk nclkp 0 pulse(0 {vddl} 10n 2n 2n 60.5n 125n)
bclk nclk 0 v = v(nclkp) * (time < 13e-6)
vrst nrst 0 pwl(0 0 0.3u 0 0.302u {vddl})
ven nen 0 pwl(0 0 0.5u 0 0.502u {vddl})
vreq nreq 0 0
r1 nclk clk 1k
r2 nrst rst_n 1k
r3 nen en 1k
r8 nreq req 1k

* the comparator's output, high through the down-shifter's 1 kohm stand-in: every trial reads high,
* and amp_ok stays high once the search has landed
vcmp ncmp 0 {vddl}
rcmp ncmp cmp 1k

xhdr en vddl_sw vddl 0 cumlo_header
xlogic clk rst_n en req 0 0 0 0 cmp sseg0 sseg1 sseg2 sseg3 sseg4 det_rst prech thr
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vddl vddl_sw 0 cumlo_logic

* the search's outputs into the level shifters' inputs, about 10 fF each
cl0 sseg0 0 10f
cl1 sseg1 0 10f
cl2 sseg2 0 10f
cl3 sseg3 0 10f
cl4 sseg4 0 10f
cl5 det_rst 0 10f
cl6 prech 0 10f
cl7 thr 0 10f

* the header bench's settings: rshunt at 10 Gohm, trap, no KLU, reltol 1e-4, a 0.2 ns ceiling (with
* 1 Tohm and a 0.5 ns ceiling the run stopped at the first clock edge after the release). rshunt's
* share of vddl's current, 0.12 nA a node at vddl, is in the static figure and not in the dynamic one
.options rshunt=1e10 method=trap reltol=1e-4
.save v(ready) v(amp_ok) i(vddl) v(vddl)

.control
set num_threads=1
tran 0.1n 13.6u 0 0.2n
let half = mean(v(vddl)) / 2
let tr = -1
meas tran tr when v(ready)=half rise=1 from=0.5u
if tr < 0 or tr > 11.5u
  echo "no ready by 11.5 us"
  echo "failures = 1"
else
  let tu = 1e6 * (tr - 0.5u)
  echo "t_ready_us = $&tu"
  let ao = -1
  let isr = 1
  let ilk = 1
  let ist = 1
  meas tran ao find v(amp_ok) at=12.9u
  meas tran isr avg i(vddl) from=0.6u to=$&tr
  meas tran ilk avg i(vddl) from=12.0u to=13.0u
  meas tran ist avg i(vddl) from=13.2u to=13.6u
  if ao < 0 or isr > 0 or ilk > 0 or ist > 0
    echo "a measure failed"
    echo "failures = 1"
  else
    let aok = ao gt half
    let isu = -isr * 1e6
    let ilu = -ilk * 1e6
    let isu2 = -ist * 1e6
    let idu = ilu - isu2
    echo "amp_ok_locked = $&aok"
* the search's mean from enable to ready, eight whole clock cycles once locked, the clock stopped,
* and the locked current less the stopped one
    echo "i_vddl_search_ua = $&isu"
    echo "i_vddl_locked_ua = $&ilu"
    echo "i_vddl_static_ua = $&isu2"
    echo "i_vddl_clocked_ua = $&idu"
    echo "failures = 0"
  end
end
rusage totalcputime tranpoints traniter
.endc
.end
