* cumlo sleep: enable low, the clock running at 8 MHz (R4-3), both logic netlists as kit cells; band 0
* and band 15. A plain start: no node is forced. Every supply stands at the operating point, with rst_n
* low so that cumlo_keep's flops have one state; every level shifter takes its state from its input,
* the seven from the switched supply clamped low by en; the search stays unpowered behind the header.
* rst_n rises at 0.3 us. The currents are read apart for vdd, vddc and vddl, and cumlo_keep's share
* of vddl's through its own branch in the logic's wrapper, each as the mean over four whole clock
* cycles, 0.5 to 1 us (in a 2.5 us run at fast, every cycle's mean from 0.4 us on was within 0.1% of
* the last ones).
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include build/logic/cumlo_search_cells.spice
.include build/logic/cumlo_keep_cells.spice
.include spice/cumlo_logic_cells.spice
.include benches/board.inc
.param bandv=0

* supplies through their source impedance; the reference is off with enable
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddc vddc_s 0 {vdd}
rddc vddc_s vddc 0.2
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 0.2
iref iref 0 0
riref iref 0 10meg
vtune vtune_s 0 1.2
rtune vtune_s vtune 1k

* the clock, as the other benches drive it, from the start; a reset pulse; everything else static
vclk nclk 0 pulse(0 {vddl} 10n 2n 2n 60.5n 125n)
vrst nrst 0 pwl(0 0 0.3u 0 0.302u {vddl})
ven nen 0 0
vband nband 0 {bandv*vddl}
vreq nreq 0 0
r1 nclk clk 1k
r2 nrst rst_n 1k
r3 nen en 1k
r4 nband band0 1k
r5 nband band1 1k
r6 nband band2 1k
r7 nband band3 1k
r8 nreq req 1k

xchip va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddc vddl 0 cumlo
cloadp outp 0 1p
cloadn outn 0 1p

* KLU; rshunt at 10 Tohm (the other benches: 10 Gohm), since its current is read as supply current:
* at most 0.36 pA a node, about 1 nA in all. Without it the slow corner had no operating point
* (a singular matrix at a bank gate resistor)
.options klu rshunt=1e13 method=gear reltol=1e-3
.save i(vdd) i(vddc) i(vddl) i(v.xchip.xlogic.vkeep) v(xchip.vddl_sw)

.control
set num_threads=1
let worst = 0
let worst_keep = 0
let fail = 0
foreach b 0 15
  if $b = 0
    alterparam bandv = 0
  else
    alterparam bandv = 1
  end
  reset
  tran 2n 1u
  let ih = 1
  let ic = 1
  let il = 1
  let ik = 1
  let vs = 1
  meas tran ih avg i(vdd) from=0.5u to=1u
  meas tran ic avg i(vddc) from=0.5u to=1u
  meas tran il avg i(vddl) from=0.5u to=1u
  meas tran ik avg i(v.xchip.xlogic.vkeep) from=0.5u to=1u
  meas tran vs find v(xchip.vddl_sw) at=1u
  if ih = 1 or ic = 1 or il = 1 or ik = 1 or vs = 1
    let fail = 1
  else
    let ihu = -ih * 1e6
    let icu = -ic * 1e6
    let ilu = -il * 1e6
    let iku = ik * 1e6
    let itu = ihu + icu + ilu
    echo "i_vdd_ua_band$b = $&ihu"
    echo "i_vddc_ua_band$b = $&icu"
    echo "i_vddl_ua_band$b = $&ilu"
    echo "i_keep_ua_band$b = $&iku"
    echo "i_total_ua_band$b = $&itu"
    echo "vddl_sw_band$b = $&vs"
    if itu > worst
      let worst = itu
    end
    if iku > worst_keep
      let worst_keep = iku
    end
  end
end
if fail = 0
  echo "i_total_ua = $&worst"
  echo "i_keep_ua = $&worst_keep"
end
* ngspice's own counts, for the bench table in the design notes: the deck's total time, timepoints
* and iterations of its last transient
rusage totalcputime tranpoints traniter
.endc
.end
