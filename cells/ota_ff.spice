.subckt ota_ff ffp ffn outp outn vtail vss
* FEEDFORWARD PAIR
* At 80/0.3 um the pair runs at a lower overdrive, and its Vdsat falls by more than its Vgs.
* The pair gains a few mV at the output's trough at ff, 85 C, and the tail about 10 mV at
* ss, 85 C. A fixed gate at vcm cannot give both full room across process.
xm4a outn ffp tailff vss sg13_lv_nmos w=80u l=0.3u ng=10  ; Gm about 2.2 gm1 to put the zero below crossover
xm4b outp ffn tailff vss sg13_lv_nmos w=80u l=0.3u ng=10

* TAIL
xm5 tailff vtail vss vss sg13_lv_nmos w=240u l=1u ng=60 ; 30x the tail diode in its 4 um fingers, 600 uA
.ends ota_ff
