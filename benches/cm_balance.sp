hemcyc cm_balance: gate voltage that the cm sinks need at rest against the replica's vbcm

.param vcmi=0.45
.include $ROOT/benches/levels.inc

vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
rssa vssa 0 0.5
iref vdda ibias 5u

* x at vcmi, both outputs held at vcm, cmfb gate swept
vxp xp 0 {vcmi}
vxm xm 0 {vcmi}
voutp outp vcm 0
voutm outm vcm 0
vgate gate 0 0.35
vrs rs 0 0
vrsb rsb 0 {vdd}

xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb cmfbo gate vdda vssa amp

.control
set num_threads=1
save v(vbcm) i(voutp) i(voutm)
op
let reference = v(vbcm)
set reference = "$&reference"
dc vgate 0.15 0.6 0.5m
let iout = i(voutp)+i(voutm)
meas dc need find v-sweep when iout=0
let gap_mv = 1000*(need - $reference)
echo "vbcm_v = $reference"
echo "cm_gap_mv = $&gap_mv"
.endc
.end
