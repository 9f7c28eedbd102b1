.subckt ota_input_hold xp xn vload vss
* The load gates sit on the resistive mean of xp and xn, so the loads follow the first stage's
* common mode at once, however large the step. The capacitors keep that hold up to about
* 50 MHz, where the input-pair tail path would otherwise close a positive common-mode loop
* through the class-AB pair and the biquad.
xrp xp vload vss rppd w=0.5u l=760u     ; 400 kOhm, light against the first stage's output
xrn xn vload vss rppd w=0.5u l=760u
xcp xp vload cap_cmim w=28u l=28u       ; 1.2 pF
xcn xn vload cap_cmim w=28u l=28u
.ends ota_input_hold
