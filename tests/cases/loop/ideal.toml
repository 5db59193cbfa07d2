[[loop]]
name = "buffer"
net = "y"
terminal = "gate"
holds = "b, through both transconductors"

[[loop]]
name = "middle"
net = "a"
terminal = "gate"
holds = "b, cut between the two transconductors"
