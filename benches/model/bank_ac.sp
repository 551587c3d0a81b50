* cumlo model: the bank's differential admittance across va-vb in every band, by .ac; the tank
* nodes are driven +-0.5 V in antiphase, so Y = (i into va - i into vb) / 2
.param band=0 code=0 vt=0.3
.include benches/model/controls.inc

vna na 0 dc 0 ac 0.5
vnb nb 0 dc 0 ac 0.5 180
xbank na nb b0 b1 b2 b3 b0_b b1_b b2_b b3_b rst_b vdd 0 cumlo_bank

.control
set num_threads=1
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam band = $b
  reset
  ac lin 9 35e6 115e6
  let w = 2 * pi * real(frequency)
  let y = (i(vnb) - i(vna)) / 2
  let c = imag(y) / w
  let g = real(y)
  echo "tab bank $b c $&c"
  echo "tab bank $b g $&g"
end
let fr = real(frequency)
echo "tab freq 0 f $&fr"
.endc
