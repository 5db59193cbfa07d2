[[loop]]
name = "buffer"
holds = "f, through the transconductor and the resonance"

[[loop.wire]]
net = "y"
side = "receiving"
devices = [{ kind = "nfet_01v8_lvt", moves = "gate" }]
