* cumlo_vco: the analog top, leaf cells and level shifters
.subckt cumlo_vco va vb vtune iref outp outn en band0 band1 band2 band3 seg0 seg1 seg2 seg3 seg4
+ det_rst prech thr cmp vdd vddc vddl vddl_sw vss

* tank
xcore va vb vtune s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b vbt vbc vddc vss cumlo_core
xbank va vb b0 b1 b2 b3 b0_b b1_b b2_b b3_b prech3_b vdd vss cumlo_bank

* bias, detector, buffer
xbias iref en3 en3_b b1 b2 b3 vbp vbc vbt vdd vddc vss cumlo_bias
xdet va vb rst3 rst3_b en3 en3_b vbp vbc thr3 thr3_b cmp3 vdd vss cumlo_det
xbuf va vb outp outn vbp vbc vdd vss cumlo_buf

* 1.2 V to 3.3 V: band and en never clamped (clr to vss); the eight fed from the search's switched
* supply held low by en3_b while en is low (thr low: the monitor threshold)
xlb0 band0 vss b0 b0_b vdd vddl vss cumlo_lsup
xlb1 band1 vss b1 b1_b vdd vddl vss cumlo_lsup
xlb2 band2 vss b2 b2_b vdd vddl vss cumlo_lsup
xlb3 band3 vss b3 b3_b vdd vddl vss cumlo_lsup
* the tail-gate switch drivers on vddc, the core's supply, as the tail reference in cumlo_bias: with
* vdd absent their outputs still hold each segment off, and vdd and vddc meet only at nMOS drains and
* gates (R4-4, R4-8)
xls0 seg0 en3_b s0 s0_b vddc vddl vss cumlo_lsup
xls1 seg1 en3_b s1 s1_b vddc vddl vss cumlo_lsup
xls2 seg2 en3_b s2 s2_b vddc vddl vss cumlo_lsup
xls3 seg3 en3_b s3 s3_b vddc vddl vss cumlo_lsup
xls4 seg4 en3_b s4 s4_b vddc vddl vss cumlo_lsup
xlen en vss en3 en3_b vdd vddl vss cumlo_lsup
xlrst det_rst en3_b rst3 rst3_b vdd vddl vss cumlo_lsup
xlpre prech en3_b prech3 prech3_b vdd vddl vss cumlo_lsup
xlthr thr en3_b thr3 thr3_b vdd vddl vss cumlo_lsup


* the search's supply, switched by en
xhdr en vddl_sw vddl vss cumlo_header

* 3.3 V to 1.2 V
xlcmp cmp3 cmp vdd vddl vss cumlo_lsdn

* wire estimates: pads to the tank's cells
cw_va va vss 250f
cw_vb vb vss 250f
cw_vtune vtune vss 100f
.ends
