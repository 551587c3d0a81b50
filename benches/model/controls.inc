* supplies, reference and tuning voltage
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iref iref 0 10u
riref iref 0 10meg
vtune vtune_s 0 {vt}
rtune vtune_s vtune 1k

* 3.3 V controls as the level shifters drive them: band and segment code, enabled, detector running
.param k0={floor(band/1)%2} k1={floor(band/2)%2} k2={floor(band/4)%2} k3={floor(band/8)%2}
.param j0={floor(code/1)%2} j1={floor(code/2)%2} j2={floor(code/4)%2} j3={floor(code/8)%2}
.param j4={floor(code/16)%2}
vb0 b0 0 {vdd*k0}
vb1 b1 0 {vdd*k1}
vb2 b2 0 {vdd*k2}
vb3 b3 0 {vdd*k3}
vbb0 b0_b 0 {vdd*(1-k0)}
vbb1 b1_b 0 {vdd*(1-k1)}
vbb2 b2_b 0 {vdd*(1-k2)}
vbb3 b3_b 0 {vdd*(1-k3)}
vs0 s0 0 {vdd*j0}
vs1 s1 0 {vdd*j1}
vs2 s2 0 {vdd*j2}
vs3 s3 0 {vdd*j3}
vs4 s4 0 {vdd*j4}
vsb0 s0_b 0 {vdd*(1-j0)}
vsb1 s1_b 0 {vdd*(1-j1)}
vsb2 s2_b 0 {vdd*(1-j2)}
vsb3 s3_b 0 {vdd*(1-j3)}
vsb4 s4_b 0 {vdd*(1-j4)}
ven en 0 {vdd}
venb en_b 0 0
vrst rst 0 0
vrstb rst_b 0 {vdd}
