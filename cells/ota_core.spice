.subckt ota_core inp inn outp outn xp xn gnp gnn gpp gpn vcm vtail vdd vss
xinput inp inn xp xn vcm vtail vdd vss ota_input
xff inp inn outp outn vtail vss ota_ff
xoutput outp outn gnp gnn gpp gpn vdd vss ota_output
.ends ota_core
