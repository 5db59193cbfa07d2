* ideal transconductor under the kit's device name, so that the cut finds its terminals
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b gm=1m rin=1e15
Gchannel d s g s {gm}
Rinput g s {rin}
.ends
