* ideal transconductors under the kit's device names, so that the cut finds their terminals
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b gm=1m rin=1e15
Gchannel d s g s {gm}
Rinput g s {rin}
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b gm=1m rin=1e15
Gchannel d s g s {gm}
Rinput g s {rin}
.ends
