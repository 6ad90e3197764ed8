.subckt hemcyc_ctrl clk rst_n start cal_req h l tap2 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10
+ wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29
+ wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18
+ pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn cmp_en code0 code1
+ code2 code3 code4 code5 code6 code7 code8 code9 valid busy vddd vss
+ params: vdd=1.2

* 0.1 ns in the input bridge, 0.2 ns in d_cosim and 0.2 ns edges put each output's 50 % point
* 0.4 to 0.5 ns after the input edge that moved it (clk or tap2)

* inputs switch at half of vddd, whatever the corner
emid mid vss vddd vss 0.5
ain [%vd(clk mid) %vd(rst_n mid) %vd(start mid) %vd(cal_req mid) %vd(h mid) %vd(l mid)
+ %vd(tap2 mid)]
+ [d_clk d_rst_n d_start d_cal_req d_h d_l d_tap2] hemcyc_in
.model hemcyc_in adc_bridge in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n

* d_cosim maps the msb of each vector to its first port, vectors in the order of the verilated class
actrl [d_tap2 d_l d_h d_cal_req d_start d_rst_n d_clk] [d_busy d_valid d_code9 d_code8 d_code7
+ d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_rfpn d_rfwn d_cmp_en d_wn31 d_wn30
+ d_wn29 d_wn28 d_wn27 d_wn26 d_wn25 d_wn24 d_wn23 d_wn22 d_wn21 d_wn20 d_wn19 d_wn18 d_wn17 d_wn16
+ d_wn15 d_wn14 d_wn13 d_wn12 d_wn11 d_wn10 d_wn9 d_wn8 d_wn7 d_wn6 d_wn5 d_wn4 d_wn3 d_wn2 d_wn1
+ d_wn0 d_pn31 d_pn30 d_pn29 d_pn28 d_pn27 d_pn26 d_pn25 d_pn24 d_pn23 d_pn22 d_pn21 d_pn20 d_pn19
+ d_pn18 d_pn17 d_pn16 d_pn15 d_pn14 d_pn13 d_pn12 d_pn11 d_pn10 d_pn9 d_pn8 d_pn7 d_pn6 d_pn5 d_pn4
+ d_pn3 d_pn2 d_pn1 d_pn0]
+ hemcyc_logic
.model hemcyc_logic d_cosim simulation="$ROOT/build/hemcyc_cosim.so" delay=0.2n

* outputs swing 0 to vdd above ground, not to vddd
aout [d_wn0 d_wn1 d_wn2 d_wn3 d_wn4 d_wn5 d_wn6 d_wn7 d_wn8 d_wn9 d_wn10 d_wn11 d_wn12 d_wn13 d_wn14
+ d_wn15 d_wn16 d_wn17 d_wn18 d_wn19 d_wn20 d_wn21 d_wn22 d_wn23 d_wn24 d_wn25 d_wn26 d_wn27 d_wn28
+ d_wn29 d_wn30 d_wn31 d_pn0 d_pn1 d_pn2 d_pn3 d_pn4 d_pn5 d_pn6 d_pn7 d_pn8 d_pn9 d_pn10 d_pn11
+ d_pn12 d_pn13 d_pn14 d_pn15 d_pn16 d_pn17 d_pn18 d_pn19 d_pn20 d_pn21 d_pn22 d_pn23 d_pn24 d_pn25
+ d_pn26 d_pn27 d_pn28 d_pn29 d_pn30 d_pn31 d_rfwn d_rfpn d_cmp_en d_code0 d_code1 d_code2 d_code3
+ d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_valid d_busy]
+ [wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20
+ wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9
+ pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28
+ pn29 pn30 pn31 rfwn rfpn cmp_en code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
+ busy]
+ hemcyc_out
.model hemcyc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n
.ends
