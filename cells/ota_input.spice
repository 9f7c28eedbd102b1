.subckt ota_input inp inn xp xn vcm vtail vdd vss
* INPUT PAIR
xm1a xp inp tail vss sg13_lv_nmos w=40u l=0.5u ng=8   ; 20 um2 for offset, gm/ID near 18 for noise
xm1b xn inn tail vss sg13_lv_nmos w=40u l=0.5u ng=8

* START-UP PAIR
* With the inputs below vcm these carry the tail current into xp and xn, so the first stage
* never rests with its pair off and both outputs low. At balance the short channel's higher
* threshold keeps them near 1 % of the tail.
xm4a xp vcm tail vss sg13_lv_nmos w=2u l=0.13u ng=1
xm4b xn vcm tail vss sg13_lv_nmos w=2u l=0.13u ng=1

* TAIL
xm2 tail vtail vss vss sg13_lv_nmos w=120u l=1u ng=60  ; 15x the tail diode, 300 uA

* ACTIVE LOAD
* The load gates sit on the resistive mean of xp and xn, so the stage has a low common-mode
* impedance of its own. Without it the common mode loop through the biquad's capacitors latches.
xm3a xp cmx vdd vdd sg13_lv_pmos w=52u l=1u ng=26      ; Vsg near vdd/2 puts xp midway between the gate levels
xm3b xn cmx vdd vdd sg13_lv_pmos w=52u l=1u ng=26
xr1a xp cmx vss rppd w=0.5u l=23.115u b=7 ps=0.18u     ; 100 kOhm, light against the pair's output resistance
xr1b xn cmx vss rppd w=0.5u l=23.115u b=7 ps=0.18u
xc1a xp cmx cap_cmim w=18u l=18u                        ; keeps the load's common-mode hold above the loop's crossover
xc1b xn cmx cap_cmim w=18u l=18u
.ends ota_input
