[cell]
name = "caps"
kit = "sky130A"
ports = ["vdd", "vss", "a"]

[devices.mn]
kind = "nfet_01v8_lvt"
w = 2.0
l = 1.5
fingers = 4

[devices.mp]
kind = "pfet_01v8_lvt"
w = 2.0
l = 1.0
fingers = 4

[devices.cg]
kind = "cap_mim_m3_1"
w = 4.0
l = 5.0
fingers = 2

[devices.cc]
kind = "cap_mim_m3_1"
w = 6.0
l = 4.0

[layout]
rows = [["mn"], ["mp"]]
caps = [["cg"], ["cc"]]
