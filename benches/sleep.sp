* cumlo sleep: enable low, clock stopped, the logic as kit cells; band 0 and band 15
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include build/logic/cumlo_search_cells.spice
.include benches/board.inc
.param bandv=0

* supplies through their source impedance; the reference is off with enable. The logic's supply
* ramps up from zero after the operating point, since its flops' loops have no unique one
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddc vddc_s 0 {vdd}
rddc vddc_s vddc 0.2
vddl vddl_s 0 pwl(0 0 50n 0 150n {vddl})
rddl vddl_s vddl 0.2
iref iref 0 0
riref iref 0 10meg
vtune vtune_s 0 1.2
rtune vtune_s vtune 1k

* reset pulse for a defined start, then everything static
vclk nclk 0 0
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

* the bank's drains where the last precharge left them: off drains at vdd; on ones fall at once
.ic v(xchip.xvco.xbank.da0)={vdd} v(xchip.xvco.xbank.db0)={vdd}
.ic v(xchip.xvco.xbank.da1)={vdd} v(xchip.xvco.xbank.db1)={vdd}
.ic v(xchip.xvco.xbank.da2)={vdd} v(xchip.xvco.xbank.db2)={vdd}
.ic v(xchip.xvco.xbank.da3)={vdd} v(xchip.xvco.xbank.db3)={vdd}

xchip va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddc vddl 0 cumlo
cloadp outp 0 1p
cloadn outn 0 1p

.save i(vdd) i(vddc) i(vddl)

.control
let worst = 0
let fail = 0
foreach b 0 15
  if $b = 0
    alterparam bandv = 0
  else
    alterparam bandv = 1
  end
  reset
  tran 1n 2u
  let ih = 1
  let ic = 1
  let il = 1
  meas tran ih avg i(vdd) from=1.5u to=2u
  meas tran ic avg i(vddc) from=1.5u to=2u
  meas tran il avg i(vddl) from=1.5u to=2u
  if ih = 1 or ic = 1 or il = 1
    let fail = 1
  else
    let ihu = -ih * 1e6
    let icu = -ic * 1e6
    let ilu = -il * 1e6
    let itu = ihu + icu + ilu
    echo "i_vdd_ua_band$b = $&ihu"
    echo "i_vddc_ua_band$b = $&icu"
    echo "i_vddl_ua_band$b = $&ilu"
    echo "i_total_ua_band$b = $&itu"
    if itu > worst
      let worst = itu
    end
  end
end
if fail = 0
  echo "i_total_ua = $&worst"
end
* ngspice's own counts, for the bench table in the design notes: the deck's total time, timepoints
* and iterations of its last transient
rusage totalcputime tranpoints traniter
.endc
.end
