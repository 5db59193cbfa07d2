* stand-in squarer holding two loops of ideal stages, taken from the wires y1 and y2 through one constant matrix and
* put back onto them through its inverse
.subckt squarer vdd vss iin ib isq
Vhold iin vss 0.7
Vbias ib vss 0.7
{% for net in nets %}
R{{ net }} {{ net }} vss 1meg
{% endfor %}
{% for mode in modes %}
{% set i = loop.index0 %}
{% for j in range(2) %}
Xin{{ i }}{{ j }} m{{ i }}_0 y{{ j + 1 }} vss vss sky130_fd_pr__nfet_01v8_lvt gm={{ -unmix[i][j] * 1e-3 }}
{% endfor %}
{% for gain, pole in mode %}
{% if not loop.first %}
Gstage{{ i }}_{{ loop.index0 }} vss m{{ i }}_{{ loop.index0 }} m{{ i }}_{{ loop.index0 - 1 }} vss 1m
{% endif %}
Rstage{{ i }}_{{ loop.index0 }} m{{ i }}_{{ loop.index0 }} vss {{ gain * 1e3 }}
Cstage{{ i }}_{{ loop.index0 }} m{{ i }}_{{ loop.index0 }} vss {{ 1 / (2 * 3.141592653589793 * pole * gain * 1e3) }}
{% endfor %}
{% endfor %}
{% for j in range(2) %}
Bdrive{{ j }} vss y{{ j + 1 }} i = -({{ mix[j][0] }} * v(m0_{{ modes[0] | length - 1 }}) + {{ mix[j][1] }} * v(m1_{{ modes[1] | length - 1 }})) / 1000
Rdrive{{ j }} y{{ j + 1 }} vss 1k
{% endfor %}
.ends
