* starting voltages of the squarer's named nets, near their levels at tt and 27 C
* each run's first guess; source stepping reached the same state without them on the schematic at tt, 27 C, 1.08 V
.nodeset v(x1.vs)=0.09 v(x1.vd)=0.57 v(iin)=0.78 v(x1.d1)=0.65 v(x1.d2)=0.65 v(x1.d3)=0.65 v(x1.sum)=0.65
.nodeset v(x1.x1)=0.78 v(x1.vk)=0.35 v(x1.g1)=0.5 v(x1.g2)=0.5 v(x1.c)=0.5 v(x1.vn)=0.75
.nodeset v(x1.y)={vdd-0.42} v(x1.yo)={vdd-0.5} v(x1.q)=0.6 v(x1.vbp)={vdd-0.5}
.nodeset v(x1.a1)={vdd-0.4} v(x1.a2)={vdd-0.4} v(x1.a3)={vdd-0.4} v(x1.ap)={vdd-0.4} v(x1.ao)={vdd-0.4}
.nodeset v(x1.m1)=0.35 v(x1.m2)=0.35 v(x1.t1)=0.15 v(x1.t2)=0.15 v(x1.tc)=0.18 v(x1.te)=0.18 v(x1.b3)={vdd-0.4} v(x1.m3)=0.35 v(x1.tp)=0.17 v(x1.o1)=0.15 v(x1.o2)=0.15
