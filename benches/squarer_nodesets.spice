* starting voltages of the squarer's named nets, near their levels at tt and 27 C
* the cell has more than one dc state, and these lead the operating point to the intended one at most points
.nodeset v(x1.vs)=0.1 v(x1.vd)=0.7 v(iin)=0.85 v(x1.d1)=0.7 v(x1.d2)=0.7 v(x1.d3)=0.7 v(x1.sum)=0.7 v(x1.x1)=0.85
.nodeset v(x1.vk)=0.45 v(x1.vx)=0.8 v(x1.g1)=0.45 v(x1.g2)=0.45 v(x1.c)=0.45 v(x1.y3)={vdd-0.5} v(x1.y5)={vdd-0.35}
