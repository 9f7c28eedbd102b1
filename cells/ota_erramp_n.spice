.subckt ota_erramp_n gnp gnn vrefn vctln vdd vss
* AVERAGING PAIR AND REFERENCE
* Each device has its own source resistor to vss, so the averaging side reads the true mean of
* gnp and gnn at full swing. A common source would read it high by about v^2/(2 n Vt), several
* mV, and move the gate levels at the beat of two close tones.
xm1a avg gnp s1a vss sg13_lv_nmos w=8u l=4u ng=1      ; 32 um2 each for gate-level error
xm1b avg gnn s1b vss sg13_lv_nmos w=8u l=4u ng=1
xm2a vctln vrefn s2a vss sg13_lv_nmos w=8u l=4u ng=1
xm2b vctln vrefn s2b vss sg13_lv_nmos w=8u l=4u ng=1

* DEGENERATION
xr1a s1a vss vss rppd w=0.5u l=240u                     ; 125 kOhm, about 2 uA with gm R near 5
xr1b s1b vss vss rppd w=0.5u l=240u
xr2a s2a vss vss rppd w=0.5u l=240u
xr2b s2b vss vss rppd w=0.5u l=240u

* MIRROR LOAD
* The diode has the W/L and length of the controlled sources that vctln drives.
xm3 avg avg vdd vdd sg13_lv_pmos w=32u l=8u ng=8
xm4 vctln avg vdd vdd sg13_lv_pmos w=32u l=8u ng=8

* COMPENSATION
xcc vctln vdd cap_cmim w=63u l=63u                      ; 6 pF, the mirror pole near 3 MHz is inside the loop
.ends ota_erramp_n
