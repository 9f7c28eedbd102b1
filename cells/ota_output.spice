.subckt ota_output outp outn gnp gnn gpp gpn vdd vss
* CLASS-AB PAIR
xmnp outp gnp vss vss sg13_lv_nmos w=24u l=0.13u ng=12  ; the size of its replica, 240 uA at about 130 mV overdrive
xmnn outn gnn vss vss sg13_lv_nmos w=24u l=0.13u ng=12
xmpp outp gpp vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16  ; twice its replica, 240 uA
xmpn outn gpn vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16
.ends ota_output
