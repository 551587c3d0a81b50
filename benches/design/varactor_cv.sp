* cumlo varactor c-v: the core with every segment off, one side's capacitance and Q over vtune
.param vt=0.3
vdd vdd 0 {vdd}
vtune vtune 0 {vt}
vbt vbt 0 {vdd}
vbc vbc 0 {vdd}
vsoff soff 0 0
vson son 0 {vdd}
va va 0 dc 0 ac 0.5
vb vb 0 dc 0 ac -0.5
xcore va vb vtune soff soff soff soff soff son son son son son vbt vbc vdd 0 cumlo_core

.control
let cmin = 1
let cmax = 0
foreach v 0.3 0.6 0.9 1.1 1.2 1.3 1.4 1.5 1.6 1.8 2.1 2.5 3.0
  alterparam vt = $v
  reset
  ac lin 1 100meg 100meg
  let y = -i(va) / 0.5
  let c = imag(y) / (2 * pi * 100e6)
  let q = imag(y) / real(y)
  let cp = c * 1e12
  echo "c_side_pf_vt$v = $&cp q = $&q"
  if c < cmin
    let cmin = c
  end
  if c > cmax
    let cmax = c
  end
end
let ratio = cmax / cmin
let dc = (cmax - cmin) * 1e12
let cminp = cmin * 1e12
echo "core_c_min_pf = $&cminp"
echo "core_dc_pf = $&dc"
echo "core_c_ratio = $&ratio"
.endc
.end
