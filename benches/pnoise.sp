* cumlo pnoise: highest band at vtune 0.3 V; .noise at the operating point for a Leeson estimate
.include spice/cumlo_vco.spice
.include benches/board.inc
.param code=9

* supplies, reference and tuning voltage through their source impedance
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 0.2
iref iref 0 10u
riref iref 0 10meg
vtune vtune_s 0 0.3
rtune vtune_s vtune 1k

* band 0, the code that the search finds there at typical
vseg0 ns0 0 {vddl*(floor(code/1)%2)}
vseg1 ns1 0 {vddl*(floor(code/2)%2)}
vseg2 ns2 0 {vddl*(floor(code/4)%2)}
vseg3 ns3 0 {vddl*(floor(code/8)%2)}
vseg4 ns4 0 {vddl*(floor(code/16)%2)}
ven nen 0 {vddl}
r1 0 band0 1k
r2 0 band1 1k
r3 0 band2 1k
r4 0 band3 1k
r5 ns0 seg0 1k
r6 ns1 seg1 1k
r7 ns2 seg2 1k
r8 ns3 seg3 1k
r9 ns4 seg4 1k
r10 nen en 1k
r11 0 det_rst 1k

* the simulation's temperature, for the estimate
btemp ntemp 0 v=temper

* noise input (no signal) and 1 mV start for the amplitude run
inoise vb va dc 0 ac 1
ikick vb va pulse(0 4u 20n 0.1n 0.1n 1n 1)

xvco va vb vtune iref outp outn en band0 band1 band2 band3 seg0 seg1 seg2 seg3 seg4 det_rst cmp
+ vdd vddl 0 cumlo_vco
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
