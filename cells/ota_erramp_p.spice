.subckt ota_erramp_p gpp gpn vrefp vctlp vdd vss
* AVERAGING PAIR AND REFERENCE
* NMOS input, because gpp and gpn sit 0.46 V or more above vss at every corner while a PMOS
* pair's tail would be left in triode. Source resistors as in ota_erramp_n.
xm1a avg gpp s1a vss sg13_lv_nmos w=8u l=4u ng=1      ; 32 um2 each for gate-level error
xm1b avg gpn s1b vss sg13_lv_nmos w=8u l=4u ng=1
xm2a vctlp vrefp s2a vss sg13_lv_nmos w=8u l=4u ng=1
xm2b vctlp vrefp s2b vss sg13_lv_nmos w=8u l=4u ng=1

* DEGENERATION
xr1a s1a vss vss rppd w=0.5u l=240u                     ; 125 kOhm, 1 to 6 uA as gp moves with the corner
xr1b s1b vss vss rppd w=0.5u l=240u
xr2a s2a vss vss rppd w=0.5u l=240u
xr2b s2b vss vss rppd w=0.5u l=240u

* MIRROR LOAD
* The diode has the W/L and length of the controlled sources that vctlp drives.
xm3 avg avg vdd vdd sg13_lv_pmos w=32u l=8u ng=8
xm4 vctlp avg vdd vdd sg13_lv_pmos w=32u l=8u ng=8

* COMPENSATION
xcc vctlp vdd cap_cmim w=82u l=82u                      ; 10 pF, the mirror pole near 3 MHz is inside the loop
.ends ota_erramp_p
