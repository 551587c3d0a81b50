cumlo_bank drain precharge and common-mode kick, code 15 to 0 and back

.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* coil halves to the grounded tap, q 30 at 40 mhz; rest of the tank 4 pf a side
la va ta 363n
ra ta 0 3
lb vb tb 363n
rb tb 0 3
ctka va 0 4p
ctkb vb 0 4p

* level shifter outputs: 1 ns edges through 200 ohm
* code 15 until 1 us, code 0 until 5 us, then code 15 again
.param t1=1u t2=5u tr=1n
vbit sbit 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd})
vbitb sbitb 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
vpr sprech 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t1+250n} 0 {t1+250n+tr} {vdd}
+ {t2} {vdd} {t2+tr} 0 {t2+250n} 0 {t2+250n+tr} {vdd})
rb0 sbit b0 200
rb1 sbit b1 200
rb2 sbit b2 200
rb3 sbit b3 200
rb0b sbitb b0_b 200
rb1b sbitb b1_b 200
rb2b sbitb b2_b 200
rb3b sbitb b3_b 200
rpr sprech prech_b 200

xbank va vb b0 b1 b2 b3 b0_b b1_b b2_b b3_b prech_b vdd vss cumlo_bank

.save v(vdd) v(va) v(vb) i(vdd) i(vbit) i(vbitb) i(vpr)
+ v(xbank.da0) v(xbank.da1) v(xbank.da2) v(xbank.da3) v(xbank.db3) v(xbank.g3) v(xbank.g0)
.tran 0.5n 7u

.control
run
let cm = (v(va) + v(vb))/2
let hi = 0.9*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let ibits = i(vbit) + i(vbitb) + i(vpr)
meas tran vd0_250n find v(xbank.da0) at=1.25u
meas tran vd1_250n find v(xbank.da1) at=1.25u
meas tran vd2_250n find v(xbank.da2) at=1.25u
meas tran vd3_250n find v(xbank.da3) at=1.25u
meas tran vdb3_250n find v(xbank.db3) at=1.25u
meas tran vd0_1u find v(xbank.da0) at=2u
meas tran vd3_1u find v(xbank.da3) at=2u
meas tran vdb3_1u find v(xbank.db3) at=2u
meas tran vd3_on find v(xbank.da3) at=6u
meas tran tdon when v(xbank.da3)=0.1 fall=1 from=5u
meas tran g3f trig v(xbank.g3) val=$&hi fall=1 targ v(xbank.g3) val=$&lo fall=1
meas tran g0f trig v(xbank.g0) val=$&hi fall=1 targ v(xbank.g0) val=$&lo fall=1
meas tran g3r trig v(xbank.g3) val=$&lo rise=1 targ v(xbank.g3) val=$&hi rise=1
meas tran koffmax max cm from=1u to=4u
meas tran koffmin min cm from=1u to=4u
meas tran konmax max cm from=5u to=7u
meas tran konmin min cm from=5u to=7u
meas tran ivdd15 avg i(vdd) from=0.5u to=0.95u
meas tran ibit15 avg ibits from=0.5u to=0.95u
meas tran ivdd0 avg i(vdd) from=4.5u to=4.95u
meas tran ibit0 avg ibits from=4.5u to=4.95u
let g3f = g3f/1e-9
let tdon = (tdon - 5u)/1e-9
let g0f = g0f/1e-9
let g3r = g3r/1e-9
let koff = 1000*max(abs(koffmax), abs(koffmin))
let kon = 1000*max(abs(konmax), abs(konmin))
let i15 = -ivdd15/1e-9
let b15 = -ibit15/1e-9
let i0 = -ivdd0/1e-9
let b0 = -ibit0/1e-9
echo "vd0_250n = $&vd0_250n"
echo "vd1_250n = $&vd1_250n"
echo "vd2_250n = $&vd2_250n"
echo "vd3_250n = $&vd3_250n"
echo "vdb3_250n = $&vdb3_250n"
echo "vd0_1u = $&vd0_1u"
echo "vd3_1u = $&vd3_1u"
echo "vdb3_1u = $&vdb3_1u"
echo "vd3_on = $&vd3_on"
echo "t_d3_on_ns = $&tdon"
echo "g3_fall_ns = $&g3f"
echo "g0_fall_ns = $&g0f"
echo "g3_rise_ns = $&g3r"
echo "kick_cm_off_mv = $&koff"
echo "kick_cm_on_mv = $&kon"
echo "i_vdd_code15_na = $&i15"
echo "i_bits_code15_na = $&b15"
echo "i_vdd_code0_na = $&i0"
echo "i_bits_code0_na = $&b0"
.endc
.end
