* stand-in squarer holding one loop of two ideal transconductors, closed through an ideal buffer of gain {{ sense }}
.subckt squarer vdd vss iin ib isq
Vhold iin vss 0.7
Vbias ib vss 0.7
{% for net in nets %}
R{{ net }} {{ net }} vss 1meg
{% endfor %}
Xfirst a y vss vss sky130_fd_pr__nfet_01v8_lvt gm=1m rin=1e15
Rfirst a vss 100k
Cfirst a vss {{ first }}
Xsecond b a vss vss sky130_fd_pr__nfet_01v8_lvt gm=1m rin={{ rin }}
Rsecond b vss 10k
Csecond b vss {{ second }}
Ebuffer y vss b vss {{ sense }}
.ends
