.subckt ota_shift xp xn gnp gnn gpp gpn vctln vctlp vbn vbp vdd vss
* LEVEL SHIFTERS
xrnp xp gnp vss rppd w=1u l=52u      ; about 14 kOhm, 25 uA gives 0.35 V of shift range
xrnn xn gnn vss rppd w=1u l=52u
xrpp xp gpp vss rppd w=1u l=52u
xrpn xn gpn vss rppd w=1u l=52u
xcnp gnp xp cap_cmim w=26u l=26u     ; 1 pF, about 9x the output NMOS gate with Miller
xcnn gnn xn cap_cmim w=26u l=26u
xcpp gpp xp cap_cmim w=36u l=36u     ; 2 pF against the larger PMOS gate
xcpn gpn xn cap_cmim w=36u l=36u

* FIXED SOURCES
xm6p gnp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=5     ; 25 uA into each NMOS gate node
xm6n gnn vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xm7p gpp vbn vss vss sg13_lv_nmos w=10u l=1u ng=5     ; 25 uA out of each PMOS gate node
xm7n gpn vbn vss vss sg13_lv_nmos w=10u l=1u ng=5

* CONTROLLED SOURCES
xm8p gnp vctln vss vss sg13_lv_nmos w=2u l=4u ng=1    ; 0 to 50 uA; its Vgs near vdd/2 matches the error amplifier's two sides
xm8n gnn vctln vss vss sg13_lv_nmos w=2u l=4u ng=1
xm9p gpp vctlp vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xm9n gpn vctlp vdd vdd sg13_lv_pmos w=10u l=2u ng=2
.ends ota_shift
