.subckt hemcyc_ctrl clk rst_n start cal_req h l tap1 tap2 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8
+ sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27
+ sw28 sw29 sw30 sw31 rf cmp_en code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
+ busy vddd vss
+ params: vdd=1.2

* 0.1 ns in the input bridge, 0.2 ns in d_cosim and 0.2 ns edges put each output's 50 % point
* 0.4 to 0.5 ns after the input edge that moved it (clk, tap1 or tap2)

* inputs switch at half of vddd, whatever the corner
emid mid vss vddd vss 0.5
ain [%vd(clk mid) %vd(rst_n mid) %vd(start mid) %vd(cal_req mid) %vd(h mid) %vd(l mid)
+ %vd(tap1 mid) %vd(tap2 mid)]
+ [d_clk d_rst_n d_start d_cal_req d_h d_l d_tap1 d_tap2] hemcyc_in
.model hemcyc_in adc_bridge in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n

* d_cosim maps the msb of each vector to its first port
actrl [d_tap2 d_tap1 d_l d_h d_cal_req d_start d_rst_n d_clk] [d_busy d_valid d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_rf d_cmp_en d_sw31 d_sw30
+ d_sw29 d_sw28 d_sw27 d_sw26 d_sw25 d_sw24 d_sw23 d_sw22 d_sw21 d_sw20 d_sw19 d_sw18 d_sw17
+ d_sw16 d_sw15 d_sw14 d_sw13 d_sw12 d_sw11 d_sw10 d_sw9 d_sw8 d_sw7 d_sw6 d_sw5 d_sw4 d_sw3
+ d_sw2 d_sw1 d_sw0]
+ hemcyc_logic
.model hemcyc_logic d_cosim simulation="$ROOT/build/hemcyc_cosim.so" delay=0.2n

* outputs swing 0 to vdd above ground, not to vddd
aout [d_sw0 d_sw1 d_sw2 d_sw3 d_sw4 d_sw5 d_sw6 d_sw7 d_sw8 d_sw9 d_sw10 d_sw11 d_sw12 d_sw13
+ d_sw14 d_sw15 d_sw16 d_sw17 d_sw18 d_sw19 d_sw20 d_sw21 d_sw22 d_sw23 d_sw24 d_sw25 d_sw26
+ d_sw27 d_sw28 d_sw29 d_sw30 d_sw31 d_rf d_cmp_en d_code0 d_code1 d_code2 d_code3 d_code4
+ d_code5 d_code6 d_code7 d_code8 d_code9 d_valid d_busy]
+ [sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19
+ sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rf cmp_en code0 code1 code2 code3
+ code4 code5 code6 code7 code8 code9 valid busy]
+ hemcyc_out
.model hemcyc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n
.ends
