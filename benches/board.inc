* off-chip coil: two 191 nH halves, k = 0.9, centre tap on board ground (726 nH end to end);
* Q = 30 at 40 and 100 MHz; pad, package and board 1 pF a side
lca va xa 191n
rca xa 0 2.17
lcb xb vb 191n
rcb 0 xb 2.17
kc lca lcb 0.9
rcp va vb 19.2k
cpa va 0 1p
cpb vb 0 1p
