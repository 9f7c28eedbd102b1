.subckt ota_input inp inn xp xn vcm vtail vload vcasc tail vdd vss
* INPUT PAIR
* Long and wide for a low Vgs, so the tail keeps about 40 mV above Vdsat at slow_cold. With less,
* a 200 mV dip of vcm starves the tail and starts a common-mode relaxation through the biquad.
xm1a dp inp tail vss sg13_lv_nmos w=80u l=1u ng=16    ; 80 um2 for offset and flicker
xm1b dn inn tail vss sg13_lv_nmos w=80u l=1u ng=16

* START-UP PAIR
* With the inputs below vcm these carry the tail current into xp and xn, so the first stage
* never rests with its pair off and both outputs low. At balance the short channel's higher
* threshold keeps them near 1 % of the tail.
xm4a dp vcm tail vss sg13_lv_nmos w=2u l=0.13u ng=2
xm4b dn vcm tail vss sg13_lv_nmos w=2u l=0.13u ng=2

* CASCODES
xm5a xp vcasc dp vss sg13_lv_nmos w=32u l=0.3u ng=8   ; short, for a high pole at dp
xm5b xn vcasc dn vss sg13_lv_nmos w=32u l=0.3u ng=8

* TAIL
xm2 tail vtail vss vss sg13_lv_nmos w=120u l=1u ng=60  ; 15x the tail diode, 300 uA

* LOADS
xm3a xp vload vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8   ; short, for a strong common-mode hold
xm3b xn vload vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
.ends ota_input
