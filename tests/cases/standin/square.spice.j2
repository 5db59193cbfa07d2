* stand-in squarer of ideal elements: isq follows iin with chosen errors on each side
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
Bout vdd isq I = {{ square }}
.ends
