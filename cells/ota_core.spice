.subckt ota_core inp inn ffp ffn outp outn xp xn gnp gnn gpp gpn vcm vtail vload vcasc tail vdd vss
xinput inp inn xp xn vcm vtail vload vcasc tail vdd vss ota_input
xff ffp ffn outp outn vtail vss ota_ff
xoutput outp outn gnp gnn gpp gpn vdd vss ota_output

* WIRE LOADS
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
xwop outp vss cparasitic c=40f
xwon outn vss cparasitic c=40f
xwip inp vss cparasitic c=20f
xwin inn vss cparasitic c=20f
.ends ota_core
