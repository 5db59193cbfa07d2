* starting voltages of the squarer's named nets, near their levels at tt and 27 C
* the cell has more than one dc state, and these lead the operating point to the intended one at most points
.nodeset v(x1.vs)=0.09 v(x1.vd)=0.56 v(iin)=0.66 v(x1.d1)=0.57 v(x1.d2)=0.57 v(x1.d3)=0.57 v(x1.sum)=0.58
.nodeset v(x1.x1)=0.66 v(x1.vk)=0.19 v(x1.vx)=0.62 v(x1.g1)=0.39 v(x1.g2)=0.39 v(x1.c)=0.39 v(x1.vn)=0.43
.nodeset v(x1.y3)={vdd-0.43} v(x1.y5)={vdd-0.47} v(x1.v3)=0.52 v(x1.q)=0.52 v(x1.a1)=0.64 v(x1.a2)=0.64
.nodeset v(x1.vbp)={vdd-0.5} v(x1.l3)=0.09 v(x1.t3)=0.15 v(x1.s3)=0.15 v(x1.t5)=0.15 v(x1.s5)=0.15
.nodeset v(x1.a3)={vdd-0.25} v(x1.b3)={vdd-0.24} v(x1.a5)={vdd-0.25} v(x1.b5)={vdd-0.23} v(x1.m3)=0.42 v(x1.m5)=0.41
