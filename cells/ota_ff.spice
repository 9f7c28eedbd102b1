.subckt ota_ff ffp ffn outp outn vtail vss
* FEEDFORWARD PAIR
xm4a outn ffp tailff vss sg13_lv_nmos w=64u l=0.5u ng=16  ; Gm about 2.5 gm1 to put the zero below crossover
xm4b outp ffn tailff vss sg13_lv_nmos w=64u l=0.5u ng=16

* TAIL
xm5 tailff vtail vss vss sg13_lv_nmos w=240u l=1u ng=120 ; 30x the tail diode, 600 uA
.ends ota_ff
