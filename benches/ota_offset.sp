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
iref vdda ibias 5u
xpix vinp vinm vcm pixel_sf vid=0
.param clk_first=25n
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
btap2 tap2 0 v={vdd}*v(tap2_unit)

xbias ibias vcmi vcasn vcasp vbcm vdda 0 bias
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb vcmfb vcmfb vdda 0 amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rf rs rsb vdda vddd 0 swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd 0 cmp15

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
