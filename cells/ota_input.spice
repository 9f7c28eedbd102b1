.subckt ota_input inp inn xp xn vcm vtail vload vcasc tail vdd vss
* INPUT PAIR
* Long and wide for a low Vgs, so the tail keeps about 40 mV above Vdsat at slow_cold. With less,
* a 200 mV dip of vcm starves the tail and starts a common-mode relaxation through the biquad.
* A1's first stage carries 1.5 times A2's current at the same densities, because A1's noise
* counts about nine times A2's at the biquad input.
xm1a dp inp tail vss sg13_lv_nmos w=120u l=1u ng=12   ; the tail reference's density at 225 uA, 120 um2 for flicker
xm1b dn inn tail vss sg13_lv_nmos w=120u l=1u ng=12

* START-UP PAIR
* With the inputs below vcm these carry the tail current into xp and xn, so the first stage
* never rests with its pair off and both outputs low. At balance the short channel's higher
* threshold keeps each below 2 % of the tail (0.08 % at slow_cold, 1.8 % at ff, 85 C). At
* 2 um of width per 300 uA of tail they carried too little at slow_cold, and the common mode
* relaxed after start-up.
xm4a dp vcm tail vss sg13_lv_nmos w=24u l=0.13u ng=12   ; 16 um per 300 uA of tail
xm4b dn vcm tail vss sg13_lv_nmos w=24u l=0.13u ng=12

* CASCODES
xm5a xp vcasc dp vss sg13_lv_nmos w=48u l=0.3u ng=6   ; short, for a high pole at dp, bias diode's density
xm5b xn vcasc dn vss sg13_lv_nmos w=48u l=0.3u ng=6

* TAIL
xm2 tail vtail vss vss sg13_lv_nmos w=176u l=1u ng=44  ; 22x the tail diode in its 4 um fingers, 440 uA

* LOADS
* The loads are 1 um long, for four times A2's area per unit of current, because their flicker
* led A1's noise. They keep A2's W/L per unit of current, and with it the Vsg and the hold.
xm3a xp vload vdd vdd sg13_lv_pmos w=96u l=1u ng=12   ; 225 uA at A2's density, 96 um2 for flicker
xm3b xn vload vdd vdd sg13_lv_pmos w=96u l=1u ng=12
.ends ota_input
