* cumlo pnoise: highest band at vtune 0.3 V, the tank with its loads; .noise at the operating point
* for a Leeson estimate
.include benches/board.inc
.param code=7

* supplies, reference and tuning voltage through their source impedance
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
iref iref 0 10u
riref iref 0 10meg
vtune vtune_s 0 0.3
rtune vtune_s vtune 1k

* band 0, the code that the search finds there at typical
* 3.3 V controls, as the level shifters drive them, through 200 ohm
vband0 nb0 0 0
vband1 nb1 0 0
vband2 nb2 0 0
vband3 nb3 0 0
vbandb0 nbb0 0 {vdd}
vbandb1 nbb1 0 {vdd}
vbandb2 nbb2 0 {vdd}
vbandb3 nbb3 0 {vdd}
vseg0 ns0 0 {vdd*(floor(code/1)%2)}
vseg1 ns1 0 {vdd*(floor(code/2)%2)}
vseg2 ns2 0 {vdd*(floor(code/4)%2)}
vseg3 ns3 0 {vdd*(floor(code/8)%2)}
vseg4 ns4 0 {vdd*(floor(code/16)%2)}
vsegb0 nsb0 0 {vdd*(1-floor(code/1)%2)}
vsegb1 nsb1 0 {vdd*(1-floor(code/2)%2)}
vsegb2 nsb2 0 {vdd*(1-floor(code/4)%2)}
vsegb3 nsb3 0 {vdd*(1-floor(code/8)%2)}
vsegb4 nsb4 0 {vdd*(1-floor(code/16)%2)}
ven en 0 {vdd}
ven_b en_b 0 0
vrst rst 0 0
vrst_b rst_b 0 {vdd}
r1 nb0 b0 200
r2 nb1 b1 200
r3 nb2 b2 200
r4 nb3 b3 200
r5 nbb0 b0_b 200
r6 nbb1 b1_b 200
r7 nbb2 b2_b 200
r8 nbb3 b3_b 200
r9 ns0 s0 200
r10 ns1 s1 200
r11 ns2 s2 200
r12 ns3 s3 200
r13 ns4 s4 200
r14 nsb0 s0_b 200
r15 nsb1 s1_b 200
r16 nsb2 s2_b 200
r17 nsb3 s3_b 200
r18 nsb4 s4_b 200

* the simulation's temperature, for the estimate
btemp ntemp 0 v=temper

* noise input (no signal) and 1 mV start for the amplitude run
inoise vb va dc 0 ac 1
ikick vb va pulse(0 4u 20n 0.1n 0.1n 1n 1)

xcore va vb vtune s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b vbt vbc vdd 0 cumlo_core
xbank va vb b0 b1 b2 b3 b0_b b1_b b2_b b3_b rst_b vdd 0 cumlo_bank
xbias iref en en_b b3 vbp vbc vbt vdd 0 cumlo_bias
xdet va vb rst rst_b en en_b vbp vbc cmp vdd 0 cumlo_det
xbuf va vb outp outn vbp vbc vdd 0 cumlo_buf
* the top level's wire estimates on the tank
cw_va va 0 250f
cw_vb vb 0 250f
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(va) v(vb) v(ntemp)
tran 0.25n 1.6u 0 0.25n
let vd = v(va) - v(vb)
meas tran vmax max vd from=1.2u to=1.6u
meas tran vmin min vd from=1.2u to=1.6u
meas tran t1 when vd=0 rise=1 from=1.2u
meas tran t2 when vd=0 rise=21 from=1.2u
let vpp = vmax - vmin
let f0 = 20 / (t2 - t1)
let fa = 0.7 * f0
let fb = 1.3 * f0
set f0v = $&f0
set fav = $&fa
set fbv = $&fb
echo "f0_hz = $&f0" > pnoise.txt
echo "vpp = $&vpp" >> pnoise.txt
meas tran tc find v(ntemp) at=1u
echo "temp_c = $&tc" >> pnoise.txt

save all
noise v(va,vb) inoise lin 1 $f0v $f0v 1
setplot noise1
let tank = onoise_rca^2 + onoise_rcb^2 + onoise_rcp^2
let total = onoise_spectrum^2
echo "noise_tank = $&tank" >> pnoise.txt
echo "noise_total = $&total" >> pnoise.txt

alterparam code = 0
reset
ac lin 2001 $fav $fbv
let z = mag(v(va) - v(vb))
meas ac rp max z
let z3 = rp / sqrt(2)
meas ac fl when z=z3 rise=1
meas ac fh when z=z3 fall=1
let q = sqrt(fl * fh) / (fh - fl)
echo "rp_ohm = $&rp" >> pnoise.txt
echo "q = $&q" >> pnoise.txt
shell cat pnoise.txt
.endc
.end
