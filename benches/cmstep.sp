kokab cmstep: output common-mode step through vcm, both op-amps closed
.include cells/ota_core.spice
.include cells/ota_core_a2.spice
.include cells/ota.spice
.include cells/ota_a2.spice
.include cells/kokab.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
ib1 vdd ib1 20u
ib2 vdd ib2 20u

* A 200 mV dip of vcm for 1 us moves every CMFB target at once and drives both common-mode
* loops and the input-pair tail path out of their small-signal range, where a loop that is
* only conditionally stable falls into a limit cycle. It comes 1 us into the run, so a
* transient that rests on an unstable operating point is disturbed before it is read.
vcm vcm 0 pwl(0 0.6 1u 0.6 1.002u 0.4 2u 0.4 2.002u 0.6)

* TRIM CODE 8
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* SOURCE AT THE COMMON MODE THROUGH 100 OHM
vsp sp 0 0.6
vsn sn 0 0.6
rsp sp inp 100
rsn sn inn 100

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

.option method=gear
.control
set num_threads=1
save v(vcm) v(lpp) v(lpn) v(bpp) v(bpn)
* A 2 ns step resolves any common-mode ringing up to about 50 MHz
tran 1n 12u 0 2n
let e1 = (v(bpp) + v(bpn))/2 - v(vcm)
let e2 = (v(lpp) + v(lpn))/2 - v(vcm)
let c1 = (v(bpp) + v(bpn))/2
let c2 = (v(lpp) + v(lpn))/2

* LARGEST STEP FROM THE RETURN TO THE END
let n = length(time)
let t0 = time[0,n-2]
let dt = time[1,n-1] - t0
let window_step = dt * (t0 ge 2u)
let max_step_ns = 1e9*vecmax(window_step)

* RECOVERY AFTER THE RETURN AT 2.002 US
* The last sample more than 10 mV off marks the settling, and a loop that never settles reads
* the whole 10 us.
let a1 = abs(e1)
let a2 = abs(e2)
let off1 = (a1 gt 10m) * (time gt 2.002u) * time
let off2 = (a2 gt 10m) * (time gt 2.002u) * time
let s1 = max(vecmax(off1) - 2.002u, 0)
let s2 = max(vecmax(off2) - 2.002u, 0)
let cm_settle_ns = 1e9*max(s1, s2)

* SETTLED ERROR AND RIPPLE, LAST 1 US
meas tran e1_max max a1 from=11u to=12u
meas tran e2_max max a2 from=11u to=12u
meas tran r1_late pp c1 from=11u to=12u
meas tran r2_late pp c2 from=11u to=12u

* EARLY RIPPLE, FOR GROWTH
meas tran r1_early pp c1 from=3u to=4u
meas tran r2_early pp c2 from=3u to=4u

* OVERSHOOT PAST THE FINAL VALUE, AFTER THE RETURN
meas tran c1_low avg c1 from=1.8u to=2u
meas tran c2_low avg c2 from=1.8u to=2u
meas tran c1_final avg c1 from=11u to=12u
meas tran c2_final avg c2 from=11u to=12u
meas tran c1_peak max c1 from=2u to=12u
meas tran c2_peak max c2 from=2u to=12u

let cm_error_mv = 1000*max(e1_max, e2_max)
let cm_ripple_mv = 1000*max(r1_late, r2_late)
let o1 = 100*(c1_peak - c1_final)/(c1_final - c1_low)
let o2 = 100*(c2_peak - c2_final)/(c2_final - c2_low)
let g1 = r1_late/r1_early
let g2 = r2_late/r2_early
echo "max_step_ns = $&max_step_ns"

* Figures read at a coarser step than the claimed 2 ns are not printed, so every row fails.
if max_step_ns le 2.001
  echo "cm_settle_ns = $&cm_settle_ns"
  echo "cm_error_mv = $&cm_error_mv"
  echo "cm_ripple_mv = $&cm_ripple_mv"
  echo "overshoot_a1_pct = $&o1"
  echo "overshoot_a2_pct = $&o2"
  echo "ripple_growth_a1 = $&g1"
  echo "ripple_growth_a2 = $&g2"
else
  echo "step check failed: largest step $&max_step_ns ns after 2 us, above 2 ns"
end
.endc
.end
