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
iref vdda ibias 5u
xpix vinp vinm vcm pixel_sf
.param clk_first=25n
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
btap2 tap2 0 v={vdd}*v(tap2_unit)

* the column around amp
xbias ibias vcmi vcasn vcasp vbcm vdda 0 bias
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb vcmfb vcmfb vdda 0 amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rf rs rsb vdda vddd 0 swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd 0 cmp15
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
