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

.subckt swnet xp xm outp outm vinp vinm vcm vcmi vrefp vrefm sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 rf rs rsb vdda vddd vss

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
cw_x_p xp vss 3f
cw_s_p s_p vss 2f
cw_c1_sum_p c1_sum_p vss 1f
cw_c2_sum_p c2_sum_p vss 1f
cw_c3_sum_p c3_sum_p vss 1f
cw_c4_sum_p c4_sum_p vss 1f
cw_r1_sum_p r1_sum_p vss 1f
cw_r2_sum_p r2_sum_p vss 1f
cw_c1_free_p c1_free_p vss 4f
cw_c2_free_p c2_free_p vss 4f
cw_c3_free_p c3_free_p vss 4f
cw_c4_free_p c4_free_p vss 4f
cw_r1_free_p r1_free_p vss 4f
cw_r2_free_p r2_free_p vss 4f
cw_out_p outp vss 10f
cw_vin_p vinp vss 2f
cw_x_m xm vss 3f
cw_s_m s_m vss 2f
cw_c1_sum_m c1_sum_m vss 1f
cw_c2_sum_m c2_sum_m vss 1f
cw_c3_sum_m c3_sum_m vss 1f
cw_c4_sum_m c4_sum_m vss 1f
cw_r1_sum_m r1_sum_m vss 1f
cw_r2_sum_m r2_sum_m vss 1f
cw_c1_free_m c1_free_m vss 4f
cw_c2_free_m c2_free_m vss 4f
cw_c3_free_m c3_free_m vss 4f
cw_c4_free_m c4_free_m vss 4f
cw_r1_free_m r1_free_m vss 4f
cw_r2_free_m r2_free_m vss 4f
cw_out_m outm vss 10f
cw_vin_m vinm vss 2f

* summing-plate switches, p side
xxr_p xp vcmi gn_xr vss sw_summing
xsr_p s_p vcmi gn_sr vss sw_summing
xa1x_p xp c1_sum_p gn_a1x vss sw_summing
xa1c_p c1_sum_p vcmi gn_a1c vss sw_summing
xa2s_p s_p c2_sum_p gn_a2s vss sw_summing
xa2c_p c2_sum_p vcmi gn_a2c vss sw_summing
xa3x_p xp c3_sum_p gn_a3x vss sw_summing
xa3c_p c3_sum_p vcmi gn_a3c vss sw_summing
xa4s_p s_p c4_sum_p gn_a4s vss sw_summing
xa4c_p c4_sum_p vcmi gn_a4c vss sw_summing
xr1x_p xp r1_sum_p gn_r1x vss sw_summing
xr1c_p r1_sum_p vcmi gn_r1c vss sw_summing
xr2s_p s_p r2_sum_p gn_r2s vss sw_summing
xr2c_p r2_sum_p vcmi gn_r2c vss sw_summing

* summing-plate switches, m side
xxr_m xm vcmi gn_xr vss sw_summing
xsr_m s_m vcmi gn_sr vss sw_summing
xa1x_m xm c1_sum_m gn_a1x vss sw_summing
xa1c_m c1_sum_m vcmi gn_a1c vss sw_summing
xa2s_m s_m c2_sum_m gn_a2s vss sw_summing
xa2c_m c2_sum_m vcmi gn_a2c vss sw_summing
xa3x_m xm c3_sum_m gn_a3x vss sw_summing
xa3c_m c3_sum_m vcmi gn_a3c vss sw_summing
xa4s_m s_m c4_sum_m gn_a4s vss sw_summing
xa4c_m c4_sum_m vcmi gn_a4c vss sw_summing
xr1x_m xm r1_sum_m gn_r1x vss sw_summing
xr1c_m r1_sum_m vcmi gn_r1c vss sw_summing
xr2s_m s_m r2_sum_m gn_r2s vss sw_summing
xr2c_m r2_sum_m vcmi gn_r2c vss sw_summing

* free-plate switches, p side
* the output switches of C1 and C2 turn their smaller drain side to the free plate, which
* loads the pixel line when it samples. The other output switches turn it to the output.
xb1i_p c1_free_p vinp gn_b1i gp_b1i vdda vss tg_plate
xb1o_p c1_free_p outp gn_b1o gp_b1o vdda vss tg_output
xb1p_p c1_free_p vrefp gn_b1p gp_b1p vdda vss tg_plate
xb1n_p c1_free_p vrefm gn_b1n gp_b1n vdda vss tg_plate
xb1z_p c1_free_p vcm gn_b1z gp_b1z vdda vss tg_plate
xb2i_p c2_free_p vinp gn_b2i gp_b2i vdda vss tg_plate
xb2o_p c2_free_p outp gn_b2o gp_b2o vdda vss tg_output
xb2p_p c2_free_p vrefp gn_b2p gp_b2p vdda vss tg_plate
xb2n_p c2_free_p vrefm gn_b2n gp_b2n vdda vss tg_plate
xb2z_p c2_free_p vcm gn_b2z gp_b2z vdda vss tg_plate
xb3o_p outp c3_free_p gn_b3o gp_b3o vdda vss tg_output
xb3z_p c3_free_p vcm gn_b3z gp_b3z vdda vss tg_plate
xb4o_p outp c4_free_p gn_b4o gp_b4o vdda vss tg_output
xb4z_p c4_free_p vcm gn_b4z gp_b4z vdda vss tg_plate
xq1o_p outp r1_free_p gn_q1o gp_q1o vdda vss tg_output
xq1z_p r1_free_p vcm gn_q1z gp_q1z vdda vss tg_plate
xq2o_p outp r2_free_p gn_q2o gp_q2o vdda vss tg_output
xq2z_p r2_free_p vcm gn_q2z gp_q2z vdda vss tg_plate

* free-plate switches, m side
xb1i_m c1_free_m vinm gn_b1i gp_b1i vdda vss tg_plate
xb1o_m c1_free_m outm gn_b1o gp_b1o vdda vss tg_output
xb1p_m c1_free_m vrefm gn_b1p gp_b1p vdda vss tg_plate
xb1n_m c1_free_m vrefp gn_b1n gp_b1n vdda vss tg_plate
xb1z_m c1_free_m vcm gn_b1z gp_b1z vdda vss tg_plate
xb2i_m c2_free_m vinm gn_b2i gp_b2i vdda vss tg_plate
xb2o_m c2_free_m outm gn_b2o gp_b2o vdda vss tg_output
xb2p_m c2_free_m vrefm gn_b2p gp_b2p vdda vss tg_plate
xb2n_m c2_free_m vrefp gn_b2n gp_b2n vdda vss tg_plate
xb2z_m c2_free_m vcm gn_b2z gp_b2z vdda vss tg_plate
xb3o_m outm c3_free_m gn_b3o gp_b3o vdda vss tg_output
xb3z_m c3_free_m vcm gn_b3z gp_b3z vdda vss tg_plate
xb4o_m outm c4_free_m gn_b4o gp_b4o vdda vss tg_output
xb4z_m c4_free_m vcm gn_b4z gp_b4z vdda vss tg_plate
xq1o_m outm r1_free_m gn_q1o gp_q1o vdda vss tg_output
xq1z_m r1_free_m vcm gn_q1z gp_q1z vdda vss tg_plate
xq2o_m outm r2_free_m gn_q2o gp_q2o vdda vss tg_output
xq2z_m r2_free_m vcm gn_q2z gp_q2z vdda vss tg_plate

* output short, on xr's gates since no free plate meets the outputs in a reset phase
xshort outp outm gn_xr gp_xr vdda vss tg_output

* summing-plate drivers, inv_1 for two 3u gates
xoff_xr gp_xr sw0 vddd vss sg13g2_inv_4 $ gp_xr and gn_xr also drive the output short's 24u and 16u
xon_xr gn_xr gp_xr vddd vss sg13g2_inv_4
xoff_sr off_sr sw1 vddd vss sg13g2_inv_1
xon_sr gn_sr off_sr vddd vss sg13g2_inv_1
xoff_a1x off_a1x sw2 vddd vss sg13g2_inv_1
xon_a1x gn_a1x off_a1x vddd vss sg13g2_inv_1
xoff_a1c off_a1c sw3 vddd vss sg13g2_inv_1
xon_a1c gn_a1c off_a1c vddd vss sg13g2_inv_1
xoff_a2s off_a2s sw9 vddd vss sg13g2_inv_1
xon_a2s gn_a2s off_a2s vddd vss sg13g2_inv_1
xoff_a2c off_a2c sw10 vddd vss sg13g2_inv_1
xon_a2c gn_a2c off_a2c vddd vss sg13g2_inv_1
xoff_a3x off_a3x sw16 vddd vss sg13g2_inv_1
xon_a3x gn_a3x off_a3x vddd vss sg13g2_inv_1
xoff_a3c off_a3c sw17 vddd vss sg13g2_inv_1
xon_a3c gn_a3c off_a3c vddd vss sg13g2_inv_1
xoff_a4s off_a4s sw20 vddd vss sg13g2_inv_1
xon_a4s gn_a4s off_a4s vddd vss sg13g2_inv_1
xoff_a4c off_a4c sw21 vddd vss sg13g2_inv_1
xon_a4c gn_a4c off_a4c vddd vss sg13g2_inv_1
xoff_r1x off_r1x sw24 vddd vss sg13g2_inv_1
xon_r1x gn_r1x off_r1x vddd vss sg13g2_inv_1
xoff_r1c off_r1c sw25 vddd vss sg13g2_inv_1
xon_r1c gn_r1c off_r1c vddd vss sg13g2_inv_1
xoff_r2s off_r2s sw28 vddd vss sg13g2_inv_1
xon_r2s gn_r2s off_r2s vddd vss sg13g2_inv_1
xoff_r2c off_r2c sw29 vddd vss sg13g2_inv_1
xon_r2c gn_r2c off_r2c vddd vss sg13g2_inv_1

* free-plate drivers, inv_4 for the 24u and 16u gates of the output switches and inv_2 elsewhere
xoff_b1i gp_b1i sw4 vddd vss sg13g2_inv_2
xon_b1i gn_b1i gp_b1i vddd vss sg13g2_inv_2
xoff_b1o gp_b1o sw5 vddd vss sg13g2_inv_4
xon_b1o gn_b1o gp_b1o vddd vss sg13g2_inv_4
xoff_b1p gp_b1p sw6 vddd vss sg13g2_inv_2
xon_b1p gn_b1p gp_b1p vddd vss sg13g2_inv_2
xoff_b1n gp_b1n sw7 vddd vss sg13g2_inv_2
xon_b1n gn_b1n gp_b1n vddd vss sg13g2_inv_2
xoff_b1z gp_b1z sw8 vddd vss sg13g2_inv_2
xon_b1z gn_b1z gp_b1z vddd vss sg13g2_inv_2
xoff_b2i gp_b2i sw11 vddd vss sg13g2_inv_2
xon_b2i gn_b2i gp_b2i vddd vss sg13g2_inv_2
xoff_b2o gp_b2o sw12 vddd vss sg13g2_inv_4
xon_b2o gn_b2o gp_b2o vddd vss sg13g2_inv_4
xoff_b2p gp_b2p sw13 vddd vss sg13g2_inv_2
xon_b2p gn_b2p gp_b2p vddd vss sg13g2_inv_2
xoff_b2n gp_b2n sw14 vddd vss sg13g2_inv_2
xon_b2n gn_b2n gp_b2n vddd vss sg13g2_inv_2
xoff_b2z gp_b2z sw15 vddd vss sg13g2_inv_2
xon_b2z gn_b2z gp_b2z vddd vss sg13g2_inv_2
xoff_b3o gp_b3o sw18 vddd vss sg13g2_inv_4
xon_b3o gn_b3o gp_b3o vddd vss sg13g2_inv_4
xoff_b3z gp_b3z sw19 vddd vss sg13g2_inv_2
xon_b3z gn_b3z gp_b3z vddd vss sg13g2_inv_2
xoff_b4o gp_b4o sw22 vddd vss sg13g2_inv_4
xon_b4o gn_b4o gp_b4o vddd vss sg13g2_inv_4
xoff_b4z gp_b4z sw23 vddd vss sg13g2_inv_2
xon_b4z gn_b4z gp_b4z vddd vss sg13g2_inv_2
xoff_q1o gp_q1o sw26 vddd vss sg13g2_inv_4
xon_q1o gn_q1o gp_q1o vddd vss sg13g2_inv_4
xoff_q1z gp_q1z sw27 vddd vss sg13g2_inv_2
xon_q1z gn_q1z gp_q1z vddd vss sg13g2_inv_2
xoff_q2o gp_q2o sw30 vddd vss sg13g2_inv_4
xon_q2o gn_q2o gp_q2o vddd vss sg13g2_inv_4
xoff_q2z gp_q2z sw31 vddd vss sg13g2_inv_2
xon_q2z gn_q2z gp_q2z vddd vss sg13g2_inv_2

* cmfb refresh driver
xoff_rf rsb rf vddd vss sg13g2_inv_1 $ rs and rsb only drive the six 0.5u refresh switches of the cmfb
xon_rf rs rsb vddd vss sg13g2_inv_1

* wire loads of the gates, which run across both sides
cw_gn_xr gn_xr vss 8f
cw_gp_xr gp_xr vss 8f
cw_gn_sr gn_sr vss 8f
cw_gn_a1x gn_a1x vss 8f
cw_gn_a1c gn_a1c vss 8f
cw_gn_b1i gn_b1i vss 8f
cw_gp_b1i gp_b1i vss 8f
cw_gn_b1o gn_b1o vss 8f
cw_gp_b1o gp_b1o vss 8f
cw_gn_b1p gn_b1p vss 8f
cw_gp_b1p gp_b1p vss 8f
cw_gn_b1n gn_b1n vss 8f
cw_gp_b1n gp_b1n vss 8f
cw_gn_b1z gn_b1z vss 8f
cw_gp_b1z gp_b1z vss 8f
cw_gn_a2s gn_a2s vss 8f
cw_gn_a2c gn_a2c vss 8f
cw_gn_b2i gn_b2i vss 8f
cw_gp_b2i gp_b2i vss 8f
cw_gn_b2o gn_b2o vss 8f
cw_gp_b2o gp_b2o vss 8f
cw_gn_b2p gn_b2p vss 8f
cw_gp_b2p gp_b2p vss 8f
cw_gn_b2n gn_b2n vss 8f
cw_gp_b2n gp_b2n vss 8f
cw_gn_b2z gn_b2z vss 8f
cw_gp_b2z gp_b2z vss 8f
cw_gn_a3x gn_a3x vss 8f
cw_gn_a3c gn_a3c vss 8f
cw_gn_b3o gn_b3o vss 8f
cw_gp_b3o gp_b3o vss 8f
cw_gn_b3z gn_b3z vss 8f
cw_gp_b3z gp_b3z vss 8f
cw_gn_a4s gn_a4s vss 8f
cw_gn_a4c gn_a4c vss 8f
cw_gn_b4o gn_b4o vss 8f
cw_gp_b4o gp_b4o vss 8f
cw_gn_b4z gn_b4z vss 8f
cw_gp_b4z gp_b4z vss 8f
cw_gn_r1x gn_r1x vss 8f
cw_gn_r1c gn_r1c vss 8f
cw_gn_q1o gn_q1o vss 8f
cw_gp_q1o gp_q1o vss 8f
cw_gn_q1z gn_q1z vss 8f
cw_gp_q1z gp_q1z vss 8f
cw_gn_r2s gn_r2s vss 8f
cw_gn_r2c gn_r2c vss 8f
cw_gn_q2o gn_q2o vss 8f
cw_gp_q2o gp_q2o vss 8f
cw_gn_q2z gn_q2z vss 8f
cw_gp_q2z gp_q2z vss 8f
cw_rs rs vss 5f
cw_rsb rsb vss 5f

.ends
