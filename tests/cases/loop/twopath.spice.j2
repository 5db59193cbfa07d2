* stand-in squarer holding one loop of two poles whose signal runs from b to a on two parallel wires, y1 and y2
.subckt squarer vdd vss iin ib isq
Vhold iin vss 0.7
Vbias ib vss 0.7
{% for net in nets %}
R{{ net }} {{ net }} vss 1meg
{% endfor %}
Xleft a y1 vss vss sky130_fd_pr__nfet_01v8_lvt gm=0.5m
Xright a y2 vss vss sky130_fd_pr__nfet_01v8_lvt gm=0.5m
Rfirst a vss 100k
Cfirst a vss {{ first }}
Xmiddle b a vss vss sky130_fd_pr__nfet_01v8_lvt gm=1m
Rsecond b vss 10k
Csecond b vss {{ second }}
Xone y1 b vss vss sky130_fd_pr__pfet_01v8_lvt gm=1m
Rone y1 vss 2k
Xtwo y2 b vss vss sky130_fd_pr__pfet_01v8_lvt gm=1m
Rtwo y2 vss 2k
.ends
