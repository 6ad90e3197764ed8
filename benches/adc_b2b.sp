hemcyc adc_b2b: +0.41 V then 0 V in two back-to-back conversions, controller in d_cosim

.param vcmi=0.45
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
* the pixel model with its level stepped from +0.41 V to 0 V between the two samples
bpix_p srcp 0 v=v(vcm)+(time < 3u ? 0.205 : 0)
bpix_m srcm 0 v=v(vcm)-(time < 3u ? 0.205 : 0)
rsf_p srcp vinp 10k
rsf_m srcm vinm 10k
ccol_p vinp 0 1p
ccol_m vinm 0 1p

* clock and controls: reset over two rising edges, then the start-up count of 16 clocks with start
* raised inside it and held through the first conversion, so the second follows at once; PH1
* begins at 900 ns and at 5.1 us
vck ck 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rck ck clk 50
.param clk_first=0
* tap1 and tap2 from the array's edge, at the same delays at every corner
.include $ROOT/build/benches/taps.inc
btap1 tap1 0 v={vdd}*v(tap1_unit)
btap2 tap2 0 v={vdd}*v(tap2_unit)
vrst rst0 0 pwl(0 0 90n 0 90.2n {vdd})
rrst rst0 rst_n 50
vstart start0 0 pwl(0 0 510n 0 510.2n {vdd} 5.2u {vdd} 5.2002u 0)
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
save v(valid) v(busy) code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 i(vdda)
* the controller drives no switch before its first clock edge, so there is no operating point
* to find: the run starts from empty nodes and the reset and the count settle the bias and cmfb
tran 1n 9.36u uic
rusage time
meas tran tbusy when v(busy)=0.6 rise=1
meas tran tvalid when v(valid)=0.6 rise=2
meas tran iavdd avg i(vdda) from=$&tbusy to=$&tvalid
let iavdd_ua = -1e6*iavdd
echo "iavdd_ua = $&iavdd_ua"
linearize v(valid) code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 
wrdata code.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
