kokab function: LP gain at 1 MHz, code 8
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

* SOURCE, 0.4 VPPD AT 1 MHZ THROUGH 100 OHM
vsp sp 0 dc 0.6 sin(0.6 0.1 1meg 0 0 0)
vsn sn 0 dc 0.6 sin(0.6 0.1 1meg 0 0 180)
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
save v(lpp) v(lpn) v(inp) v(inn)
tran 2n 6u
let lp = v(lpp) - v(lpn)
let vin = v(inp) - v(inn)
meas tran lp_pp pp lp from=4u to=6u
meas tran in_pp pp vin from=4u to=6u
let gain_db = 20*log10(lp_pp/in_pp)
echo "lp_vppd = $&lp_pp"
echo "gain_db = $&gain_db"
.endc
.end
