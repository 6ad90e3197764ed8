.subckt adc_core vinp vinm vcm vcmi vrefp vrefm ibias vcasn vcasp vbcm clk tap1 tap2 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn cmp_en h l vdda vddd vssa vssd
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb vcmfb vcmfb vdda vssa amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd vssa vssd cmp15
* the lines of clk, tap1 and tap2 through the column, which the array's edge drives
cw_clk clk vssd 10f
cw_tap1 tap1 vssd 10f
cw_tap2 tap2 vssd 10f
.ends
