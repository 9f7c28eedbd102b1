.subckt ota_ff ffp ffn outp outn vtail vss
* FEEDFORWARD PAIR
xm4a outn ffp tailff vss sg13_lv_nmos w=64u l=0.5u ng=8  ; Gm about 2.5 gm1 to put the zero below crossover
xm4b outp ffn tailff vss sg13_lv_nmos w=64u l=0.5u ng=8

* TAIL
xm5 tailff vtail vss vss sg13_lv_nmos w=240u l=1u ng=60 ; 30x the tail diode in its 4 um fingers, 600 uA
.ends ota_ff
