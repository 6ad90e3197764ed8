hemcyc ota_settle: residue settling 25 ns into PHC against a run with PHB and PHC held, over the first decision's residues

* Three back-to-back first cycles after the start-up count: vid = +0.4 V with VR = +Vref (the largest
* PHB step), and +0.105 V and -0.105 V, just past the thresholds, with VR = +Vref and -Vref, where
* PHC's output lies furthest from C2's held residue. In the conversion a cycle takes 12 clocks from
* PH1 at 775 ns, so PHC begins at 1325, 1925 and 2525 ns. In the held run PHB and PHC last three
* clocks each and a cycle 16 clocks, so its PHC ends at 1575, 2375 and 3175 ns. The conversion's P
* lines move p_move after each edge, which a run may set to an end of the timing requirement.
.param vcmi=0.45 held=0
.param vid0=0.4 vid1=0.105 vid2=-0.105
.csparam vid0={vid0} vid1={vid1} vid2={vid2}
.param ph1_first=775n span={held ? 800n : 600n}
.include $ROOT/build/benches/settle.inc
.include $ROOT/benches/levels.inc

vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5
iref vdda ibias 5u

* pixel model, its level stepped two clocks before each cycle's PH1
.param step1={ph1_first+span-100n} step2={ph1_first+2*span-100n}
bpix_p src_p 0 v=v(vcm)+(time < {step1} ? {vid0} : (time < {step2} ? {vid1} : {vid2}))/2
bpix_m src_m 0 v=v(vcm)-(time < {step1} ? {vid0} : (time < {step2} ? {vid1} : {vid2}))/2
rsf_p src_p vinp 10k
rsf_m src_m vinm 10k
ccol_p vinp 0 1p
ccol_m vinm 0 1p

vck ck 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rck ck clk 50
.param clk_first=25n
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
btap1 tap1 0 v={vdd}*v(tap1_unit)
btap2 tap2 0 v={vdd}*v(tap2_unit)

xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb vcmfb vcmfb vdda vssa amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd vssa vssd cmp15

.option rshunt=1e12
.control
set num_threads=1
rusage time

* conversion
save v(clk) v(xsw.gn_xr) v(vcm) v(outp) v(outm) v(xp) v(xm)
tran 1n 2.58u
wrdata cm.txt v(clk) v(xsw.gn_xr) v(vcm) v(outp) v(outm) v(xp) v(xm)
let vd = v(outp)-v(outm)
let phb_end = vector(3)
let phc_early = vector(3)
let phc_late = vector(3)
let k = 0
while k < 3
  let at = 1324n + 600n*k
  meas tran value find vd at=$&at
  let phb_end[k] = value
  let at = 1349.9n + 600n*k
  meas tran value find vd at=$&at
  let phc_early[k] = value
  let at = 1374n + 600n*k
  meas tran value find vd at=$&at
  let phc_late[k] = value
  let k = k + 1
end

* PHB and PHC held three clocks each
alterparam held=1
reset
save v(outp) v(outm)
tran 1n 3.18u
let vd = v(outp)-v(outm)
let phb_held = vector(3)
let phc_held = vector(3)
let k = 0
while k < 3
  let at = 1424n + 800n*k
  meas tran value find vd at=$&at
  let phb_held[k] = value
  let at = 1574n + 800n*k
  meas tran value find vd at=$&at
  let phc_held[k] = value
  let k = k + 1
end

* each cycle's figures, the threshold cases also under their own name
let vid = vector(3)
let vid[0] = vid0
let vid[1] = vid1
let vid[2] = vid2
let k = 0
while k < 3
  let vid_v = vid[k]
  let residue_mv = 1000*phc_held[k]
  let err_mv = 1000*abs(tran1.phc_early[k] - phc_held[k])
  let phb_err_mv = 1000*abs(tran1.phb_end[k] - phb_held[k])
  let late_err_mv = 1000*abs(tran1.phc_late[k] - phc_held[k])
  echo "vid_v = $&vid_v"
  echo "residue_mv = $&residue_mv"
  echo "err_mv = $&err_mv"
  echo "phb_err_mv = $&phb_err_mv"
  echo "late_err_mv = $&late_err_mv"
  if k > 0
    echo "threshold_err_mv = $&err_mv"
  end
  let k = k + 1
end
rusage time
.endc
.end
