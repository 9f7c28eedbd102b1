.subckt ota_erramp_n gnp gnn vrefn vctln vbn vdd vss
* AVERAGING PAIR AND REFERENCE
xm1a avg gnp tail vss sg13_lv_nmos w=8u l=4u ng=1     ; 32 um2 each for gate-level error
xm1b avg gnn tail vss sg13_lv_nmos w=8u l=4u ng=1
xm2 vctln vrefn tail vss sg13_lv_nmos w=8u l=4u ng=1  ; as the pair, so the two sides match at balance
xm2b vctln vrefn tail vss sg13_lv_nmos w=8u l=4u ng=1

* MIRROR LOAD
xm3 avg avg vdd vdd sg13_lv_pmos w=4u l=4u ng=1
xm4 vctln avg vdd vdd sg13_lv_pmos w=4u l=4u ng=1

* TAIL
xm5 tail vbn vss vss sg13_lv_nmos w=1u l=1u ng=1       ; 2.5 uA, low gm for a slow loop

* COMPENSATION
xcc vctln vss cap_cmim w=89u l=89u                      ; 12 pF, crossover near 0.7 MHz
* The loop must stay well below the 1 MHz beat of the two-tone test, because a gate level that
* follows the envelope moves the output current and adds IM3 at f0.
.ends ota_erramp_n
