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
{{ far | default('') }}
{% if tank is defined %}

* van der pol tank
* its limit cycle is 1 v in amplitude at 1 mhz; the current its inductor carries before power-up starts it
Ltank tank vss 25.33u
Ctank tank vss 1n
Btank tank vss I = 1.26e-3 * (4 / 3 * v(tank) * v(tank) * v(tank) - v(tank))
Ikick vss tank dc 6.3m pwl(0 6.3m 1n 0)
{% endif %}
{% if edge is defined %}

* capacitor onto a ramp
* the ramp is 0.5 v over 0.21 us from 10.0037 us, so that neither corner falls on a time step of 20 ns
Cedge isq edge {{ edge }}
Bedge edge vss V = 0.5 * min(max((time - 10.0037u) / 0.21u, 0), 1)
{% endif %}
.ends
