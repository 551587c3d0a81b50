cumlo_bank capacitance and q per side, codes 0 to 15

.param code=0

vdd vdd 0 {vdd}
vss vss 0 0

* tank nodes driven in antiphase, so vb mirrors va
vsa va 0 dc 0 ac 1
vsb vb 0 dc 0 ac 1 180

* static bits from level shifters, 200 ohm each
.param k0={code - 2*floor(code/2)} k1={floor(code/2) - 2*floor(code/4)}
.param k2={floor(code/4) - 2*floor(code/8)} k3={floor(code/8) - 2*floor(code/16)}
vb0 sb0 0 {vdd*k0}
vb1 sb1 0 {vdd*k1}
vb2 sb2 0 {vdd*k2}
vb3 sb3 0 {vdd*k3}
vb0b sb0b 0 {vdd*(1 - k0)}
vb1b sb1b 0 {vdd*(1 - k1)}
vb2b sb2b 0 {vdd*(1 - k2)}
vb3b sb3b 0 {vdd*(1 - k3)}
vpr sprech 0 {vdd}
rb0 sb0 b0 200
rb1 sb1 b1 200
rb2 sb2 b2 200
rb3 sb3 b3 200
rb0b sb0b b0_b 200
rb1b sb1b b1_b 200
rb2b sb2b b2_b 200
rb3b sb3b b3_b 200
rpr sprech prech_b 200

xbank va vb b0 b1 b2 b3 b0_b b1_b b2_b b3_b prech_b vdd vss cumlo_bank

.control
let c40 = vector(16)
let q40 = vector(16)
let q100 = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 7 40e6 100e6
  let yy = -i(vsa)
  let cpf = imag(yy[0])/(2*pi*40e6)/1e-12
  let qa = imag(yy[0])/real(yy[0])
  let qb = imag(yy[6])/real(yy[6])
  let const.c40[$code] = cpf
  let const.q40[$code] = qa
  let const.q100[$code] = qb
  echo "c_code{$code}_pf = $&cpf"
  if $code > 0
    echo "q_code{$code}_40m = $&qa"
    echo "q_code{$code}_100m = $&qb"
  else
    let g0 = real(yy[6])/1e-6
    echo "g_code0_100m_us = $&g0"
  end
end

alterparam code = 0
reset
op
let vd = v(xbank.da3)
echo "vd3_code0_static = $&vd"

setplot const
let lsb = (c40[15] - c40[0])/15
let steps = vector(15)
let n = 0
while n < 15
  let steps[n] = (c40[n+1] - c40[n])/lsb - 1
  let n = n + 1
end
let err = 100*maximum(abs(steps))
let qmin40 = minimum(q40[1,15])
let qmin100 = minimum(q100[1,15])
let ratio = c40[15]/c40[0]
echo "lsb_pf = $&lsb"
echo "step_err_max_pct = $&err"
echo "q_min_40m = $&qmin40"
echo "q_min_100m = $&qmin100"
echo "c_ratio = $&ratio"
.endc
.end
