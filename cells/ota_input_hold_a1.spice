.subckt ota_input_hold_a1 xp xn vload vss
* A1's loads are 1 um long for flicker, and their gates take about 1.4 pF. With A2's 1.2 pF
* here the capacitive divider passed only 0.6 of xp and xn to the gates, and a 200 mV dip of
* vcm left the biquad in the relaxation at slow_cold.
xrp xp vload vss rppd w=0.5u l=760u     ; 400 kOhm, light against the first stage's output
xrn xn vload vss rppd w=0.5u l=760u
xcp xp vload cap_cmim w=53u l=53u       ; 4.2 pF, 0.85 of xp and xn reaches the load gates
xcn xn vload cap_cmim w=53u l=53u
.ends ota_input_hold_a1
