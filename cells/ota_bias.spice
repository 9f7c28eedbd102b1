.subckt ota_bias ibias inp inn vbp vrefn vrefp vdd vss
* NMOS REFERENCE
* The replica pair sits on the op-amp's own inputs, so the reference diode's drain follows the
* input pair's tail node and the tails keep their current as the input common mode moves.
xm1a ibias inp ref vss sg13_lv_nmos w=2.6u l=0.5u ng=1   ; input-pair density
xm1b ibias inn ref vss sg13_lv_nmos w=2.6u l=0.5u ng=1
xm2 ref ibias vss vss sg13_lv_nmos w=8u l=1u ng=4       ; reference diode of every NMOS mirror, 2.5 uA/um

* PMOS REFERENCE
xm3 vbp ibias vss vss sg13_lv_nmos w=8u l=1u ng=4       ; 20 uA
xm4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=4         ; reference diode of every PMOS mirror

* OUTPUT NMOS REPLICA
xm5 vrefn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=4       ; 20 uA, Iq/12
xm6 vrefn vrefn vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* OUTPUT PMOS REPLICA
xm7 vrefp ibias vss vss sg13_lv_nmos w=6u l=1u ng=3     ; 15 uA, Iq/16
xm8 vrefp vrefp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
.ends ota_bias
