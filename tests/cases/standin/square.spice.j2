* stand-in squarer of ideal elements: isq follows iin with chosen errors on each side
.subckt squarer vdd vss iin ib isq
Vhold iin vss 0.7
Vbias ib vss 0.7
{% for net in nets %}
R{{ net }} {{ net }} vss 1meg
{% endfor %}
Bout vdd isq I = {{ square }}
{{ extra | default('') }}
.ends
