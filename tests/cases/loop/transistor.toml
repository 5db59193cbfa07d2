[[loop]]
name = "diode"
net = "diode"
terminal = "gate"
kind = "nfet_01v8_lvt"
holds = "the drain, through the device's own transconductance"
