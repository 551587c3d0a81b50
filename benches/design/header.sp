* cumlo header: the search's switched supply vddl_sw under the search's own load, as kit cells with
* cumlo_keep, at 8 MHz. en rises at 0.3 us; the search boosts, then runs trials against a comparator
* that reads high every other microsecond. Prints vddl_sw at en + 250 ns (two clocks: where keep
* releases the search), and the droop below vddl, the lowest vddl_sw in the 60 ns after each clock edge.
.include build/logic/cumlo_search_cells.spice
.include build/logic/cumlo_keep_cells.spice
.include spice/cumlo_logic_cells.spice

* vddl straight from the source: with 0.2 ohm in series the run stopped at a clock edge with
* "timestep too small" on vddl (design notes)
vddl vddl 0 {vddl}
vclk nclk 0 pulse(0 {vddl} 10n 2n 2n 60.5n 125n)
vrst nrst 0 pwl(0 0 0.1u 0 0.102u {vddl})
ven nen 0 pwl(0 0 0.3u 0 0.302u {vddl})
vcmp ncmp 0 pulse(0 {vddl} 1u 2n 2n 1u 2u)
r1 nclk clk 1k
r2 nrst rst_n 1k
r3 nen en 1k
r4 ncmp cmp 1k

* the search and keep wired as in the chip (req low, band 0)
xhdr en vddl_sw vddl 0 cumlo_header
xlogic clk rst_n en 0 0 0 0 0 cmp sseg0 sseg1 sseg2 sseg3 sseg4 det_rst prech
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vddl vddl_sw 0 cumlo_logic
* the seven up-shifters' inputs and the pins' loads: 5 fF each
cl0 sseg0 0 5f
cl1 sseg1 0 5f
cl2 sseg2 0 5f
cl3 sseg3 0 5f
cl4 sseg4 0 5f
cl5 det_rst 0 5f
cl6 prech 0 5f

* rshunt: 10 Gohm from every node to ground; without it the operating point was singular. Trap, no
* KLU, reltol 1e-4: gear stalled on a falling clock edge (timestep too small on vddl, with and without
* KLU), and trap with KLU at reltol 1e-3 on a rising one (design notes)
.options rshunt=1e10 method=trap reltol=1e-4
.save v(vddl_sw) v(vddl) v(xlogic.srst_n) v(clk) i(vddl)

.control
set num_threads=1
tran 0.1n 3.3u 0 0.2n
let vrel = 0
meas tran vrel find v(vddl_sw) at=0.55u
echo "vddl_sw_at_release = $&vrel"
let worst = 0
let k = 0
* clock edges (the rising ones, at 11 ns + 125 ns k) from the release on
let t = 11e-9 + 5 * 125e-9
while t < 3.2e-6
  let vmin = 0
  let vl = 0
  let t2 = t + 60e-9
  meas tran vmin min v(vddl_sw) from=$&t to=$&t2
  meas tran vl find v(vddl) at=$&t
  let d = (vl - vmin) * 1e3
  echo "droop_mv_edge$&k = $&d"
  if d > worst
    let worst = d
  end
  let t = t + 125e-9
  let k = k + 1
end
echo "droop_mv = $&worst"
meas tran iavg avg i(vddl) from=1u to=3u
let iu = -iavg * 1e6
echo "i_search_ua = $&iu"
rusage totalcputime tranpoints traniter
.endc
.end
