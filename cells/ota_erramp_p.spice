.subckt ota_erramp_p gpp gpn vrefp vctlp vbp vdd vss
* AVERAGING PAIR AND REFERENCE
xm1a avg gpp tail vdd sg13_lv_pmos w=8u l=4u ng=1     ; 32 um2 each for gate-level error
xm1b avg gpn tail vdd sg13_lv_pmos w=8u l=4u ng=1
xm2 vctlp vrefp tail vdd sg13_lv_pmos w=8u l=4u ng=1
xm2b vctlp vrefp tail vdd sg13_lv_pmos w=8u l=4u ng=1

* MIRROR LOAD
xm3 avg avg vss vss sg13_lv_nmos w=2u l=4u ng=1
xm4 vctlp avg vss vss sg13_lv_nmos w=2u l=4u ng=1

* TAIL
xm5 tail vbp vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1     ; 2 uA, low gm for a slow loop, enough slew to start

* COMPENSATION
xcc vctlp vdd cap_cmim w=115u l=115u                    ; 20 pF, crossover about ten times below the NMOS loop
.ends ota_erramp_p
