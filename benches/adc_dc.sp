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
rssa vssa 0 0.5
rssd vssd 0 0.5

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

xctrl clk rst_n start cal_req h l tap2 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13
+ wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1
+ pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22
+ pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn cmp_en code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 valid busy vddd vssd hemcyc_ctrl vdd={vdd}
* bias cell, one at the array's edge for every column
xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias
xcore vinp vinm vcm vcmi vrefp vrefm ibias vcasn vcasp vbcm clk tap1 tap2 wn0 wn1 wn2 wn3 wn4 wn5
+ wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25
+ wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14
+ pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn
+ cmp_en h l vdda vddd vssa vssd adc_core

.control
set num_threads=1
save v(valid) v(busy) code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 v(clk) v(vcm)
+ v(xcore.xsw.gn_xr) v(xcore.xsw.gn_b1p) v(xcore.xsw.gn_b1n) v(xcore.outp) v(xcore.outm) v(xcore.xp)
+ v(xcore.xm) i(vdda) i(vddd) i(vcm0) i(vcmi0) i(vrp0) i(vrm0)
* the controller drives no switch before its first clock edge, so there is no operating point
* to find: the run starts from empty nodes and the reset and the count settle the bias and cmfb
tran 1n 5.16u uic
rusage all
meas tran tbusy when v(busy)=0.6 rise=1
meas tran tvalid when v(valid)=0.6 rise=1
meas tran iavdd avg i(vdda) from=$&tbusy to=$&tvalid
let iavdd_ua = -1e6*iavdd
echo "iavdd_ua = $&iavdd_ua"

* driver supply and the levels: what each line carries into the column, on average over a conversion
meas tran iddd avg i(vddd) from=$&tbusy to=$&tvalid
meas tran ivcm avg i(vcm0) from=$&tbusy to=$&tvalid
meas tran ivcmi avg i(vcmi0) from=$&tbusy to=$&tvalid
meas tran ivrefp avg i(vrp0) from=$&tbusy to=$&tvalid
meas tran ivrefm avg i(vrm0) from=$&tbusy to=$&tvalid
let iddd_ua = -1e6*iddd
let ivcm_ua = -1e6*ivcm
let ivcmi_ua = -1e6*ivcmi
let ivrefp_ua = -1e6*ivrefp
let ivrefm_ua = -1e6*ivrefm
echo "iddd_ua = $&iddd_ua"
echo "ivcm_ua = $&ivcm_ua"
echo "ivcmi_ua = $&ivcmi_ua"
echo "ivrefp_ua = $&ivrefp_ua"
echo "ivrefm_ua = $&ivrefm_ua"

* output common mode at the end of the first PH2, after the count's refreshes
let t_ph2_end = tbusy + 99n
let out_cm = (v(xcore.outp) + v(xcore.outm))/2 - v(vcm)
meas tran cm_ph2 find out_cm at=$&t_ph2_end
let cm_ph2_mv = 1000*cm_ph2
echo "cm_ph2_mv = $&cm_ph2_mv"

* the switches' own gates tell the phases: xr closed in a reset phase, b1p or b1n closed in PH5
wrdata cm.txt v(clk) v(xcore.xsw.gn_xr) v(vcm) v(xcore.outp) v(xcore.outm) v(xcore.xp) v(xcore.xm)
wrdata level.txt v(clk) v(busy) v(xcore.xsw.gn_b1p) v(xcore.xsw.gn_b1n) v(xcore.outp) v(xcore.outm)
linearize v(valid) code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
wrdata code.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
