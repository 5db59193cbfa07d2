* stand-in squarer holding one diode-connected kit transistor fed with 1 uA, with {{ load }} on its drain
.subckt squarer vdd vss iin ib isq
Vhold iin vss 0.7
Vbias ib vss 0.7
{% for net in nets %}
R{{ net }} {{ net }} vss 1meg
{% endfor %}
Ifeed vdd diode 1u
Xdevice diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
Cload diode vss {{ load }}
.ends
