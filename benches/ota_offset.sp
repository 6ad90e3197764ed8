hemcyc ota_offset: input offset of amp after a clocked reset, one mismatch sample

* PH1 samples a zero input and PH2 puts C1 in feedback with Cc to vcmi, so the output holds the
* offset times the noise gain (C1 + Cc + Cx) / C1, about 2.2 with the amp's differential input
* capacitance and C1's summing node in Cx
.param vcmi=0.45
.include $ROOT/build/benches/offset.inc
.include $ROOT/benches/levels.inc
.include $ROOT/tests/cases/pixel_sf.sp

vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5
iref vdda ibias 5u
xpix vinp vinm vcm pixel_sf vid=0
.param clk_first=25n
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
bclk clk 0 v={vdd}*v(clk_unit)
btap1 tap1 0 v={vdd}*v(tap1_unit)
btap2 tap2 0 v={vdd}*v(tap2_unit)

xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb vcmfb vcmfb vdda vssa amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd vssa vssd cmp15

* cmfb node at the refresh's fixed point
* The operating point falls in a reset phase, where vcmfb meets only capacitors, so rshunt would set
* it and the one refresh before PH2 would halve its error only once. A slow servo holds it at vbcm
* plus the output's common-mode error, as in the column's characterisation, and its 10 MOhm and 1 F
* carry the operating point's current unchanged through the transient.
boc oc 0 v=(v(outp)+v(outm))/2-v(vcm)
roc oc ocl 10meg
coc ocl 0 1
bhc ehc 0 v=v(vbcm)+v(ocl)-v(vcmfb)
rhc ehc fhc 10meg
chc fhc 0 1
ghc 0 vcmfb fhc 0 0.1u

* PH2 begins at 125 ns and is held for two clocks
.option rshunt=1e12
.control
set num_threads=1
save v(outp) v(outm)
tran 1n 225n
let vd = v(outp)-v(outm)
meas tran held find vd at=224n
let vos_mv = 1000*held/2.2
echo "vos_mv = $&vos_mv"
.endc
.end
