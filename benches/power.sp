kokab power: idle, then full-swing tones at 3 and 4 MHz, code 8
.include cells/ota_core.spice
.include cells/ota_core_a2.spice
.include cells/ota.spice
.include cells/ota_a2.spice
.include cells/kokab.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 0.6
ib1 vdd ib1 20u
ib2 vdd ib2 20u

* TRIM CODE 8
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0


* SOURCE, TONES FROM 2 US, ABOUT 0.4 VPPD EACH AT LP
* Amplitudes from the tt response at code 8 (LP over source of 1.49 at 3 MHz and 2.30 at 4 MHz).
vsp3 sp sp4 dc 0.6 sin(0.6 0.067 3meg 2u)
vsp4 sp4 0 dc 0 sin(0 0.0435 4meg 2u)
vsn3 sn sn4 dc 0.6 sin(0.6 -0.067 3meg 2u)
vsn4 sn4 0 dc 0 sin(0 -0.0435 4meg 2u)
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
save v(vdd) i(vdd) v(lpp) v(lpn)
tran 2n 8u
let p = -v(vdd)*i(vdd)
let lp = v(lpp) - v(lpn)
meas tran p_idle avg p from=0.5u to=2u
meas tran p_tones avg p from=4u to=8u
meas tran lp_pp pp lp from=6u to=8u
let supply_mw = 1000*max(p_idle, p_tones)
let idle_mw = 1000*p_idle
let tones_mw = 1000*p_tones
echo "idle_mw = $&idle_mw"
echo "tones_mw = $&tones_mw"
echo "lp_peak_vppd = $&lp_pp"
echo "supply_mw = $&supply_mw"
.endc
.end
