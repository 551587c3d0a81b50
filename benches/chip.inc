* cumlo on its board, as the whole-circuit benches (search, wake, wake_long, retune, midtune, tb) share
* it: the supplies through their source impedance (the core on its own pin vddc), the reference's and
* tuning voltage's source impedances, the 1.2 V controls through 1 kohm, the 8 MHz clock with 2 ns
* edges from 10 ns, the outputs into 1 pF, and the simulator's settings. A deck that includes it drives
* iref, vtune_s, nrst, nen, nb0 to nb3 and nreq, and includes the coil (board.inc) and the netlists.
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddc vddc_s 0 {vdd}
rddc vddc_s vddc 0.2
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 0.2
riref iref 0 10meg
rtune vtune_s vtune 1k

vclk nclk 0 pulse(0 {vddl} 10n 2n 2n 60.5n 125n)
r1 nclk clk 1k
r2 nrst rst_n 1k
r3 nen en 1k
r4 nb0 band0 1k
r5 nb1 band1 1k
r6 nb2 band2 1k
r7 nb3 band3 1k
r8 nreq req 1k

xchip va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddc vddl 0 cumlo
cloadp outp 0 1p
cloadn outn 0 1p

* trap at 0.4 ns: the tank bench's row tank_q_whole holds Q within 3% under these settings, each
* deck's tran giving the 0.4 ns ceiling. KLU: the third review ran the search deck with it at slow in
* 466 CPU s against about 2,100, every figure unchanged. rshunt: 10 Gohm from every node to ground;
* without it KLU found no operating point (gmin and source stepping failed) in the sweep at band 0,
* code 16, vtune 0.3 V, typical, and with 1 Tohm not in the midtune bench at slow; 0.33 nA a node at most
.options klu rshunt=1e10 method=trap reltol=1e-3
