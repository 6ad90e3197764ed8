hemcyc amp_gain: open-loop differential gain of amp at rest and at +-0.4 V differential output

.param vcmi=0.45 vt=0
.include $ROOT/benches/levels.inc
.include $ROOT/circuit/bias.sp

* supplies and bias
vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
rssa vssa 0 0.5
iref vdda ibias 5u
xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias

* amp in a hold phase with the refresh switches open, 700 fF on each output
vrs rs 0 0
vrsb rsb 0 {vdd}
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb cmfbo cmfbi vdda vssa amp
cloadp outp 0 700f
cloadm outm 0 700f

* servos for the operating point only: the differential one sets the output to vt, the
* common-mode one stands in for the cmfb refresh; both are open above a millihertz
bod od 0 v=v(outp)-v(outm)-vt
rod od odl 10meg
cod odl 0 1
boc oc 0 v=(v(outp)+v(outm))/2-v(vcm)
roc oc ocl 10meg
coc ocl 0 1
vac ac 0 dc 0 ac 1
bxp xps 0 v=v(vcmi)+v(odl)/2+v(ac)/2
bxm xms 0 v=v(vcmi)-v(odl)/2-v(ac)/2
rxp xps xp 1k
rxm xms xm 1k
bcm cms 0 v=0.35+0.3*tanh(300*v(ocl))
rcmfb cms cmfbi 10k

* the sense plates float in a hold phase
.option rshunt=1e10
.nodeset v(outp)=0.6 v(outm)=0.6 v(cmfbi)=0.35

.control
set num_threads=1
let least = 1e9
foreach target -0.4 0 0.4
  alterparam vt = $target
  reset
  op
  let vod = v(outp)-v(outm)
  let ocm = (v(outp)+v(outm))/2
  echo "at vt $target: vod $&vod V, output cm $&ocm V"
  ac lin 1 100 100
  let gain = abs(v(outp)-v(outm))
  let gain_db = 20*log10(gain)
  echo "gain at $target V: $&gain_db dB"
  if gain_db < least
    let least = gain_db
  end
end
echo "a0_db = $&least"
.endc
.end
