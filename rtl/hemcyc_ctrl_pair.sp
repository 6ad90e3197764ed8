.subckt hemcyc_ctrl_pair clk rst_n start cal_req tap1 tap2 h_a l_a h_b l_b sw0_a sw1_a sw2_a
+ sw3_a sw4_a sw5_a sw6_a sw7_a sw8_a sw9_a sw10_a sw11_a sw12_a sw13_a sw14_a sw15_a sw16_a
+ sw17_a sw18_a sw19_a sw20_a sw21_a sw22_a sw23_a sw24_a sw25_a sw26_a sw27_a sw28_a sw29_a
+ sw30_a sw31_a rf_a cmp_en_a code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a
+ code8_a code9_a valid_a busy_a sw0_b sw1_b sw2_b sw3_b sw4_b sw5_b sw6_b sw7_b sw8_b sw9_b
+ sw10_b sw11_b sw12_b sw13_b sw14_b sw15_b sw16_b sw17_b sw18_b sw19_b sw20_b sw21_b sw22_b
+ sw23_b sw24_b sw25_b sw26_b sw27_b sw28_b sw29_b sw30_b sw31_b rf_b cmp_en_b code0_b code1_b
+ code2_b code3_b code4_b code5_b code6_b code7_b code8_b code9_b valid_b busy_b vddd vss
+ params: vdd=1.2

* both columns' controllers in one d_cosim instance, with the bridges of hemcyc_ctrl

* inputs switch at half of vddd, whatever the corner
emid mid vss vddd vss 0.5
ain [%vd(clk mid) %vd(rst_n mid) %vd(start mid) %vd(cal_req mid) %vd(tap1 mid) %vd(tap2 mid)
+ %vd(h_a mid) %vd(l_a mid) %vd(h_b mid) %vd(l_b mid)]
+ [d_clk d_rst_n d_start d_cal_req d_tap1 d_tap2 d_h_a d_l_a d_h_b d_l_b] hemcyc_in
.model hemcyc_in adc_bridge in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n

* d_cosim maps the msb of each vector to its first port, vectors in the order dout_a dout_b dsw_a dsw_b
actrl [d_l_b d_h_b d_l_a d_h_a d_tap2 d_tap1 d_cal_req d_start d_rst_n d_clk]
+ [d_busy_a d_valid_a d_code9_a d_code8_a d_code7_a d_code6_a d_code5_a d_code4_a d_code3_a
+ d_code2_a d_code1_a d_code0_a d_rf_a d_cmp_en_a d_busy_b d_valid_b d_code9_b d_code8_b
+ d_code7_b d_code6_b d_code5_b d_code4_b d_code3_b d_code2_b d_code1_b d_code0_b d_rf_b
+ d_cmp_en_b d_sw31_a d_sw30_a d_sw29_a d_sw28_a d_sw27_a d_sw26_a d_sw25_a d_sw24_a d_sw23_a
+ d_sw22_a d_sw21_a d_sw20_a d_sw19_a d_sw18_a d_sw17_a d_sw16_a d_sw15_a d_sw14_a d_sw13_a
+ d_sw12_a d_sw11_a d_sw10_a d_sw9_a d_sw8_a d_sw7_a d_sw6_a d_sw5_a d_sw4_a d_sw3_a d_sw2_a
+ d_sw1_a d_sw0_a d_sw31_b d_sw30_b d_sw29_b d_sw28_b d_sw27_b d_sw26_b d_sw25_b d_sw24_b
+ d_sw23_b d_sw22_b d_sw21_b d_sw20_b d_sw19_b d_sw18_b d_sw17_b d_sw16_b d_sw15_b d_sw14_b
+ d_sw13_b d_sw12_b d_sw11_b d_sw10_b d_sw9_b d_sw8_b d_sw7_b d_sw6_b d_sw5_b d_sw4_b d_sw3_b
+ d_sw2_b d_sw1_b d_sw0_b]
+ hemcyc_pair_logic
.model hemcyc_pair_logic d_cosim simulation="$ROOT/build/hemcyc_pair_cosim.so" delay=0.2n

* outputs swing 0 to vdd above ground, not to vddd
aout [d_sw0_a d_sw1_a d_sw2_a d_sw3_a d_sw4_a d_sw5_a d_sw6_a d_sw7_a d_sw8_a d_sw9_a d_sw10_a
+ d_sw11_a d_sw12_a d_sw13_a d_sw14_a d_sw15_a d_sw16_a d_sw17_a d_sw18_a d_sw19_a d_sw20_a
+ d_sw21_a d_sw22_a d_sw23_a d_sw24_a d_sw25_a d_sw26_a d_sw27_a d_sw28_a d_sw29_a d_sw30_a
+ d_sw31_a d_rf_a d_cmp_en_a d_code0_a d_code1_a d_code2_a d_code3_a d_code4_a d_code5_a
+ d_code6_a d_code7_a d_code8_a d_code9_a d_valid_a d_busy_a d_sw0_b d_sw1_b d_sw2_b d_sw3_b
+ d_sw4_b d_sw5_b d_sw6_b d_sw7_b d_sw8_b d_sw9_b d_sw10_b d_sw11_b d_sw12_b d_sw13_b d_sw14_b
+ d_sw15_b d_sw16_b d_sw17_b d_sw18_b d_sw19_b d_sw20_b d_sw21_b d_sw22_b d_sw23_b d_sw24_b
+ d_sw25_b d_sw26_b d_sw27_b d_sw28_b d_sw29_b d_sw30_b d_sw31_b d_rf_b d_cmp_en_b d_code0_b
+ d_code1_b d_code2_b d_code3_b d_code4_b d_code5_b d_code6_b d_code7_b d_code8_b d_code9_b
+ d_valid_b d_busy_b]
+ [sw0_a sw1_a sw2_a sw3_a sw4_a sw5_a sw6_a sw7_a sw8_a sw9_a sw10_a sw11_a sw12_a sw13_a
+ sw14_a sw15_a sw16_a sw17_a sw18_a sw19_a sw20_a sw21_a sw22_a sw23_a sw24_a sw25_a sw26_a
+ sw27_a sw28_a sw29_a sw30_a sw31_a rf_a cmp_en_a code0_a code1_a code2_a code3_a code4_a
+ code5_a code6_a code7_a code8_a code9_a valid_a busy_a sw0_b sw1_b sw2_b sw3_b sw4_b sw5_b
+ sw6_b sw7_b sw8_b sw9_b sw10_b sw11_b sw12_b sw13_b sw14_b sw15_b sw16_b sw17_b sw18_b sw19_b
+ sw20_b sw21_b sw22_b sw23_b sw24_b sw25_b sw26_b sw27_b sw28_b sw29_b sw30_b sw31_b rf_b
+ cmp_en_b code0_b code1_b code2_b code3_b code4_b code5_b code6_b code7_b code8_b code9_b
+ valid_b busy_b]
+ hemcyc_out
.model hemcyc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n
.ends
