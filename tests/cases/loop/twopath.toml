[[loop]]
name = "pair"
holds = "a, through both wires"

[[loop.wire]]
net = "y1"
side = "receiving"
devices = [{ kind = "nfet_01v8_lvt", moves = "gate", drain = "a" }]

[[loop.wire]]
net = "y2"
side = "receiving"
devices = [{ kind = "nfet_01v8_lvt", moves = "gate", drain = "a" }]
