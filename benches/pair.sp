hemcyc pair: two columns on one bias cell and shared reference and tap lines, both controllers in d_cosim

* run by benches/pair.py, which sets with_b and column B's pixel levels and reads the files that
* the run writes for column A (and for B when it is there)

.param vcmi=0.45 vid_a=0.3196 with_b=1 vid_b_before=0 vid_b_after=0 t_step=900n
.include $ROOT/tests/cases/pixel_sf.sp
.include $ROOT/rtl/hemcyc_ctrl_pair.sp
.include $ROOT/circuit/adc_core.sp

* one 10 um column pitch of a 0.5 um Metal3 line (0.088 ohm/sq)
.subckt pitch near far
rline near far 1.8
cline far 0 1f
.ends

* supplies
vdda vdda0 0 {vdd}
rdda vdda0 vdda 0.5
vddd vddd0 0 {vdd}
rddd vddd0 vddd 0.5
rssa vssa 0 0.5
rssd vssd 0 0.5

* bench levels behind their source resistance, at the array's edge
vcm0 vcm0 0 0.6
rcm vcm0 vcm 50
vcmi0 vcmi0 0 {vcmi}
rcmi vcmi0 vcmi 50
vrp0 vrp0 0 0.8
rrp vrp0 vrefp 50
vrm0 vrm0 0 0.4
rrm vrm0 vrefm 50
iref vdda ibias 5u

* bias cell at the array's edge, one pitch before column A
xbias ibias vcmi vcasn vcasp vbcm vdda vssa bias

* shared lines: edge to column A, then on to column B
xl1a ibias ibias_a pitch
xl2a vcasn vcasn_a pitch
xl3a vcasp vcasp_a pitch
xl4a vbcm vbcm_a pitch
xl5a vcm vcm_a pitch
xl6a vcmi vcmi_a pitch
xl7a vrefp vrefp_a pitch
xl8a vrefm vrefm_a pitch
xl1b ibias_a ibias_b pitch
xl2b vcasn_a vcasn_b pitch
xl3b vcasp_a vcasp_b pitch
xl4b vbcm_a vbcm_b pitch
xl5b vcm_a vcm_b pitch
xl6b vcmi_a vcmi_b pitch
xl7b vrefp_a vrefp_b pitch
xl8b vrefm_a vrefm_b pitch

* clock and controls as in adc_dc: reset over two rising edges, the start-up count of 16 clocks
* with the start inside it; PH1 begins at 900 ns and valid at 5.1 us
vck ck 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rck ck clk 50
vrst rst0 0 pwl(0 0 90n 0 90.2n {vdd})
rrst rst0 rst_n 50
vstart start0 0 pwl(0 0 510n 0 510.2n {vdd} 560n {vdd} 560.2n 0)
rstart start0 start 50
vcal cal_req 0 0

* tap1 and tap2 from one pair of sources at the same delays as the column's benches, over the
* lines of both columns with clk; the taps bench shows the taps block meeting them with a pair's load
.param clk_first=0
.include $ROOT/build/benches/taps.inc
btap1 tap1 0 v={vdd}*v(tap1_unit)
btap2 tap2 0 v={vdd}*v(tap2_unit)
xl9 tap1 tap1_b pitch
xl10 tap2 tap2_b pitch
xl11 clk clk_b pitch

xctrl clk rst_n start cal_req tap2 h_a l_a h_b l_b wn0_a wn1_a wn2_a wn3_a wn4_a wn5_a wn6_a wn7_a
+ wn8_a wn9_a wn10_a wn11_a wn12_a wn13_a wn14_a wn15_a wn16_a wn17_a wn18_a wn19_a wn20_a wn21_a
+ wn22_a wn23_a wn24_a wn25_a wn26_a wn27_a wn28_a wn29_a wn30_a wn31_a pn0_a pn1_a pn2_a pn3_a
+ pn4_a pn5_a pn6_a pn7_a pn8_a pn9_a pn10_a pn11_a pn12_a pn13_a pn14_a pn15_a pn16_a pn17_a pn18_a
+ pn19_a pn20_a pn21_a pn22_a pn23_a pn24_a pn25_a pn26_a pn27_a pn28_a pn29_a pn30_a pn31_a rfwn_a
+ rfpn_a cmp_en_a code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a code8_a code9_a
+ valid_a busy_a wn0_b wn1_b wn2_b wn3_b wn4_b wn5_b wn6_b wn7_b wn8_b wn9_b wn10_b wn11_b wn12_b
+ wn13_b wn14_b wn15_b wn16_b wn17_b wn18_b wn19_b wn20_b wn21_b wn22_b wn23_b wn24_b wn25_b wn26_b
+ wn27_b wn28_b wn29_b wn30_b wn31_b pn0_b pn1_b pn2_b pn3_b pn4_b pn5_b pn6_b pn7_b pn8_b pn9_b
+ pn10_b pn11_b pn12_b pn13_b pn14_b pn15_b pn16_b pn17_b pn18_b pn19_b pn20_b pn21_b pn22_b pn23_b
+ pn24_b pn25_b pn26_b pn27_b pn28_b pn29_b pn30_b pn31_b rfwn_b rfpn_b cmp_en_b code0_b code1_b
+ code2_b code3_b code4_b code5_b code6_b code7_b code8_b code9_b valid_b busy_b vddd vssd
+ hemcyc_ctrl_pair vdd={vdd}

* column A at a dc input
xpixa vinp_a vinm_a vcm_a pixel_sf vid={vid_a}
xcola vinp_a vinm_a vcm_a vcmi_a vrefp_a vrefm_a ibias_a vcasn_a vcasp_a vbcm_a clk tap1 tap2 wn0_a
+ wn1_a wn2_a wn3_a wn4_a wn5_a wn6_a wn7_a wn8_a wn9_a wn10_a wn11_a wn12_a wn13_a wn14_a wn15_a
+ wn16_a wn17_a wn18_a wn19_a wn20_a wn21_a wn22_a wn23_a wn24_a wn25_a wn26_a wn27_a wn28_a wn29_a
+ wn30_a wn31_a pn0_a pn1_a pn2_a pn3_a pn4_a pn5_a pn6_a pn7_a pn8_a pn9_a pn10_a pn11_a pn12_a
+ pn13_a pn14_a pn15_a pn16_a pn17_a pn18_a pn19_a pn20_a pn21_a pn22_a pn23_a pn24_a pn25_a pn26_a
+ pn27_a pn28_a pn29_a pn30_a pn31_a rfwn_a rfpn_a cmp_en_a h_a l_a vdda vddd vssa vssd adc_core

* column B, its pixel level stepped at t_step
.if (with_b == 1)
bpixb_p srcp_b 0 v=v(vcm_b)+(time < {t_step} ? {vid_b_before} : {vid_b_after})/2
bpixb_m srcm_b 0 v=v(vcm_b)-(time < {t_step} ? {vid_b_before} : {vid_b_after})/2
rsfb_p srcp_b vinp_b 10k
rsfb_m srcm_b vinm_b 10k
ccolb_p vinp_b 0 1p
ccolb_m vinm_b 0 1p
xcolb vinp_b vinm_b vcm_b vcmi_b vrefp_b vrefm_b ibias_b vcasn_b vcasp_b vbcm_b clk_b tap1_b tap2_b
+ wn0_b wn1_b wn2_b wn3_b wn4_b wn5_b wn6_b wn7_b wn8_b wn9_b wn10_b wn11_b wn12_b wn13_b wn14_b
+ wn15_b wn16_b wn17_b wn18_b wn19_b wn20_b wn21_b wn22_b wn23_b wn24_b wn25_b wn26_b wn27_b wn28_b
+ wn29_b wn30_b wn31_b pn0_b pn1_b pn2_b pn3_b pn4_b pn5_b pn6_b pn7_b pn8_b pn9_b pn10_b pn11_b
+ pn12_b pn13_b pn14_b pn15_b pn16_b pn17_b pn18_b pn19_b pn20_b pn21_b pn22_b pn23_b pn24_b pn25_b
+ pn26_b pn27_b pn28_b pn29_b pn30_b pn31_b rfwn_b rfpn_b cmp_en_b h_b l_b vdda vddd vssa vssd
+ adc_core
.else
rhb h_b 0 1meg
rlb l_b 0 1meg
.endif

.control
set num_threads=1
save v(clk) v(valid_a) v(busy_a) v(xcola.xsw.gn_xr) v(xcola.xsw.gn_b1p) v(xcola.xsw.gn_b1n) v(vcm_a) v(xcola.outp) v(xcola.outm)
+ v(xcola.xp) v(xcola.xm) code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a code8_a
+ code9_a v(valid_b) code0_b code1_b code2_b code3_b code4_b code5_b code6_b code7_b code8_b
+ code9_b
tran 1n 5.16u uic
rusage all
wrdata cm_a.txt v(clk) v(xcola.xsw.gn_xr) v(vcm_a) v(xcola.outp) v(xcola.outm) v(xcola.xp) v(xcola.xm)
wrdata level_a.txt v(clk) v(busy_a) v(xcola.xsw.gn_b1p) v(xcola.xsw.gn_b1n) v(xcola.outp) v(xcola.outm)
linearize v(valid_a) code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a code8_a
+ code9_a v(valid_b) code0_b code1_b code2_b code3_b code4_b code5_b code6_b code7_b code8_b
+ code9_b
wrdata code_a.txt v(valid_a) v(code0_a) v(code1_a) v(code2_a) v(code3_a) v(code4_a) v(code5_a)
+ v(code6_a) v(code7_a) v(code8_a) v(code9_a)
wrdata code_b.txt v(valid_b) v(code0_b) v(code1_b) v(code2_b) v(code3_b) v(code4_b) v(code5_b)
+ v(code6_b) v(code7_b) v(code8_b) v(code9_b)
.endc
.end
