.subckt kokab vdd vss inp inn lpp lpn bpp bpn vcm ibias1 ibias2 trim3 trim2 trim1 trim0
* A1, LOSSY INTEGRATOR
xa1 vdd vss vg1p vg1n bpp bpn vcm ibias1 ota
xrinp inp vg1n vss rppd w=2u l=19.1u             ; Rin 2.5 kOhm
xrinn inn vg1p vss rppd w=2u l=19.1u
xrqp bpp vg1n vss rppd w=2u l=76.7u              ; RQ 10 kOhm
xrqn bpn vg1p vss rppd w=2u l=76.7u
xrfp lpn vg1n vss rppd w=2u l=19.1u              ; Rf 2.5 kOhm, crossed for the loop sign
xrfn lpp vg1p vss rppd w=2u l=19.1u
xc1p vg1n bpp trim3 trim2 trim1 trim0 vdd vss trim_bank
xc1n vg1p bpn trim3 trim2 trim1 trim0 vdd vss trim_bank

* A2, INTEGRATOR
xa2 vdd vss vg2p vg2n lpp lpn vcm ibias2 ota_a2
xr2p bpp vg2n vss rppd w=2u l=19.1u              ; R2 2.5 kOhm
xr2n bpn vg2p vss rppd w=2u l=19.1u
xc2p vg2n lpp trim3 trim2 trim1 trim0 vdd vss trim_bank
xc2n vg2p lpn trim3 trim2 trim1 trim0 vdd vss trim_bank

* WIRE LOADS
xwg1p vg1p vss cparasitic c=30f
xwg1n vg1n vss cparasitic c=30f
xwg2p vg2p vss cparasitic c=30f
xwg2n vg2n vss cparasitic c=30f
.ends kokab
