.subckt ota_input_cm xp xn vrefn vrefp vload vcasc tail vbn vbp vdd vss
* REFERENCE
* The first stage's common mode follows the linear mean of the two gate levels, so each shifter
* leg carries about half their difference and the controlled sources stay mid-range. A drain-coupled
* pair on vrefn and vrefp would read the higher of the two.
* The divider's current leaves through the reference amplifiers' outputs, which have 1 uA
* tails. At 200 kOhm it took nearly all of it at ff, 85 C, 1.32 V, and the NMOS replica fell
* into triode with the output devices at 2.3 times their current.
xr1 vrefn vmid vss rhigh w=0.5u l=600u               ; about 1.9 MOhm each, 0.1 uA or less
xr2 vmid vrefp vss rhigh w=0.5u l=600u
xc1 vmid vss cap_cmim w=10u l=10u

* SENSE
* A drain-coupled pair on xp and xn would read their mean high by the square of the signal
* swing, and the two-tone beat would reach the loads, so the amplifier reads a linear mean.
xr4 xp xmean vss rppd w=0.5u l=760u                  ; 400 kOhm
xr5 xn xmean vss rppd w=0.5u l=760u
xc2 xp xmean cap_cmim w=8u l=8u
xc3 xn xmean cap_cmim w=8u l=8u

* AMPLIFIER
* Its output current moves the loads' resistive mean by at most about 0.4 V, so in a large
* common-mode step the loads stay diodes and the amplifier cannot rail them. The sensing side
* is a quarter as wide as the reference side, which sets xp and xn 10 to 50 mV above the
* reference instead of up to 40 mV below it, the most at the hot corners. At ss, 85 C, 1.08 V
* the input pair and its cascodes need about 0.35 V above the tail, and the gate mean left
* them 0.27 V. The controlled sources give up about 4 uA for it (9 uA left on gn at fast_cold).
xm1a sense xmean common vss sg13_lv_nmos w=2u l=2u ng=1    ; a quarter of the reference side, for the offset
xm1b sense xmean common vss sg13_lv_nmos w=2u l=2u ng=1
xm2a vload vmid common vss sg13_lv_nmos w=8u l=2u ng=2     ; weak inversion, so the offset is about n Vt ln 4
xm2b vload vmid common vss sg13_lv_nmos w=8u l=2u ng=2
xm3 sense sense vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
xm4 vload sense vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
xm5 common vbn vss vss sg13_lv_nmos w=0.8u l=1u ng=1     ; 2 uA

* CASCODE BIAS
* The chain ends on the input pair's own tail, so the pair keeps 0.15 V of Vds whatever the
* input common mode does. Its diode is one cascode finger at that finger's current.
xm6 vcasc vbp vdd vdd sg13_lv_pmos w=7.5u l=1u ng=3      ; 18.75 uA
xm7 vcasc vcasc shift vss sg13_lv_nmos w=4u l=0.3u ng=1
xr3 shift tail vss rppd w=1u l=34u                       ; 9 kOhm
.ends ota_input_cm
