* stand-in squarer of ideal elements: isq follows a chosen expression, and v(lagged) follows v(target) with a chosen time constant
* v(powered) is 0 in dc analyses, where ngspice's time holds the swept value, and 1 in the transient after 1 ns
.subckt squarer vdd vss iin ib isq
Vhold iin vss 0.7
Vbias ib vss 0.7
Rg1 g1 vss 1meg
Rg2 g2 vss 1meg
Rc c vss 1meg
Rd1 d1 vss 1meg
Rsum sum vss 1meg
Rdr dr vss 1meg
Ry1 y1 vss 1meg
Ry2 y2 vss 1meg
Ry3 y3 vss 1meg
Ry4 y4 vss 1meg
Ry5 y5 vss 1meg
Rz4 z4 vss 1meg
Rz5 z5 vss 1meg
Rvbp vbp vss 1meg
Rvbn vbn vss 1meg
Btarget target vss V = {{ target }}
Rlag target lagged {{ lag }}
Clag lagged vss 1u
Vpowered powered vss dc 0 pwl(0 0 1n 1)
Bout vdd isq I = {{ output }}
.ends
