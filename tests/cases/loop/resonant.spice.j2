* stand-in squarer holding one loop of an ideal transconductor and a series resonance of Q = 300 at 1 MHz
.subckt squarer vdd vss iin ib isq
Vhold iin vss 0.7
Vbias ib vss 0.7
{% for net in nets %}
R{{ net }} {{ net }} vss 1meg
{% endfor %}
Xfirst a y vss vss sky130_fd_pr__nfet_01v8_lvt gm=1m rin=1e15
Rfirst a vss 100k
Cfirst a vss {{ 1 / (2 * 3.141592653589793 * 1e5 * 10) }}
Edrive e vss a vss 1
Rseries e series 0.5305
Lseries series f 25.33u
Cseries f vss 1n
Ebuffer y vss f vss 1
.ends
