* stand-in squarer of ideal elements: isq follows a chosen expression, and v(lagged) follows v(target) with a chosen time constant
* v(powered) is 0 in dc analyses, where ngspice's time holds the swept value, and 1 in the transient after 1 ns
.subckt squarer vdd vss iin ib isq
Vhold iin vss 0.7
Vbias ib vss 0.7
{% for net in nets %}
R{{ net }} {{ net }} vss 1meg
{% endfor %}
Btarget target vss V = {{ target }}
Rlag target lagged {{ lag }}
Clag lagged vss 1u
Vpowered powered vss dc 0 pwl(0 0 1n 1)
Bout vdd isq I = {{ output }}
.ends
