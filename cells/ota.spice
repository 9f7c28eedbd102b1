.subckt ota vdd vss inp inn outp outn vcm ibias
xcore inp inn inp inn outp outn xp xn gnp gnn gpp gpn vcm vtail vload vcasc tail vdd vss ota_core
xinputcm xp xn vrefn vrefp vload vcasc tail ibias vbp vdd vss ota_input_cm
xhold xp xn vload vss ota_input_hold
xshift xp xn gnp gnn gpp gpn vctln vctlp ibias vbp vdd vss ota_shift
xerrn gnp gnn vrefn vctln ibias vdd vss ota_erramp_n
xerrp gpp gpn vrefp vctlp vbp vdd vss ota_erramp_p
xcmfb outp outn vcm ibias vdd vss ota_cmfb
xbias ibias inp inn vcm vtail vbp vrefn vrefp vdd vss ota_bias

* WIRE LOADS
xwgnp gnp vss cparasitic c=10f
xwgnn gnn vss cparasitic c=10f
xwgpp gpp vss cparasitic c=10f
xwgpn gpn vss cparasitic c=10f
.ends ota
