hemcyc char_gain: open-loop differential gain of amp against its differential output
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcmi=0.45
.include $ROOT/benches/levels.inc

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

* operating-point servos of the gain bench, open above a millihertz
vtarget target 0 0
bod od 0 v=v(outp)-v(outm)-v(target)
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

.option rshunt=1e10
.nodeset v(outp)=0.6 v(outm)=0.6 v(cmfbi)=0.35

.control
set num_threads=1
rusage time
save outp outm target

* output at each target, the sweep continuing from one target to the next
set targets = ( -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 )
dc vtarget -0.6 0.6 0.1
let vod = v(outp)-v(outm)
let swept = v(target)
let index = 0
foreach target $targets
  let point = vod[index]
  let level = swept[index]
  let index = index + 1
  echo "target_$&index = $&level"
  echo "vod_$&index = $&point"
end
destroy all

* gain at 100 Hz
let index = 0
foreach target $targets
  let index = index + 1
  alter vtarget dc = $target
  ac lin 1 100 100
  let gain = abs(v(outp)-v(outm))
  echo "gain_$&index = $&gain"
  destroy all
end
rusage time
.endc
.end
