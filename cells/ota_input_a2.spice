.subckt ota_input_a2 inp inn xp xn vcm vtail vload vcasc tail vdd vss
* INPUT PAIR
* Long and wide for a low Vgs, so the tail keeps about 40 mV above Vdsat at slow_cold. With less,
* a 200 mV dip of vcm starves the tail and starts a common-mode relaxation through the biquad.
xm1a dp inp tail vss sg13_lv_nmos w=80u l=1u ng=8    ; 80 um2 for offset and flicker
xm1b dn inn tail vss sg13_lv_nmos w=80u l=1u ng=8

* START-UP PAIR
* With the inputs below vcm these carry the tail current into xp and xn, so the first stage
* never rests with its pair off and both outputs low. At balance the short channel's higher
* threshold keeps each below 2 % of the tail (0.08 % at slow_cold, 1.8 % at ff, 85 C). At
* 2 um of width they carried too little at slow_cold, and the common mode relaxed after start-up.
xm4a dp vcm tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xm4b dn vcm tail vss sg13_lv_nmos w=16u l=0.13u ng=8

* CASCODES
xm5a xp vcasc dp vss sg13_lv_nmos w=32u l=0.3u ng=4   ; short, for a high pole at dp
xm5b xn vcasc dn vss sg13_lv_nmos w=32u l=0.3u ng=4

* TAIL
xm2 tail vtail vss vss sg13_lv_nmos w=120u l=1u ng=30  ; 15x the tail diode in its 4 um fingers, 300 uA

* LOADS
* The loads are short for a strong common-mode hold, and wide for a low Vdsat. At 1.08 V, 85 C
* the two-tone IM3 follows the loads' room more than the pair's and cascodes'.
xm3a xp vload vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8   ; 1.2 uA per square at 150 uA
xm3b xn vload vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
.ends ota_input_a2
