[[loop]]
name = "mixed"
holds = "both modes, through both wires"

[[loop.wire]]
net = "y1"
side = "receiving"
devices = [{ kind = "nfet_01v8_lvt", moves = "gate" }]

[[loop.wire]]
net = "y2"
side = "receiving"
devices = [{ kind = "nfet_01v8_lvt", moves = "gate" }]
