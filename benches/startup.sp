kokab startup: supply ramp, then the common mode and inputs
.include cells/ota_core.spice
.include cells/ota_core_a2.spice
.include cells/ota.spice
.include cells/ota_a2.spice
.include cells/kokab.spice

* SUPPLY RAMP FROM 0
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ib1 vdd ib1 pwl(0 0 {tramp} 20u)
ib2 vdd ib2 pwl(0 0 {tramp} 20u)

* The reference and the input common mode rise after the supply, so every output starts near 0 V
vcm vcm 0 pwl(0 0 {tramp} 0 {tramp + 1u} 0.6)
vsp sp 0 pwl(0 0 {tramp} 0 {tramp + 1u} 0.6)
vsn sn 0 pwl(0 0 {tramp} 0 {tramp + 1u} 0.6)
rsp sp inp 100
rsn sn inn 100

* RAMP TIME FOR THE MEASURES
vtramp tramp 0 {tramp}

* The timestep runs up to 100 ns, which aliases a common-mode oscillation near 6 MHz. Edges
* on this spare node force steps below 1 ns over the final window. The pulse needs a width,
* since ngspice sets no breakpoints for a zero-width pulse and keeps its 100 ns steps.
vfine fine 0 pulse(0 0.1 48.9u 1n 1n 0.5n 4n)
rfine fine 0 1k

* TRIM CODE 8
vt3 t3 0 pwl(0 0 {tramp} {vdd})
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 inp inn lpp lpn bpp bpn vcm ib1 ib2 t3 t2 t1 t0 kokab

* NEXT-STAGE LOADS
xrlp lpp vcm 0 rppd w=2u l=38u
xrln lpn vcm 0 rppd w=2u l=38u
xclp lpp 0 cap_cmim w=18u l=18u
xcln lpn 0 cap_cmim w=18u l=18u
xrbp bpp vcm 0 rppd w=2u l=77u
xrbn bpn vcm 0 rppd w=2u l=77u
xcbp bpp 0 cap_cmim w=14u l=14u
xcbn bpn 0 cap_cmim w=14u l=14u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(tramp) v(vcm) v(lpp) v(lpn) v(bpp) v(bpn)
+ v(xdut.xa1.gnp) v(xdut.xa1.gnn) v(xdut.xa1.gpp) v(xdut.xa1.gpn) v(xdut.xa1.vrefn) v(xdut.xa1.vrefp)
+ v(xdut.xa2.gnp) v(xdut.xa2.gnn) v(xdut.xa2.gpp) v(xdut.xa2.gpn) v(xdut.xa2.vrefn) v(xdut.xa2.vrefp)
+ v(xdut.xa1.rdn) v(xdut.xa1.rdp) v(xdut.xa1.rdb) v(xdut.xa2.rdn) v(xdut.xa2.rdp) v(xdut.xa2.rdb)
tran 20n 50u 0 100n
let tend = 50u
let twin = 49u
let tsettle = v(tramp)[0] + 1u

* COMMON-MODE ERROR, LAST 1 US
let cm1 = abs((v(bpp) + v(bpn))/2 - v(vcm))
let cm2 = abs((v(lpp) + v(lpn))/2 - v(vcm))
meas tran cm1_max max cm1 from=$&twin to=$&tend
meas tran cm2_max max cm2 from=$&twin to=$&tend

* GATE-LEVEL ERROR, LAST 1 US
let en1 = (v(xdut.xa1.gnp) + v(xdut.xa1.gnn))/2 - v(xdut.xa1.vrefn)
let ep1 = (v(xdut.xa1.gpp) + v(xdut.xa1.gpn))/2 - v(xdut.xa1.vrefp)
let en2 = (v(xdut.xa2.gnp) + v(xdut.xa2.gnn))/2 - v(xdut.xa2.vrefn)
let ep2 = (v(xdut.xa2.gpp) + v(xdut.xa2.gpn))/2 - v(xdut.xa2.vrefp)
let ga = abs(en1)
let gb = abs(ep1)
let gc = abs(en2)
let gd = abs(ep2)
meas tran gn1_max max ga from=$&twin to=$&tend
meas tran gp1_max max gb from=$&twin to=$&tend
meas tran gn2_max max gc from=$&twin to=$&tend
meas tran gp2_max max gd from=$&twin to=$&tend

* OVERSHOOT AFTER THE RAMP
meas tran gn1_peak max ga from=$&tsettle to=$&tend
meas tran gp1_peak max gb from=$&tsettle to=$&tend
meas tran gn2_peak max gc from=$&tsettle to=$&tend
meas tran gp2_peak max gd from=$&tsettle to=$&tend

* REPLICA AND PMOS REFERENCE DRAINS AGAINST VCM, LAST 1 US
let rn1 = abs(v(xdut.xa1.rdn) - v(vcm))
let rp1 = abs(v(xdut.xa1.rdp) - v(vcm))
let rn2 = abs(v(xdut.xa2.rdn) - v(vcm))
let rp2 = abs(v(xdut.xa2.rdp) - v(vcm))
let rb1 = abs(v(xdut.xa1.rdb) - v(vcm))
let rb2 = abs(v(xdut.xa2.rdb) - v(vcm))
meas tran rn1_max max rn1 from=$&twin to=$&tend
meas tran rp1_max max rp1 from=$&twin to=$&tend
meas tran rn2_max max rn2 from=$&twin to=$&tend
meas tran rp2_max max rp2 from=$&twin to=$&tend
meas tran rb1_max max rb1 from=$&twin to=$&tend
meas tran rb2_max max rb2 from=$&twin to=$&tend

* DIFFERENTIAL OUTPUT, LAST 1 US
* A latch with the outputs railed in antiphase keeps the common mode right.
let d1 = abs(v(bpp) - v(bpn))
let d2 = abs(v(lpp) - v(lpn))
meas tran d1_max max d1 from=$&twin to=$&tend
meas tran d2_max max d2 from=$&twin to=$&tend

* LARGEST STEP OVER THE LAST 1 US
let n = length(time)
let t0 = time[0,n-2]
let dt = time[1,n-1] - t0
let window_step = dt * (t0 ge twin)
let max_step_ns = 1e9*vecmax(window_step)

let cm_error_mv = 1000*max(cm1_max, cm2_max)
let diff_error_mv = 1000*max(d1_max, d2_max)
let gate_error_mv = 1000*max(max(gn1_max, gp1_max), max(gn2_max, gp2_max))
let gate_overshoot_mv = 1000*max(max(gn1_peak, gp1_peak), max(gn2_peak, gp2_peak))
let replica_error_mv = 1000*max(max(max(rn1_max, rp1_max), max(rn2_max, rp2_max)), max(rb1_max, rb2_max))
echo "max_step_ns = $&max_step_ns"

* Figures read at a coarser step than the claimed 2 ns are not printed, so every row fails.
if max_step_ns le 2.001
  echo "cm_error_mv = $&cm_error_mv"
  echo "gate_error_mv = $&gate_error_mv"
  echo "gate_overshoot_mv = $&gate_overshoot_mv"
  echo "diff_error_mv = $&diff_error_mv"
  echo "replica_error_mv = $&replica_error_mv"
else
  echo "step check failed: largest step $&max_step_ns ns over the last 1 us, above 2 ns"
end
.endc
.end
