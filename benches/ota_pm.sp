hemcyc ota_pm: loop gain of amp in the networks of every phase, and bias start-up

.param wlo=34059 whi=43690 vcmi=0.45
.include $ROOT/build/benches/word.inc
.include $ROOT/tests/cases/pixel_sf.sp

* supplies, scaled by ctl for the start-up ramp
vctl ctl 0 pwl(0 1 1 1)
bsa sa 0 v=v(ctl)*vdd
rsa sa vdda 0.5
bsd sd 0 v=v(ctl)*vdd
rsd sd vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5
vamp vdda vdda_amp 0

.include $ROOT/benches/levels.inc
iref vdda_amp ibias 5u
xpix vinp vinm vcm pixel_sf

* clock edges at 25 ns and every 50 ns after, low while the ac runs
.param clk_first=25n
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
* W and P come from the same static word, so the drivers follow P and clk and tap1 move no
* switch: they rest low, which spares every run the gates' edge kicks
vclk clk 0 0
vtap1 tap1 0 0
btap2 tap2 0 v=v(tap2_unit)*v(ctl)*vdd

* the column around amp
xbias ibias vcmi vcasn vcasp vbcm vdda_amp vssa bias
xamp xp xm opa oma vcm vbcm ibias vcasn vcasp rs rsb cmo cmi vdda_amp vssa amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd vssa vssd cmp15
vcmpen cmp_en 0 0

* tian probes: differential at the outputs, common mode at the cmfb node
vpp opa outp dc 0 ac 0
ipp 0 outp dc 0 ac 0
vpm oma outm dc 0 ac 0 180
ipm 0 outm dc 0 ac 0 180
vpc cmo cmi dc 0 ac 0
ipc 0 cmi dc 0 ac 0

* x, s and the cmfb node held at their clocked levels through 10 MOhm, far above the loop impedances
* near crossover and far below rshunt; slow servos on the held levels keep the open-loop dc point
* off the rails and stay out of the ac band
vhx hx 0 {vcmi}
vhc hc 0 0.35
bod od 0 v=v(opa)-v(oma)
rod od odl 10meg
cod odl 0 1
boc oc 0 v=(v(opa)+v(oma))/2-v(vcm)
roc oc ocl 10meg
coc ocl 0 1
bhxp hxp 0 v=v(hx)+v(odl)/2
bhxm hxm 0 v=v(hx)-v(odl)/2
bhc hcs 0 v=v(hc)+v(ocl)
rhxp hxp xp 10meg
rhxm hxm xm 10meg
rhsp hx xsw.s_p 10meg
rhsm hx xsw.s_m 10meg
rhc hcs cmi 10meg

* a held capacitor floats on both plates: 10 GOhm from every node gives the operating point a level
* (1 TOhm was too weak for it to converge in PH5 and PH8), still 50 Hz against 300 fF
.option rshunt=1e10

.control
set num_threads=1
rusage time
save v(xp) v(xm) v(cmi) v(opa) v(oma)

* clocked reset, for the levels that the ac runs hold
tran 1n 0.5u
meas tran xlevel avg v(xp) from=0.4u to=0.5u
meas tran cmlevel avg v(cmi) from=0.4u to=0.5u
set xlevel = "$&xlevel"
set cmlevel = "$&cmlevel"
rusage time

set networks = ( ph2 ph3 ph5 ph6 ph8 ph9 phb phc pha )
set wlo = ( 3110 4648 262 33544 34058 5160 4134 4648 3 )
set whi = ( 26282 26282 165 80 1280 23040 26249 26266 43520 )
foreach index 1 2 3 4 5 6 7 8 9
  set network = $networks[$index]
  alterparam wlo = $wlo[$index]
  alterparam whi = $whi[$index]
  reset
  alter vhx dc = $xlevel
  alter vhc dc = $cmlevel
  op
  let ocm = (v(opa)+v(oma))/2
  let shift = 1000*(v(cmi)-v(hc))
  echo "ocm_{$network}_v = $&ocm"
  echo "cmfb_shift_{$network}_mv = $&shift"
  if $index < 9
    alter vpp acmag = 1
    alter vpm acmag = 1
    ac dec 40 1meg 3g
    let vb = (v(outp)-v(outm))/2
    let ib = (i(vpp)-i(vpm))/2
    wrdata loop_dm_{$network}_1.txt vb ib
    alter vpp acmag = 0
    alter vpm acmag = 0
    alter ipp acmag = 1
    alter ipm acmag = 1
    ac dec 40 1meg 3g
    let vb = (v(outp)-v(outm))/2
    let ib = (i(vpp)-i(vpm))/2
    wrdata loop_dm_{$network}_2.txt vb ib
    alter ipp acmag = 0
    alter ipm acmag = 0
  end
  alter vpc acmag = 1
  ac dec 40 1meg 3g
  let vb = v(cmi)
  let ib = i(vpc)
  wrdata loop_cm_{$network}_1.txt vb ib
  alter vpc acmag = 0
  alter ipc acmag = 1
  ac dec 40 1meg 3g
  let vb = v(cmi)
  let ib = i(vpc)
  wrdata loop_cm_{$network}_2.txt vb ib
  alter ipc acmag = 0
end

* start-up: both supplies ramp from 0 V in 1 us with the switch network clocked in reset; a current
* average needs no tighter tolerance than 1e-3, which halves the time of this long run
alterparam wlo = 34059
alterparam whi = 43690
reset
alter @vctl[pwl] = [ 0 0 1u 1 ]
option reltol=1e-3
save i(vamp)
tran 2n 11.05u
meas tran early avg i(vamp) from=3u to=3.05u
meas tran settled avg i(vamp) from=11u to=11.05u
let startup_pct = 100*early/settled
echo "startup_pct = $&startup_pct"
.endc
.end
