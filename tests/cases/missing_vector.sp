deck that writes a vector it never computed
v1 in 0 dc 1
r1 in out 1k
r2 out 0 1k
.control
op
wrdata out.dat v(nowhere)
.endc
.end
