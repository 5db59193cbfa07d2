[[loop]]
name = "buffer"
net = "y"
terminal = "gate"
holds = "f, through the transconductor and the resonance"
