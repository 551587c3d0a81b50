* cumlo core: the core alone on the board coil, all five segments on, vtune 0.3 V, started by a 1 mV kick
.include benches/board.inc
.include build/spice/cumlo_bias.spice
.param cside=5.1p tkick=20n
.csparam tkick={tkick}

* supplies and reference; the core on its own pin
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddc vddc_s 0 {vdd}
rddc vddc_s vddc 0.2
iref iref 0 10u
riref iref 0 10meg
vtune vtune_s 0 0.3
rtune vtune_s vtune 1k

* 3.3 V controls, as the level shifters drive them, through 200 ohm: enabled, band bits low (the core
* alone is the highest band's tank, which takes the smallest tail unit), code 31
von non 0 {vdd}
voff noff 0 0
r1 non en 200
r2 noff en_b 200
r3 noff b1 200
r4 noff b2 200
r5 noff b3 200
r6 non s0 200
r7 non s1 200
r8 non s2 200
r9 non s3 200
r10 non s4 200
r11 noff s0_b 200
r12 noff s1_b 200
r13 noff s2_b 200
r14 noff s3_b 200
r15 noff s4_b 200

* 1 mV differential imbalance: a charge of 0.5 mV x cside a side, 1 ns at full current; 5.1 pF a side
* rings at the 117 MHz that the core alone gives on this coil (this bench, typical, schematic)
ikick vb va pulse(0 {0.5m*cside/1n} {tkick} 0.1n 0.1n 0.9n 1)

xcore va vb vtune s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b vbt vbc vddc 0 cumlo_core
xbias iref en en_b b1 b2 b3 vbp vbc vbt vdd vddc 0 cumlo_bias

* trap at 0.25 ns, the tune bench's setting (rows tank_q_tune and tank_f_tune)
* rshunt: 10 Gohm from every node to ground, which gives KLU the operating point, as in the tune bench
.options klu rshunt=1e10 method=trap reltol=1e-3
.save v(va) v(vb)

.control
set num_threads=1
tran 0.25n 2u 0 0.25n
let vd = v(va) - v(vb)
echo "$&tkick" > t_kick.txt
* the simulator's own time points, for scripts/settle.py
wrdata core.dat vd
* ngspice's own counts, for the bench table in the design notes
rusage totalcputime tranpoints traniter
.endc
.end
