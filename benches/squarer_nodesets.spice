* starting voltages of the squarer's named nets, near their levels at tt and 27 C
* the cell has more than one dc state, and these lead the operating point to the intended one at most points
.nodeset v(x1.g1)=0.46 v(x1.g2)=0.46 v(x1.c)=0.46 v(iin)=0.69 v(ib)=0.69 v(x1.d1)=0.69 v(x1.dr)=0.69 v(x1.sum)=0.7
.nodeset v(x1.y1)=0.57 v(x1.y2)=0.57 v(x1.y3)={vdd-0.57} v(x1.y4)={vdd-0.64} v(x1.y5)={vdd-0.26}
.nodeset v(x1.z4)={vdd-0.51} v(x1.z5)={vdd-0.51} v(x1.vbp)={vdd-0.5} v(x1.vbn)=0.56
