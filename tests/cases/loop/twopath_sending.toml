[[loop]]
name = "pair"
holds = "a, through both wires, cut at the drivers' drains"

[[loop.wire]]
net = "y1"
side = "sending"
devices = [{ kind = "pfet_01v8_lvt", moves = "drain", gate = "b" }]

[[loop.wire]]
net = "y2"
side = "sending"
devices = [{ kind = "pfet_01v8_lvt", moves = "drain", gate = "b" }]
