* cumlo vtune loading: the DC current into the vtune pin from 0.3 to 3.0 V and its small-signal capacitance, the tank with the core, bank, bias, detector and buffer as the tune bench wires them, lowest band at code 20 and highest at code 13
.include benches/board.inc
.param bsel=0 nom_code=13 vt=0.3

* supplies and reference; the core on its own pin
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iref iref 0 10u

* vtune straight on the pin, so that its source reads the pin's current; the top level's wire estimate
vtune vtune 0 dc {vt} ac 1
cw_vtune vtune 0 100f

* 3.3 V controls, as the level shifters drive them
vband0 b0 0 {vdd*(floor(bsel/1)%2)}
vband1 b1 0 {vdd*(floor(bsel/2)%2)}
vband2 b2 0 {vdd*(floor(bsel/4)%2)}
vband3 b3 0 {vdd*(floor(bsel/8)%2)}
vbandb0 b0_b 0 {vdd*(1-floor(bsel/1)%2)}
vbandb1 b1_b 0 {vdd*(1-floor(bsel/2)%2)}
vbandb2 b2_b 0 {vdd*(1-floor(bsel/4)%2)}
vbandb3 b3_b 0 {vdd*(1-floor(bsel/8)%2)}
vseg0 s0 0 {vdd*(floor(nom_code/1)%2)}
vseg1 s1 0 {vdd*(floor(nom_code/2)%2)}
vseg2 s2 0 {vdd*(floor(nom_code/4)%2)}
vseg3 s3 0 {vdd*(floor(nom_code/8)%2)}
vseg4 s4 0 {vdd*(floor(nom_code/16)%2)}
vsegb0 s0_b 0 {vdd*(1-floor(nom_code/1)%2)}
vsegb1 s1_b 0 {vdd*(1-floor(nom_code/2)%2)}
vsegb2 s2_b 0 {vdd*(1-floor(nom_code/4)%2)}
vsegb3 s3_b 0 {vdd*(1-floor(nom_code/8)%2)}
vsegb4 s4_b 0 {vdd*(1-floor(nom_code/16)%2)}
ven en 0 {vdd}
ven_b en_b 0 0
vrst rst 0 0
vrst_b rst_b 0 {vdd}

xcore va vb vtune s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b vbt vbc vddc 0 cumlo_core
xbank va vb b0 b1 b2 b3 b0_b b1_b b2_b b3_b rst_b vdd 0 cumlo_bank
xbias iref en en_b b1 b2 b3 vbp vbc vbt vdd vddc 0 cumlo_bias
xdet va vb rst rst_b en en_b vbp vbc 0 vdd cmp vdd 0 cumlo_det
xbuf va vb outp outn vbp vbc vdd 0 cumlo_buf
cw_va va 0 250f
cw_vb vb 0 250f
cloadp outp 0 1p
cloadn outn 0 1p

* no rshunt here: its 10 Gohm would carry 0.3 nA at 3 V, more than the pin's own leakage
.options klu method=gear reltol=1e-4

.control
set num_threads=1
let fail = 0
let cmin = 1e6
let cmax = 0
let vcmax = 0
let vv = 0
foreach b 15 0
  if $b = 15
    alterparam bsel = 15
    alterparam nom_code = 20
    set name = low
  else
    alterparam bsel = 0
    alterparam nom_code = 13
    set name = high
  end

* DC current into the pin, the largest magnitude over the range and its value at both ends
  alterparam vt = 0.3
  reset
  dc vtune 0.3 3.0 0.05
  let ipin = -i(vtune)
  let imax = 1e9 * vecmax(abs(ipin))
  let n = length(ipin)
  if n < 55
    echo "the DC sweep stopped short: $name band"
    let fail = fail + 1
  else
    let i03n = ipin[0] * 1e9
    let i30n = ipin[n - 1] * 1e9
    echo "i_vtune_{$name}_0v3_na = $&i03n"
    echo "i_vtune_{$name}_3v0_na = $&i30n"
    echo "i_vtune_{$name}_max_na = $&imax"
  end

* small-signal capacitance at 100 kHz and 1 MHz, where the coil holds the tank sides at ground, at
* each vtune; the wire estimate included
  let cmin = 1e6
  let cmax = 0
  let vcmax = 0
  foreach mv 300 600 900 1100 1200 1300 1400 1500 1600 1800 2100 2500 3000
    let vv = $mv / 1000
    alterparam vt = $&vv
    reset
    ac dec 10 100k 1meg
    let cvt = imag(-i(vtune)) / (2 * pi * frequency)
    let c1 = -1
    let c2 = -1
    meas ac c1 find cvt at=100k
    meas ac c2 find cvt at=1meg
    if c1 <= 0 or c2 <= 0
      echo "a measure failed: $name band, $mv mV"
      let fail = fail + 1
    end
    let c1 = c1 * 1e12
    let c2 = c2 * 1e12
    echo "c_vtune_{$name}_{$mv}mv_pf = $&c2"
    echo "c_vtune_{$name}_{$mv}mv_100k_pf = $&c1"
    if c2 < cmin
      let cmin = c2
    end
    if c2 > cmax
      let cmax = c2
      let vcmax = vv
    end
  end
  if cmax <= 0 or cmin >= 1e6
    echo "no capacitance read: $name band"
    let fail = fail + 1
  else
    echo "c_vtune_{$name}_min_pf = $&cmin"
    echo "c_vtune_{$name}_max_pf = $&cmax"
    echo "c_vtune_{$name}_max_at_v = $&vcmax"
  end
end
echo "failures = $&fail"
.endc
.end
