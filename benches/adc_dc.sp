hemcyc adc_dc: one conversion of a dc input through the pixel model, controller in d_cosim

* run by model/model_run.py dc, which reads code.txt, cm.txt and level.txt and converts the same
* input on the real-number model

.param vid=0 vcmi=0.45
.include $ROOT/tests/cases/pixel_sf.sp
.include $ROOT/rtl/hemcyc_ctrl.sp
.include $ROOT/circuit/adc_core.sp

* supplies
vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5

* bench levels behind their source resistance
vcm0 vcm0 0 0.6
rcm vcm0 vcm 50
vcmi0 vcmi0 0 {vcmi}
rcmi vcmi0 vcmi 50
vrp0 vrp0 0 0.8
rrp vrp0 vrefp 50
vrm0 vrm0 0 0.4
rrm vrm0 vrefm 50
iref vdda ibias 5u
xpix vinp vinm vcm pixel_sf vid={vid}

* clock and controls: reset over two rising edges, then the start-up count of 16 clocks, with the
* start given inside the count; PH1 begins at 900 ns and valid at 5.1 us
vck ck 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rck ck clk 50
.param clk_first=0
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
btap1 tap1 0 v={vdd}*v(tap1_unit)
btap2 tap2 0 v={vdd}*v(tap2_unit)
vrst rst0 0 pwl(0 0 90n 0 90.2n {vdd})
rrst rst0 rst_n 50
vstart start0 0 pwl(0 0 510n 0 510.2n {vdd} 560n {vdd} 560.2n 0)
rstart start0 start 50
vcal cal_req 0 0

xctrl clk rst_n start cal_req h l tap1 tap2 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rf cmp_en code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid busy vddd 0 hemcyc_ctrl vdd={vdd}
* bias cell, one at the array's edge for every column
xbias ibias vcmi vcasn vcasp vbcm vdda 0 bias
xcore vinp vinm vcm vcmi vrefp vrefm ibias vcasn vcasp vbcm tap2 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rf cmp_en h l vdda vddd 0 adc_core

.control
set num_threads=1
save v(valid) v(busy) v(sw6) v(sw7) code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 i(vdda)
+ v(clk) v(sw0) v(vcm) v(xcore.outp) v(xcore.outm) v(xcore.xp) v(xcore.xm)
* the controller drives no switch before its first clock edge, so there is no operating point
* to find: the run starts from empty nodes and the reset and the count settle the bias and cmfb
tran 1n 5.16u uic
rusage all
meas tran tbusy when v(busy)=0.6 rise=1
meas tran tvalid when v(valid)=0.6 rise=1
meas tran iavdd avg i(vdda) from=$&tbusy to=$&tvalid
let iavdd_ua = -1e6*iavdd
echo "iavdd_ua = $&iavdd_ua"

* output common mode at the end of the first PH2, after the count's refreshes
let t_ph2_end = tbusy + 99n
let out_cm = (v(xcore.outp) + v(xcore.outm))/2 - v(vcm)
meas tran cm_ph2 find out_cm at=$&t_ph2_end
let cm_ph2_mv = 1000*cm_ph2
echo "cm_ph2_mv = $&cm_ph2_mv"

wrdata cm.txt v(clk) v(sw0) v(vcm) v(xcore.outp) v(xcore.outm) v(xcore.xp) v(xcore.xm)
wrdata level.txt v(clk) v(busy) v(sw6) v(sw7) v(xcore.outp) v(xcore.outm)
linearize v(valid) code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
wrdata code.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
