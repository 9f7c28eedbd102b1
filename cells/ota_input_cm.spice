.subckt ota_input_cm xp xn vload vcasc tail vbn vbp vdd vss
* LEVEL
* The first stage's outputs are held at a fixed share of the room between the input pair's tail
* and vdd. A resistor drop or a Vgs above the tail came out 0.08 to 0.11 V higher at ss, 85 C
* with wcs passives than at ff, 85 C with bcs passives, and took the loads' room at slow_hot,
* while the share moves by about 0.05 V between the two.
xr1 vdd level vss rhigh w=0.5u l=331u                    ; 0.9 MOhm, 0.55 of the room to the tail
xr2 level tail vss rhigh w=0.5u l=404u                   ; 1.1 MOhm, 0.4 uA into the tail

* The capacitor holds the level at its DC value above about 0.15 MHz. An unfiltered level let
* the input common mode reach the amplifier through the tail, and the loop that this closed
* through the biquad took the margin of the CMFB, gate and input common-mode loops.
xc1 level vss cap_cmim w=40u l=40u                       ; 2.4 pF

* SENSE
* A drain-coupled pair on xp and xn would read their mean high by the square of the signal
* swing, and the two-tone beat would reach the loads, so the amplifier reads a linear mean.
xr4 xp xmean vss rppd w=0.5u l=760u                  ; 400 kOhm
xr5 xn xmean vss rppd w=0.5u l=760u
xc2 xp xmean cap_cmim w=8u l=8u
xc3 xn xmean cap_cmim w=8u l=8u

* AMPLIFIER
* Its inputs sit 0.2 to 0.3 V above vload at 1.08 V, where a pair with a mirror load would have
* its output device in triode, so both sides are folded through mirrors onto vload.
* The hold resistors carry 0.85 to 1.4 uA from xp into vload, and the 0.6 uA sink takes part of
* it so that the amplifier works near balance. Without the sink the amplifier ran out of gain
* at 1.08 V and its loop had no crossover at slow_cold_lowrc. Its net current out of vload
* stays between -1.4 and 2.6 uA, which keeps xp within 0.28 V below and 0.52 V above vload
* during a large common-mode step.
xm1 da xmean common vss sg13_lv_nmos w=4u l=1u ng=1      ; weak inversion at 1 uA, 2 mV of offset
xm2 db level common vss sg13_lv_nmos w=4u l=1u ng=1
xm3 da da vdd vdd sg13_lv_pmos w=4u l=1u ng=1            ; low Vsg, so the pair keeps its drain room
xm4 db db vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm5 common vbn vss vss sg13_lv_nmos w=0.8u l=1u ng=1     ; 2 uA
xm8 vload da vdd vdd sg13_lv_pmos w=4u l=1u ng=1         ; copies of the diodes, 1:1
xm9 dc db vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm10 dc dc vss vss sg13_lv_nmos w=1u l=1u ng=1          ; 1 uA at balance
xm11 vload dc vss vss sg13_lv_nmos w=1u l=1u ng=1
xm12 vload vbn vss vss sg13_lv_nmos w=0.24u l=1u ng=1    ; 0.6 uA

* CASCODE BIAS
* The chain ends on the input pair's own tail, so the pair keeps its Vds whatever the input
* common mode does. Its diode is one cascode finger at that finger's current. At 1.08 V and
* 85 C the PMOS source runs 50 to 90 mV into triode, which the resistor is sized with.
xm6 vcasc vbp vdd vdd sg13_lv_pmos w=7.5u l=1u ng=3      ; 18.75 uA
xm7 vcasc vcasc shift vss sg13_lv_nmos w=4u l=0.3u ng=1
xr3 shift tail vss rppd w=1u l=51u                       ; 13 kOhm, 0.2 V of pair Vds at bcs and 85 C
.ends ota_input_cm
