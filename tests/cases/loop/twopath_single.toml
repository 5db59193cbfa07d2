[[loop]]
name = "left"
holds = "a, cut on y1 alone with y2 closed"

[[loop.wire]]
net = "y1"
side = "receiving"
devices = [{ kind = "nfet_01v8_lvt", moves = "gate", drain = "a" }]
