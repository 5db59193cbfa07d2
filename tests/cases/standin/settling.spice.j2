* stand-in squarer of ideal elements: isq follows a chosen expression, and v(lagged) follows v(target) with a chosen time constant
* or, given a damping, as a second order whose natural frequency is 1 / lag
* v(powered) is 0 in dc analyses, where ngspice's time holds the swept value, and 1 in the transient after 1 ns
{% macro lag_of(source, node) %}
{% if damping is defined %}
R{{ node }} {{ source }} {{ node }}_ring {{ 2 * damping * lag }}
L{{ node }} {{ node }}_ring {{ node }} {{ lag * lag }}u
{% else %}
R{{ node }} {{ source }} {{ node }} {{ lag }}
{% endif %}
C{{ node }} {{ node }} vss 1u
{% endmacro %}
.subckt squarer vdd vss iin ib isq
Vhold iin vss 0.7
Vbias ib vss 0.7
{% for net in nets if gates is not defined or net not in ("g1", "g2") %}
R{{ net }} {{ net }} vss 1meg
{% endfor %}
Btarget target vss V = {{ target }}
{{ lag_of("target", "lagged") }}
Vpowered powered vss dc 0 pwl(0 0 1n 1)
Bout vdd isq I = {{ output }}
{{ far | default('') }}
{% if gates is defined %}

* gates of the loop pair
* v(g2) - v(g1) follows v(opening) through the same filter as isq, or a chosen expression of v(lagged_opening)
Bopening opening vss V = {{ gates }}
{{ lag_of("opening", "lagged_opening") }}
Bgate2 g2 vss V = 0.4 + ({{ gates_output | default("v(lagged_opening)") }}) / 2
Bgate1 g1 vss V = 0.4 - ({{ gates_output | default("v(lagged_opening)") }}) / 2
{% endif %}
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
* the ramp is 0.5 v over 0.21 us from 10.0037 us, so that neither corner falls on a time step of 30 ns
Cedge isq edge {{ edge }}
Bedge edge vss V = 0.5 * min(max((time - 10.0037u) / 0.21u, 0), 1)
{% endif %}
.ends
