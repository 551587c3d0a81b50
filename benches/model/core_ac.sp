* cumlo model: the core's differential admittance across va-vb by .ac, each segment alone and the
* varactor over vtune with every segment off, and the tails' current from the tank nodes at each
* step of the tail unit (band[3:1])
.param band=0 code=0 vt=0.3
.include benches/model/controls.inc

vca ca 0 dc 0 ac 0.5
vcb cb 0 dc 0 ac 0.5 180
xbias iref en en_b b1 b2 b3 vbp vbc vbt vdd vddc 0 cumlo_bias
xcore ca cb vtune s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b vbt vbc vddc 0 cumlo_core

.control
set num_threads=1
* each segment alone, band 0
foreach c 0 1 2 4 8 16
  alterparam code = $c
  reset
  op
  let itail = i(vca) + i(vcb)
  echo "tab tail 0,$c i $&itail"
  ac lin 9 35e6 115e6
  let w = 2 * pi * real(frequency)
  let y = (i(vcb) - i(vca)) / 2
  let cs = imag(y) / w
  let g = real(y)
  echo "tab seg $c c $&cs"
  echo "tab seg $c g $&g"
end

* segment 4 alone at each step of the tail unit: its current and small-signal conductance
alterparam code = 16
foreach b 0 2 4 6 8 10 12 14
  alterparam band = $b
  reset
  op
  let itail = i(vca) + i(vcb)
  echo "tab tail $b,16 i $&itail"
  ac lin 9 35e6 115e6
  let y = (i(vcb) - i(vca)) / 2
  let g = real(y)
  echo "tab gss $b g $&g"
end

* the varactor, every segment off
alterparam band = 0
alterparam code = 0
foreach v 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0
  alterparam vt = $v
  reset
  ac lin 9 35e6 115e6
  let w = 2 * pi * real(frequency)
  let y = (i(vcb) - i(vca)) / 2
  let cs = imag(y) / w
  let g = real(y)
  echo "tab var $v c $&cs"
  echo "tab var $v g $&g"
end
.endc
