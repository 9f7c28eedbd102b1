.subckt trim_bank vg out trim3 trim2 trim1 trim0 vdd vss

* FIXED CAPACITOR
xcfix0 vg out cap_cmim w=54.23u l=54.23u $ 4.42 pF, Cfix in two halves because one cmim is limited to 8 pF
xcfix1 vg out cap_cmim w=54.23u l=54.23u

* BIT 0
xinvn0 trimb0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ scaled with the bit, so the PMOS gate stays an AC ground at 50 MHz
xinvp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsn0 vg trim0 top0 vss sg13_lv_nmos w=27u l=0.3u ng=10 $ 0.3 um, shorter NMOS barely conducts at Vgs 0.48 V cold (reverse short-channel Vth)
xsp0 vg trimb0 top0 vdd sg13_lv_pmos w=27u l=0.15u ng=10 $ lowest Ron x C at Vsg 0.6 V, same conductance as the NMOS so 0.6 V is the weakest point
xhn0 out trimb0 top0 vss sg13_lv_nmos w=1u l=0.3u ng=1 $ shunt only defines the top plate, its resistance is not in the signal path
xhp0 out trim0 top0 vdd sg13_lv_pmos w=1u l=0.15u ng=1
xc0_0 top0 out cap_cmim w=17.89u l=17.89u $ 0.483 pF unit, 1.5 fF/um2 and 40 aF/um edge

* BIT 1
xinvn1 trimb1 trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinvp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsn1 vg trim1 top1 vss sg13_lv_nmos w=54u l=0.3u ng=20 $ twice bit 0 for the same Ron x C
xsp1 vg trimb1 top1 vdd sg13_lv_pmos w=54u l=0.15u ng=20
xhn1 out trimb1 top1 vss sg13_lv_nmos w=1u l=0.3u ng=1
xhp1 out trim1 top1 vdd sg13_lv_pmos w=1u l=0.15u ng=1
xc1_0 top1 out cap_cmim w=17.89u l=17.89u
xc1_1 top1 out cap_cmim w=17.89u l=17.89u

* BIT 2
xinvn2 trimb2 trim2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xinvp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsn2 vg trim2 top2 vss sg13_lv_nmos w=108u l=0.3u ng=40
xsp2 vg trimb2 top2 vdd sg13_lv_pmos w=108u l=0.15u ng=40
xhn2 out trimb2 top2 vss sg13_lv_nmos w=1u l=0.3u ng=1
xhp2 out trim2 top2 vdd sg13_lv_pmos w=1u l=0.15u ng=1
xc2_0 top2 out cap_cmim w=17.89u l=17.89u
xc2_1 top2 out cap_cmim w=17.89u l=17.89u
xc2_2 top2 out cap_cmim w=17.89u l=17.89u
xc2_3 top2 out cap_cmim w=17.89u l=17.89u

* BIT 3
xinvn3 trimb3 trim3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xinvp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xsn3 vg trim3 top3 vss sg13_lv_nmos w=216u l=0.3u ng=80
xsp3 vg trimb3 top3 vdd sg13_lv_pmos w=216u l=0.15u ng=80
xhn3 out trimb3 top3 vss sg13_lv_nmos w=1u l=0.3u ng=1
xhp3 out trim3 top3 vdd sg13_lv_pmos w=1u l=0.15u ng=1
xc3_0 top3 out cap_cmim w=17.89u l=17.89u
xc3_1 top3 out cap_cmim w=17.89u l=17.89u
xc3_2 top3 out cap_cmim w=17.89u l=17.89u
xc3_3 top3 out cap_cmim w=17.89u l=17.89u
xc3_4 top3 out cap_cmim w=17.89u l=17.89u
xc3_5 top3 out cap_cmim w=17.89u l=17.89u
xc3_6 top3 out cap_cmim w=17.89u l=17.89u
xc3_7 top3 out cap_cmim w=17.89u l=17.89u

.ends trim_bank
