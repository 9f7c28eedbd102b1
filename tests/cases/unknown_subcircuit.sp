deck that instantiates a subcircuit nobody defined
v1 in 0 dc 1
r1 in out 1k
xamp out 0 no_such_amplifier
.op
.end
