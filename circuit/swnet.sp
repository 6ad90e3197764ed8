* summing-plate switch, nmos only because both terminals stay near vcmi
.subckt sw_summing d s gn vss
xn d gn s vss sg13_lv_nmos w=3u l=0.13u ng=2 ad={3u*0.19u} pd={3u+2*0.38u} as={3u*0.34u} ps={2*(3u+0.68u)} $ 1.3 kOhm at 0.4 V and ss_cold, small enough that four drains keep X near 11 fF
.ends

* output and feedback switch
.subckt tg_output d s gn gp vdda vss
xn d gn s vss sg13_lv_nmos w=16u l=0.13u ng=4 ad={16u*0.19u} pd={16u+4*0.38u} as={4u*1.06u} ps={2*(12u+1.06u)} $ 40 % of the width in nmos gives the lowest worst-case Ron
xp d gp s vdda sg13_lv_pmos w=24u l=0.13u ng=4 ad={24u*0.19u} pd={24u+4*0.38u} as={6u*1.06u} ps={2*(18u+1.06u)} $ 1.4 kOhm worst case over 0.4 to 0.8 V at ss_cold
.ends

* input, reference and vcm switch
.subckt tg_plate d s gn gp vdda vss
xn d gn s vss sg13_lv_nmos w=8u l=0.13u ng=2 ad={8u*0.19u} pd={8u+2*0.38u} as={8u*0.34u} ps={2*(8u+0.68u)} $ 0.55 kOhm at vrefm and ss_cold
xp d gp s vdda sg13_lv_pmos w=12u l=0.13u ng=2 ad={12u*0.19u} pd={12u+2*0.38u} as={12u*0.34u} ps={2*(12u+0.68u)} $ 0.55 kOhm at vrefp, 2.9 kOhm worst case at ss_cold
.ends

.subckt swnet xp xm outp outm vinp vinm vcm vcmi vrefp vrefm wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 wn20 wn21 wn22 wn23 wn24 wn25 wn26 wn27 wn28 wn29 wn30 wn31 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 pn15 pn16 pn17 pn18 pn19 pn20 pn21 pn22 pn23 pn24 pn25 pn26 pn27 pn28 pn29 pn30 pn31 rfwn rfpn clk tap1 rs rsb vdda vddd vssa vssd

* capacitors, p side
xc1_p c1_sum_p c1_free_p cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xc2_p c2_sum_p c2_free_p cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xc3_p c3_sum_p c3_free_p cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xc4_p c4_sum_p c4_free_p cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xr1_p r1_sum_p r1_free_p cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xr2_p r2_sum_p r2_free_p cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xcc_p xp s_p cap_cmim w=14.1u l=14.1u $ same unit as the others

* capacitors, m side
xc1_m c1_sum_m c1_free_m cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xc2_m c2_sum_m c2_free_m cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xc3_m c3_sum_m c3_free_m cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xc4_m c4_sum_m c4_free_m cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xr1_m r1_sum_m r1_free_m cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xr2_m r2_sum_m r2_free_m cap_cmim w=14.1u l=14.1u $ 300 fF for kT/C
xcc_m xm s_m cap_cmim w=14.1u l=14.1u $ same unit as the others

* wire loads
cw_x_p xp vssa 3f
cw_s_p s_p vssa 2f
cw_c1_sum_p c1_sum_p vssa 1f
cw_c2_sum_p c2_sum_p vssa 1f
cw_c3_sum_p c3_sum_p vssa 1f
cw_c4_sum_p c4_sum_p vssa 1f
cw_r1_sum_p r1_sum_p vssa 1f
cw_r2_sum_p r2_sum_p vssa 1f
cw_c1_free_p c1_free_p vssa 4f
cw_c2_free_p c2_free_p vssa 4f
cw_c3_free_p c3_free_p vssa 4f
cw_c4_free_p c4_free_p vssa 4f
cw_r1_free_p r1_free_p vssa 4f
cw_r2_free_p r2_free_p vssa 4f
cw_out_p outp vssa 10f
cw_vin_p vinp vssa 2f
cw_x_m xm vssa 3f
cw_s_m s_m vssa 2f
cw_c1_sum_m c1_sum_m vssa 1f
cw_c2_sum_m c2_sum_m vssa 1f
cw_c3_sum_m c3_sum_m vssa 1f
cw_c4_sum_m c4_sum_m vssa 1f
cw_r1_sum_m r1_sum_m vssa 1f
cw_r2_sum_m r2_sum_m vssa 1f
cw_c1_free_m c1_free_m vssa 4f
cw_c2_free_m c2_free_m vssa 4f
cw_c3_free_m c3_free_m vssa 4f
cw_c4_free_m c4_free_m vssa 4f
cw_r1_free_m r1_free_m vssa 4f
cw_r2_free_m r2_free_m vssa 4f
cw_out_m outm vssa 10f
cw_vin_m vinm vssa 2f

* summing-plate switches, p side
xxr_p xp vcmi gn_xr vssa sw_summing
xsr_p s_p vcmi gn_sr vssa sw_summing
xa1x_p xp c1_sum_p gn_a1x vssa sw_summing
xa1c_p c1_sum_p vcmi gn_a1c vssa sw_summing
xa2s_p s_p c2_sum_p gn_a2s vssa sw_summing
xa2c_p c2_sum_p vcmi gn_a2c vssa sw_summing
xa3x_p xp c3_sum_p gn_a3x vssa sw_summing
xa3c_p c3_sum_p vcmi gn_a3c vssa sw_summing
xa4s_p s_p c4_sum_p gn_a4s vssa sw_summing
xa4c_p c4_sum_p vcmi gn_a4c vssa sw_summing
xr1x_p xp r1_sum_p gn_r1x vssa sw_summing
xr1c_p r1_sum_p vcmi gn_r1c vssa sw_summing
xr2s_p s_p r2_sum_p gn_r2s vssa sw_summing
xr2c_p r2_sum_p vcmi gn_r2c vssa sw_summing

* summing-plate switches, m side
xxr_m xm vcmi gn_xr vssa sw_summing
xsr_m s_m vcmi gn_sr vssa sw_summing
xa1x_m xm c1_sum_m gn_a1x vssa sw_summing
xa1c_m c1_sum_m vcmi gn_a1c vssa sw_summing
xa2s_m s_m c2_sum_m gn_a2s vssa sw_summing
xa2c_m c2_sum_m vcmi gn_a2c vssa sw_summing
xa3x_m xm c3_sum_m gn_a3x vssa sw_summing
xa3c_m c3_sum_m vcmi gn_a3c vssa sw_summing
xa4s_m s_m c4_sum_m gn_a4s vssa sw_summing
xa4c_m c4_sum_m vcmi gn_a4c vssa sw_summing
xr1x_m xm r1_sum_m gn_r1x vssa sw_summing
xr1c_m r1_sum_m vcmi gn_r1c vssa sw_summing
xr2s_m s_m r2_sum_m gn_r2s vssa sw_summing
xr2c_m r2_sum_m vcmi gn_r2c vssa sw_summing

* island switches
* C2's and C4's summing plates are joined in PHB, with C2's free plate on the output and C4's on
* vcm, so the charge that PHC returns from C4 to C2 is drawn from the output while PHB settles and
* not at PHC's closing, where the OTA would have 23 ns to recover from it.
xi24_p c2_sum_p c4_sum_p gn_i24 vssa sw_summing
xi24_m c2_sum_m c4_sum_m gn_i24 vssa sw_summing

* free-plate switches, p side
* the output switches of C1 and C2 turn their smaller drain side to the free plate, which
* loads the pixel line when it samples. The other output switches turn it to the output.
xb1i_p c1_free_p vinp gn_b1i gp_b1i vdda vssa tg_plate
xb1o_p c1_free_p outp gn_b1o gp_b1o vdda vssa tg_output
xb1p_p c1_free_p vrefp gn_b1p gp_b1p vdda vssa tg_plate
xb1n_p c1_free_p vrefm gn_b1n gp_b1n vdda vssa tg_plate
xb1z_p c1_free_p vcm gn_b1z gp_b1z vdda vssa tg_plate
xb2i_p c2_free_p vinp gn_b2i gp_b2i vdda vssa tg_plate
xb2o_p c2_free_p outp gn_b2o gp_b2o vdda vssa tg_output
xb2p_p c2_free_p vrefp gn_b2p gp_b2p vdda vssa tg_plate
xb2n_p c2_free_p vrefm gn_b2n gp_b2n vdda vssa tg_plate
xb2z_p c2_free_p vcm gn_b2z gp_b2z vdda vssa tg_plate
xb3o_p outp c3_free_p gn_b3o gp_b3o vdda vssa tg_output
xb3z_p c3_free_p vcm gn_b3z gp_b3z vdda vssa tg_plate
xb4o_p outp c4_free_p gn_b4o gp_b4o vdda vssa tg_output
xb4z_p c4_free_p vcm gn_b4z gp_b4z vdda vssa tg_plate
xq1o_p outp r1_free_p gn_q1o gp_q1o vdda vssa tg_output
xq1z_p r1_free_p vcm gn_q1z gp_q1z vdda vssa tg_plate
xq2o_p outp r2_free_p gn_q2o gp_q2o vdda vssa tg_output
xq2z_p r2_free_p vcm gn_q2z gp_q2z vdda vssa tg_plate

* free-plate switches, m side
xb1i_m c1_free_m vinm gn_b1i gp_b1i vdda vssa tg_plate
xb1o_m c1_free_m outm gn_b1o gp_b1o vdda vssa tg_output
xb1p_m c1_free_m vrefm gn_b1p gp_b1p vdda vssa tg_plate
xb1n_m c1_free_m vrefp gn_b1n gp_b1n vdda vssa tg_plate
xb1z_m c1_free_m vcm gn_b1z gp_b1z vdda vssa tg_plate
xb2i_m c2_free_m vinm gn_b2i gp_b2i vdda vssa tg_plate
xb2o_m c2_free_m outm gn_b2o gp_b2o vdda vssa tg_output
xb2p_m c2_free_m vrefm gn_b2p gp_b2p vdda vssa tg_plate
xb2n_m c2_free_m vrefp gn_b2n gp_b2n vdda vssa tg_plate
xb2z_m c2_free_m vcm gn_b2z gp_b2z vdda vssa tg_plate
xb3o_m outm c3_free_m gn_b3o gp_b3o vdda vssa tg_output
xb3z_m c3_free_m vcm gn_b3z gp_b3z vdda vssa tg_plate
xb4o_m outm c4_free_m gn_b4o gp_b4o vdda vssa tg_output
xb4z_m c4_free_m vcm gn_b4z gp_b4z vdda vssa tg_plate
xq1o_m outm r1_free_m gn_q1o gp_q1o vdda vssa tg_output
xq1z_m r1_free_m vcm gn_q1z gp_q1z vdda vssa tg_plate
xq2o_m outm r2_free_m gn_q2o gp_q2o vdda vssa tg_output
xq2z_m r2_free_m vcm gn_q2z gp_q2z vdda vssa tg_plate

* output short, on xr's gates since no free plate meets the outputs in a reset phase
xshort outp outm gn_xr gp_xr vdda vssa tg_output

* summing-plate drivers
* A switch is closed while P and (W or not clk). The gate takes the controller's complemented lines,
* so its output is the nmos gate itself: a leaving bit falls at clk's rise and an entering bit rises
* with P. clk sits on the input next to the output, since it is the late one when a bit opens. The
* gates take clk and tap1 straight from the column's lines: a local buffer added 0.2 ns to every
* opening and a quarter to the column's simulation time, and the lines' drivers at the array's
* edge carry the gates' 60 fF on clk and 160 fF on tap1 instead.
xg_xr gn_xr clk wn0 pn0 vddd vssd sg13g2_a21oi_2 $ two 3u gates, the output short's 16u and an inverter
xoff_xr gp_xr gn_xr vddd vssd sg13g2_inv_4 $ the output short's 24u
xg_sr gn_sr clk wn1 pn1 vddd vssd sg13g2_a21oi_1 $ two 3u gates
xg_a1x gn_a1x clk wn2 pn2 vddd vssd sg13g2_a21oi_1
xg_a1c gn_a1c clk wn3 pn3 vddd vssd sg13g2_a21oi_1
xg_a2s gn_a2s clk wn9 pn9 vddd vssd sg13g2_a21oi_1
xg_a2c gn_a2c clk wn10 pn10 vddd vssd sg13g2_a21oi_1
xg_a3x gn_a3x clk wn16 pn16 vddd vssd sg13g2_a21oi_1
xg_a3c gn_a3c clk wn17 pn17 vddd vssd sg13g2_a21oi_1
xg_a4s gn_a4s clk wn20 pn20 vddd vssd sg13g2_a21oi_1
xg_a4c gn_a4c clk wn21 pn21 vddd vssd sg13g2_a21oi_1
xg_r1x gn_r1x clk wn24 pn24 vddd vssd sg13g2_a21oi_1
xg_r1c gn_r1c clk wn25 pn25 vddd vssd sg13g2_a21oi_1
xg_r2s gn_r2s clk wn28 pn28 vddd vssd sg13g2_a21oi_1
xg_r2c gn_r2c clk wn29 pn29 vddd vssd sg13g2_a21oi_1

* island driver
* i24 is no bit of the word. It is closed where b2o and b4z are closed and a4c is open, which the
* phase table gives in PHB and PHC alone, decoded once from W and once from P, and it opens at clk's
* rise as a summing plate.
xd_w_plates w_plates wn12 wn23 vddd vssd sg13g2_nor2_1
xd_wn_island wn_island w_plates wn21 vddd vssd sg13g2_nand2_1
xd_p_plates p_plates pn12 pn23 vddd vssd sg13g2_nor2_1
xd_pn_island pn_island p_plates pn21 vddd vssd sg13g2_nand2_1
xg_i24 gn_i24 clk wn_island pn_island vddd vssd sg13g2_a21oi_1 $ two 3u gates

* free-plate drivers
* A switch is closed while P and (W or not tap1). The gate drives the nmos gates of both sides and
* the inverter the pmos gates, which are 1.5 times wider: inv_4 for the 24u of the output switches
* and inv_2 for the 12u of the others.
xg_b1i gn_b1i tap1 wn4 pn4 vddd vssd sg13g2_a21oi_2 $ two 8u nmos gates and the inverter
xoff_b1i gp_b1i gn_b1i vddd vssd sg13g2_inv_2
xg_b1o gn_b1o tap1 wn5 pn5 vddd vssd sg13g2_a21oi_2
xoff_b1o gp_b1o gn_b1o vddd vssd sg13g2_inv_4
xg_b1p gn_b1p tap1 wn6 pn6 vddd vssd sg13g2_a21oi_2
xoff_b1p gp_b1p gn_b1p vddd vssd sg13g2_inv_2
xg_b1n gn_b1n tap1 wn7 pn7 vddd vssd sg13g2_a21oi_2
xoff_b1n gp_b1n gn_b1n vddd vssd sg13g2_inv_2
xg_b1z gn_b1z tap1 wn8 pn8 vddd vssd sg13g2_a21oi_2
xoff_b1z gp_b1z gn_b1z vddd vssd sg13g2_inv_2
xg_b2i gn_b2i tap1 wn11 pn11 vddd vssd sg13g2_a21oi_2
xoff_b2i gp_b2i gn_b2i vddd vssd sg13g2_inv_2
xg_b2o gn_b2o tap1 wn12 pn12 vddd vssd sg13g2_a21oi_2
xoff_b2o gp_b2o gn_b2o vddd vssd sg13g2_inv_4
xg_b2p gn_b2p tap1 wn13 pn13 vddd vssd sg13g2_a21oi_2
xoff_b2p gp_b2p gn_b2p vddd vssd sg13g2_inv_2
xg_b2n gn_b2n tap1 wn14 pn14 vddd vssd sg13g2_a21oi_2
xoff_b2n gp_b2n gn_b2n vddd vssd sg13g2_inv_2
xg_b2z gn_b2z tap1 wn15 pn15 vddd vssd sg13g2_a21oi_2
xoff_b2z gp_b2z gn_b2z vddd vssd sg13g2_inv_2
xg_b3o gn_b3o tap1 wn18 pn18 vddd vssd sg13g2_a21oi_2
xoff_b3o gp_b3o gn_b3o vddd vssd sg13g2_inv_4
xg_b3z gn_b3z tap1 wn19 pn19 vddd vssd sg13g2_a21oi_2
xoff_b3z gp_b3z gn_b3z vddd vssd sg13g2_inv_2
xg_b4o gn_b4o tap1 wn22 pn22 vddd vssd sg13g2_a21oi_2
xoff_b4o gp_b4o gn_b4o vddd vssd sg13g2_inv_4
xg_b4z gn_b4z tap1 wn23 pn23 vddd vssd sg13g2_a21oi_2
xoff_b4z gp_b4z gn_b4z vddd vssd sg13g2_inv_2
xg_q1o gn_q1o tap1 wn26 pn26 vddd vssd sg13g2_a21oi_2
xoff_q1o gp_q1o gn_q1o vddd vssd sg13g2_inv_4
xg_q1z gn_q1z tap1 wn27 pn27 vddd vssd sg13g2_a21oi_2
xoff_q1z gp_q1z gn_q1z vddd vssd sg13g2_inv_2
xg_q2o gn_q2o tap1 wn30 pn30 vddd vssd sg13g2_a21oi_2
xoff_q2o gp_q2o gn_q2o vddd vssd sg13g2_inv_4
xg_q2z gn_q2z tap1 wn31 pn31 vddd vssd sg13g2_a21oi_2
xoff_q2z gp_q2z gn_q2z vddd vssd sg13g2_inv_2

* cmfb refresh driver, gated as a free plate
* The refresh switches take rs and rsb as complements, so one of them must lead. rsb leads, from a
* non-inverting gate: with rs leading, the closing edge joined vcmfb to vbcm through both bottom
* switches while the refresh capacitors were still being charged, and the common mode settled 20 mV high.
xg_rf rsb tap1 rfwn rfpn vddd vssd sg13g2_a21o_1 $ rs and rsb only drive the six 0.5u refresh switches of the cmfb
xon_rf rs rsb vddd vssd sg13g2_inv_1

* wire loads of the gates, which run across both sides
cw_gn_xr gn_xr vssd 8f
cw_gp_xr gp_xr vssd 8f
cw_gn_sr gn_sr vssd 8f
cw_gn_a1x gn_a1x vssd 8f
cw_gn_a1c gn_a1c vssd 8f
cw_gn_b1i gn_b1i vssd 8f
cw_gp_b1i gp_b1i vssd 8f
cw_gn_b1o gn_b1o vssd 8f
cw_gp_b1o gp_b1o vssd 8f
cw_gn_b1p gn_b1p vssd 8f
cw_gp_b1p gp_b1p vssd 8f
cw_gn_b1n gn_b1n vssd 8f
cw_gp_b1n gp_b1n vssd 8f
cw_gn_b1z gn_b1z vssd 8f
cw_gp_b1z gp_b1z vssd 8f
cw_gn_a2s gn_a2s vssd 8f
cw_gn_a2c gn_a2c vssd 8f
cw_gn_b2i gn_b2i vssd 8f
cw_gp_b2i gp_b2i vssd 8f
cw_gn_b2o gn_b2o vssd 8f
cw_gp_b2o gp_b2o vssd 8f
cw_gn_b2p gn_b2p vssd 8f
cw_gp_b2p gp_b2p vssd 8f
cw_gn_b2n gn_b2n vssd 8f
cw_gp_b2n gp_b2n vssd 8f
cw_gn_b2z gn_b2z vssd 8f
cw_gp_b2z gp_b2z vssd 8f
cw_gn_a3x gn_a3x vssd 8f
cw_gn_a3c gn_a3c vssd 8f
cw_gn_b3o gn_b3o vssd 8f
cw_gp_b3o gp_b3o vssd 8f
cw_gn_b3z gn_b3z vssd 8f
cw_gp_b3z gp_b3z vssd 8f
cw_gn_a4s gn_a4s vssd 8f
cw_gn_a4c gn_a4c vssd 8f
cw_gn_b4o gn_b4o vssd 8f
cw_gp_b4o gp_b4o vssd 8f
cw_gn_b4z gn_b4z vssd 8f
cw_gp_b4z gp_b4z vssd 8f
cw_gn_r1x gn_r1x vssd 8f
cw_gn_r1c gn_r1c vssd 8f
cw_gn_q1o gn_q1o vssd 8f
cw_gp_q1o gp_q1o vssd 8f
cw_gn_q1z gn_q1z vssd 8f
cw_gp_q1z gp_q1z vssd 8f
cw_gn_r2s gn_r2s vssd 8f
cw_gn_r2c gn_r2c vssd 8f
cw_gn_i24 gn_i24 vssd 8f
cw_gn_q2o gn_q2o vssd 8f
cw_gp_q2o gp_q2o vssd 8f
cw_gn_q2z gn_q2z vssd 8f
cw_gp_q2z gp_q2z vssd 8f
cw_rs rs vssd 5f
cw_rsb rsb vssd 5f

.ends
