.subckt ota_cmfb outp outn vcm vbn vdd vss
* SENSE
xrp outp cms vss rppd w=0.5u l=75u                     ; about 40 kOhm each, light load on the outputs
xrn outn cms vss rppd w=0.5u l=75u
xcp outp cms cap_cmim w=8u l=8u
xcn outn cms cap_cmim w=8u l=8u

* AMPLIFIER
xm1 d1 cms tail vss sg13_lv_nmos w=1u l=4u ng=1          ; low gm sets the loop crossover near 4 MHz
xm2 vcmfb vcm tail vss sg13_lv_nmos w=1u l=4u ng=1
xm3 d1 d1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xm4 vcmfb d1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xm5 tail vbn vss vss sg13_lv_nmos w=2u l=1u ng=1       ; 5 uA
xcc vcmfb vdd cap_cmim w=26u l=26u                      ; 1 pF, the loop's dominant pole

* OUTPUT-NODE SOURCES
xm6p outp vcmfb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12  ; 300 uA, carries the feedforward current
xm6n outn vcmfb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12
.ends ota_cmfb
