* two stages with a gate capacitor to ground and a capacitor between internal nets
.subckt {{ cell }} {{ ports }}
{{ mos("mn", d="n1", g="a", s="vss", b="vss") }}
{{ mos("mp", d="n1", g="n2", s="vdd", b="vdd") }}
{{ cap("cg", c0="n2", c1="vss") }}
{{ cap("cc", c0="n1", c1="n2") }}
.ends
