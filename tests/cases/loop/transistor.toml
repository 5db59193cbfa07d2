[[loop]]
name = "diode"
holds = "the drain, through the device's own transconductance"

[[loop.wire]]
net = "diode"
side = "receiving"
devices = [{ kind = "nfet_01v8_lvt", moves = "gate", drain = "diode" }]
