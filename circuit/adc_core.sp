.subckt adc_core vinp vinm vcm vcmi vrefp vrefm ibias vcasn vcasp vbcm tap2 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rf cmp_en h l vdda vddd vss
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb vcmfb vcmfb vdda vss amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rf rs rsb vdda vddd vss swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd vss cmp15
* tap2's line through the column, which the array's edge drives
cw_tap2 tap2 vss 10f
.ends
