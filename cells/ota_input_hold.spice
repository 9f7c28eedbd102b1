.subckt ota_input_hold xp xn vload vss
* The load gates sit on the resistive mean of xp and xn, so the loads follow the pair's common
* mode at once, however large the step. The amplifier's output current moves that mean to its
* reference, and the capacitors keep the hold above the amplifier's crossover.
xrp xp vload vss rppd w=0.5u l=760u     ; 400 kOhm
xrn xn vload vss rppd w=0.5u l=760u
xcp xp vload cap_cmim w=28u l=28u      ; 1.2 pF
xcn xn vload cap_cmim w=28u l=28u
.ends ota_input_hold
