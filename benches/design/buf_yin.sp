cumlo_buf input admittance, gain and large-signal swing with 1 pF loads

.param vpp=0.75 fr=100e6
.options method=gear reltol=1e-4

* supplies; the follower's gates vbp and vbc from cumlo_bias with 10 uA on iref, on a supply of its
* own so that iq is the buffer's (R3-2: no stand-in bias)
vsup vdd 0 {vdd}
vbias vddb 0 {vdd}
vgnd vss 0 0
ven en 0 {vdd}
iref iref 0 10u
xbias iref en vss vss vss vss vbp vbc vbt vddb vddb vss cumlo_bias

* tank sides through 100 ohm, about 0 V
vsa sa 0 dc 0 ac 0.5 sin(0 {vpp/4} {fr})
vsb sb 0 dc 0 ac 0.5 180 sin(0 {-vpp/4} {fr})
rsa sa va 100
rsb sb vb 100

xdut va vb outp outn vbp vbc vdd vss cumlo_buf
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(va) v(vb) v(outp) v(outn) i(vsa) i(vsb) i(vsup)
op
let cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&cm"
let iq = -i(vsup) * 1e6
echo "iq_ua = $&iq"

ac lin 67 40meg 106meg
foreach fm 40 73 105
  let f = $fm * 1e6
  let gra = real(-i(vsa) / v(va))
  let grb = real(-i(vsb) / v(vb))
  let cia = imag(-i(vsa) / v(va)) / (2 * pi * frequency)
  let cib = imag(-i(vsb) / v(vb)) / (2 * pi * frequency)
  let gain = db((v(outp) - v(outn)) / (v(va) - v(vb)))
  meas ac ga find gra at=$&f
  meas ac gb find grb at=$&f
  meas ac ca find cia at=$&f
  meas ac cb find cib at=$&f
  meas ac gdb find gain at=$&f
  let gmin = ga * 1e6
  if gb lt ga
    let gmin = gb * 1e6
  end
  let cmax = ca * 1e15
  if cb gt ca
    let cmax = cb * 1e15
  end
  echo "gin_{$fm}m_us = $&gmin"
  echo "cin_{$fm}m_ff = $&cmax"
  echo "gain_{$fm}m_db = $&gdb"
end

tran 0.02n 300n
let vin = v(va) - v(vb)
let vout = v(outp) - v(outn)
meas tran inmax max vin from=250n to=300n
meas tran inmin min vin from=250n to=300n
meas tran omax max vout from=250n to=300n
meas tran omin min vout from=250n to=300n
meas tran pmax max v(outp) from=250n to=300n
meas tran pmin min v(outp) from=250n to=300n
meas tran pavg avg v(outp) from=250n to=300n
meas tran itr avg i(vsup) from=250n to=300n
let swing = omax - omin
let ratio = swing / (inmax - inmin)
let skew = (pmax - pavg) / (pavg - pmin)
let itot = -itr * 1e6
echo "out_vpp_100m = $&swing"
echo "swing_ratio_100m = $&ratio"
echo "half_ratio_100m = $&skew"
echo "idd_100m_ua = $&itot"
.endc
.end
