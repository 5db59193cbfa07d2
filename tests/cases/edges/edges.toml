[cell]
name = "edges"
kit = "sky130A"
ports = ["vdd", "vss", "a", "m", "y"]

[devices.n1]
kind = "nfet_01v8_lvt"
w = 5.0
l = 0.15
fingers = 3

[devices.n2]
kind = "nfet_03v3_nvt"
w = 1.0
l = 0.5
fingers = 3
series = 13

[devices.p1]
kind = "pfet_01v8_lvt"
w = 0.42
l = 0.35

[devices.p2]
kind = "pfet_01v8_lvt"
w = 3.0
l = 0.35
fingers = 5

[devices.r1]
kind = "res_xhigh_po_0p35"
w = 0.35
l = 1.0
fingers = 3

[layout]
rows = [["n1", "p1", "n2", "p2", "r1"]]
spacing = 2.0
