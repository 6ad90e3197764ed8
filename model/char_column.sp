hemcyc char_column: zero-input cycle of the column, then loop crossing and output noise of each hold network
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcmi=0.45 noise=1
.csparam supply={vdd} run_noise={noise}
.include $ROOT/build/benches/char.inc
.include $ROOT/benches/levels.inc
.include $ROOT/tests/cases/pixel_sf.sp

* supplies and a zero input
vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5
iref vdda ibias 5u
xpix vinp vinm vcm pixel_sf vid=0
* the clock, a time reference for the common-mode measurement only
vclk clk 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
.param clk_first=25n
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
btap1 tap1 0 v={vdd}*v(tap1_unit)
btap2 tap2 0 v={vdd}*v(tap2_unit)

* the column around amp
xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias
xamp xp xm opa oma vcm vbcm ibias vcasn vcasp rs rsb cmo cmi vdda vssa amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd vssa vssd cmp15

* differential tian probe, idle in the transient
vpp opa outp dc 0 ac 0
ipp 0 outp dc 0 ac 0
vpm oma outm dc 0 ac 0 180
ipm 0 outm dc 0 ac 0 180
vpc cmo cmi 0

* x, s and the cmfb node held at their clocked levels, with the slow servos of the phase-margin
* bench. Each hold is a 0.1 uS transconductance driven by its error through 10 MOhm and 1 F, so it
* sets the operating point and carries no signal. A plain 10 MOhm would open the loop below 30 kHz
* in the noise run, and a series inductor stopped the transient at its first step at ff_hot.
* The cmfb node starts at vbcm plus the output's common-mode error, the fixed point of the refresh,
* so two idle clocks settle the common mode.
vhx hx 0 dc {vcmi} ac 0
vhc hc 0 0
bod od 0 v=v(opa)-v(oma)
rod od odl 10meg noisy=0
cod odl 0 1
boc oc 0 v=(v(opa)+v(oma))/2-v(vcm)
roc oc ocl 10meg noisy=0
coc ocl 0 1
bhxp ehxp 0 v=v(hx)+v(odl)/2-v(xp)
rhxp ehxp fhxp 10meg noisy=0
chxp fhxp 0 1
ghxp 0 xp fhxp 0 0.1u
bhxm ehxm 0 v=v(hx)-v(odl)/2-v(xm)
rhxm ehxm fhxm 10meg noisy=0
chxm fhxm 0 1
ghxm 0 xm fhxm 0 0.1u
bhsp ehsp 0 v=v(hx)-v(xsw.s_p)
rhsp ehsp fhsp 10meg noisy=0
chsp fhsp 0 1
ghsp 0 xsw.s_p fhsp 0 0.1u
bhsm ehsm 0 v=v(hx)-v(xsw.s_m)
rhsm ehsm fhsm 10meg noisy=0
chsm fhsm 0 1
ghsm 0 xsw.s_m fhsm 0 0.1u
bhc ehc 0 v=v(vbcm)+v(hc)+v(ocl)-v(cmi)
rhc ehc fhc 10meg noisy=0
chc fhc 0 1
ghc 0 cmi fhc 0 0.1u

.option rshunt=1e10

.control
set num_threads=1
rusage time

* idle, ph1 to ph4, ph5 and ph6 with vr = 0, ph7 to phc, each read 1 ns before its end
save v(outp) v(outm) v(xp) v(xm) v(cmi) v(vbcm) v(clk) v(xsw.gn_xr) v(vcm)
tran 1n 675n
wrdata cm.txt v(clk) v(xsw.gn_xr) v(vcm) v(outp) v(outm) v(xp) v(xm)
let vd = v(outp)-v(outm)
let cm = (v(outp)+v(outm))/2
meas tran held_ph2 find vd at=174n
meas tran held_ph3 find vd at=224n
meas tran held_phc find vd at=674n
meas tran cm_ph2 find cm at=174n
meas tran cm_ph3 find cm at=224n
meas tran cm_phc find cm at=674n
meas tran xlevel avg v(xp) from=25n to=75n
meas tran cmlevel avg v(cmi) from=25n to=75n
meas tran vbcmlevel avg v(vbcm) from=25n to=75n
echo "held_ph2_v = $&held_ph2"
echo "held_ph3_v = $&held_ph3"
echo "held_phc_v = $&held_phc"
echo "cm_ph2_v = $&cm_ph2"
echo "cm_ph3_v = $&cm_ph3"
echo "cm_phc_v = $&cm_phc"
echo "xlevel_v = $&xlevel"
echo "cmlevel_v = $&cmlevel"
let cmshift = cmlevel - vbcmlevel
set xlevel = "$&xlevel"
set cmshift = "$&cmshift"
destroy all
delete all
rusage time

* hold networks: static word, clock low, no strobe
set networks = ( ph2 ph3 ph5 ph6 ph8 ph9 phb phc )
set wlo = ( 3110 4648 262 33544 34058 5160 4134 4648 )
set whi = ( 26282 26282 165 80 1280 23040 26249 26266 )
alter @vrfwn[pwl] = [ 0 $&supply ]
alter @vrfpn[pwl] = [ 0 $&supply ]
alter @vcmp_en[pwl] = [ 0 0 ]
alter vhx dc = $xlevel
alter vhc dc = $cmshift
foreach index 1 2 3 4 5 6 7 8
  set network = $networks[$index]
  let low = $wlo[$index]
  let high = $whi[$index]
  let place = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = supply*(1 - floor(low/place) + 2*floor(low/(2*place)))
    alter @vwn{$bit}[pwl] = [ 0 $&level ]
    alter @vpn{$bit}[pwl] = [ 0 $&level ]
    let level = supply*(1 - floor(high/place) + 2*floor(high/(2*place)))
    let upper = $bit + 16
    alter @vwn{$&upper}[pwl] = [ 0 $&level ]
    alter @vpn{$&upper}[pwl] = [ 0 $&level ]
    let place = 2*place
  end

  * loop gain
  save outp outm vpp#branch vpm#branch
  alter vpp acmag = 1
  alter vpm acmag = 1
  ac dec 40 1meg 3g
  let vb = (v(outp)-v(outm))/2
  let ib = (i(vpp)-i(vpm))/2
  wrdata loop_{$network}_1.txt vb ib
  alter vpp acmag = 0
  alter vpm acmag = 0
  alter ipp acmag = 1
  alter ipm acmag = 1
  ac dec 40 1meg 3g
  let vb = (v(outp)-v(outm))/2
  let ib = (i(vpp)-i(vpm))/2
  wrdata loop_{$network}_2.txt vb ib
  alter ipp acmag = 0
  alter ipm acmag = 0
  delete all

  * output noise, where the run's figures use it
  if run_noise > 0.5
    noise v(outp,outm) vhx dec 20 1k 10g
    let total = onoise_total
    echo "noise_{$network}_v = $&total"
  end
  destroy all
  rusage time
end
.endc
.end
