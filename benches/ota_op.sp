hemcyc ota_op: Vds - Vdsat of every amp and bias device in the PH3 hold network

.param wlo=34059 whi=43690 vcmi=0.45
.include $ROOT/build/benches/word.inc
.include $ROOT/benches/levels.inc
.include $ROOT/tests/cases/pixel_sf.sp

* supplies
vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5
iref vdda ibias 5u
xpix vinp vinm vcm pixel_sf
.param clk_first=25n
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
* W and P come from the same static word, so clk and tap1 move no switch and rest low
vclk clk 0 0
vtap1 tap1 0 0
btap2 tap2 0 v={vdd}*v(tap2_unit)

* the column around amp
xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb vcmfb vcmfb vdda vssa amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd vssa vssd cmp15
vcmpen cmp_en 0 0

* holds and servos as in ota_pm: X, S and the cmfb node sit at their clocked levels through 10 MOhm,
* and the servos keep the open-loop operating point off the rails
vhx hx 0 {vcmi}
vhc hc 0 0.35
bod od 0 v=v(outp)-v(outm)
rod od odl 10meg
cod odl 0 1
boc oc 0 v=(v(outp)+v(outm))/2-v(vcm)
roc oc ocl 10meg
coc ocl 0 1
bhxp hxp 0 v=v(hx)+v(odl)/2
bhxm hxm 0 v=v(hx)-v(odl)/2
bhc hcs 0 v=v(hc)+v(ocl)
rhxp hxp xp 10meg
rhxm hxm xm 10meg
rhsp hx xsw.s_p 10meg
rhsm hx xsw.s_m 10meg
rhc hcs vcmfb 10meg

* held capacitors float on both plates; 10 GOhm lets the operating point of the hold network converge
.option rshunt=1e10

.control
set num_threads=1
save v(xp) v(vcmfb) v(outp) v(outm)

* clocked reset, for the held levels
tran 1n 0.5u
meas tran xlevel avg v(xp) from=0.4u to=0.5u
meas tran cmlevel avg v(vcmfb) from=0.4u to=0.5u
set xlevel = "$&xlevel"
set cmlevel = "$&cmlevel"

* PH3 network
alterparam wlo = 4648
alterparam whi = 26282
reset
alter vhx dc = $xlevel
alter vhc dc = $cmlevel
op
let ocm = (v(outp)+v(outm))/2
echo "op_ocm_v = $&ocm"

* every device but the switches; the cmfb cell holds switches only, and its sinks are xmcmp and
* xmcmm of the ota. A name that is not found stops the run, so a renamed device cannot drop out.
let least = 1e9
set limiting = none
foreach kind 1 2
  if $kind = 1
    set model = nsg13_lv_pmos
    set devices = ( xamp.xota.xmfa xamp.xota.xmba xamp.xota.xmfb xamp.xota.xmbb xamp.xota.xm1 xamp.xota.xm2
+ xamp.xota.xmu1 xamp.xota.xmu2 xamp.xota.xmop xamp.xota.xmcp xamp.xota.xmom xamp.xota.xmcm
+ xbias.xip2 xbias.xip1 xbias.xmp1 xbias.xrfol xbias.xrfb xbias.xrin xbias.xru xbias.xrop xbias.xrcp )
  else
    set model = nsg13_lv_nmos
    set devices = ( xamp.xota.xmsa xamp.xota.xmsb xamp.xota.xmd1 xamp.xota.xmd2 xamp.xota.xmt1 xamp.xota.xmt2
+ xamp.xota.xmnp xamp.xota.xmsp xamp.xota.xmcmp xamp.xota.xmnm xamp.xota.xmsm xamp.xota.xmcmm
+ xbias.xmref xbias.xmn2 xbias.xmn1 xbias.xmn3 xbias.xrsnk xbias.xrd xbias.xrt xbias.xrcn xbias.xrs xbias.xrcm )
  end
  foreach device $devices
    let vds = -1
    let vdsat = -1
    let vds = abs(@n.{$device}.{$model}[vds])
    let vdsat = abs(@n.{$device}.{$model}[vdss])
    if vds < 0 or vdsat < 0
      echo "Error: no operating point for $device ($model)"
      quit 1
    end
    let vds_mv = floor(10000*vds + 0.5)/10
    let vdsat_mv = floor(10000*vdsat + 0.5)/10
    let margin_mv = vds_mv - vdsat_mv
    echo "$device vds $&vds_mv mV, vdsat $&vdsat_mv mV, margin $&margin_mv mV"
    if margin_mv < least
      let least = margin_mv
      set limiting = $device
    end
  end
end
echo "op_margin_mv = $&least"
echo "op_margin_device: $limiting"
.endc
.end
