hemcyc ota_settle: residue settling in PHC against a run with PHB and PHC held, largest residue step

* vid = 0.4 V gives Vres = Vref, VR = +Vref, and PHB and PHC residues of Vref, the largest steps.
* The conversion's PHB begins at 1325 ns and its PHC at 1375 ns. The held run's PHB lasts from
* 1325 to 1625 ns and its PHC to 1925 ns, so Cc's stored error is complete in the reference.
.param vcmi=0.45 held=0 strobe=1
.include $ROOT/build/benches/settle.inc
.include $ROOT/benches/levels.inc
.include $ROOT/tests/cases/pixel_sf.sp

vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5
iref vdda ibias 5u
xpix vinp vinm vcm pixel_sf vid=0.4
vck ck 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rck ck clk 50
.param clk_first=25n
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
btap1 tap1 0 v={vdd}*v(tap1_unit)
btap2 tap2 0 v={vdd}*v(tap2_unit)

* strobe=0 keeps the comparator off
bstrobe cmp_gate 0 v={strobe}*v(cmp_en)

xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb vcmfb vcmfb vdda vssa amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd swnet
xcmp outp outm vrefp vrefm cmp_gate tap2 h l vdda vddd vssa vssd cmp15

.option rshunt=1e12
.control
set num_threads=1
rusage time

* conversion with the strobe
save v(clk) v(xsw.gn_xr) v(vcm) v(outp) v(outm) v(xp) v(xm)
tran 1n 1.43u
wrdata cm.txt v(clk) v(xsw.gn_xr) v(vcm) v(outp) v(outm) v(xp) v(xm)
let vd = v(outp)-v(outm)
meas tran phb_end find vd at=1374n
meas tran phc_early find vd at=1399.9n
meas tran phc_late find vd at=1424n
set phb_end = "$&phb_end"
set phc_early = "$&phc_early"
set phc_late = "$&phc_late"
destroy all

* same conversion without the strobe
alterparam strobe=0
reset
save v(outp) v(outm)
tran 1n 1.43u
let vd = v(outp)-v(outm)
meas tran quiet_late find vd at=1424n
set quiet_late = "$&quiet_late"
destroy all

* PHB and PHC held six clocks each
alterparam strobe=1
alterparam held=1
reset
save v(outp) v(outm)
tran 1n 1.93u
let vd = v(outp)-v(outm)
meas tran phb_held find vd at=1624n
meas tran phc_held find vd at=1924n

let residue_mv = 1000*phc_held
let err_mv = 1000*abs($phc_early - phc_held)
let phb_err_mv = 1000*abs($phb_end - phb_held)
let kick_mv = 1000*abs($phc_late - $quiet_late)
let late_err_mv = 1000*abs($phc_late - phc_held)
echo "residue_mv = $&residue_mv"
echo "err_mv = $&err_mv"
echo "phb_err_mv = $&phb_err_mv"
echo "kick_mv = $&kick_mv"
echo "late_err_mv = $&late_err_mv"
rusage time
.endc
.end
