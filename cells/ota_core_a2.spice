.subckt ota_core_a2 inp inn ffp ffn outp outn xp xn gnp gnn gpp gpn vcm vtail vload vcasc tail vdd vss
xinput inp inn xp xn vcm vtail vload vcasc tail vdd vss ota_input_a2
xff ffp ffn outp outn vtail vss ota_ff
xoutput outp outn gnp gnn gpp gpn vdd vss ota_output
.ends ota_core_a2
