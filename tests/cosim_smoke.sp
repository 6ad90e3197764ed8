hemcyc controller cosimulation smoke test

.include $ROOT/rtl/hemcyc_ctrl.sp

* supplies and bench inputs
vddd vddd 0 1.2
vss vss 0 0
vclk clk 0 pulse(0 1.2 20n 0.2n 0.2n 24.8n 50n)
vtap2 tap2 0 pulse(0 1.2 20.8n 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 55n 0 55.2n 1.2)
vstart start 0 pwl(0 0 55n 0 55.2n 1.2 105n 1.2 105.2n 0)
vcal cal_req 0 0

* zero input, every decision h=0 l=1
xctrl clk rst_n start cal_req vss vddd tap2
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15
+ wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31
+ pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15
+ pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31
+ rfwn rfpn cmp_en code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid busy vddd vss
+ hemcyc_ctrl

.control
set num_threads=1
save clk tap2 wn1 pn1 wn31 pn31 rfwn rfpn cmp_en valid busy code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
tran 0.1n 5150n

* closings after reset, each a falling edge of a complemented line
let n = length(time)
let late = time[1,n-1] gt 60n
let sr_p_closings = mean(late and (v(pn1)[1,n-1] lt 0.6) and (v(pn1)[0,n-2] ge 0.6)) * (n - 1)
let sr_w_closings = mean(late and (v(wn1)[1,n-1] lt 0.6) and (v(wn1)[0,n-2] ge 0.6)) * (n - 1)
let q2z_closings = mean(late and (v(pn31)[1,n-1] lt 0.6) and (v(pn31)[0,n-2] ge 0.6)) * (n - 1)
let cmp_rises = mean(late and (v(cmp_en)[1,n-1] gt 0.6) and (v(cmp_en)[0,n-2] le 0.6)) * (n - 1)

* The start comes in the start-up count, which holds PH1 to the 18th rising clock edge, so PH2,
* PH3 and PH4 start at the 19th, 20th and 21st and valid rises at the 102nd. P moves at tap2's rise
* in its phase and W at tap2's fall half a clock before. sr opens in PH3 and closes in PH4, q2z
* and the refresh open in PH2. A failed measure keeps its old value, so each is preset to -1.
let busy_width = -1
let valid_after_ph1 = -1
let valid_width = -1
let delay_busy_rise = -1
let delay_sr_p_open = -1
let delay_sr_w_open = -1
let delay_sr_p_close = -1
let delay_sr_w_close = -1
let delay_q2z_p_open = -1
let delay_q2z_w_open = -1
let delay_rf_p_open = -1
let delay_rf_w_open = -1
let delay_cmp_rise = -1
let delay_valid_rise = -1
let delay_busy_fall = -1
let delay_code_rise = -1
meas tran busy_width trig v(busy) val=0.6 rise=1 targ v(busy) val=0.6 fall=1
meas tran valid_after_ph1 trig v(busy) val=0.6 rise=1 targ v(valid) val=0.6 rise=1
meas tran valid_width trig v(valid) val=0.6 rise=1 targ v(valid) val=0.6 fall=1
meas tran delay_busy_rise trig v(clk) val=0.6 rise=18 targ v(busy) val=0.6 rise=1
meas tran delay_sr_p_open trig v(tap2) val=0.6 rise=20 targ v(pn1) val=0.6 rise=1 td=900n
meas tran delay_sr_w_open trig v(tap2) val=0.6 fall=19 targ v(wn1) val=0.6 rise=1 td=900n
meas tran delay_sr_p_close trig v(tap2) val=0.6 rise=21 targ v(pn1) val=0.6 fall=1 td=1000n
meas tran delay_sr_w_close trig v(tap2) val=0.6 fall=20 targ v(wn1) val=0.6 fall=1 td=960n
meas tran delay_q2z_p_open trig v(tap2) val=0.6 rise=19 targ v(pn31) val=0.6 rise=1 td=900n
meas tran delay_q2z_w_open trig v(tap2) val=0.6 fall=18 targ v(wn31) val=0.6 rise=1 td=880n
meas tran delay_rf_p_open trig v(tap2) val=0.6 rise=19 targ v(rfpn) val=0.6 rise=1 td=900n
meas tran delay_rf_w_open trig v(tap2) val=0.6 fall=18 targ v(rfwn) val=0.6 rise=1 td=880n
meas tran delay_cmp_rise trig v(tap2) val=0.6 rise=20 targ v(cmp_en) val=0.6 rise=1
meas tran delay_valid_rise trig v(clk) val=0.6 rise=102 targ v(valid) val=0.6 rise=1
meas tran delay_busy_fall trig v(clk) val=0.6 rise=102 targ v(busy) val=0.6 fall=1
meas tran delay_code_rise trig v(clk) val=0.6 rise=102 targ v(code0) val=0.6 rise=1

* code in the middle of valid
let valid_rise = -1
meas tran valid_rise when v(valid)=0.6 rise=1
let t_code = valid_rise + 25n
let code = 0
meas tran bit0 find v(code0) at=$&t_code
meas tran bit1 find v(code1) at=$&t_code
meas tran bit2 find v(code2) at=$&t_code
meas tran bit3 find v(code3) at=$&t_code
meas tran bit4 find v(code4) at=$&t_code
meas tran bit5 find v(code5) at=$&t_code
meas tran bit6 find v(code6) at=$&t_code
meas tran bit7 find v(code7) at=$&t_code
meas tran bit8 find v(code8) at=$&t_code
meas tran bit9 find v(code9) at=$&t_code
let code = (bit0 gt 0.6) + 2 * (bit1 gt 0.6) + 4 * (bit2 gt 0.6) + 8 * (bit3 gt 0.6)
let code = code + 16 * (bit4 gt 0.6) + 32 * (bit5 gt 0.6) + 64 * (bit6 gt 0.6)
let code = code + 128 * (bit7 gt 0.6) + 256 * (bit8 gt 0.6) + 512 * (bit9 gt 0.6)

echo "sr closings on P    $&sr_p_closings (28)"
echo "sr closings on W    $&sr_w_closings (28)"
echo "q2z closings on P   $&q2z_closings (10)"
echo "cmp_en rising       $&cmp_rises (10)"
echo "code                $&code (511)"
echo "busy width          $&busy_width (4.2e-06)"
echo "valid after PH1     $&valid_after_ph1 (4.2e-06)"
echo "valid width         $&valid_width (5e-08)"
echo "delay busy rise     $&delay_busy_rise"
echo "delay sr open, P    $&delay_sr_p_open"
echo "delay sr open, W    $&delay_sr_w_open"
echo "delay sr close, P   $&delay_sr_p_close"
echo "delay sr close, W   $&delay_sr_w_close"
echo "delay q2z open, P   $&delay_q2z_p_open"
echo "delay q2z open, W   $&delay_q2z_w_open"
echo "delay rf open, P    $&delay_rf_p_open"
echo "delay rf open, W    $&delay_rf_w_open"
echo "delay cmp_en rise   $&delay_cmp_rise"
echo "delay valid rise    $&delay_valid_rise"
echo "delay busy fall     $&delay_busy_fall"
echo "delay code0 rise    $&delay_code_rise"

let bad = (abs(sr_p_closings - 28) gt 0.5) + (abs(sr_w_closings - 28) gt 0.5) + (abs(q2z_closings - 10) gt 0.5)
let bad = bad + (abs(cmp_rises - 10) gt 0.5) + (abs(code - 511) gt 0.5)
let bad = bad + (abs(busy_width - 4.2u) gt 1n) + (abs(valid_after_ph1 - 4.2u) gt 1n)
let bad = bad + (abs(valid_width - 50n) gt 1n)
let delays = vector(13)
let delays[0] = delay_busy_rise
let delays[1] = delay_sr_p_open
let delays[2] = delay_sr_w_open
let delays[3] = delay_sr_p_close
let delays[4] = delay_sr_w_close
let delays[5] = delay_q2z_p_open
let delays[6] = delay_q2z_w_open
let delays[7] = delay_rf_p_open
let delays[8] = delay_rf_w_open
let delays[9] = delay_cmp_rise
let delays[10] = delay_valid_rise
let delays[11] = delay_busy_fall
let delays[12] = delay_code_rise
let bad = bad + mean((delays lt 0.3n) or (delays gt 0.8n)) * 13
if bad > 0
  echo "cosim smoke failed"
  quit 1
end
echo "cosim smoke passed"
quit 0
.endc

.end
