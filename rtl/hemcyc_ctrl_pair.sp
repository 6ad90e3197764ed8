.subckt hemcyc_ctrl_pair clk rst_n start cal_req tap2 h_a l_a h_b l_b wn0_a wn1_a wn2_a wn3_a wn4_a
+ wn5_a wn6_a wn7_a wn8_a wn9_a wn10_a wn11_a wn12_a wn13_a wn14_a wn15_a wn16_a wn17_a wn18_a
+ wn19_a wn20_a wn21_a wn22_a wn23_a wn24_a wn25_a wn26_a wn27_a wn28_a wn29_a wn30_a wn31_a pn0_a
+ pn1_a pn2_a pn3_a pn4_a pn5_a pn6_a pn7_a pn8_a pn9_a pn10_a pn11_a pn12_a pn13_a pn14_a pn15_a
+ pn16_a pn17_a pn18_a pn19_a pn20_a pn21_a pn22_a pn23_a pn24_a pn25_a pn26_a pn27_a pn28_a pn29_a
+ pn30_a pn31_a rfwn_a rfpn_a cmp_en_a code0_a code1_a code2_a code3_a code4_a code5_a code6_a
+ code7_a code8_a code9_a valid_a busy_a wn0_b wn1_b wn2_b wn3_b wn4_b wn5_b wn6_b wn7_b wn8_b wn9_b
+ wn10_b wn11_b wn12_b wn13_b wn14_b wn15_b wn16_b wn17_b wn18_b wn19_b wn20_b wn21_b wn22_b wn23_b
+ wn24_b wn25_b wn26_b wn27_b wn28_b wn29_b wn30_b wn31_b pn0_b pn1_b pn2_b pn3_b pn4_b pn5_b pn6_b
+ pn7_b pn8_b pn9_b pn10_b pn11_b pn12_b pn13_b pn14_b pn15_b pn16_b pn17_b pn18_b pn19_b pn20_b
+ pn21_b pn22_b pn23_b pn24_b pn25_b pn26_b pn27_b pn28_b pn29_b pn30_b pn31_b rfwn_b rfpn_b
+ cmp_en_b code0_b code1_b code2_b code3_b code4_b code5_b code6_b code7_b code8_b code9_b valid_b
+ busy_b vddd vss
+ params: vdd=1.2

* both columns' controllers in one d_cosim instance, with the bridges of hemcyc_ctrl

* inputs switch at half of vddd, whatever the corner
emid mid vss vddd vss 0.5
ain [%vd(clk mid) %vd(rst_n mid) %vd(start mid) %vd(cal_req mid) %vd(tap2 mid) %vd(h_a mid)
+ %vd(l_a mid) %vd(h_b mid) %vd(l_b mid)]
+ [d_clk d_rst_n d_start d_cal_req d_tap2 d_h_a d_l_a d_h_b d_l_b] hemcyc_in
.model hemcyc_in adc_bridge in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n

* d_cosim maps the msb of each vector to its first port, vectors in the order dout_a dout_b
* dwn_a dpn_a dwn_b dpn_b of the verilated class
actrl [d_l_b d_h_b d_l_a d_h_a d_tap2 d_cal_req d_start d_rst_n d_clk] [d_busy_a d_valid_a d_code9_a
+ d_code8_a d_code7_a d_code6_a d_code5_a d_code4_a d_code3_a d_code2_a d_code1_a d_code0_a d_rfpn_a
+ d_rfwn_a d_cmp_en_a d_busy_b d_valid_b d_code9_b d_code8_b d_code7_b d_code6_b d_code5_b d_code4_b
+ d_code3_b d_code2_b d_code1_b d_code0_b d_rfpn_b d_rfwn_b d_cmp_en_b d_wn31_a d_wn30_a d_wn29_a
+ d_wn28_a d_wn27_a d_wn26_a d_wn25_a d_wn24_a d_wn23_a d_wn22_a d_wn21_a d_wn20_a d_wn19_a d_wn18_a
+ d_wn17_a d_wn16_a d_wn15_a d_wn14_a d_wn13_a d_wn12_a d_wn11_a d_wn10_a d_wn9_a d_wn8_a d_wn7_a
+ d_wn6_a d_wn5_a d_wn4_a d_wn3_a d_wn2_a d_wn1_a d_wn0_a d_pn31_a d_pn30_a d_pn29_a d_pn28_a
+ d_pn27_a d_pn26_a d_pn25_a d_pn24_a d_pn23_a d_pn22_a d_pn21_a d_pn20_a d_pn19_a d_pn18_a d_pn17_a
+ d_pn16_a d_pn15_a d_pn14_a d_pn13_a d_pn12_a d_pn11_a d_pn10_a d_pn9_a d_pn8_a d_pn7_a d_pn6_a
+ d_pn5_a d_pn4_a d_pn3_a d_pn2_a d_pn1_a d_pn0_a d_wn31_b d_wn30_b d_wn29_b d_wn28_b d_wn27_b
+ d_wn26_b d_wn25_b d_wn24_b d_wn23_b d_wn22_b d_wn21_b d_wn20_b d_wn19_b d_wn18_b d_wn17_b d_wn16_b
+ d_wn15_b d_wn14_b d_wn13_b d_wn12_b d_wn11_b d_wn10_b d_wn9_b d_wn8_b d_wn7_b d_wn6_b d_wn5_b
+ d_wn4_b d_wn3_b d_wn2_b d_wn1_b d_wn0_b d_pn31_b d_pn30_b d_pn29_b d_pn28_b d_pn27_b d_pn26_b
+ d_pn25_b d_pn24_b d_pn23_b d_pn22_b d_pn21_b d_pn20_b d_pn19_b d_pn18_b d_pn17_b d_pn16_b d_pn15_b
+ d_pn14_b d_pn13_b d_pn12_b d_pn11_b d_pn10_b d_pn9_b d_pn8_b d_pn7_b d_pn6_b d_pn5_b d_pn4_b
+ d_pn3_b d_pn2_b d_pn1_b d_pn0_b]
+ hemcyc_pair_logic
.model hemcyc_pair_logic d_cosim simulation="$ROOT/build/hemcyc_pair_cosim.so" delay=0.2n

* outputs swing 0 to vdd above ground, not to vddd
aout [d_wn0_a d_wn1_a d_wn2_a d_wn3_a d_wn4_a d_wn5_a d_wn6_a d_wn7_a d_wn8_a d_wn9_a d_wn10_a
+ d_wn11_a d_wn12_a d_wn13_a d_wn14_a d_wn15_a d_wn16_a d_wn17_a d_wn18_a d_wn19_a d_wn20_a d_wn21_a
+ d_wn22_a d_wn23_a d_wn24_a d_wn25_a d_wn26_a d_wn27_a d_wn28_a d_wn29_a d_wn30_a d_wn31_a d_pn0_a
+ d_pn1_a d_pn2_a d_pn3_a d_pn4_a d_pn5_a d_pn6_a d_pn7_a d_pn8_a d_pn9_a d_pn10_a d_pn11_a d_pn12_a
+ d_pn13_a d_pn14_a d_pn15_a d_pn16_a d_pn17_a d_pn18_a d_pn19_a d_pn20_a d_pn21_a d_pn22_a d_pn23_a
+ d_pn24_a d_pn25_a d_pn26_a d_pn27_a d_pn28_a d_pn29_a d_pn30_a d_pn31_a d_rfwn_a d_rfpn_a
+ d_cmp_en_a d_code0_a d_code1_a d_code2_a d_code3_a d_code4_a d_code5_a d_code6_a d_code7_a
+ d_code8_a d_code9_a d_valid_a d_busy_a d_wn0_b d_wn1_b d_wn2_b d_wn3_b d_wn4_b d_wn5_b d_wn6_b
+ d_wn7_b d_wn8_b d_wn9_b d_wn10_b d_wn11_b d_wn12_b d_wn13_b d_wn14_b d_wn15_b d_wn16_b d_wn17_b
+ d_wn18_b d_wn19_b d_wn20_b d_wn21_b d_wn22_b d_wn23_b d_wn24_b d_wn25_b d_wn26_b d_wn27_b d_wn28_b
+ d_wn29_b d_wn30_b d_wn31_b d_pn0_b d_pn1_b d_pn2_b d_pn3_b d_pn4_b d_pn5_b d_pn6_b d_pn7_b d_pn8_b
+ d_pn9_b d_pn10_b d_pn11_b d_pn12_b d_pn13_b d_pn14_b d_pn15_b d_pn16_b d_pn17_b d_pn18_b d_pn19_b
+ d_pn20_b d_pn21_b d_pn22_b d_pn23_b d_pn24_b d_pn25_b d_pn26_b d_pn27_b d_pn28_b d_pn29_b d_pn30_b
+ d_pn31_b d_rfwn_b d_rfpn_b d_cmp_en_b d_code0_b d_code1_b d_code2_b d_code3_b d_code4_b d_code5_b
+ d_code6_b d_code7_b d_code8_b d_code9_b d_valid_b d_busy_b]
+ [wn0_a wn1_a wn2_a wn3_a wn4_a wn5_a wn6_a wn7_a wn8_a wn9_a wn10_a wn11_a wn12_a wn13_a wn14_a
+ wn15_a wn16_a wn17_a wn18_a wn19_a wn20_a wn21_a wn22_a wn23_a wn24_a wn25_a wn26_a wn27_a wn28_a
+ wn29_a wn30_a wn31_a pn0_a pn1_a pn2_a pn3_a pn4_a pn5_a pn6_a pn7_a pn8_a pn9_a pn10_a pn11_a
+ pn12_a pn13_a pn14_a pn15_a pn16_a pn17_a pn18_a pn19_a pn20_a pn21_a pn22_a pn23_a pn24_a pn25_a
+ pn26_a pn27_a pn28_a pn29_a pn30_a pn31_a rfwn_a rfpn_a cmp_en_a code0_a code1_a code2_a code3_a
+ code4_a code5_a code6_a code7_a code8_a code9_a valid_a busy_a wn0_b wn1_b wn2_b wn3_b wn4_b wn5_b
+ wn6_b wn7_b wn8_b wn9_b wn10_b wn11_b wn12_b wn13_b wn14_b wn15_b wn16_b wn17_b wn18_b wn19_b
+ wn20_b wn21_b wn22_b wn23_b wn24_b wn25_b wn26_b wn27_b wn28_b wn29_b wn30_b wn31_b pn0_b pn1_b
+ pn2_b pn3_b pn4_b pn5_b pn6_b pn7_b pn8_b pn9_b pn10_b pn11_b pn12_b pn13_b pn14_b pn15_b pn16_b
+ pn17_b pn18_b pn19_b pn20_b pn21_b pn22_b pn23_b pn24_b pn25_b pn26_b pn27_b pn28_b pn29_b pn30_b
+ pn31_b rfwn_b rfpn_b cmp_en_b code0_b code1_b code2_b code3_b code4_b code5_b code6_b code7_b
+ code8_b code9_b valid_b busy_b]
+ hemcyc_out
.model hemcyc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n
.ends
