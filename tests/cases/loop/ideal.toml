[[loop]]
name = "buffer"
holds = "b, through both transconductors"

[[loop.wire]]
net = "y"
side = "receiving"
devices = [{ kind = "nfet_01v8_lvt", moves = "gate", drain = "a" }]

[[loop]]
name = "middle"
holds = "b, cut between the two transconductors at the second one's gate"

[[loop.wire]]
net = "a"
side = "receiving"
devices = [{ kind = "nfet_01v8_lvt", moves = "gate", drain = "b" }]

[[loop]]
name = "driver"
holds = "b, cut between the two transconductors at the first one's drain"

[[loop.wire]]
net = "a"
side = "sending"
devices = [{ kind = "nfet_01v8_lvt", moves = "drain", gate = "y" }]
