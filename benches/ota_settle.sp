hemcyc ota_settle: residue settling in PHC after a clocked reset, largest residue step

* vid = 0.4 V gives Vres = Vref, VR = +Vref, and a PHC residue of Vref, the largest step
.param vcmi=0.45
.include $ROOT/build/benches/settle.inc
.include $ROOT/benches/levels.inc
.include $ROOT/tests/cases/pixel_sf.sp

vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
iref vdda ibias 5u
xpix vinp vinm vcm pixel_sf vid=0.4
vck ck 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rck ck clk 50

xbias ibias vcmi vcasn vcasp vbcm vdda 0 bias
xamp xp xm outp outm vcm vbcm ibias vcasn vcasp rs rsb vcmfb vcmfb vdda 0 amp
xsw xp xm outp outm vinp vinm vcm vcmi vrefp vrefm clk tap1 tap2 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rf rs rsb vdda vddd 0 swnet
xcmp outp outm vrefp vrefm cmp_en tap2 h l vdda vddd 0 cmp15

* PHC begins at 825 ns and is held for eight clocks; the strobe of its first clock falls at 850 ns
.option rshunt=1e12
.control
set num_threads=1
save v(outp) v(outm)
tran 1n 1.225u
let vd = v(outp)-v(outm)
meas tran early find vd at=849.9n
meas tran late find vd at=1224n
let err_mv = 1000*abs(early - late)
let residue_mv = 1000*late
echo "residue_mv = $&residue_mv"
echo "err_mv = $&err_mv"
.endc
.end
