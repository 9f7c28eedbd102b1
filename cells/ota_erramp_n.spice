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
xm5 tail vbn vss vss sg13_lv_nmos w=2u l=1u ng=1       ; 5 uA

* COMPENSATION
xcc vctln vss cap_cmim w=40u l=40u                      ; 2.4 pF, dominant pole of the NMOS gate loop
.ends ota_erramp_n
