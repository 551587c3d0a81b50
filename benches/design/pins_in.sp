* cumlo digital inputs: cumlo_lsup's switching thresholds and input capacitance, each 1.2 V pin's capacitance into its level shifter, header and kit cells as wired in the chip, and the kit inverter's input levels at vddl 1.08, 1.2 and 1.32 V
.include build/logic/cumlo_search_cells.spice
.include build/logic/cumlo_keep_cells.spice
.include spice/cumlo_logic_cells.spice

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* the pins' own wiring: en and band into their up-shifters (never clamped) and the logic, en into the
* header; each shifter's outputs loaded with 50 fF as in the shifters bench
xlb0 band0 0 b0 b0_b vdd vddl 0 cumlo_lsup
xlb1 band1 0 b1 b1_b vdd vddl 0 cumlo_lsup
xlb2 band2 0 b2 b2_b vdd vddl 0 cumlo_lsup
xlb3 band3 0 b3 b3_b vdd vddl 0 cumlo_lsup
xlen en 0 en3 en3_b vdd vddl 0 cumlo_lsup
cb0 b0 0 50f
cb1 b1 0 50f
cb2 b2 0 50f
cb3 b3 0 50f
cbb0 b0_b 0 50f
cbb1 b1_b 0 50f
cbb2 b2_b 0 50f
cbb3 b3_b 0 50f
cen en3 0 50f
cenb en3_b 0 50f
xhdr en vddl_sw vddl 0 cumlo_header
xlogic clk rst_n en req band0 band1 band2 band3 0 sseg0 sseg1 sseg2 sseg3 sseg4 det_rst prech thr
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vddl vddl_sw 0 cumlo_logic

* each pin through 1 kohm from its own source, one edge at a time with 1 ns edges: rst_n rises at
* 0.2 us, en at 0.5 us (the header switches the search on; with the clock stopped, cumlo_keep holds the
* search in reset), then band0 to band3, req and clk rise 0.1 us apart and fall 0.5 us later; rst_n
* and en fall last
vrst_n nrst 0 pwl(0 0 0.2u 0 0.201u {vddl} 2.9u {vddl} 2.901u 0)
ven nen 0 pwl(0 0 0.5u 0 0.501u {vddl} 3.2u {vddl} 3.201u 0)
vband0 nb0 0 pwl(0 0 1.0u 0 1.001u {vddl} 1.5u {vddl} 1.501u 0)
vband1 nb1 0 pwl(0 0 1.1u 0 1.101u {vddl} 1.6u {vddl} 1.601u 0)
vband2 nb2 0 pwl(0 0 1.2u 0 1.201u {vddl} 1.7u {vddl} 1.701u 0)
vband3 nb3 0 pwl(0 0 1.3u 0 1.301u {vddl} 1.8u {vddl} 1.801u 0)
vreq nreq 0 pwl(0 0 1.4u 0 1.401u {vddl} 1.9u {vddl} 1.901u 0)
vclk nclk 0 pwl(0 0 2.0u 0 2.001u {vddl} 2.5u {vddl} 2.501u 0)
r1 nrst rst_n 1k
r2 nen en 1k
r3 nb0 band0 1k
r4 nb1 band1 1k
r5 nb2 band2 1k
r6 nb3 band3 1k
r7 nreq req 1k
r8 nclk clk 1k

* a shifter alone, its input from its own source: the same edges at 3.5 us, for its share of the pins'
* capacitance; then a slow ramp up and down, 2 us each way, for its thresholds
xls in_s 0 out_s out_b_s vdd vddl 0 cumlo_lsup
cls out_s 0 50f
clsb out_b_s 0 50f
vlsup nls 0 pwl(0 0 3.5u 0 3.501u {vddl} 4.0u {vddl} 4.001u 0 4.5u 0 6.5u {vddl} 8.5u 0)
rls nls in_s 1k

* the kit inverter's transfer, on a supply of its own swept below
vinvdd vinvdd 0 {vddl}
vinvin invin 0 0
xinv invout invin vinvdd 0 sg13g2_inv_1

* the header bench's settings (trap, no KLU, reltol 1e-4: the kit cells stalled under gear and KLU),
* with rshunt at 1 Tohm: 1.2 pA a node, 0.07 fC over a 60 ns charge window
.options rshunt=1e12 method=trap reltol=1e-4
.save i(vrst_n) i(ven) i(vband0) i(vband1) i(vband2) i(vband3) i(vreq) i(vclk) i(vlsup) v(in_s) v(out_s) v(out_b_s)
.save v(vddl) v(vdd) v(invout)

.control
set num_threads=1
let fail = 0
let tup = vector(9)
let tdn = vector(9)
compose tup values 0.2e-6 0.5e-6 1.0e-6 1.1e-6 1.2e-6 1.3e-6 1.4e-6 2.0e-6 3.5e-6
compose tdn values 2.9e-6 3.2e-6 1.5e-6 1.6e-6 1.7e-6 1.8e-6 1.9e-6 2.5e-6 4.0e-6
let k = 0
tran 0.1n 8.5u 0 0.5n
let vl = mean(v(vddl))
let vh = mean(v(vdd))

* charge from each pin's source over 60 ns from each edge, over the swing: C = Q / vddl; the source's
* current is negative while it charges the pin. lsup is the shifter alone
foreach p rst_n en band0 band1 band2 band3 req clk lsup
  let ta = tup[k]
  let tb = ta + 60n
  let tc = tdn[k]
  let td = tc + 60n
  let qr = 1
  let qf = -1
  meas tran qr integ i(v{$p}) from=$&ta to=$&tb
  meas tran qf integ i(v{$p}) from=$&tc to=$&td
  if qr >= 1 or qf <= -1
    echo "a measure failed: $p"
    let fail = fail + 1
  else
    let cr = -qr / vl * 1e15
    let cf = qf / vl * 1e15
    echo "c_{$p}_rise_ff = $&cr"
    echo "c_{$p}_fall_ff = $&cf"
  end
  let k = k + 1
end

* the shifter's thresholds: the input where out crosses vdd/2 on the slow ramp up and down
let hv = vh / 2
let t1 = -1
let t2 = -1
meas tran t1 when v(out_s)=$&hv rise=1 from=4.5u
meas tran t2 when v(out_s)=$&hv fall=1 from=6.5u
if t1 < 0 or t2 < 0
  echo "a measure failed: shifter threshold"
  let fail = fail + 1
else
  let vr = -1
  let vf = -1
  meas tran vr find v(in_s) at=$&t1
  meas tran vf find v(in_s) at=$&t2
  echo "lsup_vth_rise_v = $&vr"
  echo "lsup_vth_fall_v = $&vf"
end

* the kit inverter at each vddl: the switching point and the unity-gain points (VIL, VIH)
foreach s 1.08 1.2 1.32
  alter vinvdd dc = $s
  dc vinvin 0 $s 0.002
  let vo = v(invout)
  let g = deriv(vo)
  let vm = -1
  let vil = -1
  let vih = -1
  let hs = $s / 2
  meas dc vm when vo=$&hs fall=1
  meas dc vil when g=-1 fall=1
  meas dc vih when g=-1 rise=1
  if vm < 0 or vil < 0 or vih < 0
    echo "a measure failed: inverter at $s V"
    let fail = fail + 1
  else
    echo "inv_vm_{$s}v = $&vm"
    echo "inv_vil_{$s}v = $&vil"
    echo "inv_vih_{$s}v = $&vih"
  end
end
echo "failures = $&fail"
.endc
.end
