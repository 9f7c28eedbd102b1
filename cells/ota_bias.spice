.subckt ota_bias ibias inp inn vcm vtail vbp vbn vrefn vrefp rdn rdp rdb vdd vss
* NMOS REFERENCE
* Every current of the op-amp is mirrored from this diode, so its mismatch moves every output
* branch. L = 4 um gives it four times the area of an L = 1 um diode at the same current.
xm1 ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=4     ; reference diode of the replica feeds, 10 uA per square

* NMOS BIAS AT L = 1 UM
xm11 vbn vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1        ; 5 uA
xm12 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1        ; 2.5 uA/um, for mirrors at L = 1 um

* PMOS REFERENCE
* The reference's drain is held at vcm by ota_refamp, as the replicas' are, so xm2 and every
* replica feed work at the same drain level. A diode here would put xm2 at vdd - Vsg, and the
* L = 1 um NMOS would move the PMOS reference by 10 % from 1.08 V to 1.32 V.
xm2 rdb ibias vss vss sg13_lv_nmos w=32u l=4u ng=16     ; 80 uA, large because its mismatch moves every PMOS mirror
xm3 rdb vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=16       ; reference of every PMOS mirror, 2.5 uA/um
xcb vbp vdd cap_cmim w=52u l=52u                         ; 4 pF, the drain node is the loop's second pole near 25 MHz

* TAIL REFERENCE
* The replica pair sits on the op-amp's own inputs, so the tail diode's drain follows the input
* pair's tail node and both tails keep their current as the input common mode moves. The device
* on vcm carries the reference when the inputs are low, which bounds vtail during start-up.
* The replicas' drains sit on xr1, 0.25 to 0.31 V above vtail. Tied to vtail, they sat only
* 70 mV above tref at ff, 85 C, in triode, and the tails ran 7 to 10 % high.
xm4 vrep vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=5       ; 25 uA, 20 uA for xm6 and 5 uA for xm13
xm5a vrep inp tref vss sg13_lv_nmos w=4.8u l=1u ng=1    ; input pair's length and current per um
xm5b vrep inn tref vss sg13_lv_nmos w=4.8u l=1u ng=1
xm5c vrep vcm tref vss sg13_lv_nmos w=1u l=1u ng=1      ; one tenth of the reference at balance
xr1 vrep vtail vss rppd w=0.5u l=106u                   ; 56 kOhm, about 0.28 V at 5 uA
xc1 vrep vtail cap_cmim w=18u l=18u                     ; 0.5 pF, reference loop margin at slow_cold
xm13 vtail vbn vss vss sg13_lv_nmos w=2u l=1u ng=1      ; 5 uA, a copy of xm12
xm6 tref vtail vss vss sg13_lv_nmos w=8u l=1u ng=2      ; tail diode, held at the tail's drain voltage

* OUTPUT REPLICAS
* Each replica's gate is set by ota_refamp so that its drain sits at vcm, where the output
* devices' drains sit. A diode-connected replica would sit at its own Vgs and miss the output
* current by up to 25 % across the corners.
xm7 rdn vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=48       ; 240 uA, Iq
xm8 rdn vrefn vss vss sg13_lv_nmos w=24u l=0.13u ng=12   ; a copy of the output device, for matching
xm9 rdp ibias vss vss sg13_lv_nmos w=48u l=4u ng=24     ; 120 uA, Iq/2
xm10 rdp vrefp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8   ; output fingers
.ends ota_bias
