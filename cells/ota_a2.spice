.subckt ota_a2 vdd vss inp inn outp outn vcm ibias
xcore inp inn inp inn outp outn xp xn gnp gnn gpp gpn vcm vtail vload vcasc tail vdd vss ota_core_a2
xinputcm xp xn vload vcasc tail vbn vbp vdd vss ota_input_cm
xhold xp xn vload vss ota_input_hold
xshift xp xn gnp gnn gpp gpn vctln vctlp vbp vdd vss ota_shift
xerrn gnp gnn vrefn vctln vdd vss ota_erramp_n
xerrp gpp gpn vrefp vctlp vdd vss ota_erramp_p
xcmfb outp outn vcm vbn vdd vss ota_cmfb
xbias ibias inp inn vcm vtail vbp vbn vrefn vrefp rdn rdp rdb vdd vss ota_bias
xrefn rdn vcm vrefn ibias vdd vss ota_refamp
xrefp rdp vcm vrefp ibias vdd vss ota_refamp
xrefb rdb vcm vbp ibias vdd vss ota_refamp

* WIRE LOADS
xwgnp gnp vss cparasitic c=10f
xwgnn gnn vss cparasitic c=10f
xwgpp gpp vss cparasitic c=10f
xwgpn gpn vss cparasitic c=10f
.ends ota_a2
