* cumlo model: the coil with the board, and the detector and buffer with the buffer's 1 pF loads and
* the top level's wire estimates, each as a differential admittance across va-vb by .ac
.param band=0 code=0 vt=0.3
.include benches/model/controls.inc

* coil and board
vka ka 0 dc 0 ac 0.5
vkb kb 0 dc 0 ac 0.5 180
xcoil ka kb coil

* detector and buffer, biased from cumlo_bias
vla la 0 dc 0 ac 0.5
vlb lb 0 dc 0 ac 0.5 180
xbias iref en en_b b1 b2 b3 vbp vbc vbt vdd vddc 0 cumlo_bias
xdet la lb rst rst_b en en_b vbp vbc 0 vdd cmp vdd 0 cumlo_det
xbuf la lb outp outn vbp vbc vdd 0 cumlo_buf
cloadp outp 0 1p
cloadn outn 0 1p
cw_la la 0 250f
cw_lb lb 0 250f

* rshunt: without it the detector's threshold string has no operating point (gmin stepping fails at
* its middle nodes); 10 Gohm a node is 1e-6 of the tank's loss
.options rshunt=1e10

.control
set num_threads=1
ac lin 9 35e6 115e6
let w = 2 * pi * real(frequency)
let yk = (i(vkb) - i(vka)) / 2
let bk = imag(yk)
let gk = real(yk)
echo "tab coil 0 b $&bk"
echo "tab coil 0 g $&gk"
let yl = (i(vlb) - i(vla)) / 2
let cl = imag(yl) / w
let gl = real(yl)
echo "tab load 0 c $&cl"
echo "tab load 0 g $&gl"
.endc

.subckt coil va vb
.include benches/board.inc
.ends
