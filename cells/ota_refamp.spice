.subckt ota_refamp drain vcm vref vbn vdd vss
* The amplifier sets a replica's gate so that its drain sits at vcm, the output devices' own
* drain level. Its output follows the drain in both replicas.
* PAIR
xm1 d1 drain tail vss sg13_lv_nmos w=2u l=2u ng=1
xm2 vref vcm tail vss sg13_lv_nmos w=2u l=2u ng=1

* MIRROR LOAD
xm3 d1 d1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xm4 vref d1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1

* TAIL
xm5 tail vbn vss vss sg13_lv_nmos w=0.4u l=4u ng=1     ; 1 uA from the L = 4 um reference diode

* COMPENSATION
* The replica's drain is the second pole, near 60 MHz.
xcc vref vss cap_cmim w=36u l=36u                        ; 2 pF
.ends ota_refamp
