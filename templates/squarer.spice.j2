* two-quadrant current squarer, isq = iin^2/(8 ib) sourced
.subckt {{ cell }} {{ ports }}

* translinear loop on the raised source vs
{{ mos("M1", d="d1", g="g1", s="vs", b="vss") }}
{{ mos("M2", d="d2", g="g2", s="vs", b="vss") }}
{{ mos("M3", d="d3", g="c", s="vs", b="vss") }}
{{ res("RA", r0="g1", r1="c", b="vss") }}
{{ res("RB", r0="c", r1="g2", b="vss") }}
{{ res("RS", r0="vs", r1="vss", b="vss") }}

* copies at half scale
{{ mos("M1C", d="sum", g="g1", s="vs", b="vss") }}
{{ mos("M2C", d="sum", g="g2", s="vs", b="vss") }}

* loop drains, the input on the source of its cascode
{{ mos("P1", d="x1", g="y3", s="vdd", b="vdd") }}
{{ mos("P2", d="iin", g="y3", s="vdd", b="vdd") }}
{{ mos("PD3", d="y3", g="y3", s="vdd", b="vdd") }}
{{ mos("PK1", d="d1", g="vk", s="x1", b="vdd") }}
{{ mos("PK2", d="d2", g="vk", s="iin", b="vdd") }}

* bias from ib, sooch cascoded
{{ mos("NBK", d="ib", g="ib", s="nbk", b="vss") }}
{{ mos("NB", d="nbk", g="ib", s="vss", b="vss") }}
{{ mos("NBPK", d="vbp", g="ib", s="nbp", b="vss") }}
{{ mos("NBP", d="nbp", g="ib", s="vss", b="vss") }}
{{ mos("PB", d="vbp", g="vbp", s="vdd", b="vdd") }}
{{ mos("PM3", d="d3", g="vbp", s="vdd", b="vdd") }}
{{ mos("PR4", d="sum", g="vbp", s="vdd", b="vdd") }}
{{ mos("NO", d="sum", g="ib", s="vss", b="vss") }}

* standing currents in the loop drains
{{ mos("NQ1", d="d1", g="ib", s="vss", b="vss") }}
{{ mos("NQ2", d="d2", g="ib", s="vss", b="vss") }}
{{ mos("NOS", d="sum", g="ib", s="vss", b="vss") }}

* drain reference vd and cascode bias vk
{{ mos("PVX", d="vx", g="vbp", s="vdd", b="vdd") }}
{{ res("RX", r0="vx", r1="vd", b="vss") }}
{{ res("RV", r0="vd", r1="vn", b="vss") }}
{{ mos("NVD", d="vn", g="vn", s="vss", b="vss") }}
{{ mos("PKR", d="vk", g="vk", s="vx", b="vdd") }}
{{ mos("NKS", d="vk", g="ib", s="vss", b="vss") }}

{% for tag, sensed, out in [("1", "d1", "g1"), ("2", "d2", "g2")] %}
* drive {{ out }} from {{ sensed }}
{{ mos("NP" ~ tag ~ "A", d="a" ~ tag, g=sensed, s="t" ~ tag, b="vss") }}
{{ mos("NP" ~ tag ~ "B", d="b" ~ tag, g="vd", s="t" ~ tag, b="vss") }}
{{ mos("NT" ~ tag, d="t" ~ tag, g="ib", s="vss", b="vss") }}
{{ mos("PA" ~ tag, d="a" ~ tag, g="a" ~ tag, s="vdd", b="vdd") }}
{{ mos("PB" ~ tag, d="b" ~ tag, g="b" ~ tag, s="vdd", b="vdd") }}
{{ mos("PU" ~ tag, d=out, g="a" ~ tag, s="vdd", b="vdd") }}
{{ mos("ND" ~ tag, d=out, g="ib", s="vss", b="vss") }}

{% endfor %}
{% for tag, sensed, out in [("3", "d3", "v3"), ("5", "sum", "y5")] %}
* drive {{ out }} from {{ sensed }} through two offset pairs, so that the drive grows past the offset
{{ mos("NP" ~ tag ~ "A", d="a" ~ tag, g=sensed, s="t" ~ tag, b="vss") }}
{{ mos("NP" ~ tag ~ "B", d="vdd", g="vd", s="t" ~ tag, b="vss") }}
{{ mos("NT" ~ tag, d="t" ~ tag, g="ib", s="vss", b="vss") }}
{{ mos("PA" ~ tag, d="a" ~ tag, g="a" ~ tag, s="vdd", b="vdd") }}
{{ mos("PU" ~ tag, d=out, g="a" ~ tag, s="vdd", b="vdd") }}
{{ mos("NQ" ~ tag ~ "A", d="vdd", g=sensed, s="s" ~ tag, b="vss") }}
{{ mos("NQ" ~ tag ~ "B", d="b" ~ tag, g="vd", s="s" ~ tag, b="vss") }}
{{ mos("NS" ~ tag, d="s" ~ tag, g="ib", s="vss", b="vss") }}
{{ mos("PB" ~ tag, d="b" ~ tag, g="b" ~ tag, s="vdd", b="vdd") }}
{{ mos("PC" ~ tag, d="m" ~ tag, g="b" ~ tag, s="vdd", b="vdd") }}
{{ mos("NM" ~ tag, d="m" ~ tag, g="m" ~ tag, s="vss", b="vss") }}
{{ mos("ND" ~ tag, d=out, g="m" ~ tag, s="vss", b="vss") }}

{% endfor %}
* gate compensation, miller with nulling resistor
{{ cap("CC1", c0="z1", c1="g1") }}
{{ res("RZ1", r0="z1", r1="d1", b="vss") }}
{{ cap("CC2", c0="z2", c1="g2") }}
{{ res("RZ2", r0="z2", r1="d2", b="vss") }}

* common loop, degenerated second stage into the mirror of P1 and P2
{{ mos("N3", d="y3", g="v3", s="l3", b="vss") }}
{{ res("RL3", r0="l3", r1="vss", b="vss") }}

* common compensation, dominant pole on d3 and a lead-lag on v3
* three quarters of the capacitance on d3 return to vdd and a quarter to vss, so that the supply ramp lifts d3 to
* about three quarters of vdd, above vd, and the common driver starts at once without a long slew back
{{ cap("CD3", c0="d3", c1="vdd") }}
{{ cap("CD3G", c0="d3", c1="vss") }}
{{ cap("CC3", c0="z3", c1="vss") }}
{{ res("RZ3", r0="z3", r1="v3", b="vss") }}

* output, cascoded, with a standing current under it
{{ mos("PO", d="sum", g="y5", s="vdd", b="vdd") }}
{{ mos("POUT", d="q", g="y5", s="vdd", b="vdd") }}
{{ mos("NST", d="q", g="ib", s="vss", b="vss") }}
{{ mos("PQ", d="isq", g="vk", s="q", b="vdd") }}
{{ cap("CC5", c0="z5", c1="y5") }}
{{ res("RZ5", r0="z5", r1="sum", b="vss") }}
.ends
