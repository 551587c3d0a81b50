* cumlo wake: lowest band searched at vtune 3.0 V, 2 us power-down, wake with the kept code
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include spice/cumlo_search_cosim.spice
.include benches/board.inc

* supplies, reference and tuning voltage through their source impedance
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 0.2
iref iref 0 pwl(0 0 0.5u 0 0.51u 10u 13u 10u 13.01u 0 15u 0 15.01u 10u)
riref iref 0 10meg
vtune vtune_s 0 3.0
rtune vtune_s vtune 1k

* 1.2 V controls with 2 ns edges (EN_EDGE) through 1 kohm
.param en_edge=2n
vclk nclk 0 pulse(0 {vddl} 10n 2n 2n 60.5n 125n)
vrst nrst 0 pwl(0 0 0.3u 0 0.302u {vddl})
ven nen 0 pwl(0 0 0.5u 0 {0.5u+en_edge} {vddl} 13u {vddl} {13u+en_edge} 0 15u 0 {15u+en_edge} {vddl})
vband nband 0 {vddl}
vreq nreq 0 0
r1 nclk clk 1k
r2 nrst rst_n 1k
r3 nen en 1k
r4 nband band0 1k
r5 nband band1 1k
r6 nband band2 1k
r7 nband band3 1k
r8 nreq req 1k

* 1 mV differential imbalance at each enable edge
ikick1 vb va pulse(0 24u 0.5u 0.1n 0.1n 1n 1)
ikick2 vb va pulse(0 24u 15u 0.1n 0.1n 1n 1)

xchip va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddl 0 cumlo
cloadp outp 0 1p
cloadn outn 0 1p

.save v(va) v(vb) v(ready) v(vddl_s)

.control
tran 0.5n 21u 0 0.5n
let vd = v(va) - v(vb)
let half = mean(v(vddl_s)) / 2
meas tran vsleep max vd from=14.5u to=15u
echo "v_residue_at_wake = $&vsleep"
let tr = -1
meas tran tr when v(ready)=half rise=1 from=15u
if tr > 0
  let trus = 1e6 * (tr - 15u)
  echo "t_ready_us = $&trus"
end
linearize vd
wrdata wake.dat vd
.endc
.end
