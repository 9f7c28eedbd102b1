RC step that never reaches the measure level
v1 in 0 pwl 0 0 1n 1
r1 in out 1k
c1 out 0 1n
.control
tran 10n 1u
meas tran peak max v(out)
meas tran rise when v(out)=5
echo "peak = $&peak"
.endc
.end
